enkir loop weights
* k at code 32 with each loop device's threshold raised by 1 mV in turn, tt
.include ../../build/runs/models.inc
.include ../../build/runs/options.inc
.param vdd=3.3 vddd=1.2 d1=0 d2=0 d3=0 d4=0
.include ../../ip/enkir.sp
.include ../../ip/enkir_core.sp
.include ../../ip/enkir_dac.sp
.include ../../ip/enkir_input_pair.sp
.include ../../ip/enkir_z.sp
.include ../../ip/enkir_mirror.sp
.include ../../ip/enkir_mirror_bias.sp
.include ../../ip/enkir_replica.sp
.include ../../ip/enkir_sense.sp
.include ../../ip/enkir_copier.sp
.include ../../ip/enkir_trim_dac.sp
.include ../../ip/enkir_level.sp
.include ../../ip/enkir_vx.sp
.include ../../ip/enkir_pd.sp
* the loop with an offset source in series with each gate
.subckt enkir_loop ii g s1 s2 io vdd vss
v1 s1 g1 {d1}
v2 g g2 {d2}
v3 g g3 {d3}
v4 s2 g4 {d4}
xm1 ii g1 vss vss sg13_hv_nmos w=200u l=1u ng=20
xm2 vdd g2 s1 vss sg13_hv_nmos w=200u l=1u ng=20
xm3 vdd g3 s2 vss sg13_hv_nmos w=200u l=1u ng=20
xm4 io g4 vss vss sg13_hv_nmos w=200u l=1u ng=20
cws1 s1 vss 20f
cws2 s2 vss 20f
.ends enkir_loop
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
irefc vdd irefc 10u
vpix src 0 1.5
rpix src in 1k
cpix in 0 0.3p
xdut in vx iref d0 d1 d2 d3 d4 d5 pd hold inject sample t0 t1 t2 t3 t4 t5 t6 cmp pdl vdd vddd vss enkir
vz za 0 1
xz za 0 vss enkir_z
vstep step 0 0
bcin 0 cinc i = (v(in) - v(xdut.cin)) * (-i(vz)) + v(step) * 1u
bout outa 0 v = v(in)
vout outa outc 0
xcore cinc outc vxc irefc d0 d1 d2 d3 d4 d5 pd hold inject sample t0 t1 t2 t3 t4 t5 t6 cmpc pdlc vdd vddd vss enkir_core
ccmpc cmpc 0 5f
.control
set num_threads=1
alter vcode dc = 32
foreach dev 0 1 2 3 4
  if $dev > 0
    alterparam d{$dev} = 1m
    reset
    alter vcode dc = 32
  end
  dc vstep -1 1 0.999
  let k = -(i(vout)[2] - i(vout)[0]) / ((v(step)[2] - v(step)[0]) * 1u)
  echo "weight $dev $&k"
  destroy all
  if $dev > 0
    alterparam d{$dev} = 0
  end
end
.endc
.end
