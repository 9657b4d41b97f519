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

xdut inp iref d0 d1 d2 d3 d4 d5 hold inject sample t0 t1 t2 t3 t4 t5 t6 cmp vdd vddd vss enkir
.include logic_idle.inc

.control
set num_threads=1

* codes nearest +20 kohm and -50 kohm, at or beyond, from the dc admittance of each code in
* turn; the admittance falls with the code, so the search stops past -50 kohm
set poscode = -1
set negcode = -1
set vcinpos = 0
set vcinneg = 0
let cc = 0
while cc < 64
  alter vcode dc = cc
  alter vlevel dc = -0.01
  op
  set ilow = "$&i(vamm)"
  set vlow = "$&v(in)"
  destroy all
  alter vlevel dc = 0.0099
  op
  let yin = (i(vamm) - ($ilow)) / (v(in) - ($vlow))
  let vcinhere = v(xdut.cin)
  if $poscode < 0 & yin > 0 & yin <= 50u
    set poscode = "$&cc"
    set vcinpos = "$&vcinhere"
  end
  if yin < 0 & yin >= -20u
    set negcode = "$&cc"
    set vcinneg = "$&vcinhere"
  end
  if yin < -20u
    destroy all
    break
  end
  destroy all
  let cc = cc + 1
end
echo "thd_codes $poscode $negcode"
echo "vcin_pos = $vcinpos"
echo "vcin_neg = $vcinneg"
destroy all

* one transient at each code
alter vlevel dc = 0
save vamm#branch
foreach which $poscode $negcode
  alter vcode dc = $which
  tran 1n 8u 0 2n
  wrdata thd_code{$which}.txt i(vamm)
  destroy all
end
.endc
.end
