Enkir datasheet
===============

Enkir is a current-controlled grounded impedance for photo-sensor front ends, in IHP SG13G2
with ``sg13_hv`` devices on a 3.0 to 3.6 V supply. A 6-bit code sets the impedance Zin seen
at one pin from +20 kohm through +-200 kohm to -20 kohm, flat beyond 10 MHz, by a
variable-gain current amplifier whose gain k comes from a four-transistor balanced
current-scaling loop in moderate inversion. A start-up trim centres k at code 32 once, after
power-up, with its logic in the kit's standard cells at 1.2 V. The level about which Zin acts
is available on ``vx`` for the pixel's own bias, and ``pd`` powers the block down to leakage
with the pin released and the trim code kept.

Every figure below names the run that made it and says whether it comes from the model, the
schematic or the extracted layout. "Schematic" here means the sense path, copier, trim DAC,
level shifters, the mirror's bias and the power-down buffer from their schematics and the
loop, mirror, replica, input pair, Z, vx buffer and DAC from their extracted layouts
(capacitance only), as ``signoff`` simulates them.

Principle
---------

A 10 kohm rppd resistor Z carries the pin current i from ``in`` to ``cin``. An input stage with
local feedback forces Ib + i through M1 of the scaling loop; M4 of the loop carries k (Ib + i),
with k set by the control currents I1 and I2 of a differential current-steering DAC. M4 feeds
a cascoded PMOS mirror that returns k (Ib + i) to ``in``, and a replica loop takes k Ib back
out, so that

    Zin = (Z + r) / (1 - k)

with r the small resistance at ``cin``. Code 0 gives the smallest k and the positive end,
code 63 the largest k and the negative end.

Block diagram
-------------

