Design review
=============

The design review took place before any design work. It read the specification, the
locked limits and the plan against the kit's models, with hand calculation and no
simulation.
Each finding below holds a failing case, the fix taken into the design, and the bench or
run that shows the fix. Figures in a failing case are the review's hand calculation, as are
the targets and budgets of a fix. Simulated figures in the first two tables come from the
first cut on the schematic at the typical corner, in the ``signoff run signoff/enkir.toml``
made by ``.ci/run`` on 2026-12-25 for commit f24c7dc, unless another run is named beside
them; the repairs in the third table have changed several of them since.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - M2 and M3 sit with their bulks at vss, so k follows (I1/I2)^(1/n) with n near 1.3.
       A DAC ranged on I1/I2 = 0.40 gives k(0) near 0.54 and no code reaches +20 kohm.
     - serious
     - The DAC is ranged on the simulated small-signal k. I1/I2 is 0.15 at code 0
       (26 uA base and 2.35 uA units), which gives k(0) = 0.337 at tt.
     - ``coverage`` prints ``k_min``, ``k_max`` and ``k_code0`` at every corner; the
       ``function`` bench reaches the +20 kohm end at tt.
   * - R2
     - rppd at res wcs and 85 C is 11.1 kohm; with k(0) = 0.40 no code reaches +20 kohm
       at slow.
     - serious
     - Targets k(0) <= 0.35 at tt and <= 0.39 at slow and cold, k(63) >= 1.7.
     - ``function`` at slow and cold prints ``misses`` and ``zin_code0_kohm``;
       ``coverage_low`` at slow.
   * - R3
     - ``cin`` fed with no current puts M1 at Ib alone, away from the circuit's operating
       point; at V_X = 1.4 V k(0) moves by 0.009.
     - serious
     - V_X is placed at 1.5 V +- 0.1 V; ``coverage`` and ``matching`` feed the lone core's
       ``cin`` with the circuit's own Z current. Every bench of ``enkir`` prints V(cin).
     - ``coverage`` prints ``k_code0`` against ``k_code0_from_yin``, the k that the pin
       admittance at code 0 implies (0.3371 and 0.3365 at tt).
   * - R4
     - The model takes k, r, R and C but not Z (11.1 kohm at slow, 8.9 kohm at fast), and
       k's lag adds about 0.15 pF near code 32.
     - serious
     - Z from a lone rppd of Z's geometry at the corner; C from the core's AC at code 32.
     - The ``model`` row at every corner, all 64 codes (``benches/model.py``); the bench
       prints ``z_kohm`` and ``c_pf`` at each corner.
   * - R5
     - The replica had no path for its DAC lines or its probe; unbiased followers would
       leave (k - 1) Ib at the pixel node.
     - serious
     - The replica is a second ``enkir_input`` and ``enkir_loop`` in ``enkir_core`` with
       its own ``cinr``, ``gr``, ``i1r`` and ``i2r``; ``enkir_replica`` is the NMOS output
       cascode alone.
     - ``coverage`` prints ``vin_code0`` and ``vin_code63`` (1.504 V and 1.553 V at tt);
       ``stability`` probes ``g`` and ``gr`` at codes 0, 32 and 63.
   * - R6
     - 0.49 mV a device at gm/I = 18 /V gives 1.9% for k, so 30 samples fail 2% about
       one time in three.
     - serious
     - Target 1.5%. M1..M4 run at an inversion coefficient near 3, where gm/I is lower,
       with 200 um^2 each; DAC I1/I2 0.3% and mirror 0.5% by area.
     - ``matching``, 30 samples at tt (1.04%). ``make weights`` shifts each loop device
       by 1 mV in turn; the weights are in the design notes.
   * - R7
     - Both start-up runs ramped the supply from 0 V, so ``.ic v(g)=0`` held a node that
       was already at 0 V and the two runs were the same.
     - serious
     - The held run starts with the supply up and ``.ic v(g)=0 v(gr)=0`` without uic, at
       codes 0 and 63, beside the ramp from rest.
     - ``startup`` prints ``settle_us`` over both runs and ``end_state_diff_pct``.
   * - R8
     - The pin current is (1 - k) i, so the k path's distortion reaches it times
       k/abs(1 - k), about 5.5 at -50 kohm.
     - moderate
     - Each end is budgeted with its own factor.
     - ``thd`` prints ``pos_pct`` and ``neg_pct`` at every corner; the stretch rows are
       printed.
   * - R9
     - A 1% harmonic is 10 nA on branches of up to 290 uA, below the default reltol; the
       DAC's devices make the function transient the longest run.
     - moderate
     - Tolerances are set once in the ``[spice]`` options of ``signoff/enkir.toml``;
       settling is read from the function transient, one code each 400 ns.
     - ``thd_floor`` runs the THD bench on a 20 kohm rppd in place of the IP and reads
       4.1e-6 % at tt (``signoff sim signoff/enkir.toml thd_floor --corner tt``); the time
       of the whole ``signoff run`` is recorded in the README.
   * - R10
     - With the code on pins the trim search could run at code 0; it had no start
       condition; sense copies misplace k = 1 by 3.8% at 3 sigma.
     - serious, later work
     - The trim holds the DAC at code 32, starts its trim DAC at mid-scale and leaves
       reset after both supplies are up.
     - The ``trim`` row at every corner: the whole circuit from power-up with the logic in
       Icarus; ``benches/trim.py`` fails a run whose logic is not done by 55 us.

