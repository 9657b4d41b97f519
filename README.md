# Enkir

Enkir is a current-controlled grounded impedance for photo-sensor front ends, in IHP SG13G2
with `sg13_hv` devices on a 3.0 to 3.6 V supply. One 6-bit code sets Zin from +16.7 kohm
through +-200 kohm to -12.4 kohm (typical, with the pin at V_X, from the schematic in the run
named under Results),
and Zin stays flat beyond 10 MHz at the +20 kohm end. A start-up trim, with its logic in the
kit's standard cells at 1.2 V, centres k(32) = 1 once after power-up. The datasheet is
`doc/datasheet.rst`.

The circuit is a variable-gain current amplifier. A 10 kohm rppd resistor Z carries the pin
current i from `in` to `cin`. An input stage with local feedback forces Ib + i through M1 of a
four-transistor balanced current-scaling loop in moderate inversion, and M4 of the loop
carries k(Ib + i), where k is set by the control currents I1 and I2 of a differential
current-steering DAC. M4 feeds a cascoded PMOS mirror, which returns k(Ib + i) to `in`, and a
replica loop takes k Ib back out, so the pin sees

    Zin = (Z + r) / (1 - k)

with r the small resistance at `cin`. Code 0 gives the smallest k and the positive end,
code 63 the largest k and the negative end. The technique follows the balanced scaling
loop of *On the design of current controlled impedances based on a variable gain current
amplifier* (Brînzoi), sections 3.1 and 3.2, with short devices, a fast input stage and a
light replica.

    in ──┬── Z (enkir_z, 10k) ── cin ──┬── enkir_input_pair ── ii ──┐
         │                               └── enkir_loop ◄─────────────┘ ── io ──► enkir_replica ── enkir_mirror ──┐
         │                                    ▲ s1 s2                          (main cascodes)                  │
         ├◄──────────────────── k (Ib + i) ──────────────────────────────────────────────────────────────────────┘
         │                                    │ i1 i2
         │                              enkir_dac ◄── iref, d0..d5
         │                                    │ i1r i2r
         │      cinr ── enkir_input_pair ── iir ── enkir_loop ── ior ──► enkir_replica ──┐
         └◄──────────────────── k Ib ──────────────────────────────── (replica cascodes) ┘

M1 and M4 of both loops sit under NMOS cascodes of one size: M1's in `enkir_input_pair`, M4's two
(inner on `vbcn`, outer on `vbco`) in `enkir_replica`. M1 and M4 then share one drain level at
k = 1, and the main and replica M4 drains sit alike, so that the replica takes out what the
main branch adds at no current in Z.

The stability condition is plain: Enkir is short-circuit stable only. The node that drives
`in` must present a resistance below abs(Zin) (the benches model the pixel as 1 kohm in
parallel with 0.3 pF).

Zin acts about V_X, the level of `cin`, which follows code and corner (1.44 to 1.77 V at tt,
slow, fast and cold, and lower at 85 C with fast transistors, 1.28 to 1.39 V at 3.0 V in the
crossings record). A buffer of the replica's `cinr` puts it on the pin `vx`, for the pixel's
bias to follow, so that the pixel takes almost no DC current from the pin. The pin `pd` powers the block down:
every bias off, `in` released by the trim's three paths at the pin (Z's lower end and the
output cascodes' gates),
`vx` parked at vss, and the trim code kept by the logic, whose clock is gated off once the trim
is done. The datasheet gives the power-down sequence and the input window about V_X.

## Ports

