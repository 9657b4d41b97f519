enkir replica headroom
* drains of m1 and m4 and of the inner cascodes in the main and the replica loop, and v(in),
* at codes 0, 40 and 63; v_ds over psp's saturation voltage (vdss) of every cascode and of
* m1, m4 and the mirror's sources at codes 0 and 63. the corner comes from corner.inc
.include ../../build/runs/corner.inc
.include ../../build/runs/options.inc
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
  echo "code $c ii $&v(xdut.xcore.ii) iir $&v(xdut.xcore.iir) io $&v(xdut.xcore.io) ior $&v(xdut.xcore.ior) main_a $&v(xdut.xcore.xrep.main_a) out_a $&v(xdut.xcore.xrep.out_a) vbcn $&v(xdut.xcore.vbcn) vbco $&v(xdut.xcore.vbco) vbcp $&v(xdut.xcore.vbcp) vbm $&v(xdut.xcore.vbm) in $&v(in)"
  if $c = 40
    continue
  end

  * cascodes: mirror, output branches, m1's in each input stage
  let mirror_in = @n.xdut.xcore.xmir.xmca.nsg13_hv_pmos[vsat] * 1e3
  let mirror_out = @n.xdut.xcore.xmir.xmcb.nsg13_hv_pmos[vsat] * 1e3
  let main_inner = @n.xdut.xcore.xrep.xmain_inner.nsg13_hv_nmos[vsat] * 1e3
  let main_outer = @n.xdut.xcore.xrep.xmain_outer.nsg13_hv_nmos[vsat] * 1e3
  let replica_inner = @n.xdut.xcore.xrep.xinner.nsg13_hv_nmos[vsat] * 1e3
  let replica_outer = @n.xdut.xcore.xrep.xouter.nsg13_hv_nmos[vsat] * 1e3
  let m1_main = @n.xdut.xcore.xin.xcas.nsg13_hv_nmos[vsat] * 1e3
  let m1_replica = @n.xdut.xcore.xin.xcasr.nsg13_hv_nmos[vsat] * 1e3
  echo "cascode_mv code $c mirror_in $&mirror_in mirror_out $&mirror_out main_inner $&main_inner main_outer $&main_outer replica_inner $&replica_inner replica_outer $&replica_outer m1_main $&m1_main m1_replica $&m1_replica"

  * the devices under them
  let source_in = @n.xdut.xcore.xmir.xma.nsg13_hv_pmos[vsat] * 1e3
  let source_out = @n.xdut.xcore.xmir.xmb.nsg13_hv_pmos[vsat] * 1e3
  let m1 = @n.xdut.xcore.xloop.xm1.nsg13_hv_nmos[vsat] * 1e3
  let m4 = @n.xdut.xcore.xloop.xm4.nsg13_hv_nmos[vsat] * 1e3
  let m1r = @n.xdut.xcore.xloopr.xm1.nsg13_hv_nmos[vsat] * 1e3
  let m4r = @n.xdut.xcore.xloopr.xm4.nsg13_hv_nmos[vsat] * 1e3
  echo "device_mv code $c mirror_source_in $&source_in mirror_source_out $&source_out m1_main $&m1 m4_main $&m4 m1_replica $&m1r m4_replica $&m4r"
end
.endc
.end