Second review
-------------

A second reading of the plan found four cases. Each is kept as the rule of the part that it
concerns.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - A settling bench that takes V(in) at the end of its 150 ns window as final reads a
       5% tail of 300 ns time constant as settled at 62 ns, and the pin admittance from
       that current is wrong too.
     - serious
     - The ``function`` bench takes the final V(in) of each code and source level from a
       DC solution of the whole circuit; an edge not within 1% of it when its window ends
       counts as unsettled and reports its whole window, which fails the row.
     - ``function`` prints ``settle_ns`` and ``unsettled_edges``; the measurement test
       ``test_slow_tail_not_settled``.
   * - S2
     - A sense pair of copies with their gates on s1 and s2 cannot see the threshold
       difference of M1 and M4 or the mirror's error, so k(32) stays off by about 2% at
       2 sigma after trim.
     - serious
     - The trim compares the real M1 and M4 branch currents, the mirror included.
     - ``enkir_sense`` and ``enkir_copier``: D enters above M1's cascode and beside the
       mirror's output, and the copier compares the two (the trim plan). The ``trim`` row;
       ``make trim-mismatch`` (mismatch record).
   * - S3
     - A successive-approximation search decides each bit with one chop polarity's full
       offset, so swapping the copies between decisions does not cancel it.
     - serious
     - The whole search runs once in each chop polarity and the average of the two trim
       codes is loaded.
     - ``logic_bench``: 82 seeded runs with comparator offsets, a slow settle and noise per
       decision; the planted fault ``trim_average_unhalved`` is caught by it.
   * - S4
     - The search may start while the loops are still off or slewing, and wrong early
       bits are never recovered.
     - serious
     - The first decision waits at least 10 us after both supplies and iref are valid,
       and the settling time allowed for each decision is stated.
     - The ``trim`` bench runs the search with the analog start-up: supplies ramp over
       1 us, ``rst_n`` rises at 3 us, the first decision comes 24 clocks later.

Review of the first cut
-----------------------

