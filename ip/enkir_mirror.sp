.subckt enkir_mirror din dout vbm vdd
* low-voltage cascode 1:1, 20 to 350 uA
* 120 um2 a side keeps the pair to 0.5%, w/l 120 leaves 0.3 V of vsd at 350 uA
xma sa din vdd vdd sg13_hv_pmos w=120u l=1u ng=12
xmb sb din vdd vdd sg13_hv_pmos w=120u l=1u ng=12

* cascodes: w/l 240 for a low vsg under vbm, which follows the mirror's current
xmca din vbm sa vdd sg13_hv_pmos w=120u l=0.5u ng=12
xmcb dout vbm sb vdd sg13_hv_pmos w=120u l=0.5u ng=12
.ends enkir_mirror
