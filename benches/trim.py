import os
import string
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from enkir_meas import MeasurementError, core_two_port, read_rows
sys.path.insert(0, str(ROOT / "benches"))
from seeded import side_by_side

# the kit's cell models, for the logic's clock gate
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

TEST = 1e-6
TRIM_BITS = 7

# the clock runs at 2.4 MHz, the fastest allowed, so that each phase and the wait before the
# first decision are their shortest; the logic leaves reset 3 us in, pd holds it until 20 us,
# and it is done 98 clocks after pd falls, near 62 us. the core is then measured as the
# coverage bench measures it, by a step of the pixel source and a step of a test current at
# cin, each given 2 us to settle
RELEASE = 3e-6
WAKE = 20e-6
DONE_BY = 65e-6
SOURCE_STEP = 68e-6
TEST_STEP = 70e-6
WINDOWS = {"rest": (66.5e-6, 67e-6), "source": (68.5e-6, 69e-6), "test": (70.5e-6, 71e-6)}
STOP = 71e-6


class Deck(string.Template):
    delimiter = "@"


DECK = Deck("""enkir trim
.include @header
.include @netlist
.include @root/ip/enkir_core.sp
.include @root/ip/enkir_dac.sp

* supplies from rest with 1 us ramps; iref rises with vdd as the source that feeds it
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
vss vss 0 0
iref vdd iref pwl(0 0 1u 10u)

* code pins at 32, held by the dac while the trim runs, on the pins after it
vhigh high 0 pwl(0 0 1u {vdd})
rd0 d0 0 1k
rd1 d1 0 1k
rd2 d2 0 1k
rd3 d3 0 1k
rd4 d4 0 1k
rd5 high d5 1k

* clock at 2.4 mhz and reset, from vddd through 1 kohm with 20 ns edges
vclk clk_src 0 pulse(0 {vddd} 1.25u 20n 20n 188.33n 416.67n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 @release 0 {@release + 20n} {vddd})
rrst rst_src rst_n 1k

* pixel model; after the trim a 10 mv step of the source, then a 1 ua step into cin
vpix src 0 pwl(0 1.5 @source_step 1.5 {@source_step + 2n} 1.51)
rpix src in 1k
cpix in 0 0.3p

* enkir as its top cell wires it, opened for ammeters at z and out and a test current at cin
vzm in zt 0
xz zt cin vss enkir_z
itest 0 cin pwl(0 0 @test_step 0 {@test_step + 2n} 1u)
xcore cin out vx iref d0 d1 d2 d3 d4 d5 pd hold inject sample t0 t1 t2 t3 t4 t5 t6 cmp pdl vdd vddd vss enkir_core
vout out in 0

* power-down from a 3.3 v driver through 1 kohm: up with the supply, down at 20 us
vpd pd_src 0 pwl(0 0 1u {vdd} @wake {vdd} {@wake + 1n} 0)
rpd pd_src pd 1k

* loads at vx and at pdl, the logic's input
cvx vx 0 1p
cpdl pdl 0 5f

* the trim logic in icarus; each output through 1 kohm, standing for a cell's drive
aadc [clk rst_n cmp pdl] [clk_d rst_n_d cmp_d pd_d] to_logic
.model to_logic adc_bridge(in_low={vddd / 2} in_high={vddd / 2} rise_delay=1p fall_delay=1p)
alogic [clk_d rst_n_d cmp_d pd_d] [hold_d inject_d sample_d done_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["enkir_trim_cosim.vvp"]
adac [hold_d inject_d sample_d done_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [hold_l inject_l sample_l done t6_l t5_l t4_l t3_l t2_l t1_l t0_l] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
rhold hold_l hold 1k
rinject inject_l inject 1k
rsample sample_l sample 1k
rt6 t6_l t6 1k
rt5 t5_l t5 1k
rt4 t4_l t4 1k
rt3 t3_l t3 1k
rt2 t2_l t2 1k
rt1 t1_l t1 1k
rt0 t0_l t0 1k
cdone done 0 5f

.control
set num_threads=1
save v(in) v(cin) i(vzm) i(vout) v(done) v(hold) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
tran 5n @stop 0 100n
meas tran done_at when v(done)=@half rise=1
meas tran level0 find v(t0) at=@read
meas tran level1 find v(t1) at=@read
meas tran level2 find v(t2) at=@read
meas tran level3 find v(t3) at=@read
meas tran level4 find v(t4) at=@read
meas tran level5 find v(t5) at=@read
meas tran level6 find v(t6) at=@read
echo "trim_bits $&level0 $&level1 $&level2 $&level3 $&level4 $&level5 $&level6"
echo "trim_done $&done_at"
@windows
.endc
.end
""")

