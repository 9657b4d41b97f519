enkir_mirror bandwidth
.include ../ip/enkir_input_pair.sp
.include ../ip/enkir_z.sp
.include ../ip/enkir_loop.sp
.include ../ip/enkir_replica.sp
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

* pin and dout both held at the pixel's bias level; the test current enters at cin
vhold hold 0 1.5
xz hold cin vss enkir_z
itest 0 cin dc 0 ac 1u

* main branch: m4 through the main cascodes into din
xin cin ii cinr iir vbp vbcp vbcn vdd vss enkir_input_pair
xloop ii cin s1 s2 io vdd vss enkir_loop
vdin dinm dm 0
vdout doutm hold 0
* the steering gates as the trim leaves them at rest: pin side on its bias, the other off
xmir dinm doutm vss vbm vbm vdd vdd enkir_mirror
xmb dinm vbm vbn vdd vdd vss enkir_mirror_bias

* replica branch, its output on the held pin
xloopr iir cinr s1r s2r ior vdd vss enkir_loop
xrep hold ior dm io vbco vss vbcn vbco vdd vss enkir_replica

xdac iref d0 d1 d2 d3 d4 d5 vss vdd vss vdd s1 s2 s1r s2r vbn vbcn vbco vbp vbcp vdd vss enkir_dac

.control
set num_threads=1

foreach code 0 32 63
  alter vcode dc = $code
  op
  let idin = i(vdin) * 1e6
  let idout = i(vdout) * 1e6
  echo "idin_code{$code}_ua = $&idin"
  echo "idout_code{$code}_ua = $&idout"
  destroy all

  ac dec 40 100k 3g
  let gain = i(vdout) / i(vdin)
  let drop = db(gain) - db(gain[0])
  meas ac f3db_{$code} when drop=-3 fall=1
  let mhz = f3db_{$code} / 1e6
  echo "bandwidth_code{$code}_mhz = $&mhz"
  let lowgain = mag(gain[0])
  echo "gain_code{$code} = $&lowgain"
  set last_{$code} = $&mhz
  destroy all
end

let worst = $last_0
if $last_32 < worst
  let worst = $last_32
end
if $last_63 < worst
  let worst = $last_63
end
echo "bandwidth_mhz = $&worst"
.endc
.end
