* probe, extracted by Magic
.subckt probe a b g vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=4.5u l=4.5u nf=2 pre_layout=0
.ends probe
