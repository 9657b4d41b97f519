enkir startup
.include ../ip/enkir.sp
.include ../ip/enkir_core.sp
.include ../ip/enkir_dac.sp

* supply from rest with a 1 us ramp; the held run swaps in a flat supply.
* the reference current rises with the supply, as the source that feeds iref does:
* a full 10 uA forced into a circuit at 0 v left ngspice no first time step at cold
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
vss vss 0 0
iref vdd iref pwl(0 0 1u 10u)
vlevel level 0 {vdd}
rlevel level 0 1meg
vleveld leveld 0 {vddd}
rleveld leveld 0 1meg

* pixel model
vpix src 0 1.5
rpix src in 1k
cpix in 0 0.3p

* code pins follow the supply, all high or all low
vcode bits 0 pwl(0 0 1u {vdd})
rd0 bits d0 1k
rd1 bits d1 1k
rd2 bits d2 1k
rd3 bits d3 1k
rd4 bits d4 1k
rd5 bits d5 1k

* trim logic at rest after its search, its levels from vddd
rhold hold 0 1k
rinject inject 0 1k
rsample vddd sample 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 0 1k
rt5 t5 0 1k
rt6 vddd t6 1k
ccmp cmp 0 5f

* power-down low; loads at vx and pdl
rpd pd 0 1k
cvx vx 0 1p
cpdl pdl 0 5f

xdut in vx iref d0 d1 d2 d3 d4 d5 pd hold inject sample t0 t1 t2 t3 t4 t5 t6 cmp pdl vdd vddd vss enkir

* both loops held off while the operating point is solved, released at 0. held, the nodes
* under the loops float, and with the vx buffer's miller branch beside them that operating
* point failed every method at fast and cold: 100 gohm from each node to ground gives it one
* solution and moves the supply current by nanoamps
.option rshunt=1e11
.ic v(xdut.xcore.cx)=0 v(xdut.xcore.cinr)=0

.control
set num_threads=1
* the supply levels from their sources' values, with no operating point of the circuit at rest
let high = @vlevel[dc]
set hv = "$&high"
let low = @vleveld[dc]
set lv = "$&low"
save vdd#branch xdut.cin

* from rest
alter vcode pwl = [ 0 0 1u 0 ]
tran 2n 16u 0 10n
wrdata startup_ramp_0.txt i(vdd) v(xdut.cin)
destroy all
alter vcode pwl = [ 0 0 1u $hv ]
tran 2n 16u 0 10n
wrdata startup_ramp_63.txt i(vdd) v(xdut.cin)
destroy all

* supply up, loops held
alter vdd pwl = [ 0 $hv 1u $hv ]
alter vddd pwl = [ 0 $lv 1u $lv ]
alter iref pwl = [ 0 10u 1u 10u ]
alter vcode pwl = [ 0 0 1u 0 ]
tran 2n 15u 0 10n
wrdata startup_held_0.txt i(vdd) v(xdut.cin)
destroy all
alter vcode pwl = [ 0 $hv 1u $hv ]
tran 2n 15u 0 10n
wrdata startup_held_63.txt i(vdd) v(xdut.cin)
.endc
.end
