enkir matching
.include ../ip/enkir.sp
.include ../ip/enkir_core.sp
.include ../ip/enkir_dac.sp
.include code_sweep.inc

* code pins rest at 0 below the swept bits; code 32, one mismatch sample a run
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
vp5 p5 0 0

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
irefc vdd irefc 10u

* pixel model at the bias level
vpix src 0 1.5
rpix src in 1k
cpix in 0 0.3p

xdut in iref d0 d1 d2 d3 d4 d5 vdd vss enkir

* lone z of the same geometry, 1 v across it
vz za 0 1
xz za 0 vss rppd w=2u l=77.1u b=0

* core alone: cin fed with the circuit's own z current plus a step of vstep uA, out held at v(in)
vstep step 0 0
bcin 0 cinc i = (v(in) - v(xdut.cin)) * (-i(vz)) + v(step) * 1u
bout outa 0 v = v(in)
vout outa outc 0
xcore cinc outc irefc d0 d1 d2 d3 d4 d5 vdd vss enkir_core

.control
set num_threads=1
alter vcode dc = 32
dc vstep -1 1 0.999
let k = -(i(vout)[2] - i(vout)[0]) / ((v(step)[2] - v(step)[0]) * 1u)
let vcin = v(xdut.cin)[1]
echo "k_mid = $&k"
echo "vcin = $&vcin"
.endc
.end
