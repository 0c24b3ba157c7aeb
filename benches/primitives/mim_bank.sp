Rosca MiM bank: ratios of the binary-weighted capacitors
* Each top plate is driven in turn with the others at AC ground, and each capacitance is
* taken from the current into the bottom plate, which a 0 V source holds at ground.
Vc1 c1 0 dc 0 ac 0
Vc2 c2 0 dc 0 ac 0
Vc4 c4 0 dc 0 ac 0
Vbot bot 0 0
X1 c1 c2 c4 bot mim_bank_124

.control
alter vc1 ac = 1
ac lin 1 1meg 1meg
let c1 = abs(i(vbot)) / (2 * pi * 1meg)
alter vc1 ac = 0
alter vc2 ac = 1
ac lin 1 1meg 1meg
let c2 = abs(i(vbot)) / (2 * pi * 1meg)
alter vc2 ac = 0
alter vc4 ac = 1
ac lin 1 1meg 1meg
let c4 = abs(i(vbot)) / (2 * pi * 1meg)
let ratio2_error_pct = 100 * (ac2.c2 / (2 * ac1.c1) - 1)
let ratio4_error_pct = 100 * (c4 / (4 * ac1.c1) - 1)
let unit_ff = 1e15 * ac1.c1
print ratio2_error_pct ratio4_error_pct unit_ff
.endc
.end
