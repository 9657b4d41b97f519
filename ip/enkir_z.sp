.subckt enkir_z in cin vss
* 10 kohm of rppd, 2 um wide against its own mismatch and for a small end resistance, in four
* segments of equal length joined in series; each segment's two heads add 35 ohm, so the
* segments are 19.075 um where one strip was 77.1 um (9999.9 against 9998.2 ohm at tt)
xs1 in n1 vss rppd w=2u l=19.075u b=0
xs2 n1 n2 vss rppd w=2u l=19.075u b=0
xs3 n2 n3 vss rppd w=2u l=19.075u b=0
xs4 n3 cin vss rppd w=2u l=19.075u b=0
.ends enkir_z
