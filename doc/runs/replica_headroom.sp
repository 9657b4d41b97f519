enkir replica headroom
* drains of m1 and m4 and of the inner cascodes in the main and the replica loop, and v(in),
* at codes 0, 40 and 63, tt
.include ../../build/runs/models.inc
.include ../../build/runs/options.inc
.param vdd=3.3 vddd=1.2
.include ../../ip/enkir.sp
.include ../../ip/enkir_core.sp
.include ../../ip/enkir_dac.sp
.include ../../ip/enkir_dac_unit.sp
.include ../../ip/enkir_input.sp
.include ../../ip/enkir_loop.sp
.include ../../ip/enkir_mirror.sp
.include ../../ip/enkir_replica.sp
.include ../../ip/enkir_sense.sp
.include ../../ip/enkir_copier.sp
.include ../../ip/enkir_trim_dac.sp
.include ../../ip/enkir_level.sp
.include ../../ip/enkir_vx.sp
.include ../../ip/enkir_pd.sp
.include ../../benches/code_sweep.inc
.include ../../benches/logic_idle.inc
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
vp5 p5 0 0
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
vpix src 0 1.5
rpix src in 1k
cpix in 0 0.3p
xdut in vx iref d0 d1 d2 d3 d4 d5 pd hold inject sample t0 t1 t2 t3 t4 t5 t6 cmp pdl vdd vddd vss enkir
.control
set num_threads=1
foreach c 0 40 63
  alter vcode dc = $c
  op
  echo "code $c ii $&v(xdut.xcore.ii) iir $&v(xdut.xcore.iir) io $&v(xdut.xcore.io) ior $&v(xdut.xcore.ior) main_a $&v(xdut.xcore.xrep.main_a) out_a $&v(xdut.xcore.xrep.out_a) vbcn $&v(xdut.xcore.vbcn) vbco $&v(xdut.xcore.vbco) in $&v(in)"
end
.endc
.end
