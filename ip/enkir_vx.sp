.subckt enkir_vx cinr fb vx vbn pd pdb vdd vss
* buffer of the replica's cinr, which carries no signal; its gates are the only load on cinr
* two stages, 28 uA from vbn: 9.4 uA tail and 18.8 uA in the output stage

* tail, four dac units
xtail tail vbn vss vss sg13_hv_nmos w=18u l=4.5u ng=4
* input pair: the feedback fb (vx, joined by the core) on the diode side, so that the output
* stage's inversion closes the loop
* w/l 20 keeps them in weak inversion at 4.7 uA and their vgs low against cinr near 1.45 v at
* fast; 80 um2 each holds the pair to 1.1 mV sigma, where 10 um2 gave 3.3 mV at vx
xin_fb n1 fb tail vss sg13_hv_nmos w=40u l=2u ng=4
xin_rp n2 cinr tail vss sg13_hv_nmos w=40u l=2u ng=4
* short against the mirror's pole; their 1.6 mV each counts a third at the input
xld_a n1 n1 vdd vdd sg13_hv_pmos w=4u l=2u ng=1
xld_b n2 n1 vdd vdd sg13_hv_pmos w=4u l=2u ng=1

* output stage: four load widths at four times a load's current, so that n2 rests where n1
* does and the first stage carries no systematic offset
xout vx n2 vdd vdd sg13_hv_pmos w=16u l=2u ng=4
xsink vx vbn vss vss sg13_hv_nmos w=36u l=4.5u ng=8

* miller compensation, 4 pF over 16 kohm (13 to 23 kohm over the corners): the zero moves
* into the left half plane below the output pole, 60 deg or more with 10 fF to 1 pF at vx
* over the corners and crossings, where 2 pF left 45 deg with the resistor low at 85 c and
* bcs. rhigh, since with rppd the dc sweeps of the function bench met a singular matrix at cz
xcc n2 cz cap_cmim w=51.7u l=51.7u
xrz cz vx vss rhigh w=1u l=11u b=0

* power-down: the output stage off and vx parked at vss; the bias goes with vbn
xpd_n2 n2 pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xpd_vx vx pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends enkir_vx