::

    in ──┬── Z (enkir_z, 10k) ── cin ──[tg]── cx ── enkir_input_pair ── ii ──┐
         │                                     └── cx ──► enkir_loop ◄──────┘ ── io ──► enkir_replica ── enkir_mirror ──┐
         │                                             ▲ s1 s2                      (main cascodes)       │ dout   dsn ──► sn
         ├◄──────────────────────── k (Ib + i) ────────┼──────────────────────────────────────────────────┘
         │                                             │ i1 i2        enkir_sense: gout, gsn, grin, grdd (steering gates)
         │                          enkir_dac ◄── iref, d0..d5, hold       enkir_trim_dac ◄── t0..t6 (trim code)
         │                                             │ i1r i2r                sn ──► enkir_copier ── cmp ──► logic
         │      cinr ── enkir_input_pair ── iir ── enkir_loop ── ior ──► enkir_replica (outer cascode) ──┐
         └◄──────────────────────── k Ib ───────────────────────────────────────────────────────────────┘
                                                      enkir_level (x10): hold, inject, sample, t0..t6 from vddd to vdd
                  din ──► enkir_mirror_bias ──► vbm (the mirror's cascode gate)
                 cinr ──► enkir_vx ──► vx
                   pd ──► enkir_pd ──► pd_y, pd_yb (bias lines, the pin's paths, copier, vx), pdl ──► logic

    clk, rst_n, pdl ──► enkir_trim (logic at vddd) ──► hold, inject, sample, t0..t6, done

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - pin
     - kind
     - function
   * - ``in``
     - analog
     - the impedance, to the pixel node
   * - ``vx``
     - analog out
     - V_X, the level about which Zin acts, for a gate load of up to 1 pF and no DC load;
       parked at vss while ``pd`` is high
   * - ``iref``
     - analog in
     - 10 uA reference current into the pin; opened while ``pd`` is high, so its source must
       have a compliance (a mirror from vdd, or a clamp)
   * - ``d0`` .. ``d5``
     - 3.3 V CMOS in
     - the code, ``d5`` the MSB; ignored while the trim runs (the DAC then holds code 32)
   * - ``pd``
     - 3.3 V CMOS in
     - power-down, active high: every bias off, ``in`` released, ``vx`` parked, the trim code
       kept by the logic
   * - ``clk``
     - 1.2 V CMOS in
     - trim clock, 2 MHz nominal, 1 to 2.4 MHz
   * - ``rst_n``
     - 1.2 V CMOS in
     - active low; held low by the system until vdd, vddd and iref are valid, and released
       to start the trim
   * - ``done``
     - 1.2 V CMOS out
     - high once the trim code is loaded and the pins own the DAC
   * - ``vdd``
     - supply
     - 3.0 to 3.6 V
   * - ``vddd``
     - supply
     - 1.08 to 1.32 V, the logic, the level shifters' input side and the comparator's output
   * - ``vss``
     - ground
     -

The analog cell ``enkir`` carries the logic's lines as ports (``hold inject sample t0 .. t6``
in, ``cmp`` and ``pdl``, the power-down at vddd, out), so that it can be simulated with the
logic idle: hold 0, inject 0, sample 1, trim code 64 of 127.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - vdd
     - vddd
     - temperature
   * - tt
     - typical
     - 3.3 V
     - 1.2 V
     - 27 C
   * - slow
     - ss, worst-case resistors and capacitors
     - 3.0 V
     - 1.08 V
     - 85 C
   * - fast
     - ff, best-case resistors and capacitors
     - 3.6 V
     - 1.32 V
     - -20 C
   * - cold
     - ss, worst-case resistors and capacitors
     - 3.0 V
     - 1.08 V
     - -20 C

The benches model the pixel as a 1 kohm source with 0.3 pF at ``in``.

Zin is referred to V_X and holds within 10% of its value there over a window of V(in) about
V_X. The window reaches at least 116 mV either side of V_X at every code and corner; it is
narrowest at code 32, on its upper side, and narrowest of all at cold. At slow and cold, at
codes 32 to 63, Zin changes sign where V(in) rises above about 2.26 to 2.41 V, as the mirror's
output cascode leaves saturation. The pixel node should therefore stay within 110 mV of V_X
for the specified Zin, and below 2.2 V at the negative codes. The window table below is
described in Input window (``make window``).

.. include:: window_table.rst

Stability condition
-------------------

Enkir is short-circuit stable only. The node that drives ``in`` must present a resistance
below abs(Zin) at every code that is used. A pixel node of higher resistance than abs(Zin) at a
negative code makes the loop through the pixel's resistance and the negative impedance unstable.

Level output
------------

``vx`` is a buffer of the replica branch's ``cinr``, which sits at the main branch's level
with no current in Z. A pixel whose bias follows ``vx`` through 1 kohm draws almost no DC
current from Enkir; a pixel at a fixed 1.5 V draws (1.5 V - V_X)(1 - k)/(Z + r), up to tens
of microamps at cold. The project's rows ``vx_error`` (abs(V(vx) - V(cin)) at most 5 mV) and
``dc_current`` (at most 1 uA with the source following ``vx``) hold over codes 0, 16, 31, 32,
48 and 63 at every corner (Rows). Without mismatch:

.. include:: datasheet_level.rst

Mismatch moves both: over 300 fixed-seed samples at tt (Mismatch record, ``make mismatch``
of 2026-12-26 at commit a0ba103, schematic), V(vx) - V(cin) has a sigma of 1.69 to 1.87 mV
over codes 0, 32 and 63, and the DC pin current with the source at V(vx) a sigma of 0.80 uA at
code 0 and 4.55 uA at code 63, most of it the residual bias current of the two branches.

Power-down
----------

With ``pd`` high the DAC opens ``iref`` and turns every bias line off, the mirror's cascode
gate and input go to vdd, the trim's three paths at ``in`` open (Z's lower end and the
output cascodes, whose gates go to the rails that turn them off; no device was added at the
pin), ``vx`` is parked at vss and the trim logic stops searching. Once the trim is done, the
logic keeps its code through any power-down and its flops see no clock, so the block draws
leakage only. The sequence:

1. Power-up with ``pd`` high is allowed: the logic waits, with the DAC held at code 32, and
   starts its search only once ``pd`` has been low for the whole wait (24 clocks).
2. ``pd`` rising during the search restarts it from mid-scale after ``pd`` falls again.
3. ``pd`` after ``done``: the code is kept; on its fall the block is back in its operating
   state within the ``wake`` row's time, with no new trim.

The project's rows ``pd_supply`` (current into vdd, vddd and ``iref`` with ``pd`` high and the
clock stopped, plus the logic's leakage from the flow's power report; at most 1 uA at tt and
5 uA at the other corners), ``pd_leakage`` (pin current with V(in) at 0.5, 1.5 and 2.5 V, at
most 10 nA) and ``wake`` (at most 5 us) are in the table of rows. The logic's leakage is taken
from the slow cells (1.08 V, 125 C) at slow and cold, from the fast cells at fast and from the
typical cells at tt (``flow/leakage.txt``).

Code map
--------

