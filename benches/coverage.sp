enkir coverage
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

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u

* lone z of the same geometry, 1 v across it
vz za 0 1
xzl za 0 vss enkir_z

* enkir as its top cell wires it, opened for ammeters at z and out and a test current at cin;
* the pixel source drives in phase and the test current in quadrature, so that one small-signal
* solution holds two: real parts from the source, imaginary parts from the test current.
* the source's dc level follows vx, as the pixel's bias does, so that z carries no dc current
bfollow level 0 v = v(vx)
vpix src level dc 0 ac 1 0
rpix src in 1k
cpix in 0 0.3p
vzm in zt 0
xz zt cin vss enkir_z
itest 0 cin dc 0 ac 1u 90
xcore cin out vx iref d0 d1 d2 d3 d4 d5 pd hold inject sample t0 t1 t2 t3 t4 t5 t6 cmp pdl vdd vddd vss enkir_core
.include logic_idle.inc
vout out in 0

.control
set num_threads=1
op
let zval = -1/i(vz)
echo "coverage_z $&zval"
destroy all

* operating point at the ends and the middle
foreach code 0 32 63
  alter vcode dc = $code
  op
  echo "coverage_dc $code $&v(in) $&v(cin)"
  destroy all
end

* one small-signal solution a code at 100 hz, where the circuit's own phase is below 1e-5
let code = 0
while code < 64
  alter vcode dc = code
  set number = "$&code"
  ac lin 1 100 100
  let parts = vector(8)
  let parts[0] = re(v(in))
  let parts[1] = im(v(in))
  let parts[2] = re(v(cin))
  let parts[3] = im(v(cin))
  let parts[4] = re(i(vzm))
  let parts[5] = im(i(vzm))
  let parts[6] = re(i(vout))
  let parts[7] = im(i(vout))
  let pin = vector(2)
  let pin[0] = re(i(vpix))
  let pin[1] = im(i(vpix))
  echo coverage_ac $number $&parts $&pin
  destroy all
  let code = code + 1
end
.endc
.end
