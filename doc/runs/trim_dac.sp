enkir trim dac, every code
* the steered difference i1 - i2 at each of the 128 codes, and its steps in lsb, tt
.include ../../build/runs/models.inc
.include ../../build/runs/options.inc
.param vdd=3.3
.include ../../ip/enkir_trim_dac.sp

vdd vdd 0 {vdd}
vss vss 0 0

* gate line: the dac's reference diode, 10 uA into 4.17 unit widths
iref vdd vbn 10u
xref vbn vbn vss vss sg13_hv_nmos w=18.766u l=4.5u ng=4

* outputs held near the loops' source level
vlevel level 0 0.7
v1 level i1 0
v2 level i2 0
v1r level i1r 0
v2r level i2r 0

* bit levels at vdd, each through 1 kohm
vt0 bt0 0 0
vt1 bt1 0 0
vt2 bt2 0 0
vt3 bt3 0 0
vt4 bt4 0 0
vt5 bt5 0 0
vt6 bt6 0 0
vt0b bt0b 0 3.3
vt1b bt1b 0 3.3
vt2b bt2b 0 3.3
vt3b bt3b 0 3.3
vt4b bt4b 0 3.3
vt5b bt5b 0 3.3
vt6b bt6b 0 3.3
rt0 bt0 t0 1k
rt1 bt1 t1 1k
rt2 bt2 t2 1k
rt3 bt3 t3 1k
rt4 bt4 t4 1k
rt5 bt5 t5 1k
rt6 bt6 t6 1k
rt0b bt0b t0b 1k
rt1b bt1b t1b 1k
rt2b bt2b t2b 1k
rt3b bt3b t3b 1k
rt4b bt4b t4b 1k
rt5b bt5b t5b 1k
rt6b bt6b t6b 1k

xdut t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b i1 i2 i1r i2r vbn vss enkir_trim_dac

.control
set num_threads=1
let steered = vector(128)
let skew = vector(128)
let code = 0
while code < 128
  let high0 = (floor(code / 1) - 2 * floor(code / 2)) * 3.3
  let low0 = 3.3 - high0
  let high1 = (floor(code / 2) - 2 * floor(code / 4)) * 3.3
  let low1 = 3.3 - high1
  let high2 = (floor(code / 4) - 2 * floor(code / 8)) * 3.3
  let low2 = 3.3 - high2
  let high3 = (floor(code / 8) - 2 * floor(code / 16)) * 3.3
  let low3 = 3.3 - high3
  let high4 = (floor(code / 16) - 2 * floor(code / 32)) * 3.3
  let low4 = 3.3 - high4
  let high5 = (floor(code / 32) - 2 * floor(code / 64)) * 3.3
  let low5 = 3.3 - high5
  let high6 = (floor(code / 64) - 2 * floor(code / 128)) * 3.3
  let low6 = 3.3 - high6
  alter vt0 dc = $&high0
  alter vt0b dc = $&low0
  alter vt1 dc = $&high1
  alter vt1b dc = $&low1
  alter vt2 dc = $&high2
  alter vt2b dc = $&low2
  alter vt3 dc = $&high3
  alter vt3b dc = $&low3
  alter vt4 dc = $&high4
  alter vt4b dc = $&low4
  alter vt5 dc = $&high5
  alter vt5b dc = $&low5
  alter vt6 dc = $&high6
  alter vt6b dc = $&low6
  op
  let steered[code] = i(v1) - i(v2)
  let skew[code] = i(v1) - i(v2) - i(v1r) + i(v2r)
  destroy all
  let code = code + 1
end

* steps in lsb of the end-to-end line
let lsb = (steered[127] - steered[0]) / 127
let worst = 0
let worst_code = 0
let code = 1
while code < 128
  let dnl = (steered[code] - steered[code - 1]) / lsb - 1
  if abs(dnl) > abs(worst)
    let worst = dnl
    let worst_code = code
  end
  let code = code + 1
end
let half_step_na = lsb / 2 * 1e9
let skew_na = vecmax(abs(skew)) * 1e9
echo "trim_dac half_step_na $&half_step_na"
echo "trim_dac worst_dnl_lsb $&worst at_code $&worst_code"
echo "trim_dac main_replica_skew_na $&skew_na"
.endc
.end
