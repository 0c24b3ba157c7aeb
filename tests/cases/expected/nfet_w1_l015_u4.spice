.subckt nfet_w1_l015_u4 d g s vss
XM1 d g s vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM2 d g s vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM3 d g s vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM4 d g s vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM5 d g s vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM6 d g s vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM7 d g s vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM8 d g s vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XD9 s vss s vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XD10 s vss s vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends nfet_w1_l015_u4
