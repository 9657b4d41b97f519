.subckt enkir_core cin out vx iref d0 d1 d2 d3 d4 d5 pd hold inject sample t0 t1 t2 t3 t4 t5 t6 cmp pdl vdd vddd vss
* main branch; the input stage meets z at cx, behind the trim's switch, and cx drives the
* loop's follower gates
xin cx ii cinr iir vbp vbcp vbcn vdd vss enkir_input_pair
xloop ii cx s1 s2 io vdd vss enkir_loop
xmir dm out sn vbm gout gsn vdd enkir_mirror
xmb dm vbm vbn pd_yb vdd vss enkir_mirror_bias

* replica branch, its input stage in the pair above; no signal at cinr
xloopr iir cinr s1r s2r ior vdd vss enkir_loop
xrep out ior dm io grin grdd vbcn vbco vdd vss enkir_replica

* the level about which zin acts, from the replica's cinr
xvx cinr vx vx vbn pd_y pd_yb vdd vss enkir_vx

* trim: steering, test current and copier
xsense sn cin cx vbm gout gsn vbco grin grdd vbp vbcp hold_y hold_yb inject_y inject_yb pd_y vdd vss enkir_sense
xcopier sn hg cmp sample_y sample_yb vbn pd_y pd_yb vdd vddd vss enkir_copier

* control currents, bias and trim dac
xdac iref d0 d1 d2 d3 d4 d5 hold_y hold_yb pd_y pd_yb s1 s2 s1r s2r vbn vbcn vbco vbp vbcp vdd vss enkir_dac
xtrim t0_y t1_y t2_y t3_y t4_y t5_y t6_y t0_yb t1_yb t2_yb t3_yb t4_yb t5_yb t6_yb
+ s1 s2 s1r s2r vbn vss enkir_trim_dac

* power-down pin, and its copy at vddd for the logic
xpd pd pd_y pd_yb pdl vdd vddd vss enkir_pd

* logic inputs from vddd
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
.ends enkir_core
