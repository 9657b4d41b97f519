enkir thd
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

* pixel model, 100 mVpp at 1 MHz
vpix src 0 dc 1.5 sin(1.5 0.05 1meg 0 0 0)
vlevel src1 src 0
rpix src1 in 1k
cpix in 0 0.3p
vamm in inp 0

xdut inp vx iref d0 d1 d2 d3 d4 d5 pd hold inject sample t0 t1 t2 t3 t4 t5 t6 cmp pdl vdd vddd vss enkir
.include logic_idle.inc

.control
set num_threads=1

* codes nearest +20 kohm and -50 kohm, at or beyond, from the dc admittance of codes 0 to 15
* and 32 to 47 (codes 3 to 6 and 40 to 41 at the four corners); one not found fails the bench,
* as does a -50 kohm code at the end of its range
dc vlevel -0.01 0.01 0.0199 vcode 0 15.01 0.0625
let points = length(v(code)) / 2
let poscode = -1
let m = 0
while m < points
  let c = v(code)[2 * m]
  if c = floor(c)
    let yin = (i(vamm)[2 * m + 1] - i(vamm)[2 * m]) / (v(in)[2 * m + 1] - v(in)[2 * m])
    if poscode < 0 & yin > 0 & yin <= 50u
      let poscode = c
      let vcinpos = v(xdut.cin)[2 * m]
    end
  end
  let m = m + 1
end
set poscode = "$&poscode"
set vcinpos = "$&vcinpos"
destroy all

dc vlevel -0.01 0.01 0.0199 vcode 32 47.01 0.0625
let points = length(v(code)) / 2
let negcode = -1
let m = 0
while m < points
  let c = v(code)[2 * m]
  if c = floor(c)
    let yin = (i(vamm)[2 * m + 1] - i(vamm)[2 * m]) / (v(in)[2 * m + 1] - v(in)[2 * m])
    if yin < 0 & yin >= -20u
      let negcode = c
      let vcinneg = v(xdut.cin)[2 * m]
    end
  end
  let m = m + 1
end
if negcode = 47
  let negcode = -1
end
echo "thd_codes $poscode $&negcode"
echo "vcin_pos = $vcinpos"
echo "vcin_neg = $&vcinneg"
set negcode = "$&negcode"
destroy all

* one transient at each code
save vamm#branch
foreach which $poscode $negcode
  alter vcode dc = $which
  tran 1n 8u 0 2n
  wrdata thd_code{$which}.txt i(vamm)
  destroy all
end
.endc
.end