The first cut met every transistor row on the schematic. A review of it found three faults,
which were repaired in this order. Figures of the repaired circuit come from the loop, mirror
and replica extracted, in the ``signoff run signoff/enkir.toml`` named in the README, unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - The main M4 drain sat at the mirror's input (2.58 to 2.23 V) and the replica's under
       its cascode (0.46 to 0.33 V), so the loops scaled Ib differently. Operating points at
       tt with the pixel source at 1.5 V read 4.0 uA out of the IP at code 0 and 52.6 uA at
       code 63, and V(in) rose from 1.504 to 1.553 V. No row saw it.
     - serious
     - Two NMOS cascodes under each M4, main and replica alike: the inner on ``vbcn``, the
       outer on a new ``vbco`` near 1.8 V, drawn in ``enkir_replica`` as two matched pairs.
       One cascode left 0.79 to 1.39 uA at fast, or 82 fF on the pin (design notes,
       residual bias current). The project's row ``residual`` (at most 1 uA at every corner)
       judges it.
     - ``function`` prints ``residual_ua``; measurement tests in
       ``tests/test_meas_residual.py``.
   * - F1a
     - The residual was first taken on the line through the function bench's two source
       levels (1.5 and 1.51 V). At cold V(cin) sits near 1.73 V, so that line ran 0.22 V to
       V(in) = V(cin) and read -1.31 uA where a cubic through a 0.4 V sweep gave -0.09 uA
       (one cascode of w=200u l=1u).
     - moderate
     - The function bench solves the circuit at two more source levels, 5 mV to either side
       of V(cin) at code 32, and takes the line from there; it prints the span in
       ``residual_span_mv``.
     - ``function`` at cold; ``test_curvature_is_not_removed``.
   * - F1b
     - With M4 under its cascodes at 0.3 to 0.45 V and M1 at V_X, drain-induced barrier
       lowering unbalanced the loop: k(32) = 0.879 at tt and k = 1 at code 37.
     - serious
     - M1 gets a cascode of the same size on ``vbcn`` in ``enkir_input``, so M1 and M4 sit
       alike at k = 1; ``cin`` gets 1.25 pF in place of 1 pF for the cascode's pole in the
       local loop (design notes, loop balance after the repair).
     - ``coverage`` prints ``k_code32`` (1.009 at tt); ``stability`` at every corner.
   * - F2
     - With a 1 kohm source the IP's own current is 5 to 11% of V(in)'s step, so a 1% band
       on V(in) is a 10 to 20% band on what the IP does. Taken on the pin current, the first
       cut read 16.9 ns at tt and 18.7 ns at slow, worst at code 63 (figures given with the
       review, not rerun here).
     - moderate
     - ``settle_ns`` stays as it is. The function bench also prints ``settle_current_ns``:
       the pin current, (V(src) - V(in)) / 1 kohm, within 10 nA (1% of 10 mV / 10 kohm)
       of its DC final value.
     - ``function`` prints ``settle_current_ns`` and ``unsettled_current_edges``;
       ``test_absolute_band``. The README gives it as a figure without a row.
   * - F3
     - The coverage bench at cold took 24 min 15 s alone on one thread: its coupled sweeps
       fell back on gmin stepping at many points, and three extracted blocks would make it
       slower still.
     - moderate
     - One operating point a code: a single AC solution drives the pixel source in phase and
       a test current at ``cin`` in quadrature and yields k, r and the pin admittance
       (design notes, coverage bench run time).
     - ``signoff sim signoff/enkir.toml coverage --corner cold``: 4 min 47 s with the loop,
       mirror and replica extracted; k of every code within 0.04% of the DC sweep at tt;
       ``tests/test_meas_two_port.py``.

Review of the trim plan
-----------------------

