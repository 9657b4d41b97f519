.subckt enkir_sense dout in out_rep sn cin cx vbp vbcp hold holdb inject injectb pd vdd vss
* the three switches at the pin close only while neither hold nor pd: on = nor(hold, pd)
xon_pa on_a hold vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1
xon_pb on pd on_a vdd sg13_hv_pmos w=4u l=0.4u ng=1
xon_na on hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xon_nb on pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xoff_p off on vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xoff_n off on vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* mirror's output: to in, or to sn while hold. a transmission gate: the nmos carries it with
* in near 1.5 v, where a pmos with its source 1.5 v under its well loses most of its drive to
* the body effect; the pmos with in near 1.75 v at cold, where the nmos alone dropped 1.08 v
* at code 63 and took the mirror out of saturation
* nmos w/l 27: 0.19 v of drop at code 63 and slow, so the mirror's cascode keeps 0.55 v over
* its saturation; at w=20u the drop was 0.1 v, but its junctions took 0.15 db more off flatness
xmo_in dout on in vss sg13_hv_nmos w=12u l=0.45u ng=2
* pmos w=12u: between the 16u (0.16 v of drop at cold, code 63, in at 1.75 v) and the 8u
* (0.28 v) that were tried, each junction at in costing flatness
xmo_inp dout off in vdd sg13_hv_pmos w=12u l=0.4u ng=2
* up to 130 uA at code 32 with sn lower than in; its drop only moves the mirror's output.
* in pd it parks dout on sn, which is at vss unless hold
xmo_sn dout off sn vss sg13_hv_nmos w=6u l=0.45u ng=1

* replica's output: to in, or to vdd while hold or pd
* up to 200 uA with 1.5 v of gate drive; its drop only lifts the replica's outer drain
xro_in in on out_rep vss sg13_hv_nmos w=10u l=0.45u ng=2
* keeps the replica's cascodes saturated while off the pin
xro_dd vdd off out_rep vss sg13_hv_nmos w=4u l=0.45u ng=1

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
cwd dout vss 10f
cwr out_rep vss 10f
cwc d_c vss 5f
cwon on vss 10f
cwoff off vss 10f
.ends enkir_sense
