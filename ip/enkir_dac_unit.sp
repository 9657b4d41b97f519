.subckt enkir_dac_unit o1 o2 d db vbn vbcn vss units=1
* 2.35 uA; 20 um2 holds a unit to about 0.8%, so i1/i2 at code 32 to under 0.3%
* units: the copies that switch together as one bit, carried as the devices' m; the kit
* scales delvto and factuo with m as for units summed, and draws dw and dl (3 nm, 0.07% of
* the source's 4.5 um) once a bit
xsrc s vbn vss vss sg13_hv_nmos w=4.5u l=4.5u ng=1 m={units}
* w/l 1.5 under vbcn leaves 0.28 to 0.35 V on the source, and the unit holds 1% down to 0.35 V at its output
xcas c vbcn s vss sg13_hv_nmos w=1.5u l=1u ng=1 m={units}
* steering pair, minimum size: little charge to kick o1 and o2, and triode when on
xon1 o1 d c vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m={units}
xon2 o2 db c vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m={units}

* wire load
cwc c vss {2e-15 * units}
.ends
