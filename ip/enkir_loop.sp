.subckt enkir_loop ii g s1 s2 io vdd vss
* balanced scaling loop, m1 = m4 and m2 = m3
* w/l 200 puts 100 uA near ic 3; 200 um2 keeps each vt to 0.5 mV
xm1 ii s1 vss vss sg13_hv_nmos w=200u l=1u ng=20
xm2 vdd g s1 vss sg13_hv_nmos w=200u l=1u ng=20
xm3 vdd g s2 vss sg13_hv_nmos w=200u l=1u ng=20
xm4 io s2 vss vss sg13_hv_nmos w=200u l=1u ng=20
.ends enkir_loop
