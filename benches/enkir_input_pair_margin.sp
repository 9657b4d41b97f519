enkir_input_pair phase margin
.include ../ip/enkir_input_pair.sp
.include ../ip/enkir_z.sp
.include ../ip/enkir_loop.sp
.include ../ip/enkir_replica.sp
.include ../ip/enkir_mirror.sp
.include ../ip/enkir_mirror_bias.sp
.include ../build/ip/enkir_dac.sp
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

* pixel model and z at cx; the source level is set to v(cx) at each code, so z carries no dc
vpix src 0 1.5
rpix src in 1k
cpix in 0 0.3p
xz in cx vss enkir_z

* both input stages, a tian probe between each input node and its loop's follower gates
xin cx ii cinr iir vbp vbcp vbcn vdd vss enkir_input_pair
vprobe cx g dc 0 ac 0
iprobe 0 cx dc 0 ac 0
xloop ii g s1 s2 io vdd vss enkir_loop
vprober cinr gr dc 0 ac 0
iprober 0 cinr dc 0 ac 0
xloopr iir gr s1r s2r ior vdd vss enkir_loop

* output branch as in the core, the mirror's and the replica's outputs held at the pixel's 1.5 v
* the steering gates as the trim leaves them at rest: pin side on its bias, the other off
xrep out ior dm io vbco vss vbcn vbco vdd vss enkir_replica
xmir dm out vss vbm vbm vdd vdd enkir_mirror
xmb dm vbm vbn vdd vdd vss enkir_mirror_bias
vout out 0 1.5

xdac iref d0 d1 d2 d3 d4 d5 vss vdd vss vdd s1 s2 s1r s2r vbn vbcn vbco vbp vbcp vdd vss enkir_dac

.control
set num_threads=1

foreach code 0 32 63
  alter vcode dc = $code
  op
  let level = v(cx)
  alter vpix dc = $&level
  echo "vcx_$code = $&level"
  destroy all

  * tian: voltage then current injection, main then replica
  foreach probe 1 2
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
    let crossover = fu_{$probe}_{$code}
    let margin = 180 + ph_{$probe}_{$code}
    echo "margin_row $code $probe $&crossover $&margin"
    destroy all
  end
end
.endc
.end