The start-up trim's plan (Start-up trim) was read by a reviewer who had no part in it and got
only the specification and the plan. The reviewer worked cases by hand and with small
ngspice decks of its own sizing (not the project's netlists); the figures below are those.
The plan was fixed before any trim block was built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - Each decision samples kT/C noise on the hold capacitor: 46 uV rms on 2 pF at tt, 50 uV
       at slow; with a copier gm of 0.86 mS that is 43 nA, 0.64 of a trim step (67.5 nA). A
       Monte Carlo of the search put 3 sigma of the loaded code at 0.40 % of k, most of the
       trim row's 0.5 %, before the branch's own noise. ngspice's transient is silent, so
       neither the trim bench nor the mismatch run would show it.
     - serious
     - A long copier (gm near 0.3 mS) and a 4 pF hold capacitor, budgeted at a quarter of a
       step a decision; a ``.noise`` estimate of the decision noise in the trim notes; the
       logic bench draws a random comparator threshold each decision.
     - The decision-noise estimate in the trim notes; ``logic`` prints ``failures``.
   * - T2
     - Both searches keep a bit while k is below the aim, so each returns the code just below
       its own balance, and loading (c0 + c1 + 1) / 2 rounded down lands between one step low
       and half a step high: x = 27.95 steps gives 27, 0.21 % low.
     - minor
     - The trim DAC gains a half-step cell, and the sum c0 + c1 is loaded as a seven-bit code
       in half steps.
     - ``trim`` at every corner; ``logic`` checks the loaded code against each search's
       balance.
   * - T3
     - The plan called polarity 0 "order AB" while its sampled phase is B. Logic written to
       the label would invert the keep rule, run that search to a rail and load a code 3.5 %
       of k off.
     - minor
     - The orders are named by what they sample and compare.
     - ``logic`` checks each search's code, not only the average.

Found sound by the same review: the trim range against the untrimmed k(32), the mismatch and
the charge left by the sample switch (hg moved 35 uV at tt with a half-size dummy, 0.56 mV
without); chopping's cancellation of the comparator offset, the switch charge and D; the
settling of a sample (25 ns at ss, cold) and of a compared phase; the first decision after
reset; level shifters at vddd = 1.08 V (0.43 V of overdrive at ss, -20 C); headroom at 3.0 V
with ``sn`` at 0.96 to 1.07 V, which calls for a PMOS input pair in the comparator; the
pixel node during the trim (about 20 mV).

Review of the signed-off circuit
--------------------------------

The signed-off circuit, and the plan for the work beyond the specification, were read once
more: the netlists, benches, records and a whole ``.ci/run`` in a fresh clone, with the
function bench's DC solutions at all four corners and an AC breakdown of the pin's own
admittance at slow, code 3. The plan for the level output and the power-down was read by a
reviewer who had no part in it, without simulation. Figures of a failing case are those of
the review; figures of a fix come from the ``signoff run`` named in the README unless another
run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - G1
     - V_X, the level about which Zin acts, follows code and corner: V(cin) runs 1.489 to
       1.582 V at tt, 1.655 to 1.738 V at cold and 1.446 to 1.530 V at fast. A pixel biased
       at 1.5 V through 1 kohm then takes 8.0 uA of DC at tt and 21.7 uA at cold at code 63.
       The ``residual`` row, taken at V(in) = V(cin), does not see it.
     - serious
     - The level is exported on ``vx``, a two-stage buffer of the replica's ``cinr`` (design
       notes, Level output); project rows ``vx_error`` (at most 5 mV) and ``dc_current`` (at
       most 1 uA with the pixel source following ``vx``).
     - ``level`` at every corner; the mismatch record's level figures; the datasheet's level
       table with the pixel following ``vx`` and at a fixed 1.5 V.
   * - G2
     - The pin's own capacitance is larger than the pixel's: Im(Yin)/w of 354 fF at 10 MHz,
       slow, code 3, of which 146 fF is k's lag and 118 fF the trim's two switches at the pin
       with their nodes. Flatness's -3 dB is 11.25 MHz, where 0.3 pF alone allows 25.7 MHz.
     - moderate
     - The outputs are steered at their cascodes' gates, with no switch at the pin, the
       mirror's sources have half the gate area (k's lag halved) and the outer cascodes are
       narrower (design notes, The pin's own capacitance); the input stages, Z, the DAC and the
       vx buffer are drawn. Project row ``own_cap`` (at most 215 fF at slow) and stretch row
       ``flatness_f3db`` (at least 15 MHz at slow).
     - The flatness bench's ``own_cap_ff`` and ``f3db_mhz`` at slow, every signal-path cell
       extracted: 188 fF and 15.32 MHz (``.ci/run`` of df48a0f).
   * - G3
     - Thin margins: stability 49.5 deg at fast; the mirror's input cascode 59 mV from triode
       at slow, code 0; THD at +20 kohm 0.312 % at fast against 0.262 % before the cascodes.
     - moderate
     - A 290 ohm rppd in series with the input stage's 1.25 pF puts a zero near 440 MHz
       (design notes, Phase margin at code 0); project row ``stability_margin`` (at least
       52 deg, also over the vx buffer's loop). The mirror's cascodes take their gate from
       ``enkir_mirror_bias``, a diode fed by a copy of the mirror's current plus a floor, so
       that the gate falls as the current rises: 240 mV or more over vdss on the input cascode
       and 162 mV on the sources at codes 0 and 63 over the four corners (design notes,
       Cascode headroom of the mirror). THD at +20 kohm stays 0.312 % at fast: its cause is
       M1's drain under its cascode, and four recorded attempts each raised the -50 kohm end
       or the trim's error (design notes, Distortion at +20 kohm).
     - ``stability`` at every corner; ``make headroom`` (every cascode's V_DS over vdss at codes
       0 and 63, four corners) and the crossings' drain deck; ``thd``.
   * - P1
     - A servo of V_X has no cheap knob: V_X = vgs1(Ib + i) + vgs2(I1), both currents set;
       moving it needs 3 to 80 times the currents, or a series shift inside the local loop,
       under 0.27 kohm for its pole (code 63, cold, 1.4 V needs -338 mV).
     - serious
     - V_X is exported, not servoed (G1); the datasheet gives V_X and the pin current for a
       pixel at a fixed 1.5 V as well.
     - ``level``, both source cases.
   * - P2
     - With no power-down input to the logic, a search run with the comparator unbiased
       loads code 64 from a constant ``cmp`` and leaves k(32) at 1.009.
     - serious
     - ``pd`` reaches the logic through a level shifter (``pdl``); no search while it is high,
       a restart on a pulse during the search, the code kept through a power-down after
       ``done``.
     - ``logic`` (the three sequences); ``trim`` at every corner with ``pd`` high for the
       first 20 us; planted fault ``pd_restart_keeps_search``.
   * - P3
     - A block that never restarts passes a wake test taken with the pixel at V(vx): the pin
       current is then the residual, 0.16 uA, and its 1 % is below what the bench resolves.
     - serious
     - The ``wake`` row drives the source 100 mV above V(vx) and compares the pin current,
       the supply current and V(cin) with a run that never powered down (1 % with a floor of
       20 nA, 1 %, 1 mV); a trace not back in its band reads the whole 8 us window.
     - ``powerdown`` at every corner; the wake measurement's known-answer test of a block
       that never wakes.
   * - P4
     - ``pd_supply`` counted neither the logic's clock (39 flops at 2 MHz draw about 2.7 uA)
       nor the 10 uA that ``iref`` still sinks unless cut.
     - serious
     - The logic's clock is gated off after ``done`` by the kit's ``sg13g2_lgcp_1``; its
       leakage from the flow's power report (``flow/leakage.txt``, checked against each flow
       run) is added; the DAC opens ``iref`` in power-down and the bench feeds it from a kit
       PMOS mirror, whose current into the pin is counted.
     - ``powerdown`` (``pd_supply``, ``pd_supply_tt``); ``logic`` counts the gated clock's
       edges after ``done``; ``flow``.
   * - P5
     - Extracting the DAC with one device a unit would bring back the 46-minute CI.
     - serious
     - The units of a bit share their source and cascode nodes, in the netlist written by
       ``ip/gen_dac.py`` and in the layout, and the DAC is simulated from its extraction with
       a bit's fingers merged into one device each (``layout/merge_fingers.py``): 108 devices
       where Magic extracts 711.
     - A timed ``.ci/run`` with the DAC extracted: 29 min 21 s for commit e000572 on 8 cores
       alone, every configuration signed off (design notes, CI time with the signal path
       drawn).
   * - W
     - The input window was not stated: Zin holds within 10 % over at least 160 mV either
       side of V_X, but at slow and cold it changes sign above about 2.16 to 2.32 V at codes
       32 to 63, where the mirror's output cascode runs out of headroom.
     - moderate
     - The window and the level where Zin loses its sign are measured and stated under the
       operating conditions of the datasheet.
     - ``make window`` (Input window).
   * - M1
     - The model's parameters were taken with the pixel at 1.5 V, off V_X: 9.9 uS from the
       transistors at cold with the pin at V_X.
     - serious
     - Parameters and code map taken with the pixel following ``vx``.
     - Project row ``model_vx``.

Planted faults with the new parts: ``vx_buffer_inputs_swapped`` (the buffer's inputs
exchanged, caught by ``vx_error``), ``replica_steering_swapped`` (the replica's two outer
cascode gates exchanged in the core, its current on vdd while Enkir works, caught by
``dc_current``; it took the place of a power-down fault on the mirror's output switch, which
no longer exists), ``mirror_input_unparked`` (the mirror's ``din`` left without its park in power-down, so that
the copy in ``enkir_mirror_bias`` draws 83 uA at tt, caught by ``pd_supply``) and
``pd_restart_keeps_search`` (caught by ``logic_bench``).
