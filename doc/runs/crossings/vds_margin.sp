enkir vds margin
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

vpix src 0 1.5
rpix src in 1k
cpix in 0 0.3p

xdut in vx iref d0 d1 d2 d3 d4 d5 pd hold inject sample t0 t1 t2 t3 t4 t5 t6 cmp pdl vdd vddd vss enkir
.include ../../../benches/logic_idle.inc

.control
set num_threads=1

* vds over the saturation voltage of m1 and m4 in both loops and of every cascode above them,
* schematic device names
foreach code 0 63
  alter vcode dc = $code
  op
  let main_m4 = @n.xdut.xcore.xloop.xm4.nsg13_hv_nmos[vsat] * 1e3
  let replica_m4 = @n.xdut.xcore.xloopr.xm4.nsg13_hv_nmos[vsat] * 1e3
  let main_m1 = @n.xdut.xcore.xloop.xm1.nsg13_hv_nmos[vsat] * 1e3
  let replica_m1 = @n.xdut.xcore.xloopr.xm1.nsg13_hv_nmos[vsat] * 1e3
  echo "m4_main_margin_code{$code}_mv = $&main_m4"
  echo "m4_replica_margin_code{$code}_mv = $&replica_m4"
  echo "m1_main_margin_code{$code}_mv = $&main_m1"
  echo "m1_replica_margin_code{$code}_mv = $&replica_m1"

  * cascodes: m1's, the output branches' and the mirror's
  let main_m1_cascode = @n.xdut.xcore.xin.xcas.nsg13_hv_nmos[vsat] * 1e3
  let replica_m1_cascode = @n.xdut.xcore.xin.xcasr.nsg13_hv_nmos[vsat] * 1e3
  let main_inner = @n.xdut.xcore.xrep.xmain_inner.nsg13_hv_nmos[vsat] * 1e3
  let main_outer = @n.xdut.xcore.xrep.xmain_outer.nsg13_hv_nmos[vsat] * 1e3
  let replica_inner = @n.xdut.xcore.xrep.xinner.nsg13_hv_nmos[vsat] * 1e3
  let replica_outer = @n.xdut.xcore.xrep.xouter.nsg13_hv_nmos[vsat] * 1e3
  let mirror_in = @n.xdut.xcore.xmir.xmca.nsg13_hv_pmos[vsat] * 1e3
  let mirror_out = @n.xdut.xcore.xmir.xmcb.nsg13_hv_pmos[vsat] * 1e3
  echo "m1_cascode_main_margin_code{$code}_mv = $&main_m1_cascode"
  echo "m1_cascode_replica_margin_code{$code}_mv = $&replica_m1_cascode"
  echo "inner_main_margin_code{$code}_mv = $&main_inner"
  echo "outer_main_margin_code{$code}_mv = $&main_outer"
  echo "inner_replica_margin_code{$code}_mv = $&replica_inner"
  echo "outer_replica_margin_code{$code}_mv = $&replica_outer"
  echo "mirror_in_cascode_margin_code{$code}_mv = $&mirror_in"
  echo "mirror_out_cascode_margin_code{$code}_mv = $&mirror_out"
  destroy all
end
.endc
.end