| cell | ports | contents |
|---|---|---|
| `enkir` | `in vx iref d0 .. d5 pd hold inject sample t0 .. t6 cmp pdl vdd vddd vss` | Z and `enkir_core` with `out` tied to `in` |
| `enkir_core` | `cin out vx iref d0 .. d5 pd hold inject sample t0 .. t6 cmp pdl vdd vddd vss` | main and replica branches, the mirror's cascode bias, DAC, sense path, copier, trim DAC, level shifters, vx buffer, power-down buffer |
| `enkir_z` | `in cin vss` | Z, 10 kohm of rppd in four segments |
| `enkir_input_pair` | `cx ii cinr iir vbp vbcp vbcn vdd vss` | both input stages, main (`cx`, `ii`) and replica (`cinr`, `iir`), drawn as a matched pair: Ib of 100 uA into each node (cascoded PMOS), M1's NMOS cascode from it to its loop, 1.25 pF with 290 ohm in series; `cx` and `cinr` also drive their loops' follower gates |
| `enkir_loop` | `ii g s1 s2 io vdd vss` | M1..M4, each w=200u l=1u |
| `enkir_mirror` | `din dout dsn vbm gout gsn vdd` | low-voltage cascode PMOS mirror, 1:1, its output steered at the cascode: to `dout` (the pin) while `gout` is at `vbm`, to `dsn` (the trim's sense node) while `gsn` is |
| `enkir_mirror_bias` | `din vbm vbn pdb vdd vss` | the mirror's cascode gate `vbm`: a PMOS diode fed by a copy of the mirror's current (1/45) plus 1.25 uA, so that the gate falls as the current rises; `din` and `vbm` to vdd while `pd` |
| `enkir_replica` | `out io main_out main_io grin grdd vbcn vbco vdd vss` | two NMOS cascodes under each loop's M4, main to the mirror, replica to `out` (the pin) while `grin` is at `vbco` or to vdd while `grdd` is |
| `enkir_dac` | `iref d0 .. d5 hold holdb pd pdb i1 i2 i1r i2r vbn vbcn vbco vbp vbcp vdd vss` | 6-bit differential DAC of cascoded 2.35 uA units, a bit's units one device each, two matched output pairs, bias lines; holds code 32 while `hold`; opens `iref` and turns every bias line off while `pd` |
| `enkir_sense` | `sn cin cx vbm gout gsn vbco grin grdd vbp vbcp hold holdb inject injectb pd vdd vss` | the trim's steering: the output cascodes' gates (`gout`, `grin` on their bias while the pin is served, `gsn`, `grdd` while `hold`), Z's lower end to the input stage, test current D of 30 uA into `cx` or `sn`; `sn` and D's drain parked while the trim rests; the pin's three paths open while `hold` or `pd` |
| `enkir_copier` | `sn hg cmp sample sampleb vbn pd pdb vdd vddd vss` | current copier with a 4 pF hold capacitor, comparator, output at vddd |
| `enkir_vx` | `cinr fb vx vbn pd pdb vdd vss` | two-stage buffer of the replica's `cinr` to `vx`, feedback on `fb`; `vx` parked at vss while `pd` |
| `enkir_pd` | `pd pd_y pd_yb pdl vdd vddd vss` | the `pd` pin buffered at vdd, and its copy `pdl` at vddd for the logic |
| `enkir_trim_dac` | `t0 .. t6 t0b .. t6b i1 i2 i1r i2r vbn vss` | 7-bit trim DAC, a half-step cell below six binary bits, steering a small current between i1 and i2 of both loops |
| `enkir_level` | `a y yb vdd vddd vss` | 1.2 V to 3.3 V level shifter |
| `enkir_trim` (`rtl/`) | `clk rst_n cmp pd hold inject sample trim[6:0] done` | the trim's search, synthesisable SystemVerilog on the kit's sg13g2 cells at vddd, its clock gated off once done |
| `enkir_model` (`model/`) | as `enkir` | the Verilog-A model with the tt parameters |

`iref` takes 10 uA into the pin. Code pins are 3.3 V CMOS, `d5` the MSB. The DAC sets
I1 = 26 uA + code x 2.35 uA and I2 = 26 uA + (63 - code) x 2.35 uA for both loops.
`ip/enkir_dac.sp` is generated by `ip/gen_dac.py`; every other netlist in
`ip/` is hand-written. `model/enkir_model.sp` is written by `benches/model.py --write` from a
run of the model bench at tt (`make model` runs both).
The start-up trim, its plan and budgets are in `doc/trim.rst`; the datasheet is
`doc/datasheet.rst`.

## Results

Figures from `signoff run` on the configurations in `signoff/`, made by `.ci/run` in a fresh
clone with an empty HOME for commit b857787 on 2026-12-27. The loop, mirror, replica, input
pair, Z, vx buffer and DAC are simulated from their extracted layouts (capacitance only);
the trim's cells (`enkir_sense`, `enkir_copier`, `enkir_trim_dac`, `enkir_level`),
`enkir_mirror_bias` and `enkir_pd` from their schematics, so signoff words every transistor row
"on the schematic". Worst is the worst over the corners that the row binds: tt (3.3 V, 27 C),
slow (ss, 3.0 V, 85 C), fast (ff, 3.6 V, -20 C) and cold (ss, 3.0 V, -20 C). The benches hold
the trim DAC at mid-scale with the logic idle, except `trim`.

| row | limit | tt | worst | corner of worst | state |
|---|---|---|---|---|---|
| `function_tt` | 0 misses | 0 | 0 | tt | met |
| `function` | 0 misses | 0 | 0 | all four | met |
| `coverage_low` | k at most 0.5 | 0.3429 | 0.3471 | cold | met |
| `coverage_high` | k at least 1.5 | 1.882 | 1.854 | cold | met |
| `coverage_reach` | at least 200 kohm | 803.5 kohm | 726.0 kohm | fast | met |
| `flatness` | at most 3 dB to 10 MHz | not bound | 1.515 dB | slow | met |
| `flatness_30m` (stretch) | at most 3 dB to 30 MHz | not bound | 6.785 dB | slow | stretch missed |
| `thd_pos` | at most 1 % | 0.2609 % | 0.3039 % | fast | met |
| `thd_neg` | at most 1 % | 0.5097 % | 0.5526 % | cold | met |
| `thd_pos_stretch` (stretch) | at most 0.3 % | 0.2609 % | 0.3039 % | fast | stretch missed |
| `thd_neg_stretch` (stretch) | at most 0.3 % | 0.5097 % | 0.5526 % | cold | stretch missed |
| `matching` | sigma/mean of k(32) at most 0.02 | 0.01115 (30 samples) | 0.01115 | tt | met |
| `settling` | at most 100 ns | 6.971 ns | 7.854 ns | slow | met |
| `power` | at most 4.6 mW | 4.246 mW | 4.246 mW | tt | met |
| `stability` | at least 45 deg | 63.53 deg | 59.97 deg | fast | met |
| `startup` | at most 10 us | 1.376 us | 1.434 us | fast | met |
| `model` | at most 0.5 uS | 0.03232 uS | 0.05483 uS | cold | met |
| `logic_bench` | 0 failures | 0 | 0 | RTL | met |
| `logic_reset` | 0 unknown outputs | 0 | 0 | RTL | met |
| `flow_setup` | slack at least 0 ns | 332.1 ns | 332.1 ns | slow cells | met |
| `flow_hold` | slack at least 0 ns | 0.127 ns | 0.127 ns | fast cells | met |
| `flow_violations` | 0 | 0 | 0 | routed block | met |
| `residual` (project row) | at most 1 uA | 0.1673 uA | 0.2121 uA | fast | met |
| `trim` (project row) | abs(k(32) - 1) at most 0.5 % after trim | 0.02513 % | 0.1244 % | cold | met |
| `k_order` (project row) | 0 code steps where k does not rise | 0 | 0 | all four | met |
| `stability_margin` (project row) | at least 52 deg | 63.53 deg | 59.97 deg | fast | met |
| `vx_error` (project row) | at most 5 mV | 0.02161 mV | 0.02475 mV | fast | met |
| `dc_current` (project row) | at most 1 uA | 0.1361 uA | 0.1981 uA | fast | met |
| `model_vx` (project row) | at most 0.5 uS | 0.03232 uS | 0.05483 uS | cold | met |
| `own_cap` (project row) | at most 215 fF at slow | not bound | 188 fF | slow | met |
| `flatness_f3db` (project stretch row) | at least 15 MHz at slow | not bound | 15.32 MHz | slow | stretch met |
| `pd_supply` (project row) | at most 5 uA | 0.1025 uA | 0.2499 uA | slow | met |
| `pd_supply_tt` (project row) | at most 1 uA at tt | 0.1025 uA | 0.1025 uA | tt | met |
| `pd_leakage` (project row) | at most 10 nA | 0.3509 nA | 0.3509 nA | tt | met |
| `wake` (project row) | at most 5 us | 1.899 us | 2.115 us | cold | met |

The pin's own capacitance (Im(Yin)/w at 10 MHz, slow, code 3, without the pixel's 0.3 pF) was
353 fF before the signal path was drawn, with the trim's switches at the pin and the mirror's
sources at l=1u (standalone run of the flatness deck at commit 2c183ac, loop, mirror and
replica extracted), and |Zin| with the pixel fell 3 dB at 11.4 MHz. Now the outputs are
steered at their cascodes, the mirror is twice as fast and the outer cascodes are narrower
(design notes, "The pin's own capacitance"): 188 fF and 15.32 MHz, so the stretch row
`flatness_f3db` is met. Three stretch rows stand missed, printed by `signoff` and gating
nothing: `flatness_30m`, `thd_pos_stretch` (0.3039 % at fast; its cause and four attempts are
in the design notes, "Distortion at +20 kohm") and `thd_neg_stretch`.

