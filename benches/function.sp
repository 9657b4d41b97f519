enkir function
.include ../ip/enkir.sp
.include ../ip/enkir_core.sp
.include ../ip/enkir_dac.sp
.include code_sweep.inc

* one code a period: code step at 0, +10 mV at 100 ns, -10 mV at 250 ns
.param period=400n

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u

* pixel model: source steps through 1 kohm, 0.3 pF at the node
vpix src0 0 pulse(1.5 1.51 100n 1n 1n 149n {period})
vlevel src src0 0
rpix src in 1k
cpix in 0 0.3p

* code pins count up in the transient, one code a period with 1 ns edges;
* in the dc solution the pulses rest at 0 and vcode sets the bits
vp0 p0 0 pulse(0 {vdd} {period} 1n 1n {period-1n} {2*period})
vp1 p1 0 pulse(0 {vdd} {2*period} 1n 1n {2*period-1n} {4*period})
vp2 p2 0 pulse(0 {vdd} {4*period} 1n 1n {4*period-1n} {8*period})
vp3 p3 0 pulse(0 {vdd} {8*period} 1n 1n {8*period-1n} {16*period})
vp4 p4 0 pulse(0 {vdd} {16*period} 1n 1n {16*period-1n} {32*period})
vp5 p5 0 pulse(0 {vdd} {32*period} 1n 1n {32*period-1n} {64*period})

xdut in vx iref d0 d1 d2 d3 d4 d5 pd hold inject sample t0 t1 t2 t3 t4 t5 t6 cmp pdl vdd vddd vss enkir
.include logic_idle.inc

.control
set num_threads=1

* the deck runs in five parts side by side (benches/function.py), each from its own operating
* point; a part is the lines between its marker and the next

*part dc_low
* final values: dc solution of codes 0 to 31 at both source levels, swept in sixteenths of a
* code and read at integer vcode
dc vlevel 0 0.0101 0.01 vcode 0 31.01 0.0625
wrdata function_dc_low.txt v(code) v(in) i(vpix) v(xdut.cin)

*part dc_high
dc vlevel 0 0.0101 0.01 vcode 32 63.01 0.0625
wrdata function_dc_high.txt v(code) v(in) i(vpix) v(xdut.cin)

*part residual_low
* residual current: two more levels beside v(cin) of code 32, so that the line
* to v(in) = v(cin) spans a few mV and not the 0.2 v that v(cin) moves over corners
alter vcode dc = 32
op
let level_low = v(xdut.cin) - 1.505
let level_high = level_low + 0.0101
set level_low = "$&level_low"
set level_high = "$&level_high"
destroy all
alter vcode dc = 0
dc vlevel $level_low $level_high 0.01 vcode 0 31.01 0.0625
wrdata function_residual_low.txt v(code) v(in) i(vpix) v(xdut.cin)

*part residual_high
alter vcode dc = 32
op
let level_low = v(xdut.cin) - 1.505
let level_high = level_low + 0.0101
set level_low = "$&level_low"
set level_high = "$&level_high"
destroy all
dc vlevel $level_low $level_high 0.01 vcode 32 63.01 0.0625
wrdata function_residual_high.txt v(code) v(in) i(vpix) v(xdut.cin)

*part tran
* transient over all codes
alter vcode dc = 0
save in src
tran 0.2n 25.6u 0 2n
wrdata function_tran.txt v(in) v(src)
.endc
.end
