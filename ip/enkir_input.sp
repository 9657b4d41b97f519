.subckt enkir_input cin g vbp vbcp vdd vss
* ib source, ten bias units of 10 uA
xmb sb vbp vdd vdd sg13_hv_pmos w=40u l=2u ng=10
xmc cin vbcp sb vdd sg13_hv_pmos w=40u l=0.5u ng=10

* local feedback: cin drives the follower gates, so m1 takes ib + i
* wire load: metal from cin to the follower gates
rfb cin g 5

* the cap sets the loop's dominant pole at cin, 1 pF for 60 deg at code 0
xcc cin vss cap_cmim w=25.8u l=25.8u

* wire load
cwc cin vss 30f
cwg g vss 20f
.ends enkir_input
