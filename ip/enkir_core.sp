.subckt enkir_core cin out iref d0 d1 d2 d3 d4 d5 vdd vss
* main branch
xin cin g vbp vbcp vdd vss enkir_input
xloop cin g s1 s2 io vdd vss enkir_loop
xmir io out vbcp vdd enkir_mirror

* replica branch, no signal at cinr
xinr cinr gr vbp vbcp vdd vss enkir_input
xloopr cinr gr s1r s2r ior vdd vss enkir_loop
xrep out ior vbcn vss enkir_replica

* control currents and bias
xdac iref d0 d1 d2 d3 d4 d5 s1 s2 s1r s2r vbn vbcn vbp vbcp vdd vss enkir_dac
.ends enkir_core
