.subckt enkir_replica out io main_out main_io vbcn vbco vss
* output branches of both loops, each m4 under two cascodes: the main one ends
* at the mirror's input near 2.5 v, the replica at in near 1.5 v, and the outer
* pair takes that difference, so both m4 drains and both inner drains sit alike
* w/l 200 keeps vgs low, so each m4 keeps its vds above vdsat up to 350 uA
xinner out_a vbcn io vss sg13_hv_nmos w=100u l=0.5u ng=10
xouter out vbco out_a vss sg13_hv_nmos w=100u l=0.5u ng=10
xmain_inner main_a vbcn main_io vss sg13_hv_nmos w=100u l=0.5u ng=10
xmain_outer main_out vbco main_a vss sg13_hv_nmos w=100u l=0.5u ng=10
.ends enkir_replica
