.subckt enkir_trim_dac t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b i1 i2 i1r i2r vbn vss
* sinks in fingers of w=0.9u l=4.5u, a fifth of the dac unit's w/l, 0.45 uA each, which
* puts the span near +-7 % of k; below bit 2 the fingers go in series stacks, since the
* lsb (0.11 uA) would need w=0.23u
* steering pairs: the dac unit's minimum pair, with 2 v of gate drive and more

* main, bit 0: 0.112 uA, stack of 4
xm0_src0 m0_s vbn m0_n1 vss sg13_hv_nmos w=0.9u l=4.5u ng=1
xm0_src1 m0_n1 vbn m0_n2 vss sg13_hv_nmos w=0.9u l=4.5u ng=1
xm0_src2 m0_n2 vbn m0_n3 vss sg13_hv_nmos w=0.9u l=4.5u ng=1
xm0_src3 m0_n3 vbn vss vss sg13_hv_nmos w=0.9u l=4.5u ng=1
xm0_on1 i1 t0 m0_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm0_on2 i2 t0b m0_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* main, bit 1: 0.224 uA, stack of 2
xm1_src0 m1_s vbn m1_n1 vss sg13_hv_nmos w=0.9u l=4.5u ng=1
xm1_src1 m1_n1 vbn vss vss sg13_hv_nmos w=0.9u l=4.5u ng=1
xm1_on1 i1 t1 m1_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm1_on2 i2 t1b m1_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* main, bit 2: 0.448 uA, 1 finger
xm2_src m2_s vbn vss vss sg13_hv_nmos w=0.9u l=4.5u ng=1
xm2_on1 i1 t2 m2_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm2_on2 i2 t2b m2_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* main, bit 3: 0.896 uA, 2 fingers
xm3_src m3_s vbn vss vss sg13_hv_nmos w=1.8u l=4.5u ng=2
xm3_on1 i1 t3 m3_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm3_on2 i2 t3b m3_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* main, bit 4: 1.79 uA, 4 fingers
xm4_src m4_s vbn vss vss sg13_hv_nmos w=3.6u l=4.5u ng=4
xm4_on1 i1 t4 m4_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm4_on2 i2 t4b m4_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* main, bit 5: 3.58 uA, 8 fingers
xm5_src m5_s vbn vss vss sg13_hv_nmos w=7.2u l=4.5u ng=8
xm5_on1 i1 t5 m5_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm5_on2 i2 t5b m5_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* main, bit 6: 7.17 uA, 16 fingers
xm6_src m6_s vbn vss vss sg13_hv_nmos w=14.4u l=4.5u ng=16
xm6_on1 i1 t6 m6_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm6_on2 i2 t6b m6_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* replica, bit 0: 0.112 uA, stack of 4
xr0_src0 r0_s vbn r0_n1 vss sg13_hv_nmos w=0.9u l=4.5u ng=1
xr0_src1 r0_n1 vbn r0_n2 vss sg13_hv_nmos w=0.9u l=4.5u ng=1
xr0_src2 r0_n2 vbn r0_n3 vss sg13_hv_nmos w=0.9u l=4.5u ng=1
xr0_src3 r0_n3 vbn vss vss sg13_hv_nmos w=0.9u l=4.5u ng=1
xr0_on1 i1r t0 r0_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xr0_on2 i2r t0b r0_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* replica, bit 1: 0.224 uA, stack of 2
xr1_src0 r1_s vbn r1_n1 vss sg13_hv_nmos w=0.9u l=4.5u ng=1
xr1_src1 r1_n1 vbn vss vss sg13_hv_nmos w=0.9u l=4.5u ng=1
xr1_on1 i1r t1 r1_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xr1_on2 i2r t1b r1_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* replica, bit 2: 0.448 uA, 1 finger
xr2_src r2_s vbn vss vss sg13_hv_nmos w=0.9u l=4.5u ng=1
xr2_on1 i1r t2 r2_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xr2_on2 i2r t2b r2_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* replica, bit 3: 0.896 uA, 2 fingers
xr3_src r3_s vbn vss vss sg13_hv_nmos w=1.8u l=4.5u ng=2
xr3_on1 i1r t3 r3_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xr3_on2 i2r t3b r3_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* replica, bit 4: 1.79 uA, 4 fingers
xr4_src r4_s vbn vss vss sg13_hv_nmos w=3.6u l=4.5u ng=4
xr4_on1 i1r t4 r4_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xr4_on2 i2r t4b r4_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* replica, bit 5: 3.58 uA, 8 fingers
xr5_src r5_s vbn vss vss sg13_hv_nmos w=7.2u l=4.5u ng=8
xr5_on1 i1r t5 r5_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xr5_on2 i2r t5b r5_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* replica, bit 6: 7.17 uA, 16 fingers
xr6_src r6_s vbn vss vss sg13_hv_nmos w=14.4u l=4.5u ng=16
xr6_on1 i1r t6 r6_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xr6_on2 i2r t6b r6_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1

.ends enkir_trim_dac
