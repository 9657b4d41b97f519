* probe, extracted by Magic
.subckt probe a b g vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=4.5u l=4.5u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=3p pd=8u as=1p ps=4u w=4.5u l=4.5u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=1.5u l=1u pre_layout=0
X3 vss vss vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4.5u l=4.5u pre_layout=0
Cw0 a b 1e-15
.ends probe
