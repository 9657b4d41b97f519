.subckt enkir_sense sn cin cx vbm gout gsn vbco grin grdd vbp vbcp hold holdb inject injectb pd vdd vss
* the pin's three paths close only while neither hold nor pd: on = nor(hold, pd)
xon_pa on_a hold vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1
xon_pb on pd on_a vdd sg13_hv_pmos w=4u l=0.4u ng=1
xon_na on hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xon_nb on pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xoff_p off on vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xoff_n off on vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* output steering, at the cascode gates: gout (mirror to in) and grin (replica to in) follow
* their bias while on, gsn (mirror to sn) and grdd (replica to vdd) while off; the idle gate
* of each pair goes to the rail that turns its cascode off. in pd vbm and vbco are parked too
xgout_n vbm on gout vss sg13_hv_nmos w=1u l=0.45u ng=1
xgout_p vbm off gout vdd sg13_hv_pmos w=2u l=0.4u ng=1
xgout_off gout on vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xgsn_n vbm off gsn vss sg13_hv_nmos w=1u l=0.45u ng=1
xgsn_p vbm on gsn vdd sg13_hv_pmos w=2u l=0.4u ng=1
xgsn_off gsn off vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xgrin_n vbco on grin vss sg13_hv_nmos w=1u l=0.45u ng=1
xgrin_p vbco off grin vdd sg13_hv_pmos w=2u l=0.4u ng=1
xgrin_off grin off vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xgrdd_n vbco off grdd vss sg13_hv_nmos w=1u l=0.45u ng=1
xgrdd_p vbco on grdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xgrdd_off grdd on vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* z's lower end to the input stage, open while hold or pd: d moves cx by d/gm1, near 23 mV, which
* with z closed would shift the current in z by 7 % of d between the phases
* transmission gate, since cx lies near 1.55 v at tt and 1.75 v at cold; 130 ohm in series with z at tt
xz_n cin on cx vss sg13_hv_nmos w=20u l=0.45u ng=2
xz_p cin off cx vdd sg13_hv_pmos w=40u l=0.4u ng=4

* test current d, three input-stage units of 10 uA
xd_src d_a vbp vdd vdd sg13_hv_pmos w=12u l=2u ng=3
xd_cas d_b vbcp d_a vdd sg13_hv_pmos w=12u l=0.5u ng=3

* enable and steering: d enters at cx, above m1's cascode, so that m1's drain falls with its
* current as m4's does under its own cascode; entered at ii, m1's drain stays put and dibl
* takes 1 % off the measured gain
* pmos, gated low: cx lies near 1.75 v at cold, where nmos switches from 3 v gates passed
* 24.6 ua of d into cx against 31.1 ua into sn, and the trim settled on k(32) = 1.08; these
* pass 31.07 and 31.08 ua there
xd_en d_b holdb d_c vdd sg13_hv_pmos w=4u l=0.4u ng=1
xd_cx d_c injectb cx vdd sg13_hv_pmos w=4u l=0.4u ng=1
xd_sn d_c inject sn vdd sg13_hv_pmos w=4u l=0.4u ng=1

* while the trim rests, sn to vss and d's drain to vdd, so that neither floats on leakage;
* floating, they made ngspice's gmin stepping fail at cold (design notes); off while hold
xpark_sn sn holdb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpark_db d_b hold vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1

* wire load
cwgo gout vss 5f
cwgs gsn vss 5f
cwgi grin vss 5f
cwgd grdd vss 5f
cwc d_c vss 5f
cwon on vss 10f
cwoff off vss 10f
.ends enkir_sense