WINDOW = Deck("""meas tran in_@name avg v(in) from=@start to=@end
meas tran cin_@name avg v(cin) from=@start to=@end
meas tran z_@name avg i(vzm) from=@start to=@end
meas tran out_@name avg i(vout) from=@start to=@end
echo "trim_window @index $&in_@name $&cin_@name $&z_@name $&out_@name"
""")


def vddd():
    return float(os.environ.get("SIGNOFF_VDDD", "1.2"))


def deck():
    windows = "".join(
        WINDOW.substitute(name=name, index=index, start=f"{start:.4g}", end=f"{end:.4g}")
        for index, (name, (start, end)) in enumerate(WINDOWS.items()))
    return DECK.substitute(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        release=f"{RELEASE:.4g}", wake=f"{WAKE:.4g}", source_step=f"{SOURCE_STEP:.4g}",
        test_step=f"{TEST_STEP:.4g}", stop=f"{STOP:.4g}", read=f"{WINDOWS['rest'][0]:.4g}",
        half=f"{vddd() / 2:.4g}",
        windows=windows)


def simulate(folder):
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(folder / "enkir_trim_cosim.vvp"),
         str(ROOT / "rtl/enkir_trim_cosim.sv"), str(ROOT / "rtl/enkir_trim.sv"),
         str(CELL_MODELS / "sg13g2_stdcell.v"), str(CELL_MODELS / "sg13g2_udp.v")],
        capture_output=True, text=True)
    if compiled.returncode:
        raise SystemExit(f"iverilog failed on rtl/:\n{compiled.stdout}{compiled.stderr}")

    # with every supply at 0 V the operating point at t = 0 may need ngspice's transient
    # operating point (slow, fast and cold); the runner fails on the error line if that fails too
    return side_by_side(folder, {"trim": deck()})["trim"]


def results(log):
    (bits,) = read_rows(log, "trim_bits", TRIM_BITS, count=1)
    (done,) = read_rows(log, "trim_done", 1, count=1)
    windows = read_rows(log, "trim_window", 5, count=len(WINDOWS))
    if not np.array_equal(windows[:, 0], np.arange(len(WINDOWS))):
        raise MeasurementError("trim_window rows are not in order")
    if not WAKE < done[0] < DONE_BY:
        raise MeasurementError(f"the logic was done at {done[0] * 1e6:.4g} us, "
                               f"not between pd's fall at {WAKE * 1e6:g} us and {DONE_BY * 1e6:g} us")

    half = vddd() / 2
    if np.any(np.abs(bits - half) < 0.6 * half):
        raise MeasurementError(f"trim bits between levels: {bits}")
    code = int(sum(int(level > half) << index for index, level in enumerate(bits)))

    rest, source, test = windows[:, 1:]
    difference = lambda after, before: after - before
    first, second = difference(source, rest), difference(test, source)
    k, r = core_two_port(
        current_in=(np.array([first[2]]), np.array([second[2] + TEST])),
        voltage_out=(np.array([first[0]]), np.array([second[0]])),
        current_out=(np.array([first[3]]), np.array([second[3]])),
        voltage_in=(np.array([first[1]]), np.array([second[1]])),
    )
    return code, done[0], k[0], r[0], rest


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/trim"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        code, done, k, r, rest = results(simulate(folder))
    except MeasurementError as error:
        raise SystemExit(f"trim: {error}")
    print(f"err_pct = {abs(k - 1) * 100:.4g}")
    print(f"k_code32 = {k:.5g}")
    print(f"trim_code = {code}")
    print(f"done_us = {done * 1e6:.4g}")
    print(f"r_kohm = {r / 1e3:.4g}")
    print(f"vcin = {rest[1]:.4g}")


if __name__ == "__main__":
    main()
