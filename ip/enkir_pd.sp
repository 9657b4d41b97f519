.subckt enkir_pd pd pd_y pd_yb pdl vdd vddd vss
* the power-down pin, buffered at vdd for the analog blocks' switches
xi1_p pd_yb pd vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xi1_n pd_yb pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xi2_p pd_y pd_yb vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1
xi2_n pd_y pd_yb vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* down to vddd for the trim logic: an hv inverter on vddd, whose pmos still turns on with
* 1.08 v of gate drive at ss and cold, and whose gates take the 3.3 v of pd_yb
xdn_p pdl pd_yb vddd vddd sg13_hv_pmos w=4u l=0.4u ng=1
xdn_n pdl pd_yb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* wire load: pd_y and pd_yb run to every block
cwy pd_y vss 50f
cwyb pd_yb vss 50f
cwl pdl vss 5f
.ends enkir_pd
