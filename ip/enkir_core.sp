.subckt enkir_core cin out iref d0 d1 d2 d3 d4 d5 vdd vss
* main branch
xin cin ii g vbp vbcp vbcn vdd vss enkir_input
xloop ii g s1 s2 io vdd vss enkir_loop
xmir dm out vbcp vdd enkir_mirror

* replica branch, no signal at cinr
xinr cinr iir gr vbp vbcp vbcn vdd vss enkir_input
xloopr iir gr s1r s2r ior vdd vss enkir_loop
xrep out ior dm io vbcn vbco vss enkir_replica

* control currents and bias
xdac iref d0 d1 d2 d3 d4 d5 s1 s2 s1r s2r vbn vbcn vbco vbp vbcp vdd vss enkir_dac
.ends enkir_core
