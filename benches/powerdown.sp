enkir powerdown
.include ../ip/enkir.sp
.include ../ip/enkir_core.sp
.include ../ip/enkir_dac.sp
.include code_sweep.inc

* code pins rest at 0 below the swept bits
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
vp5 p5 0 0

* supplies; the ip's own pins through ammeters
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
vsupply vdd vdd_ip 0
vsupplyd vddd vddd_ip 0

* reference current from a kit pmos mirror, whose output can rise no further than vdd
* once the ip opens its reference switch
iset mref 0 10u
xmref mref mref vdd vdd sg13_hv_pmos w=4u l=2u ng=1
xmout iref_src mref vdd vdd sg13_hv_pmos w=4u l=2u ng=1
vrefm iref_src iref 0

* power-down from a 3.3 v driver through 1 kohm: high, and falling at 1 us in the transient;
* vpdoff at -vdd holds it low for the operating points of a run that never powered down
vpd pda 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vpdoff pdb pda 0
rpd pdb pd 1k

* trim logic after its search, or waiting with hold high while vhold is at vddd
vhold holds 0 0
rhold holds hold 1k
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

* pixel model; loads at vx and pdl
vpix src 0 1.5
rpix src in 1k
cpix in 0 0.3p
cvx vx 0 1p
cpdl pdl 0 5f

* powered down, most inner nodes have no dc path: 100 gohm from each node to ground gives the
* operating point one solution (1 tohm still left code 63 at slow to ngspice's transient
* operating point), and adds at most 36 pA a node to what is measured
.option rshunt=1e11

xdut in vx iref d0 d1 d2 d3 d4 d5 pd hold inject sample t0 t1 t2 t3 t4 t5 t6 cmp pdl vdd_ip vddd_ip vss enkir

.control
set num_threads=1
* the supply levels from their sources' values
let high = @vdd[dc]
let low_pd = -high
set low_pd = "$&low_pd"
let logic = @vddd[dc]
set logic = "$&logic"

* powered down: supply and pin current, with the logic done and with it waiting
foreach hold 0 1
  if $hold = 1
    alter vhold dc = $logic
  else
    alter vhold dc = 0
  end
  foreach level 0.5 1.5 2.5
    alter vpix dc = $level
    op
    let supply = i(vsupply) + i(vsupplyd) + i(vrefm)
    let pin = -i(vpix)
    echo "pd_row $hold $level $&supply $&pin $&v(vx)"
    destroy all
  end
end
alter vhold dc = 0

* wake at codes 0 and 63: the run that never powered down first, the source 100 mv above v(vx)
foreach code 0 63
  save all
  alter vcode dc = $code
  alter vpdoff dc = $low_pd
  alter vpix dc = 1.5
  op
  let level = v(vx) + 0.1
  set level = "$&level"
  destroy all
  alter vpix dc = $level
  op
  let supply = i(vsupply)
  let pin = -i(vpix)
  echo "wake_ref $code $level $&supply $&pin $&v(xdut.cin)"
  destroy all
  alter vpdoff dc = 0
  save vsupply#branch vpix#branch xdut.cin
  tran 2n 9u 0 5n
  let supply = i(vsupply)
  let pin = -i(vpix)
  wrdata wake_{$code}.txt supply pin v(xdut.cin)
  destroy all
end
.endc
.end
