.subckt enkir_mirror din dout dsn vbm gout gsn vdd
* low-voltage cascode 1:1, 20 to 350 uA
* 59 um2 a side: the pair to about 0.7%, and half the gate area of l=1u, so that the pole at
* din at code 3, slow, moves from about 71 to 100 mhz; w/l 120 leaves 0.3 V of vsd at 350 uA
xma sa din vdd vdd sg13_hv_pmos w=84u l=0.7u ng=12
xmb sb din vdd vdd sg13_hv_pmos w=84u l=0.7u ng=12

* cascodes: w/l 240 for a low vsg under vbm, which follows the mirror's current
xmca din vbm sa vdd sg13_hv_pmos w=120u l=0.5u ng=12

* the output is steered at its cascode: gout at vbm puts the current on the pin, gsn at vbm
* on the trim's sense node. no switch in series with the pin, whose own capacitance it was
xmcb dout gout sb vdd sg13_hv_pmos w=120u l=0.5u ng=12
* the sense side as wide as the pin's: at half the width its larger vsg lowered xmb's vsd
* while the trim measured, and the trim settled 1.3 % high at tt
xmcs dsn gsn sb vdd sg13_hv_pmos w=120u l=0.5u ng=12
.ends enkir_mirror
