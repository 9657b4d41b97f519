enkir window
.include ../../../ip/enkir.sp
.include ../../../ip/enkir_core.sp
.include ../../../ip/enkir_dac.sp
.include ../../../benches/code_sweep.inc

vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
vp5 p5 0 0

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u

* pixel model: 1 kohm and 0.3 pF at the node, the source swept
vpix src 0 0.8
rpix src in 1k
cpix in 0 0.3p

xdut in vx iref d0 d1 d2 d3 d4 d5 pd hold inject sample t0 t1 t2 t3 t4 t5 t6 cmp pdl vdd vddd vss enkir
.include ../../../benches/logic_idle.inc

.control
set num_threads=1
save in xdut.cin vpix#branch

foreach code 0 16 32 48 63
  alter vcode dc = $code
  dc vpix 0.8 2.4 0.005
  wrdata window_code{$code}.txt v(in) i(vpix) v(xdut.cin)

  * point 140 of the sweep is the source at 1.5 v
  let pin = -i(vpix)[140] * 1e9
  let level = v(xdut.cin)[140]
  echo "pin_code{$code}_na = $&pin"
  echo "cin_code{$code}_v = $&level"
  destroy all
end
.endc
.end
