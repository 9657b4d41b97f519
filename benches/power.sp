enkir power
.include ../ip/enkir.sp
.include ../ip/enkir_core.sp
.include ../ip/enkir_dac.sp

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u

* pixel model at the bias level
vpix src 0 1.5
rpix src in 1k
cpix in 0 0.3p

* code 0 to 3 us, 32 to 6 us, 63 after
vlow blow 0 pwl(0 0 6u 0 6.001u {vdd})
vhigh bhigh 0 pwl(0 0 3u 0 3.001u {vdd})
rd0 blow d0 1k
rd1 blow d1 1k
rd2 blow d2 1k
rd3 blow d3 1k
rd4 blow d4 1k
rd5 bhigh d5 1k

xdut in vx iref d0 d1 d2 d3 d4 d5 pd hold inject sample t0 t1 t2 t3 t4 t5 t6 cmp pdl vdd vddd vss enkir
.include logic_idle.inc

.control
set num_threads=1
save vdd#branch vdd xdut.cin
tran 1n 9u 0 5n
let supply = -i(vdd) * v(vdd)
meas tran p_code0 avg supply from=2u to=3u
meas tran p_code32 avg supply from=5u to=6u
meas tran p_code63 avg supply from=8u to=9u
let total = p_code0
if p_code32 > total
  let total = p_code32
end
if p_code63 > total
  let total = p_code63
end
let total = total * 1e3
echo "total_mw = $&total"
meas tran vcin_code63 avg v(xdut.cin) from=8u to=9u
.endc
.end
