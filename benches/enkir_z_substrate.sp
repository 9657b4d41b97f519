enkir_z substrate capacitance
.include ../ip/enkir_z.sp

vss vss 0 0

* both ends together at z's working level, each through its own 10 ohm
vdrive drive 0 dc 1.5 ac 1
rin drive in 10
rcin drive cin 10
xz in cin vss enkir_z

.control
set num_threads=1
ac lin 1 10meg 10meg
let admittance = i(vss)
let capacitance = imag(admittance) / (2 * pi * 10meg) * 1e15
let conductance = real(admittance) * 1e6
echo "c_sub_ff = $&capacitance"
echo "g_sub_us = $&conductance"
.endc
.end
