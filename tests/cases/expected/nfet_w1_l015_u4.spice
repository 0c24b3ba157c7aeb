.subckt nfet_w1_l015_u4 d g s vss
XM1 d g s vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=8
XD2 s vss s vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XD3 s vss s vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
.ends nfet_w1_l015_u4
