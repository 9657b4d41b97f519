enkir matching
.include ../ip/enkir_core.sp
.include ../ip/enkir_dac.sp
.include code_sweep.inc

* code pins rest at 0 below the swept bits; code 32, one mismatch sample a run
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
vp5 p5 0 0

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u

* enkir as its top cell wires it, opened for ammeters at z and out and a test current at cin;
* as in the coverage bench, real parts answer the source and imaginary parts the test current
vpix src0 0 dc 1.5 ac 1 0
* while vfollow is 1 the source follows v(vx); at 0 it is vpix alone
vfollow follow 0 0
bfollow src src0 v = v(follow) * (v(vx) - 1.5)
rpix src in 1k
cpix in 0 0.3p
vzm in zt 0
xz zt cin vss enkir_z
itest 0 cin dc 0 ac 1u 90
xcore cin out vx iref d0 d1 d2 d3 d4 d5 pd hold inject sample t0 t1 t2 t3 t4 t5 t6 cmp pdl vdd vddd vss enkir_core
.include logic_idle.inc
vout out in 0

.control
set num_threads=1
alter vcode dc = 32

* k of this sample's own core at its own operating point
ac lin 1 100 100
let c1 = re(i(vzm))
let c2 = im(i(vzm)) + 1u
let v1 = re(v(in))
let v2 = im(v(in))
let o1 = re(i(vout))
let o2 = im(i(vout))
let k = (o1 * v2 - o2 * v1) / (c1 * v2 - c2 * v1)
echo "k_mid = $&k"
destroy all

* residual current of the same sample: pin current on the line through two
* solutions beside v(cin), taken to v(in) = v(cin)
op
let vx = v(cin)
echo "vcin = $&vx"
let level = vx - 0.005
set level = "$&level"
destroy all
alter vpix dc = $level
op
let xa = v(in) - v(cin)
let ia = -i(vpix)
set xa = "$&xa"
set ia = "$&ia"
destroy all
alter vpix dc = $level + 0.01
op
let xb = v(in) - v(cin)
let ib = -i(vpix)
let residual = ($ia - $xa * (ib - $ia) / (xb - $xa)) * 1e6
echo "residual_code32_ua = $&residual"
destroy all

* the level output of the same sample: v(vx) - v(cin), and the pin current with the source
* following v(vx)
alter vpix dc = 1.5
alter vfollow dc = 1
foreach code 0 32 63
  alter vcode dc = $code
  op
  let offset = (v(vx) - v(cin)) * 1e3
  let pin = -i(vpix) * 1e6
  echo "vx_offset_code{$code}_mv = $&offset"
  echo "vx_current_code{$code}_ua = $&pin"
  destroy all
end
.endc
.end
