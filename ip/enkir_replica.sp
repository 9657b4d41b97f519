.subckt enkir_replica out io vbcn vss
* output cascode of the replica loop's m4, up to 350 uA
* w/l 200 keeps vgs low, so m4 of the replica keeps its vds above vdsat
xmc out vbcn io vss sg13_hv_nmos w=100u l=0.5u ng=10

* wire load
cwo out vss 20f
.ends enkir_replica
