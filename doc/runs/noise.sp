enkir noise
.include ../../ip/enkir.sp
.include ../../ip/enkir_core.sp
.include ../../ip/enkir_dac.sp
.include ../../ip/enkir_input_pair.sp
.include ../../ip/enkir_z.sp
.include ../../ip/enkir_loop.sp
.include ../../ip/enkir_mirror.sp
.include ../../ip/enkir_mirror_bias.sp
.include ../../ip/enkir_replica.sp
.include ../../ip/enkir_sense.sp
.include ../../ip/enkir_copier.sp
.include ../../ip/enkir_trim_dac.sp
.include ../../ip/enkir_level.sp
.include ../../ip/enkir_vx.sp
.include ../../ip/enkir_pd.sp
.include ../../benches/code_sweep.inc
.include ../../benches/logic_idle.inc
.include models.inc
.include options.inc
.param vdd=3.3
.param vddd=1.2

vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
vp5 p5 0 0
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u

* pin held at the pixel bias; the noiseless h turns the short-circuit current into volts
vsrc src 0 dc 1.5 ac 1
vsense src in 0
hsense sc 0 vsense 1
xdut in vx iref d0 d1 d2 d3 d4 d5 pd hold inject sample t0 t1 t2 t3 t4 t5 t6 cmp pdl vdd vddd vss enkir

* lone z beside it with no dc current, for its own thermal noise alone
vzsrc zs 0 dc 0 ac 1
vzsense zs za 0
hzsense zc 0 vzsense 1
xzl za 0 vss enkir_z

.control
set num_threads=1

* codes nearest +20, +200, -200 and -20 kohm at tt (coverage bench: 20.4, 186, -196, -20.6 kohm)
foreach code 6 29 34 52
  alter vcode dc = $code
  noise v(sc) vsrc dec 5 1k 100meg
  setplot noise1
  let density = onoise_spectrum
  let f = frequency
  let index = 0
  while index < length(f)
    let fi = f[index]
    let di = density[index]
    echo "noise_code$code $&fi $&di"
    let index = index + 5
  end
  echo "noise_total_code$code $&noise2.onoise_total"
  destroy all
end

noise v(zc) vzsrc dec 1 1k 1meg
setplot noise1
let density = onoise_spectrum
let d3 = density[3]
echo "noise_z $&d3"
.endc
.end