Figures without a row, from the same run: k(32) is 1.008 to 1.009 before trim with the pin at
V_X and within 0.13 % of 1 after it (taken with the pixel at 1.5 V); with the pixel following `vx`, V(cin) lies between 1.488 and 1.591 V over
the codes at tt and rises to 1.764 V at cold, and V(vx) follows it within 25 uV; in power-down
the trim logic's leakage from the flow's power report is 82 nW at the typical cells and 236 nW
at the slow ones. The trim logic is 286 cells, 4440 um^2 after the flow, with its clock gate.

The drawn cells' own configurations, each signed off in the same run (extracted):

| configuration | row | limit | tt | slow | fast |
|---|---|---|---|---|---|
| `enkir_loop` | `bandwidth` | at least 60 MHz | 134.6 MHz | 121.5 MHz | 146.6 MHz |
| `enkir_mirror` | `bandwidth` | at least 50 MHz | 202.0 MHz | 178.3 MHz | 232.8 MHz |
| `enkir_replica` | `out_capacitance_ff` | at most 80 fF | 30.4 fF | 31.0 fF | 30.0 fF |
| `enkir_input_pair` | `pm_deg` | at least 56 deg | 61.79 deg | 65.11 deg | 58.09 deg |
| `enkir_z` | `c_sub` | at most 25 fF | 22.93 fF | 22.93 fF | 22.93 fF |
| `enkir_vx` | `level` | at most 0.1 mV | 0.0216 mV | 0.0196 mV | 0.0247 mV |
| `enkir_dac` | `dnl` | at most 1e-4 steps | 1.158e-05 | 2.046e-06 | 1.179e-05 |

