enkir replica output capacitance
.include ../ip/enkir_input_pair.sp
.include ../ip/enkir_z.sp
.include ../ip/enkir_loop.sp
.include ../ip/enkir_mirror.sp
.include ../ip/enkir_mirror_bias.sp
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

* out held at the pixel's bias level; this source carries the ac
vout out 0 dc 1.5 ac 1

* main branch, the mirror's output on the pixel model
xin cin ii cinr iir vbp vbcp vbcn vdd vss enkir_input_pair
xloop ii cin s1 s2 io vdd vss enkir_loop
* the steering gates as the trim leaves them at rest: pin side on its bias, the other off
xmir dm pix vss vbm vbm vdd vdd enkir_mirror
xmb dm vbm vbn vdd vdd vss enkir_mirror_bias
vpix src 0 1.5
rpix src pix 1k
cpix pix 0 0.3p

* replica branch into the cell
xloopr iir cinr s1r s2r ior vdd vss enkir_loop
xrep out ior dm io vbco vss vbcn vbco vdd vss enkir_replica

xdac iref d0 d1 d2 d3 d4 d5 vss vdd vss vdd s1 s2 s1r s2r vbn vbcn vbco vbp vbcp vdd vss enkir_dac

.control
set num_threads=1
alter vcode dc = 63
op
let current = -i(vout) * 1e6
echo "out_current_ua = $&current"
ac lin 1 1meg 1meg
let admittance = -i(vout)
let capacitance = imag(admittance) / (2 * pi * 1e6) * 1e15
let conductance = real(admittance) * 1e6
echo "out_capacitance_ff = $&capacitance"
echo "out_conductance_us = $&conductance"
.endc
.end
