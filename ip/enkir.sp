.subckt enkir in vx iref d0 d1 d2 d3 d4 d5 pd hold inject sample t0 t1 t2 t3 t4 t5 t6 cmp pdl vdd vddd vss
* z: 10 kohm rppd, 2 um wide against its own mismatch and for a small end resistance
xz in cin vss rppd w=2u l=77.1u b=0
xcore cin in vx iref d0 d1 d2 d3 d4 d5 pd hold inject sample t0 t1 t2 t3 t4 t5 t6 cmp pdl vdd vddd vss enkir_core
.ends enkir
