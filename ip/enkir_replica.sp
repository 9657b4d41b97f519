.subckt enkir_replica out io main_out main_io grin grdd vbcn vbco vdd vss
* output branches of both loops, each m4 under two cascodes: the main one ends
* at the mirror's input near 2.5 v, the replica at in near 1.5 v, and the outer
* pair takes that difference, so both m4 drains and both inner drains sit alike
* w/l 200 keeps vgs low, so each m4 keeps its vds above vdsat up to 350 uA
xinner out_a vbcn io vss sg13_hv_nmos w=100u l=0.5u ng=10
xmain_inner main_a vbcn main_io vss sg13_hv_nmos w=100u l=0.5u ng=10

* outer pair w/l 120, three of the inner row's units: a smaller drain junction at in than
* w/l 200, about 20 fF less on the pin at slow, and the inner cascodes still near 270 mv over
* vdss at code 63 (they had 324 mv)
xmain_outer main_out vbco main_a vss sg13_hv_nmos w=60u l=0.5u ng=6

* the replica's output is steered at its outer cascode: grin at vbco puts it on the pin,
* grdd at vbco on vdd while the trim holds, so that its cascodes stay saturated off the pin
xouter out grin out_a vss sg13_hv_nmos w=60u l=0.5u ng=6
xouter_dd vdd grdd out_a vss sg13_hv_nmos w=40u l=0.5u ng=4
.ends enkir_replica
