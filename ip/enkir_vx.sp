.subckt enkir_vx cinr fb vx vbn pd pdb vdd vss
* buffer of the replica's cinr, which carries no signal; its gates are the only load on cinr
* two stages, 28 uA from vbn: 9.4 uA tail and 18.8 uA in the output stage

* tail, four dac units
xtail tail vbn vss vss sg13_hv_nmos w=18u l=4.5u ng=4
* input pair: the feedback fb (vx, joined by the core) on the diode side, so that the output
* stage's inversion closes the loop
* w/l 10 keeps them in weak inversion at 4.7 uA and their vgs low against cinr near 1.45 v at fast
xin_fb n1 fb tail vss sg13_hv_nmos w=10u l=1u ng=2
xin_rp n2 cinr tail vss sg13_hv_nmos w=10u l=1u ng=2
xld_a n1 n1 vdd vdd sg13_hv_pmos w=4u l=2u ng=1
xld_b n2 n1 vdd vdd sg13_hv_pmos w=4u l=2u ng=1

* output stage at four times the loads' current density ratio, so that n2 rests where n1
* does and the first stage carries no systematic offset
xout vx n2 vdd vdd sg13_hv_pmos w=16u l=2u ng=4
xsink vx vbn vss vss sg13_hv_nmos w=36u l=4.5u ng=8

* miller compensation with its zero moved into the left half plane: 2 pF over 10 kohm
* against the 1 pF gate load at vx
xcc vx cz cap_cmim w=36.5u l=36.5u
xrz cz n2 vss rppd w=1u l=38.5u b=0

* power-down: the output stage off and vx parked at vss; the bias goes with vbn
xpd_n2 n2 pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xpd_vx vx pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* wire load
cwn2 n2 vss 5f
cwvx vx vss 20f
.ends enkir_vx
