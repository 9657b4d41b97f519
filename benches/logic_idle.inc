* trim logic at rest after its search: hold and inject low, sample high, trim code 64 of 127
vddd vddd 0 {vddd}
rhold hold 0 1k
rinject inject 0 1k
rsample vddd sample 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 0 1k
rt5 t5 0 1k
rt6 vddd t6 1k

* the logic's input on cmp
ccmp cmp 0 5f

* power-down low, from a 3.3 v driver through 1 kohm
rpd pd 0 1k

* loads: the pixel bias's gate at vx, the logic's input at pdl
cvx vx 0 1p
cpdl pdl 0 5f