That run ended `SIGNOFF PASS` for `signoff/enkir.toml` (spec stage 31 of 31 items; faults
stage 6 of 6) and for each drawn cell. The planted faults were caught: `swapped_control_currents`
(circuit) by `k_order`, `z_length_transposed` (Z's segment length typed 17.095 um in its
layout script) by `model`, `replica_steering_swapped` (the replica's steering gates exchanged
in the core) by `dc_current`, `mirror_input_unparked` (the mirror's `din` left without its
park in power-down) by `pd_supply`, `trim_average_unhalved` and `pd_restart_keeps_search`
(logic) by `logic_bench`, and in the drawn cells' configurations `loop_gate_wrong_row`,
`pair_cascode_wrong_stage` (a replica M1-cascode unit's drain on `cx`),
`vx_buffer_inputs_swapped` (the buffer's input lines labelled the wrong way round) and
`dac_unit_wrong_output` (a main unit of bit 3 wired to the replica's node) by `lvs`.
`.ci/run` returned 0 after 45 min 39 s on 8 cores with nothing else running; `make test` runs
the configurations side by side, and the whole circuit's took 1864 s in its spec stage and
804 s in its faults stage. The run for commit e000572, whose benches differed only in the
pixel's level in the model and coverage benches, took 29 min 21 s (1258 s and 453 s); the
cause of the difference was not traced. `.ci/run` on commit 8fe3ed3, whose row `model_vx` reads
`yin_err_us` where it read a second print of the same figure, gave every figure of the table
again and returned 0 after 44 min 12 s (spec stage 1953 s, faults stage 627 s). The runs before
these are in the design notes ("CI time with the signal path drawn").

Outside CI, on the circuit as above: the mismatch record (Mismatch record: 300 samples of
k(32), the residual current and the level output, at a0ba103), the input window (Input window,
`make window` at 0848b67), the crossings (Crossings, `make crossings` at e000572, every row met
at every crossing), the mirror's and the output branches' cascode headroom (design notes,
"Cascode headroom of the mirror" and "The pin's own capacitance"), the layout's rule margins
(Layout), the current noise at the pin and the model's records (Enkir datasheet).
`signoff/pending` holds the three missed stretch rows with their best figures. The table under
Use names each record's file.

## Use

Set-up and the typical characterisation, on a fresh machine with the tools below:

    make

The tests (measurement tests, the layout's rule margins, then `signoff run` on every
configuration in `signoff/`, side by side, each one's output printed in turn once all have
ended):

    make test

`make` builds a Python venv in `build/venv` (numpy, scipy, pytest, klayout, matplotlib),
generates the DAC netlist, draws the loop, mirror, replica, input pair, Z, vx buffer and DAC
into `build/layout/` and runs every bench at the typical corner through `signoff sim`, side by
side on `JOBS` (8) workers, one ngspice thread each, longest first; a line with the bench's
time, exit code and first figures is printed as each bench ends, and each bench's output is
in `build/typical/`.
On 8 cores, alone, it took 6 min 56 s for commit 7eb2028 on 2026-12-26, the `trim` bench the
longest at 416 s. The DAC is simulated from its extraction with each bit's parallel
fingers merged into one device (`layout/merge_fingers.py`, run by `make layout` after
`signoff extract`), as its schematic writes them; the other drawn cells from signoff's own
extraction. The project needs ngspice 45 with its
`d_cosim` code model and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), Icarus
Verilog 13 (`iverilog`, and `vvp` as ngspice's co-simulator), OpenVAF, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME` and Yosys, KLayout, GNU make, patch, and `signoff`, the
sign-off command that judges every row of the locked limits and the project's own rows. Only
`SIGNOFF PASS`, the last line of `signoff run`, is a sign-off. What is not met or not built
yet stands in `signoff/pending`, one row each, and CI prints that list.

Runs kept outside CI, each recorded in `doc/`:

| command | what it does | record |
|---|---|---|
| `make crossings` | the drawn cells' benches and the whole circuit's stability, coverage and function benches at corners beyond the four | `doc/crossings.rst` |
| `make mismatch` | 300 fixed-seed samples of the matching bench at tt: k(32), the residual current, and V(vx) - V(cin) and the pin current with the pixel at V(vx) at codes 0, 32 and 63 | `doc/mismatch.rst` |
| `make headroom`, `make weights` | drain levels of the loops and cascodes and each cascode's V_DS over saturation, at the four corners; k(32) against each loop device's threshold | `doc/design_notes.rst` |
| `make pictures` | the cell pictures in `doc/layout/` | `doc/layout.rst` |
| `make model` | the model bench at tt, then `model/enkir_model.sp` from its parameters | `model/enkir_model.sp` |
| `make records` | abs(Zin) against frequency for every code and Zin against code at each corner, from the model with the parameters of the last `signoff run` | `build/records/` |
| `make trim-mismatch` | fixed-seed samples of the trim bench at tt, 100 unless `TRIM_SAMPLES` says | `doc/mismatch.rst` |
| `make trim-dac` | the trim DAC alone at every code: its half step, worst step and main-replica skew | `doc/design_notes.rst` |
| `make noise` | current noise density at the pin from `.noise` at four codes, tt | `doc/datasheet.rst` |
| `make window` | the input window: the band of V(in) about V_X in which Zin stays within 10%, and where Zin changes sign, at five codes and every corner | `doc/window.rst` |
| `make plots`, `make datasheet RUN=...` | the datasheet's plots, its table of rows, its code map and its level table, from the last `signoff run` | `doc/plots/`, `doc/datasheet_table.rst`, `doc/datasheet_codes.rst`, `doc/datasheet_level.rst` |

## Layout of the project

| path | contents |
|---|---|
| `ip/` | one subcircuit a file, the DAC generator |
| `rtl/` | the trim logic and its co-simulation wrapper |
| `model/` | the Verilog-A model and the model subcircuit written from it |
| `flow/` | the OpenROAD flow's configuration, constraints and runner |
| `layout/` | one KLayout script a drawn cell, the DAC's finger merger, the rule-margin script and the picture writer |
| `benches/` | ngspice decks and their Python posts |
| `enkir_meas/` | measurement package: THD, settling, flatness, sweeps, row readers |
| `tests/` | known-answer tests of `enkir_meas`; the logic's benches in `tests/logic/`; planted faults in `tests/faults/` |
| `signoff/` | the configurations (the whole circuit and each drawn cell), the locked limits (a copy) and the pending list |
| `doc/` | datasheet, trim plan, design review, design notes, layout, crossings and mismatch records, plots; `doc/runs/` holds the decks and scripts of the runs kept outside CI |
