enkir stability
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

* pixel model and z
vpix src 0 1.5
rpix src in 1k
cpix in 0 0.3p
xz in cin vss enkir_z

* the core's blocks, with a tian probe between each input stage and its loop's follower gates
xin cx ii cinr iir vbp vbcp vbcn vdd vss enkir_input_pair
vprobe cx g dc 0 ac 0
iprobe 0 cx dc 0 ac 0
xloop ii g s1 s2 io vdd vss enkir_loop
xmir dm in sn vbm gout gsn vdd enkir_mirror
xmb dm vbm vbn pd_yb vdd vss enkir_mirror_bias

vprober cinr gr dc 0 ac 0
iprober 0 cinr dc 0 ac 0
xloopr iir gr s1r s2r ior vdd vss enkir_loop
xrep in ior dm io grin grdd vbcn vbco vdd vss enkir_replica

* the vx buffer, with a tian probe in its feedback
xvx cinr fbv vx vbn pd_y pd_yb vdd vss enkir_vx
vprobev vx fbv dc 0 ac 0
iprobev 0 vx dc 0 ac 0

xsense sn cin cx vbm gout gsn vbco grin grdd vbp vbcp hold_y hold_yb inject_y inject_yb pd_y vdd vss enkir_sense
xcopier sn hg cmp sample_y sample_yb vbn pd_y pd_yb vdd vddd vss enkir_copier

xdac iref d0 d1 d2 d3 d4 d5 hold_y hold_yb pd_y pd_yb s1 s2 s1r s2r vbn vbcn vbco vbp vbcp vdd vss enkir_dac
xtrim t0_y t1_y t2_y t3_y t4_y t5_y t6_y t0_yb t1_yb t2_yb t3_yb t4_yb t5_yb t6_yb
+ s1 s2 s1r s2r vbn vss enkir_trim_dac

xpd pd pd_y pd_yb pdl vdd vddd vss enkir_pd
xlhold hold hold_y hold_yb vdd vddd vss enkir_level
xlinject inject inject_y inject_yb vdd vddd vss enkir_level
xlsample sample sample_y sample_yb vdd vddd vss enkir_level
xlt0 t0 t0_y t0_yb vdd vddd vss enkir_level
xlt1 t1 t1_y t1_yb vdd vddd vss enkir_level
xlt2 t2 t2_y t2_yb vdd vddd vss enkir_level
xlt3 t3 t3_y t3_yb vdd vddd vss enkir_level
xlt4 t4 t4_y t4_yb vdd vddd vss enkir_level
xlt5 t5 t5_y t5_yb vdd vddd vss enkir_level
xlt6 t6 t6_y t6_yb vdd vddd vss enkir_level
.include logic_idle.inc

.control
set num_threads=1

foreach code 0 32 63
  alter vcode dc = $code
  op
  echo "vcin_$code = $&v(cin)"
  destroy all

  * tian: voltage then current injection, main, replica and the vx buffer
  foreach probe 1 2 3
    if $probe = 1
      set vsource = vprobe
      set isource = iprobe
      set node = cx
    end
    if $probe = 2
      set vsource = vprober
      set isource = iprober
      set node = cinr
    end
    if $probe = 3
      set vsource = vprobev
      set isource = iprobev
      set node = vx
    end
    alter $vsource ac = 1
    ac dec 20 10k 3g
    let a = i($vsource)
    let b = v($node)
    set first = $curplot
    alter $vsource ac = 0
    alter $isource ac = 1
    ac dec 20 10k 3g
    alter $isource ac = 0
    let t = -1 / (1 - 1 / (2 * ({$first}.a * v($node) - {$first}.b * i($vsource)) + {$first}.b + i($vsource)))
    let gain = db(t)
    let phase = 180 / pi * cph(t)
    meas ac fu_{$probe}_{$code} when gain=0 fall=1
    meas ac ph_{$probe}_{$code} find phase at=fu_{$probe}_{$code}
    let margin = 180 + ph_{$probe}_{$code}
    echo "stability_row $code $&margin"
    destroy all
  end
end
.endc
.end
