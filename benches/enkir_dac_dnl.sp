enkir_dac code steps
.include ../ip/enkir_loop.sp
.include ../build/ip/enkir_dac.sp
.include code_sweep.inc

* swept bits ride on these levels
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
vp5 p5 0 0

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u

* the loops' followers take the outputs; g from near the level of cin, ii and io held near
* the levels that the input stage and the replica give them
vg gate 0 1.5
rg gate g 10k
rgr gate gr 10k
vii ii 0 0.38
vio io 0 0.38
xloop ii g s1 s2 io vdd vss enkir_loop
xloopr ii gr s1r s2r io vdd vss enkir_loop

* ammeters between the dac and the followers
vm1 s1 i1 0
vm2 s2 i2 0
vm1r s1r i1r 0
vm2r s2r i2r 0

xdac iref d0 d1 d2 d3 d4 d5 vss vdd vss vdd i1 i2 i1r i2r vbn vbcn vbco vbp vbcp vdd vss enkir_dac

.control
set num_threads=1
dc vcode 0 63 0.0625
let main = i(vm1) - i(vm2)
let replica = i(vm1r) - i(vm2r)
wrdata dnl_sweep.txt main replica
.endc
.end
