enkir level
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

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u

* pixel model; its source follows vx while vfollow is 1, and rests at 1.5 v while it is 0
vfollow follow 0 1
bpix src 0 v = v(follow) * v(vx) + (1 - v(follow)) * 1.5
rpix src in 1k
cpix in 0 0.3p

xdut in vx iref d0 d1 d2 d3 d4 d5 pd hold inject sample t0 t1 t2 t3 t4 t5 t6 cmp pdl vdd vddd vss enkir
.include logic_idle.inc

.control
set num_threads=1
foreach source 1 0
  alter vfollow dc = $source
  foreach code 0 16 31 32 48 63
    alter vcode dc = $code
    op
    let pin = (v(src) - v(in)) / 1k
    let error = v(vx) - v(xdut.cin)
    echo "level $source $code $&v(xdut.cin) $&error $&pin"
    destroy all
  end
end
.endc
.end
