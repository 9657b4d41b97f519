enkir flatness
.include ../ip/enkir.sp
.include ../ip/enkir_core.sp
.include ../ip/enkir_dac.sp
.include code_sweep.inc

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u

* code pins rest at 0 below the swept bits
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
vp5 p5 0 0

* pixel model
vpix src 0 dc 1.5 ac 1
vlevel src1 src 0
rpix src1 in 1k
cpix in 0 0.3p
vamm in inp 0

xdut inp vx iref d0 d1 d2 d3 d4 d5 pd hold inject sample t0 t1 t2 t3 t4 t5 t6 cmp pdl vdd vddd vss enkir
.include logic_idle.inc

.control
set num_threads=1

* first code at or above +20 kohm, from the dc admittance of codes 0 to 15 (codes 3 to 6 at the
* four corners); none found fails the bench
dc vlevel -0.01 0.01 0.0199 vcode 0 15.01 0.0625
let points = length(v(code)) / 2
let poscode = -1
let m = 0
while m < points
  let c = v(code)[2 * m]
  if c = floor(c)
    let yin = (i(vamm)[2 * m + 1] - i(vamm)[2 * m]) / (v(in)[2 * m + 1] - v(in)[2 * m])
    if yin > 0 & yin <= 50u
      let poscode = c
      let zdc = 1 / yin
      let vcin = v(xdut.cin)[2 * m]
      echo "flatness_code $&poscode $&zdc"
      echo "vcin = $&vcin"
      break
    end
  end
  let m = m + 1
end
set poscode = "$&poscode"
destroy all

* zin with the pixel's 0.3 pF counted, and the ip's own admittance without it
alter vcode dc = $poscode
ac dec 40 1k 100meg
let zin = 1 / (i(vamm) / v(inp) + j(2 * pi * frequency * 0.3p))
let zmag = mag(zin)
let cown = imag(i(vamm) / v(inp)) / (2 * pi * real(frequency))
wrdata flatness_ac.txt zmag
wrdata flatness_own.txt cown
.endc
.end
