enkir_vx level
.include ../ip/enkir.sp
.include ../ip/enkir_core.sp
.include ../ip/enkir_z.sp
.include ../ip/enkir_input_pair.sp
.include ../ip/enkir_loop.sp
.include ../ip/enkir_mirror.sp
.include ../ip/enkir_mirror_bias.sp
.include ../ip/enkir_replica.sp
.include ../ip/enkir_dac.sp
.include ../ip/enkir_sense.sp
.include ../ip/enkir_copier.sp
.include ../ip/enkir_trim_dac.sp
.include ../ip/enkir_level.sp
.include ../ip/enkir_pd.sp
.include ../ip/enkir_vx.sp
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

* pixel model, its source following vx as the pixel's bias does, so that no dc current
* flows in z and the error is the buffer's alone
bpix src 0 v = v(vx)
rpix src in 1k
cpix in 0 0.3p

xdut in vx iref d0 d1 d2 d3 d4 d5 pd hold inject sample t0 t1 t2 t3 t4 t5 t6 cmp pdl vdd vddd vss enkir
.include logic_idle.inc

.control
set num_threads=1
alter vcode dc = 0
op
let error = abs(v(vx) - v(xdut.cin)) * 1e3
echo "vcin_code0 = $&v(xdut.cin)"
echo "vx_code0 = $&v(vx)"
echo "vx_err_code0_mv = $&error"

alter vcode dc = 63
op
let error = abs(v(vx) - v(xdut.cin)) * 1e3
echo "vcin_code63 = $&v(xdut.cin)"
echo "vx_code63 = $&v(vx)"
echo "vx_err_code63_mv = $&error"

* the larger of the two, op1 holding code 0
let worst = (op1.error + error + abs(op1.error - error)) / 2
echo "vx_err_mv = $&worst"
.endc
.end