The code map is taken with V(in) at V_X (the pixel's bias following ``vx``), where Z carries
no DC current. Code 0 gives the positive end, +16.7 kohm at tt (14.9 to 18.7 kohm over the
corners), and code 63 the negative end, -12.4 kohm at tt (-11.2 to -14.0 kohm). Zin passes
through +-infinity between codes 31 and 32, where k crosses 1 (k(32) is 1.008 to 1.009
untrimmed). The first codes at or above +20 kohm are 6 at tt, 3 at slow, 9 at fast and 3 at
cold. The code map at each corner is ``doc/plots/zin_code.png`` (DC Zin) and
``doc/plots/k_code.png`` (the core's k), both from the coverage bench.

.. include:: datasheet_codes.rst

Rows
----

Every row of the specification and of the project, with its limit and its figure at each
corner, from the ``signoff run`` named at the head of the table. Rows bound at one corner
show one figure. The source column says what was simulated.

.. include:: datasheet_table.rst

Start-up trim
-------------

The trim sets k(32) = 1 by a 7-bit trim DAC that adds a small current to di. It compares the
real main branch, M1, M4 and the mirror together, by one test current D of 30 uA entered in
turn above M1's cascode and beside the mirror's output, sampled and compared by a current
copier with a 4 pF hold capacitor and a comparator. Each search sets six bits; the search runs
once in each chop polarity and the average of the two codes, with half a step added, is
loaded (the trim plan, principle and budgets).

Sequence, at 2 MHz:

.. list-table::
   :header-rows: 1

   * - phase
     - clocks
     - time at 2 MHz
   * - reset synchroniser after ``rst_n`` rises
     - 2
     - 1 us
   * - wait for the loops, bias lines and hold capacitor
     - 24
     - 12 us (10 us at 2.4 MHz)
   * - search, polarity 0, six decisions of six clocks
     - 36
     - 18 us
   * - search, polarity 1
     - 36
     - 18 us
   * - total, then ``done``
     - 98
     - 49 us

While ``hold`` is high the DAC holds code 32, the mirror's output goes to the sense node, the
replica's output to vdd and Z's lower end is open, so ``in`` carries no current from Enkir.

The ``trim`` bench runs the start-up of the whole circuit with the logic in Icarus through
``d_cosim``, clocked at 2.4 MHz, the fastest allowed: supplies ramp over 1 us with ``pd`` high,
``rst_n`` rises at 3 us, ``pd`` falls at 20 us and ``done`` rises at 60.4 us. k(32) is then
taken by the coverage bench's method, with the pixel source at a fixed 1.5 V. Figures
from the ``signoff run`` made by ``.ci/run`` for commit b857787 on 2026-12-27, schematic with
the signal path's cells extracted and the logic in Icarus; the untrimmed k(32) is the coverage
bench's, with the pin at V_X:

.. list-table::
   :header-rows: 1

   * - corner
     - trim code (of 127, mid-scale 64)
     - k(32) after trim
     - abs(k(32) - 1)
     - k(32) untrimmed (coverage)
   * - tt
     - 55
     - 0.99975
     - 0.03 %
     - 1.0092
   * - slow
     - 56
     - 1.0009
     - 0.09 %
     - 1.0092
   * - fast
     - 56
     - 1.0008
     - 0.08 %
     - 1.0091
   * - cold
     - 57
     - 1.0012
     - 0.12 %
     - 1.0079

The limit of the project's ``trim`` row is 0.5 %. The trim leaves k(32) within 0.13 % of 1
at every corner, about one of its half steps (0.11 % each). Over
mismatch, 100 fixed-seed samples at tt (``make trim-mismatch`` at commit 317597d, before the
signal path was drawn and its outputs steered) read k(32) after trim with a
mean of 1.00093, a sigma of 0.049 % and a worst of 0.20 %, none over the row's 0.5 % (trim
codes 33 to 74; Mismatch record, "Trim over mismatch").

Using the model
---------------

``model/enkir_model.sp`` is an ngspice subcircuit with the same ports as ``enkir``, built on
the Verilog-A model ``model/enkir.va``:

    Yin = (1 - k) / (Z + r) + 1/R + sC

with k per code as a parameter, referred to the level of ``cin``. Its parameters are taken
with V(in) at V_X (the pixel's bias following ``vx``), where Z carries no DC current. It was
written by ``benches/model.py --write`` from the model bench at tt (``make model`` runs both)
and carries the tt parameters; the model bench prints the parameters at each corner. Compile the model and load it before the netlist:

::

    openvaf model/enkir.va -o enkir.osdi

    .control
    pre_osdi enkir.osdi
    .endc
    .include model/enkir_model.sp
    xz in vx iref d0 d1 d2 d3 d4 d5 pd hold inject sample t0 t1 t2 t3 t4 t5 t6 cmp pdl vdd vddd vss enkir_model

The model holds the DC operating point, the gain per code, Z, r, R and C, and drives ``vx``
at its level parameter, V(vx) at code 32 as the model bench reads it at that corner; it
carries no noise, no distortion, no start-up, no power-down and no trim. Its agreement with
the transistors, abs(Yin) at 1 MHz over all 64 codes with the pin at V_X, is the ``model`` row
and the project's row ``model_vx``, which read one comparison.

The long records come from the model: ``make records`` solves the model with the parameters
of each corner of the last ``signoff run`` and writes abs(Zin) against frequency, 1 kHz to
100 MHz, for every code (``build/records/model_zin_frequency_CORNER.csv``, the pixel's
0.3 pF not counted there) and Zin against code. Below, first the model's parameters at each
corner as the model bench measured them in that run (r, the resistance at ``cin``, and R, the
shunt resistance at ``in``, fitted over the 64 codes; C, the capacitance at ``in``, from Yin at
1 MHz at code 32), then Zin against code.

.. include:: datasheet_records.rst

Noise
-----

.. list-table::
   :header-rows: 1

   * - code (Zin at tt)
     - 1 kHz
     - 10 kHz
     - 100 kHz
     - 1 MHz
     - 10 MHz
     - 100 MHz
     - rms, 1 kHz to 100 MHz
   * - 6 (+20.4 kohm)
     - 95.1
     - 30.0
     - 12.0
     - 8.51
     - 8.09
     - 7.48
     - 79.2 nA
   * - 29 (+186 kohm)
     - 188.7
     - 58.9
     - 22.1
     - 14.4
     - 13.5
     - 12.5
     - 132 nA
   * - 34 (-196 kohm)
     - 211.3
     - 65.9
     - 24.6
     - 15.9
     - 14.8
     - 13.7
     - 145 nA
   * - 52 (-20.6 kohm)
     - 305.5
     - 94.8
     - 34.9
     - 22.1
     - 20.5
     - 18.3
     - 198 nA

Short-circuit current noise density at ``in``, pA/sqrt(Hz), with the pin held at 1.5 V by
an ideal source: an estimate from ngspice's ``.noise`` (``make noise``, ``doc/runs/noise.sp``)
at tt on 2026-12-26 at commit e000572, every cell from its schematic, the trim logic idle. The codes are those
nearest +20, +200, -200 and -20 kohm at tt. The kit's models carry the noise of the
transistors and of the rppd resistors: the same run puts a lone rppd of Z's geometry beside
the circuit, and its density, 1.288 pA/sqrt(Hz), is the 4kT/R of its 9.998 kohm. At the
+20 kohm end the pin's density is about nine times that of a 20 kohm resistor
(0.90 pA/sqrt(Hz)); below 100 kHz the flicker noise of the loop and the mirror rises
above the white floor. ``.noise`` gives a linear estimate at the operating point; the
transient benches are silent.

Residual bias current
---------------------

Without mismatch, the pin draws at most 0.22 uA from the pixel with no current in Z, over
all codes at all four corners (the ``residual`` row, worst at fast; schematic, in the
``signoff run`` named above). Mismatch spreads it: the mismatch record's 300 samples
(``make mismatch`` of 2026-12-26 at commit a0ba103, schematic) read, at code 32 and tt, a
mean of -0.27 uA, a sigma of 2.25 uA and a worst sample of 7.42 uA.
The start-up trim centres k(32) of the main loop and does not
null this current; a pixel node at 1.5 V through 1 kohm moves by about 2 mV a sigma.

Plots
-----

Made by ``make plots`` (``doc/runs/plots.py``) from the ``signoff run`` named above:

* ``doc/plots/zin_frequency.png``: abs(Zin) against frequency at eight codes, 0.3 pF
  counted, from the model's equation with the tt parameters;
* ``doc/plots/zin_code.png``: DC Zin against code at the four corners, schematic;
* ``doc/plots/k_code.png``: k against code at the four corners, schematic;
* ``doc/plots/thd_spectra.png``: the pin current's harmonics at the two THD codes, tt;
* ``doc/plots/flatness.png``: abs(Zin) against frequency at the first code at or above
  +20 kohm, slow, 0.3 pF counted, from the flatness bench (schematic with the signal path's
  cells extracted), beside the pixel's 0.3 pF alone;
* ``doc/layout/CELL.png``: the drawn cells (loop, mirror, replica, input pair, Z, vx buffer,
  DAC).
