enkir thd floor
* the thd bench's source and settings on a 20 kohm rppd in place of the ip

vss vss 0 0
vpix src 0 dc 1.5 sin(1.5 0.05 1meg 0 0 0)
rpix src in 1k
cpix in 0 0.3p
vamm in inp 0
xr inp vss vss rppd w=2u l=154u b=0

.control
set num_threads=1
save vamm#branch
tran 1n 8u 0 2n
wrdata thd_floor.txt i(vamm)
.endc
.end
