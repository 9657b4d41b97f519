.subckt enkir_mirror_bias din vbm vbn pdb vdd vss
* the mirror's cascode gate, following its current: vbm sits a diode's vsg under vdd, the diode
* fed by 1/45 of the mirror's current plus 1.25 uA. from 24 to 265 uA in the mirror (codes 0 and
* 63) it falls by 0.45 v, where a fixed gate leaves either the input cascode at code 0 or the
* sources at code 63 under 100 mv over vdss

* copy of the mirror's sources at 1/48, no cascode: its 2 v more vsd makes it 1/45
xcopy tc din vdd vdd sg13_hv_pmos w=1.75u l=0.7u ng=1
xtn tc tc vss vss sg13_hv_nmos w=2u l=2u ng=1
xsink vbm tc vss vss sg13_hv_nmos w=2u l=2u ng=1

* floor, 1.25 uA from vbn (0.53 of a dac unit), so that the diode's square law does not
* overshoot at code 63
xfloor vbm vbn vss vss sg13_hv_nmos w=2.4u l=4.5u ng=1

* the diode, w/l 0.65: the cascode and the sources at least 144 and 162 mv over vdss at codes
* 0 and 63 over the four corners and ff at 3.0 v, 85 c
xdiode vbm vbm vdd vdd sg13_hv_pmos w=1.3u l=2u ng=1

* power-down: vbm to vdd, the mirror's cascodes off, and din to vdd, so that the sources and
* the copy are off too; with the cascodes off din has no path of its own and falls
xpd_vbm vbm pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xpd_din din pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1

* wire load
cwtc tc vss 5f
cwvbm vbm vss 20f
.ends enkir_mirror_bias
