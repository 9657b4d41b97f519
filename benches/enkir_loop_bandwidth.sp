enkir_loop bandwidth
.include ../ip/enkir_input_pair.sp
.include ../ip/enkir_z.sp
.include ../ip/enkir_replica.sp
.include ../ip/enkir_mirror.sp
.include ../ip/enkir_mirror_bias.sp
.include ../build/ip/enkir_dac.sp
.include code_sweep.inc

* code pins rest at 0 below the swept bits
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
vp5 p5 0 0

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u

* pixel model and z; the source level is set to v(cin) at each code, so ii carries ib alone
vpix src 0 dc 1.5 ac 1
rpix src in 1k
cpix in 0 0.3p
xz in cin vss enkir_z

* main branch, ammeters at the loop's ii and io pins
xin cin iin cinr iir vbp vbcp vbcn vdd vss enkir_input_pair
vii iin ii 0
xloop ii cin s1 s2 io vdd vss enkir_loop
vio main_io io 0

* output branch as in the core, the mirror's and the replica's outputs held at the pixel's 1.5 v
* the steering gates as the trim leaves them at rest: pin side on its bias, the other off
xrep out ior dm main_io vbco vss vbcn vbco vdd vss enkir_replica
xmir dm out vss vbm vbm vdd vdd enkir_mirror
xmb dm vbm vbn vdd vdd vss enkir_mirror_bias
vout out 0 1.5

* replica branch, so that the dac's replica outputs sit as in the core
xloopr iir cinr s1r s2r ior vdd vss enkir_loop

xdac iref d0 d1 d2 d3 d4 d5 vss vdd vss vdd s1 s2 s1r s2r vbn vbcn vbco vbp vbcp vdd vss enkir_dac

.control
set num_threads=1

foreach code 0 32 63
  alter vcode dc = $code
  op
  let level = v(cin)
  alter vpix dc = $&level
  op
  let ii_ua = i(vii) * 1e6
  let io_ua = i(vio) * 1e6
  echo "ii_code{$code}_ua = $&ii_ua"
  echo "io_code{$code}_ua = $&io_ua"
  destroy all

  * code 0 and 32 rise before they fall, so the post takes the first 3 db departure either way
  ac dec 50 100k 100g
  let gain = mag(i(vio) / i(vii))
  wrdata loop_gain_{$code}.txt gain
  destroy all
end
.endc
.end
