enkir coverage
.include ../ip/enkir.sp
.include ../ip/enkir_core.sp
.include ../ip/enkir_dac.sp
.include code_sweep.inc

* code pins rest at 0 below the swept bits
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
op
let zval = -1/i(vz)
echo "coverage_z $&zval"

* pin admittance: source 10 mV apart at every code, codes read at integer vcode
dc vpix 1.49 1.51 0.0199 vcode 0 63.01 0.125
wrdata coverage_pin.txt v(code) v(in) v(xdut.cin) i(vpix)
destroy all

* k and r of the core alone: 2 uA apart at every code
dc vstep -1 1 0.999 vcode 0 63.01 0.125
wrdata coverage_core.txt v(code) v(step) i(vout) v(cinc)
.endc
.end
