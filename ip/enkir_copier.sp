.subckt enkir_copier sn hg cmp sample sampleb vbn pd pdb vdd vddd vss
* copier: w/l 4 puts gm near 0.34 mS at 130 uA, so gm sqrt(kT/C) on 4 pF stays near 11 nA;
* 64 um2 against its own flicker noise between sample and compare
xcopy sn hg vss vss sg13_hv_nmos w=16u l=4u ng=2

* sample switch: w=1u l=0.45u keeps about 1 fF of channel; the dummy is half of it
xsw sn sample hg vss sg13_hv_nmos w=1u l=0.45u ng=1
xdum hg sampleb hg vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* hold capacitor, 4 pF
xch hg vss cap_cmim w=51.7u l=51.7u

* bias: two dac units from vbn, 4.7 uA into a pmos diode
xb_n pb_n vbn vss vss sg13_hv_nmos w=9u l=4.5u ng=2
xb_p pb_n pb_n vdd vdd sg13_hv_pmos w=4u l=2u ng=1

* comparator, first stage: 9.4 uA tail; hg drives the diode side, so that the side which
* swings couples into sn and not into the held gate
xtail tail pb_n vdd vdd sg13_hv_pmos w=8u l=2u ng=2
* w=4u keeps the overlap capacitance onto hg near 1.5 fF
xpa c0 hg tail vdd sg13_hv_pmos w=4u l=1u ng=1
xpb c1 sn tail vdd sg13_hv_pmos w=4u l=1u ng=1
* long loads against their own noise
xla c0 c0 vss vss sg13_hv_nmos w=4u l=4u ng=1
xlb c1 c0 vss vss sg13_hv_nmos w=4u l=4u ng=1

* gain stage: 2.5 load widths against a 2x current, so that sn = hg reads low
xg c2 c1 vss vss sg13_hv_nmos w=10u l=4u ng=2
xgl c2 pb_n vdd vdd sg13_hv_pmos w=8u l=2u ng=2

* buffer; cmp follows c2, high when v(sn) > v(hg)
xi_p c3 c2 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xi_n c3 c2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* output at vddd: hv gates take the 3.3 v swing of c3
xo_p cmp c3 vddd vddd sg13_hv_pmos w=2u l=0.4u ng=1
xo_n cmp c3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* power-down: the pmos bias line to vdd and the gain stage's output to vss, so that no
* inverter input floats between the rails once vbn is off
xpd_pb pb_n pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xpd_c2 c2 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* wire load
cwsn sn vss 20f
cwc cmp vss 5f
.ends enkir_copier
