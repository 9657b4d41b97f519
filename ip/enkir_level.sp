.subckt enkir_level a y yb vdd vddd vss
* complement at vddd, minimum lv inverter
xpi ab a vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xni ab a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* pull-downs: 0.3 v of overdrive at vddd = 1.08 v and ss, cold, so w/l 20 against the
* cross-coupled pmos loads at w/l 0.5
xna yb a vss vss sg13_hv_nmos w=9u l=0.45u ng=2
xnb y ab vss vss sg13_hv_nmos w=9u l=0.45u ng=2
xpa yb y vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1
xpb y yb vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1

* wire load
cwy y vss 2f
cwyb yb vss 2f
.ends enkir_level
