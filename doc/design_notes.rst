Design notes
============

Failures met while the schematic was built and while the first cut was repaired, with their
cause and fix. Figures are from the schematic unless a note says that the loop, mirror and
replica were extracted; each names its corner and the run that made it. The run times in the
notes on the DAC bias loop and the linear solver, and the operating points in the note on the
residual bias current, come from ngspice runs made while the circuit was built, whose decks
are not kept, except where a ``signoff sim`` or ``make`` command is named.

Gain compression in the scaling loop
------------------------------------

With M2 and M3 made smaller than M1 and M4, M2 and M3 ran in weak inversion at the low
control currents while M1 and M4 stayed in moderate inversion. The loop then no longer
balanced like devices, and k flattened towards both ends of the code range. The four loop
devices are now equal (w=200u l=1u, 20 fingers), so the two sides follow the same law and
only body effect separates k from I1/I2. The DAC is ranged on the simulated k.

Phase margin of the input stage
-------------------------------

The follower input stage alone gave too little phase margin at code 0, where the loop's
second pole at ``cin`` came close to its crossover. A 1 pF MIM capacitor at ``cin`` sets the
dominant pole there. In the ``signoff run signoff/enkir.toml`` of 2026-12-25 (``.ci/run``)
the ``stability`` bench read 61.4 degrees for the main stage and 55.7 degrees for the replica
at tt, both worst at code 0.

DAC bias loop and the DC solution
---------------------------------

The first DAC cascoded every bias sink with ``vbcn`` while ``vbcn`` came from a PMOS
source biased by ``vbp``, whose own sink needed ``vbcn``. That loop needed a start-up
device and gave ngspice no direct DC solution: every operating point fell back to gmin
stepping, source stepping and at last a transient, about 45 s each for the whole circuit,
and a 64-code sweep did not finish in CI time. The bias chain now runs one way (``iref`` to
``vbn``, then ``vbp`` and ``vbcp``, then ``vbcn``) with plain sinks in the bias legs. It has
one operating point and needs no start-up device.

Code steps in DC sweeps
-----------------------

A DC sweep that flips several code bits in one step (31 to 32, for example) leaves Newton
too far from the next solution, and such a point falls back on gmin stepping. The first
benches swept ``vcode`` in eighths of a code, with the bits ramping across the middle half of
each step, so that each point started near its solution. At -20 C that did not hold: the
whole circuit's pin sweep at two source levels took 4 min 14 s in eighths (1010 points, 111
gmin steppings) and 1 min 25 s in whole codes (128 points, 32 gmin steppings), standalone
ngspice runs on the schematic. The function, flatness and THD benches now sweep whole codes;
the bits of ``benches/code_sweep.inc`` still ramp between codes, and codes are read at integer
``vcode``, where the bits sit at the rails.

Linear solver at -20 C
----------------------

At -20 C on the ss models the default sparse solver spent most of each operating point in
factoring: a DAC operating point took 13.4 s, of which 9.9 s was matrix factor time, against
2.7 s at 27 C with a like number of iterations. The function, coverage and THD benches at the
cold corner did not finish in 30 minutes.

The KLU solver took the same DAC point in 2.3 s, but it made every transient slower, at 27 C
as well: about 30 iterations a time point and many rejected steps, so it was not kept. The
sparse solver with ``pivtol=1e-20`` in the ``[spice]`` options took the DAC point at -20 C in
3.05 s. With it, the function bench at cold ran in 13.6 minutes and the THD bench in 6.1
minutes, each alone on one thread.

Coverage bench run time
-----------------------

The first coverage bench fed a second, lone ``enkir_core`` from the whole circuit through
behavioural sources (the Z current into ``cin``, V(in) onto ``out``) and swept the code in
eighths with the source at two levels and the feed at three. Each sweep point then solved both
circuits together, and at -20 C many points fell back on dynamic gmin stepping.
``signoff sim signoff/enkir.toml coverage --corner cold`` took 24 min 15 s on 2026-12-25,
on the schematic with the output cascodes of the repair below: 12 minutes for the pin sweep
and 13 for the core sweep. More Newton iterations before gmin stepping did not help: the pin
sweep of the whole circuit alone at cold took 4 min 14 s with the default ``itl2`` and still
longer with ``itl2=200`` or ``itl2=1000``, which only postponed the same gmin steps. An
operating point solved from scratch needs one gmin stepping at every corner and takes about
2.5 s for the whole circuit.

The bench now takes one operating point a code. The circuit is wired as ``enkir`` wires it,
with ammeters at Z and ``out``, and one AC solution at 100 Hz drives it twice at once: the
pixel source in phase and a 1 uA test current into ``cin`` in quadrature. Below 1 kHz the
circuit's own phase is under 1e-5 rad, so the real parts answer the source and the imaginary
parts the test current. The two solutions give k and r of the core with the output's own
conductance taken out, and the pin admittance for the reach. On 2026-12-25, with the loop,
mirror and replica extracted, the bench at cold took 4 min 47 s
(``signoff sim signoff/enkir.toml coverage --corner cold``), and at tt k of every code
agreed within 0.04% with the DC sweep of the same circuit (0.31079 against 0.31090 at code 0,
2.0010 against 2.0015 at code 63).

Start-up from rest at cold
--------------------------

With the loop, mirror and replica extracted, the start-up bench's ramp from rest stopped at
cold with "Timestep too small; initial timepoint: trouble with node iref", while the same
bench on the schematic settled in 0.557 us (``signoff sim ... startup --corner cold
--schematic``). Putting back the schematic of any one of the three drawn cells let it run,
so no one cell was at fault. The bench forced the full 10 uA into ``iref`` while the supply
still stood at 0 V, which no reference powered from that supply can do. The reference current
now ramps with the supply, and the held run starts it at 10 uA; with the three cells extracted
the bench reads 0.679 us at cold and 0.633 us at tt.

The bench first read the supply levels for its held runs from an operating point of the
circuit with every supply at 0 V, which gmin and source stepping could not solve, and signoff
noted that ngspice's transient operating point had stood in. It now takes them from the
sources' own values (``@vlevel[dc]``); at tt the run has no fallback and reads 1.306 us
(``signoff sim signoff/enkir.toml startup --corner tt``, 2026-12-25).

Function bench time step
------------------------

With the loop, mirror and replica extracted, the function bench's transient of 64 codes took
about 9.6 minutes at tt with a 0.5 ns maximum step, and the whole bench 14.4 minutes; with the
fault run that reruns it, CI would pass 30 minutes. The maximum step is now 2 ns. Single
``signoff sim signoff/enkir.toml function --corner tt`` runs on 2026-12-25 read:

.. list-table::
   :header-rows: 1

   * - maximum step
     - ``settle_ns``
     - ``settle_current_ns``
     - whole bench
   * - 0.5 ns
     - 8.10 ns
     - 13.66 ns (code 63)
     - 14.4 min
   * - 1 ns
     - 7.70 ns
     - 12.80 ns (code 63)
     - 12.6 min, beside another run
   * - 2 ns
     - 7.58 ns
     - 16.57 ns (code 17)
     - 8.2 min

The 1% band on the pin current is 10 nA, or 10 uV at the pin, close to what the solver's
tolerances resolve at 1.5 V, so the coarse step reads the current's settling about 3 ns late.
``settle_ns`` moves by less than 0.6 ns against a 100 ns limit.

Wire loads and the kit's device list
------------------------------------

Estimated wire loads are plain ``r`` and ``c`` elements under a ``wire load`` label. The
kit's parasitic resistor model is not among the devices that the sign-off reads as the kit's,
so it is not used for them.

Residual bias current of the first cut
--------------------------------------

In the first cut the main M4 drain sat at the mirror's input (2.58 V at code 0 down to 2.23 V
at code 63, tt) and the replica's under its NMOS cascode (0.46 to 0.33 V). The two loops
scaled Ib differently and the pixel node took the difference: 52.6 uA out of the IP at code 63,
tt, which moved V(in) from 1.504 to 1.553 V. No row saw it, because the function bench counts
only the admittance's direction and the span ends.

The replica's cascode is now repeated under the main mirror on the same ``vbcn``, so that both
M4 drains sit alike. One cascode was not enough. The pin current at V(in) = V(cin) at code 63,
operating points of the whole circuit on the schematic:

.. list-table::
   :header-rows: 1

   * - output branch
     - tt
     - fast
     - capacitance on ``out``
   * - one cascode, w=100u l=0.5u
     - -0.78 uA
     - -1.39 uA
     - 42 fF
   * - one cascode, w=200u l=1u
     - -0.40 uA
     - -0.79 uA
     - 82 fF
   * - two cascodes, w=100u l=0.5u each
     - -0.12 uA
     - -0.17 uA
     - 42 fF

With one cascode the main one has its drain at the mirror's input, 1.1 V above the replica's
at 3.6 V, and its drain-induced shift moves the main M4 drain 7 to 8 mV against the replica's.
M4's own output conductance turns that into 0.3% of its current. The larger cascode holds the
current limit but puts 82 fF on the pin, above the replica cell's 80 fF row. Each output
branch now has two cascodes: the inner one on ``vbcn`` and an outer one on a new ``vbco`` of
about 1.8 V. The outer pair takes the difference of the two drain levels, and both inner
drains sit within 0.03 V of each other (0.87 to 1.02 V at tt). ``vbco`` comes from a 60 um
diode stacked on a 4 um one, fed with 10 uA from the PMOS reference like ``vbcn``, and it
leaves 0.44 V or more across every cascode at all four corners.

The figures of the first two rows come from single operating points with the source 5 mV to
either side of V(cin), taken to V(in) = V(cin) on a line, at tt and fast (``ff``, 3.6 V,
-20 C). The capacitance is the cascode's alone, from a 1 MHz AC solution at 270 uA.

Loop balance after the repair
-----------------------------

With M4 at 0.3 to 0.45 V under its cascodes and M1 at V_X near 1.5 V, drain-induced barrier
lowering gave M1 the lower threshold and k fell: k(32) was 0.879 at tt and k = 1 moved to
code 37 (coverage bench at tt, schematic). In the first cut the same effect ran the other way,
with k(32) = 1.058 and M4 at 2.4 V. M1 now has its own cascode, of the same size on the same
``vbcn``, in ``enkir_input``. M1 and M4 then sit at the same drain voltage when k = 1, and
k(32) is 1.009 at tt and cold; k runs from 0.311 to 2.001 at tt (coverage bench, loop, mirror
and replica extracted).

The cascode's pole at M1's drain lies inside the local loop. With the 1 pF at ``cin`` the
stability bench read 47.7 degrees at tt and 44.9 degrees at fast, both for the replica at
code 0, which carries no Z at its input. A 1.25 pF capacitor at ``cin`` gives 48.2 degrees at
fast for the replica on the schematic and 47.7 degrees with the loop, mirror and replica
extracted (``signoff sim signoff/enkir.toml stability --corner fast``); the main stage reads
53.2 degrees there. At slow the flatness bench reads 2.02 dB to 10 MHz against 1.88 dB before
the change.

Drain levels after the repair
-----------------------------

``make headroom`` ran ``doc/runs/replica_headroom.sp``, operating points of the whole circuit
on the schematic at tt (``vbcn`` 1.165 V, ``vbco`` 1.813 V), with M1's cascode then at w=100u.
The deck now runs at all four corners; the present levels and margins are in the notes on the
mirror's headroom and on distortion at +20 kohm below.

.. list-table::
   :header-rows: 1

   * - code
     - M1 drain, main and replica
     - M4 drain, main and replica
     - inner cascode drain, main and replica
     - V(in)
   * - 0
     - 0.384 V, 0.385 V
     - 0.442 V, 0.443 V
     - 1.007 V, 0.988 V
     - 1.499 V
   * - 40
     - 0.389 V, 0.386 V
     - 0.363 V, 0.360 V
     - 0.926 V, 0.906 V
     - 1.499 V
   * - 63
     - 0.391 V, 0.387 V
     - 0.314 V, 0.310 V
     - 0.875 V, 0.855 V
     - 1.492 V

Matching weights of the loop
----------------------------

``make weights`` runs ``doc/runs/loop_weights.sp`` on the schematic at tt: k at code 32 from
the lone core, as the matching bench took it in the first cut (a DC step of 2 uA into the
core's ``cin``), with the threshold of one loop device raised by 1 mV at a time through a
source in series with its gate. The offset is applied in both instances of the deck, the
circuit that sets the operating point and the lone core. Figures of the repaired circuit:

.. list-table::
   :header-rows: 1

   * - device
     - k(32)
     - change of k for +1 mV
   * - none
     - 1.00956
     -
   * - M1
     - 1.01930
     - +0.96%
   * - M2
     - 1.01752
     - +0.79%
   * - M3
     - 1.00160
     - -0.79%
   * - M4
     - 0.99983
     - -0.96%

With 0.49 mV of threshold sigma for a 200 um^2 device the loop alone gives 0.86% for
sigma(k)/k. The matching row of the whole circuit, 30 samples at tt, and the 300-sample record
are in the README and the mismatch record.

Test current of the trim
------------------------

The first sense path entered the trim's test current D at M1's drain, under its cascode. M1's
drain then stayed put while its current rose, where M4's drain falls with its current under
its own cascodes, and the output conductance of the loop devices took about 1 % off the gain
that the trim measured, so the trim would have centred k(32) 1 % away from what the pins
see. D now enters at ``cx``, above M1's cascode, so that both branches carry their change
the same way.

With Z's lower end joined to ``cx``, D moved ``cx`` by D/gm1, near 23 mV, and changed the
current in Z by about 7 % of D between the two phases, which the comparison read as gain. A
transmission gate in ``enkir_sense`` opens Z's lower end while ``hold`` is high; it leaves
130 ohm in series with Z at tt after the trim. Both figures come from block runs made while
the sense path was built, whose decks are not kept.

Switches of the test current at cold
------------------------------------

The first sense path enabled and steered D with NMOS switches gated from vdd. At cold
(3.0 V, -20 C, ss) ``cx`` sits near 1.75 V, and those switches, with their sources there and
their threshold raised by the body effect, needed so much of D's headroom that D's cascode
left saturation in phase A alone: operating points of the whole circuit at cold read 24.6 uA
of D into ``cx`` against 31.1 uA into ``sn``. The trim took the difference for gain and
settled at trim code 127 with k(32) = 1.0835 (``signoff sim signoff/enkir.toml trim --corner
cold``, 2026-12-25), while tt read 0.18 %. The three switches are PMOS, gated low from the
level shifters' complementary outputs; with D's own node near 1.8 to 2.0 V they have about
2 V of gate drive, and the same operating points read 31.07 and 31.08 uA.

Output switches of the sense path
---------------------------------

PMOS switches between the mirror's output and ``in`` sat with their sources near 1.5 V under
a well at vdd and lost most of their drive to the body effect. The output switches are
NMOS, gated from vdd through the level shifters.

Their junctions sit at ``in`` and cost flatness. Standalone AC runs of the whole circuit at
slow, code 6, all cells from the schematic, read the deviation of abs(Zin) to 10 MHz as
2.81 dB with the first sizes (mirror's pin switch w=20u, its sense switch w=10u), 2.29 dB
with both output switches replaced by 1 ohm, and 2.66 dB with the mirror's switches at
w=12u and w=6u. Smaller still (w=8u) read 2.49 dB but dropped 0.43 V at code 63 and left the
mirror's cascode about 0.3 V above saturation; w=12u drops 0.19 V and leaves 0.55 V. The
replica's switch stays at w=20u: a smaller one lowers ``out_rep`` and the replica's outer
cascode has only 0.35 to 0.45 V across it there. The transmission gate at ``cin`` costs
0.11 dB in the same runs.

The NMOS pin switch alone failed at cold. The residual row measures where V(in) = V(cin),
and at cold V(cin) lies near 1.74 V; with ``in`` there the switch's source sits 1.7 V above
its body and its gate, at vdd = 3.0 V, has little drive left. The function bench at cold read
a residual of 164.6 uA at code 63 (``signoff sim signoff/enkir.toml function --corner cold``,
2026-12-25), and operating points at code 63 read 1.08 V across the switch with V(in) at
1.67 V, the mirror out of saturation, against 0.10 V with V(in) at 1.48 V. A PMOS beside it
makes the pin switch a transmission gate: w=16u dropped 0.16 V there and cost 0.22 dB of
flatness at slow in the standalone runs above, w=8u dropped 0.28 V and cost 0.11 dB; it is
w=12u.

These switches were later taken off the pin altogether, and the outputs are now steered at
their cascodes (The pin's own capacitance).

Logic and co-simulation
-----------------------

Facts of the tools met while the trim logic was built and co-simulated, each with the way
the project meets it:

* ngspice's ``d_cosim`` maps the first node of a vector to the most significant bit of the
  Verilog port: ``rtl/enkir_trim_cosim.sv`` orders its ports to match the deck.
* An ``adc_bridge`` with ``in_low`` below ``in_high`` gave two edges on one slow clock edge
  that lingered in the band; the trim bench sets both to vddd/2.
* A reset declared low from time zero gives Icarus no edge, so the logic never saw reset;
  the reset test starts ``rst_n`` at x.
* Icarus 13 read ``$isunknown`` wrongly on a vector; the reset test checks ``^v !== 1'bx``.
* ``yosys-abc`` hung in the flow with a long ``TMPDIR``; ``flow/run.py`` sets
  ``TMPDIR=/tmp``. ORFS with ``WORK_HOME`` set writes nothing under its own tree.
* Under ``make`` (eight benches side by side, ``make -j8``) the flow bench failed after 25 s:
  ORFS's make found ``2_1_floorplan.sdc`` missing, wanted by a later stage. The outer make
  handed its job server on through ``MAKEFLAGS``, and the stock flow's stages are not written
  for parallel make. ``flow/run.py`` now calls the flow without ``MAKEFLAGS``, ``MFLAGS`` and
  ``MAKELEVEL``; ``.ci/run`` runs the flow under a serial make and never met it.

Code gates and operating points
-------------------------------

The DAC first forced code 32 during the trim by logic gates in the code path: a NAND with
``holdb`` for bits 0 to 4 and a NOR with ``hold`` for bit 5, each followed by an inverter, so
that both gates of every steering pair came from a logic output. A code change then flipped
two logic levels inside the DAC, and an operating point solved from its neighbour's (a
``.nodeset`` of code 32, code 33 asked for) fell back on gmin stepping: 1275 Newton iterations
against 31 with the first DAC, standalone ngspice runs of the whole circuit at tt. Each pin now
reaches its units through a transmission gate, open while ``hold`` is high, when a small
pull device forces the bit; the units see the pin through about 1.5 kohm and one inverter, as
in the first DAC, and the same run converges in 31 iterations.

A DC sweep of the code still fell back on gmin stepping at most steps that flip more than
one bit (at codes 28, 30, 32 and 34 of a sweep from 28 to 36, before the trim parts as well),
and the trim parts raised the cost of each: that sweep took 62 s against 17 s before them,
and the function bench at tt took 18 min. Two ways out failed first. Eighths with one bit
switched at a time were slower still (288 s for the same eight codes), since single-bit steps
failed too. Operating points solved one by one from a ``.nodeset`` of a code-0 seed worked at
tt, but at cold the seed itself needed ngspice's transient operating point and the first
operating point from it came out NaN; and a DC sweep's second point, started from a first
that had needed the transient operating point, came out 10 mV off the source's own KVL (the
residual row read 7.5 uA at tt and 164.6 uA at cold).

The operating points from scratch at cold had a cause of their own. With the trim at rest
the sense node ``sn`` carried no current but the copier's, whose gate is joined to it, and
D's drain had no path at all, so both sat at voltages set by leakage. At cold, code 28, gmin
stepping and source stepping then both failed and ngspice fell back on its transient
operating point (36.7 s, 7479 iterations, standalone). Two small devices in ``enkir_sense``
now park ``sn`` at vss and D's drain at vdd while ``hold`` is low; the same operating point
then solves by gmin stepping in 851 iterations and 4.0 s.

What works is a gentler step for the sweeps, and the seed for the small-signal runs.
``benches/code_sweep.inc`` now ramps the bits that differ between two codes linearly over the
whole step, and the DC sweeps run in sixteenths, so that no pin moves by more than 0.2 V
between two points. The sweep from 28 to 36 then took 8.7 s at fast and 32 s at cold, with
no gmin stepping after the first point at fast and six at cold (standalone, parking devices
in). The flatness and THD benches sweep only the codes they search (0 to 15, and 32 to 47 for
the negative THD code). The function bench needs every code twice and a 25.6 us transient;
``benches/function.py`` runs its deck in five parts side by side (two halves of the codes
for each sweep, and the transient), each part from its own operating point. Operating points
one by one from a ``.nodeset`` of a code-0 seed were tried for it too: at fast every one of
them beyond code 1 fell back on gmin stepping, and the bench took over 30 min. The coverage
bench, one small-signal solution a code, does run through ``benches/seeded.py``: one
operating point at code 0 seeds a ``.nodeset`` of every node and each code's solution starts
from it; it took 2 min 21 s at cold (``signoff sim signoff/enkir.toml coverage --corner
cold``), against 9 min for its plain deck at tt. The function bench's post checks each pair
of source levels against the source's KVL and fails on a departure above 10 uV.

Units of a DAC bit
------------------

The DAC carried each of its 126 units (63 for the main pair, 63 for the replica) as an
instance of its own, four transistors and two inner nodes each: 504 of the 983 transistors of
the whole circuit. Every Newton iteration evaluates each of them, and one iteration of the
whole circuit took about 80 ms (standalone ngspice at tt: four operating points from a
``.nodeset``, 126 iterations, 9.3 s of matrix load). At those costs the signoff run of
``.ci/run`` on 2026-12-25 spent 276 CPU minutes and 45 min 53 s on 8 cores.

The units of one bit share their gates and their outputs and always switch together, so each
bit is now one ``enkir_dac_unit`` whose devices carry ``m`` equal to its count of units
(parameter ``units``, 1 to 32), with its wire load scaled alike. The kit scales the threshold
and mobility mismatch of a device by 1/sqrt(m), as for units summed; its 3 nm width and length
spreads are drawn once a bit, 0.07% of the source's 4.5 um. The whole circuit now has 527
transistors. ``signoff sim signoff/enkir.toml BENCH --corner tt`` on 2026-12-25 (loop, mirror
and replica extracted, the rest schematic) read the same
figures to the printed digits before and after the change for ``function``, ``coverage``,
``model``, ``trim``, ``thd``, ``stability`` and ``power``, and the CPU time of each bench fell:

.. list-table::
   :header-rows: 1

   * - bench at tt
     - one instance a unit
     - one instance a bit
   * - ``function``
     - 528 s
     - 255 s
   * - ``coverage``
     - 203 s
     - 50 s
   * - ``model``
     - 389 s
     - 96 s
   * - ``trim``
     - 439 s
     - 207 s
   * - ``thd``
     - 169 s
     - 85 s
   * - ``startup``
     - 193 s
     - 95 s
   * - ``stability``
     - 102 s
     - 48 s

With the change, the signoff run of ``.ci/run`` for commit 247a64c, in a fresh clone on 8
cores, took 12 min 51 s and 76 CPU minutes. Against the run of commit c0f9274 its row figures
(``values.csv``) are the same except these, each within its row: ``matching``, 0.0102 against
0.0099, from new draws of the bits' mismatch; ``startup`` at tt, slow and fast, 1.306, 1.140
and 1.371 us against 1.307, 1.141 and 1.375 us, a bench that also changed in between (its
supply levels now read from the sources); and ``trim`` at fast and cold, 0.0616 % against
0.0606 % and 0.133 % against 0.145 %, with the same trim codes.

Since the DAC is drawn, ``ip/gen_dac.py`` writes it flat: each bit's units are one source, one
cascode and one steering pair, each with ``m`` equal to the count of units, on the bit's own
source and cascode nodes, so that extraction and LVS merge the drawn units into the same
devices.

Level output
------------

Zin acts about V_X = vgs1(Ib + i) + vgs2(I1), which follows code, process and temperature
(1.44 to 1.77 V over the four corners). Moving V_X would need a servo inside the local loop
or several times the branch currents, so Enkir exports its level on ``vx`` for the pixel's
bias to follow. The replica's ``cinr`` sits at vgs1(Ib) + vgs2(I1r), the main branch's level
with no current in Z, from devices of the same size at the same currents, and carries no
signal; ``enkir_vx`` buffers it. The buffer is a two-stage amplifier in unity gain, 28 uA
from ``vbn``, and its gates are the only load on ``cinr``: a current drawn there would come
back k times into ``in`` through the replica. Its output stage runs at the density of the
first stage's loads, so that both sides of the mirror rest at one level and the first stage
carries no systematic offset. The ``level`` bench reads V(vx) - V(cin) of 15 to 26 uV over
codes 0 to 63 at the four corners (``signoff sim signoff/enkir.toml level --corner C`` on
2026-12-25, schematic).

The first sizing, an input pair of 10 um2 a device, gave V(vx) - V(cin) a sigma of 3.3 mV at
code 32 over the 30 samples of the ``matching`` bench at tt; with 80 um2 a device it is
1.6 mV. The larger pair loaded the first stage's output and the feedback node, and the
buffer's loop fell from 56 to 47 deg at fast (Tian probe at ``vx`` in the ``stability``
bench, 1 pF at ``vx``). A lone run of the buffer with a diode for ``vbn`` (not kept) swept
the Miller capacitor and its series resistor: 2 pF over 20 kohm moves the zero into the left
half plane below the output pole and gives 81 to 93 deg with 1 pF at ``vx`` and 106 to
115 deg with 10 fF, over tt, slow, fast and cold, where 2 pF over 10 kohm gave 47 deg at fast;
above 30 kohm the margin falls again (17 deg at 60 kohm, fast).

Power-down
----------

``pd`` reaches the analog blocks through ``enkir_pd`` (two hv inverters, ``pd_y`` and
``pd_yb``) and the logic through an hv inverter on vddd (``pdl``). In power-down the DAC
opens the reference switch in series with ``iref``, pulls ``vbn``, ``vbcn`` and ``vbco`` to
vss and ``vbp`` and ``vbcp`` to vdd, so that every current source, cascode and the vx buffer
are off; the copier parks its PMOS bias line at vdd and its gain stage's output at vss, so
that no inverter input floats between the rails; the vx buffer parks ``vx`` at vss. The three
switches at the pin (Z's lower end, the mirror's and the replica's outputs) take the gate
nor(hold, pd), and the mirror's and replica's outputs are parked on ``sn`` and vdd as they
are while the trim holds. No device was added at ``in``.

With ``pd`` high most inner nodes have no DC path, and the ``powerdown`` bench's operating
points failed dynamic gmin stepping, true gmin stepping and source stepping at tt, each
falling back on ngspice's transient operating point, 2 min 29 s for the bench. With
``.option rshunt=1e12``, 1 Tohm from every node to ground, every operating point at tt solved
directly and the bench took 1 min 33 s (``signoff sim signoff/enkir.toml powerdown --corner
tt``, 2026-12-25), but in the whole ``signoff run`` of the same day the wake run's first
operating point at code 63, slow, still fell back on the transient one. At 100 Gohm
(``rshunt=1e11``) that operating point solves directly (the run's deck alone, 2026-12-25);
the shunts add at most 36 pA a node to the measured currents, on the high side.

The vx buffer's Miller resistor was first an rppd. At cold the function bench's DC sweeps met
a singular matrix at ``cz``, the node between it and the capacitor, which ngspice recovered
from by gmin stepping and the bench's runner refuses: in ``dc_low`` with the resistor's end
on ``n2``, and in ``dc_high`` after the branch was turned round (capacitor on ``n2``). A lone
rppd with its capacitor solved cleanly over the same levels, so the cause lies in the
whole circuit's Newton steps and was not found. With an rhigh resistor in its place the
``dc_high`` part at cold, rerun standalone from the bench's own deck, met no singular matrix.
rhigh spreads more (13.7 to 22.8 kohm over tt, fast and cold, against 17 to 30 kohm that
keep 65 deg), so it is 16 kohm at tt; the lone buffer then read 68 to 100 deg with 10 fF to
1 pF at ``vx`` over tt, slow, fast and cold (2026-12-25). The crossings (``make crossings``,
2026-12-26) found the buffer's loop at 44.6 deg at slow_bcs and 46.4 deg at hot_low, under
the specification's 45 deg and the project's 52: at 85 C and bcs the rhigh resistor falls
well below 16 kohm. With the Miller capacitor at 4 pF the lone buffer reads 60.3 deg at
slow_bcs (1 pF), 62.5 deg at hot_low, and 73 to 111 deg at tt, slow, fast, cold and
fast_wcs with 10 fF or 1 pF (2026-12-26); its unity-gain frequency falls to 2.8 to 4.8 MHz
with 1 pF.

Held start-up with the vx buffer
--------------------------------

With the vx buffer in, the ``startup`` bench's held runs (supply up, ``.ic`` of ``g`` and
``gr`` at 0) lost their first operating point at fast and at cold: dynamic and true gmin
stepping, source stepping and ngspice's transient operating point all failed, "trouble with
node iref". The runs were made standalone from the bench's deck at fast: without the buffer
(``vx`` held by a resistor) or without its Miller branch the operating point solved; with an
ideal resistor in place of the rhigh one it still failed. While the loops are held, the nodes
under them have no DC path but gmin. A clamp on the reference source and a transmission gate
in place of the NMOS reference switch (which also keeps the pin on the diode while the supply
ramps) did not help on their own. With ``.option rshunt=1e12``, 1 Tohm from every node to ground,
it solved at fast, slow and cold but not at tt; the bench now sets ``rshunt=1e11``, 100 Gohm from
every node to ground, and the held operating point solves directly at every corner; the shunts
move the supply current, which the bench reads at about 1 mA, by nanoamps.

Phase margin at code 0
----------------------

With the loop, mirror and replica extracted, the ``stability`` bench read 52.5 degrees at tt
and 49.5 degrees at fast, both for the replica stage at code 0 (``signoff sim
signoff/enkir.toml stability --corner CORNER`` at commit 4576ad3, 2026-12-25). At code 0, I1
is 26 uA, the least of the range, so M2 drives M1's gate with its least transconductance, and
the replica's ``cinr`` has no Z beside it; the main stage read 57.1 degrees at fast. A larger
capacitor at ``cin`` would lower the crossover, but the step from 1 pF to 1.25 pF already cost
0.14 dB of flatness at slow.

A 290 ohm rppd (w=2u l=2u) now sits in series with the 1.25 pF capacitor in ``enkir_input``
and puts a zero near 440 MHz, above the crossovers of 64 to 115 MHz. It sits on the vss side
of the capacitor: placed between ``cin`` and the capacitor, it held 1.45 V at DC against a
node with no other DC path, and the model bench failed at fast on a singular matrix at the
resistor's inner node (``signoff sim signoff/enkir.toml model --corner fast``, 2026-12-25);
on the vss side it carries no voltage at DC, and the same bench reads 0.137 uS. Standalone ngspice runs
of the bench's deck at fast, code 0, with the same extracted cells read 51.8, 54.0, 56.1 and
58.0 degrees for the replica with a plain 100, 200, 300 and 400 ohm resistor in that place,
and the gain margin stayed near 28 dB; the flatness deck at slow read 2.525 dB without the
resistor and 2.531 dB with 300 ohm. The bench before and after the change, worst of codes 0,
32 and 63 (``signoff sim signoff/enkir.toml stability --corner CORNER``, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - corner
     - replica, before
     - replica, after
     - main, before
     - main, after
   * - tt
     - 52.5 deg
     - 59.1 deg
     - 60.4 deg
     - 66.4 deg
   * - slow
     - 55.5 deg
     - 62.4 deg
     - 63.6 deg
     - 69.9 deg
   * - fast
     - 49.5 deg
     - 55.4 deg
     - 57.1 deg
     - 62.7 deg
   * - cold
     - 53.9 deg
     - 62.2 deg
     - 62.5 deg
     - 69.7 deg

The ``flatness`` bench at slow read 2.525 dB before and 2.531 dB after, and ``power`` at tt
4.106 mW both times (same command, benches ``flatness`` and ``power``).

Cascode headroom of the mirror
------------------------------

``make headroom`` runs ``doc/runs/replica_headroom.sp`` at the four corners of the locked
limits (``doc/runs/corner.py`` writes each corner's models, temperature and supplies) and
prints, at codes 0 and 63, V_DS over PSP's saturation voltage ``vdss`` of every cascode and of
M1, M4 and the mirror's sources. At slow, code 0, the mirror's input cascode sat below its
``vdss`` while its gate was ``vbcp``. V_DS less (V_GS - V_th) would read about 60 mV for the
same device (standalone operating point, schematic); at 21 to 24 uA it is in weak inversion,
where V_GS - V_th says little about saturation, so these notes use ``vdss``.

The least margin of each device over the four corners and both codes, whole circuit on the
schematic, with the cascodes' gate on ``vbcp`` (``make headroom``, 2026-12-25) and on the
tracking line ``vbm`` of ``enkir_mirror_bias`` (``make headroom`` at 3142791):

.. list-table::
   :header-rows: 1

   * - device
     - on ``vbcp``
     - on ``vbm``
     - where, on ``vbm``
   * - mirror's input cascode
     - -57 mV, slow, code 0
     - 240 mV
     - slow, code 0 (296 mV at tt, 323 mV at fast, 427 mV at cold)
   * - mirror's output cascode
     - 675 mV
     - 630 mV
     - slow, code 63
   * - inner cascode, main and replica
     - 336 mV, 320 mV
     - 336 mV, 320 mV
     - slow, code 63
   * - outer cascode, main and replica
     - 821 mV, 277 mV
     - 821 mV, 277 mV
     - cold and slow, code 63
   * - M1's cascode, main and replica
     - 920 mV, 920 mV
     - 920 mV, 920 mV
     - slow, code 0
   * - mirror's sources
     - 116 mV, fast, code 63
     - 162 mV
     - cold, code 63 (171 mV at fast, code 0)
   * - M1, M4
     - 226 mV, 120 mV
     - 226 mV, 120 mV
     - cold, replica, codes 0 and 63

On the mirror's input side the two devices share one V_SG: V_SD of the source plus V_SD of
the cascode is V_SG of the source. With the gate fixed, the node between them rises with the
current as the cascode's V_SG grows, while the source needs more room for its own overdrive.
Over the mirror's range, 21 uA at code 0 to 290 uA at code 63, the cascode's margin at code 0
and the source's at code 63 add up to 170, 96, 212 and 316 mV at tt, slow, fast and cold
whatever the fixed level, so 100 mV on the cascode at slow leaves the sources at their
``vdss`` at code 63.

The gate levels that hold both devices 100 mV clear were found with the gate set from vdd by
an ideal source in a scratch copy of the headroom deck (not kept), swept in 0.1 V steps and
interpolated between them; in
volts under vdd:

.. list-table::
   :header-rows: 1

   * - corner
     - code 0 (24 uA)
     - code 63 (265 uA)
   * - tt
     - 0.99 to 1.34
     - 1.41 to 1.85
   * - slow
     - 1.02 to 1.32
     - 1.48 to 1.90
   * - fast
     - 0.94 to 1.35
     - 1.33 to 1.78
   * - cold
     - 1.04 to 1.60
     - 1.43 to above 2.0

No level serves both codes at tt, slow or fast; the gate has to fall by about 0.45 V as the
current rises elevenfold. Three attempts were made.

First, the analysis above, which showed that no fixed level serves.

Second, a fixed level of its own.
The mirror's cascodes were put on a line of their own, taken at the drain of
the ``vbcp`` diode with an rppd (w=0.5u) between that drain and ``vbcp``, so that the gates sat
10 uA x R higher. Standalone runs of the mirror's bandwidth deck, as ``signoff sim
signoff/enkir_mirror.toml bandwidth`` writes it (mirror extracted), read:

.. list-table::
   :header-rows: 1

   * - rppd length
     - 10 uA x R at tt
     - input cascode, slow, code 0
     - sources, fast, code 63
     - dout over din, fast, code 63
     - small-signal gain, fast, code 63
   * - none
     - 0
     - -70 mV
     - 105 mV
     - 1.00066
     - 1.0023
   * - 10 um
     - 53 mV
     - -32 mV
     - 69 mV
     - 1.00099
     - 1.0037
   * - 20 um
     - 104 mV
     - 9 mV
     - 34 mV
     - 1.00155
     - 1.0061
   * - 30 um
     - 156 mV
     - 49 mV
     - -2 mV
     - 1.00256
     - 1.0100
   * - 44 um
     - 228 mV
     - 106 mV
     - -55 mV
     - 1.00521
     - 1.0175

The cascodes cannot hold V_SD alike on both sides (``din`` at 1.9 to 2.6 V at code 63,
``dout`` at the pin), so once the sources leave saturation the mirror's ratio follows that
difference. The tap that holds the input cascode 100 mV clear at slow puts 0.5 % into the
mirror's DC ratio at code 63 at fast, 1.5 uA of 294 uA, which alone exceeds the 1 uA of the
residual row. It was not kept.

Third, a gate that follows the mirror's current, kept: ``enkir_mirror_bias``. A PMOS diode
of w/l 0.65 (w=1.3u l=2u) sets ``vbm``. It carries a copy of the mirror's current, from a
device of the mirror's sources at 1/48 of their width (w=2.5u l=1u, gate on ``din``) through an
NMOS mirror, plus a floor of 1.25 uA from ``vbn``. The copy's drain sits about 2 V lower than
the sources', so it carries 1/45 of the mirror's current rather than 1/48 (operating points
at tt). Fed by the copy alone, the diode would sit 0.87 V under vdd at code 0, below every
window, and drop by 0.56 V to code 63 (standalone diode sweep, tt); the floor lifts code 0
more than code 63 and brings the drop to 0.44 V. ``vbm`` sits 1.09 V under vdd at code 0 and
1.52 V at code 63 at tt (1.13 and 1.61 V at slow, 1.04 and 1.45 V at fast, 1.14 and 1.52 V at
cold), inside every window of the table. ``vbcp`` still biases the input stages and the sense
path.

The first sizes, a diode of w=1u and a floor of 1.5 uA, held the four corners (163 mV on the
input cascode at slow, code 0, and 225 mV on the sources), but the crossings' ``vds_margin``
bench read 68 mV on the input cascode at hot_low (ff, 3.0 V, 85 C) at both codes: there the
diode, in strong inversion, loses mobility with temperature while the wide cascode's V_SG falls
with its threshold. The wider diode and smaller floor lower ``vbm``'s distance from vdd by
about 0.1 V; over the four corners and hot_low, the input cascode then keeps at least 144 mV
and the sources 162 mV (headroom deck with the crossing's models, scratch copy not kept).

The loop formed by the copy is weak: the input cascode's current is forced by M4, so a move of
``vbm`` shifts the node between the two devices and reaches ``din`` only through the sources'
output conductance. In power-down ``vbm`` and ``din`` are pulled to vdd: with the cascodes
off ``din`` has no path of its own, and in a first run it fell and turned the copy on, 83 uA
in the ``powerdown`` bench at tt against 0.09 uA with ``din`` parked (``signoff sim
signoff/enkir.toml powerdown --corner tt``, schematic).

The tracking gate adds 13.1 uA to the supply at code 63, 5.9 uA in the copy and 7.3 uA in
the diode (``power`` row 4.245 mW at tt, from 4.202 mW), and, with the sources deeper in
saturation at code 63, lowers the residual at tt from 0.164 uA to 0.123 uA (``function`` bench
at tt). The mirror's bandwidth row reads 86.0 MHz at slow, from 75.3 MHz (mirror extracted),
the stability bench 56.92 deg at fast, from 56.87 deg, flatness 2.483 dB at slow, from
2.508 dB, and ``thd`` 0.3117 % at fast for ``pos_pct``, as before (``signoff sim`` of each
bench at that corner on the circuit of d2bc213, schematic but for the drawn loop, mirror and
replica).

The input window at code 32 narrowed, from 141 to 124 mV at cold and from 164 to 152 mV at
fast (``make window`` at 1dbe885 and at d2bc213): near code 32 ``vbm`` sits 0.10 to 0.17 V
closer to vdd than ``vbcp`` (code 40 in the headroom deck, four corners), the sources nearer
their ``vdss`` have more output conductance, and k moves more with V(in); at code 32, where abs(Zin) exceeds 1 Mohm, 0.1 % of k is 10 % of Zin. The
levels at which Zin changes sign at slow and cold moved by under 40 mV. The datasheet states
the narrower window.

Distortion at +20 kohm
----------------------

The ``thd`` bench reads 0.312 % for ``pos_pct`` at fast (code 9, 20.8 kohm), above the
0.3 % of the ``thd_pos_stretch`` row, and 0.208 % to 0.271 % at the other corners. In the
bench's transient at fast, code 9, with the loop, mirror and replica extracted, the pin
current's second harmonic is 7.16 nA against a fundamental of 2.30 uA, and its third
0.045 nA. The main M4 carries 10.5 nA of second harmonic, which the cascodes and the mirror
pass unchanged to ``in``; the current in Z carries 3.4 nA in the same phase, from the bend of
V(cin) against M1's current, and the pin takes the difference. The source is the scaling loop.

The loop's second harmonic follows the way M1's drain moves with the signal. Under its
cascode, M1's drain ``ii`` falls by 2.0 mV (amplitude) as M1's current rises; with M1 at
V_DS near 0.4 V, its output conductance asks for a larger gate swing at ``s1`` (2.87 mV
against 2.79 mV with the drain held under ``cin``), which M2 and M3 pass to M4. The first cut,
whose M1 drain sat at ``cin``, moved that drain up with the signal. Standalone ngspice runs of
the THD deck's transient at fast on the schematic, THD taken between the two codes around
20 kohm and interpolated to 20.0 kohm, or at the code given:

.. list-table::
   :header-rows: 1

   * - circuit at fast
     - THD at +20 kohm
     - THD at -52 kohm
   * - as signed off
     - 0.306 %
     - 0.520 %
   * - first cut's branches: no cascode under M1, one under the replica's M4, main M4 at the mirror
     - 0.288 % at 20.9 kohm
     -
   * - no cascode under M1, output cascodes kept
     - 0.243 %
     -
   * - M1's drain held 1.08 V under ``cin`` by an ideal source in place of its cascode
     - 0.250 %
     - 0.85 % at -62 kohm
   * - ``vbcn`` and ``vbco`` 0.3 V higher (ideal sources), both loop drains up
     - 0.308 % at 20.5 kohm, against 0.310 %
     -
   * - outer cascodes with their bodies at their sources
     - 0.313 % at code 9, against 0.312 %
     -
   * - mirror cascodes 0.23 V higher (the tap of the note above)
     - 0.312 % at code 9, against 0.312 %
     -

The drain levels and the bodies of the outer cascodes are not the cause, nor is the mirror's
headroom. The -52 kohm figures are taken the same way, around the bench's negative code.

Four changes were tried against the row, each with the figure of the ``thd`` bench at fast:

.. list-table::
   :header-rows: 1

   * - change
     - ``pos_pct`` at fast
     - why it was not kept
   * - M1's cascode w=200u, 300u and 400u (standalone, schematic)
     - 0.302 %, 0.297 %, 0.295 % (code 9)
     - the -52 kohm end rose to 0.564 % and 0.582 % (w=200u and 300u); with w=300u
       ``signoff sim`` read ``neg_pct`` 0.554 %, 0.516 %, 0.582 % and 0.595 % at tt, slow, fast
       and cold, and the ``trim`` bench 0.207 %, 0.277 %, 0.211 % and 0.435 %, against
       0.182 %, 0.195 %, 0.062 % and 0.133 % with w=100u
   * - M1's cascode gate 0.1 V and 0.25 V above ``vbcn`` (ideal source, standalone)
     - 0.296 % and 0.288 % at 20.0 kohm
     - the -52 kohm end rose to 0.567 % at 0.1 V; it would need a bias line of its own and
       it moves M1's drain away from M4's at k = 1
   * - ``vbcn`` and ``vbco`` 0.3 V higher (ideal sources, standalone)
     - 0.308 % at 20.5 kohm
     - 0.002 % is all it gives
   * - Ib 80 uA in place of 100 uA (standalone)
     - 0.354 % at 20.5 kohm
     - both ends worse; the -52 kohm end 0.61 % to 0.62 %

Whatever lets M1's drain follow the signal more than the cascode does (a wider cascode, a
higher gate, a drain held under ``cin``) lowers the +20 kohm figure and raises the -52 kohm
one and the trim's error, since the trim measures k(32) with a 30 uA step, where the
same bend of the loop appears. The repair's cascodes (Residual bias current of the first cut)
moved both ends the other way: in the ``.ci/run`` runs of 2026-12-25 before the repair (all
schematic) and for commit 0d02229 (loop, mirror and replica extracted), the worst ``thd_neg``
fell from 0.678 % to 0.551 % while the worst ``thd_pos`` rose from 0.288 % to 0.313 %.
M1's cascode stays at w=100u, and ``thd_pos_stretch`` stays missed at fast (0.312 %). Wider
loop devices, a lower inversion level at the same currents, were not tried, since the loop
is drawn.

The pin's own capacitance
-------------------------

At slow, at the first code at or above +20 kohm (code 3, 20.6 kohm), the IP's own
Im(Yin)/w at 10 MHz read 353 fF with the loop, mirror and replica extracted and the rest
schematic, and |Zin| with the pixel's 0.3 pF fell 3 dB at 11.45 MHz, where 0.3 pF alone
allows 25.7 MHz (standalone ngspice of the flatness bench's slow deck at code 3, commit
2c183ac, 2026-12-26). Two parts made most of it: the trim's switches at the pin (a
transmission gate w=12u from the mirror's output, an NMOS w=10u from the replica's, each
with the node behind it, about 118 fF) and the lag of k (about 146 fF), which adds
k/(w_k (Z + r)) of capacitance. At code 3, k's phase fitted a pole near 35 MHz, about half
of it from the mirror, whose 240 um^2 of l=1u gates load ``din``.

Each change was run alone on the same deck with the netlist edited, the loop, mirror and
replica from their schematics (363 fF before any change):

.. list-table::
   :header-rows: 1

   * - change, on top of the rows above it where marked
     - own capacitance
     - -3 dB with 0.3 pF
   * - none
     - 363 fF
     - 11.26 MHz
   * - outputs steered at their cascodes, no switch at the pin (kept)
     - 252 fF
     - 13.35 MHz
   * - and the mirror's sources w=84u l=0.7u, half the gate area (kept)
     - 216 fF
     - 14.57 MHz
   * - and the outer cascodes w=50u, half the drain at the pin (kept at w=60u)
     - 193 fF
     - 15.21 MHz
   * - the mirror's sources w=60u l=0.5u in place of l=0.7u
     - 198 fF
     - 15.22 MHz
   * - the input stages' 1.25 pF cut to 1.0 pF
     - 235 fF
     - 13.89 MHz
   * - M1's cascodes at half width
     - 253 fF
     - 13.21 MHz
   * - the Z switch at half width
     - 207 fF (of 212)
     - 14.55 MHz

The mirror's and the replica's outputs now reach ``in`` through their own output cascodes,
and the trim steers them at the cascodes' gates. A second cascode in each cell, on the same
source node, takes the current off the pin while ``hold`` or ``pd``: the mirror's ``xmcs``
onto the sense node ``sn``, the replica's ``xouter_dd`` onto vdd. ``enkir_sense`` drives the
four gates, each through a transmission gate from its bias (``vbm`` or ``vbco``) while its
path is on, and to the rail that turns its cascode off while it is not. The mirror's sources
at l=0.7u keep 59 um^2 a side (about 0.7 % for the pair, where 120 um^2 gave 0.5 %) and the
mirror's bandwidth at slow, code 0, rose from 86 to 178 MHz (``signoff sim
signoff/enkir_mirror.toml bandwidth --corner slow``, extracted). ``make headroom`` on the
schematic reads the mirror's input cascode at least 228 mV over ``vdss`` (slow, code 0), its
sources 166 mV and the inner cascodes, under outer ones of w/l 120, 260 mV at code 63 (they had
324 mV).

The first sense-side cascode was half as wide as the pin's (w=60u). Its larger V_SG lowered
the mirror's output source while the trim measured, so the trim settled on k(32) 1.3 % high
(``signoff sim signoff/enkir.toml trim --corner tt --schematic``, 1.28 % against 0.5 %). At
the pin cascode's width the same run read 0.025 %.

With the change the power-down fault that held the mirror's output switch closed has no
switch to act on: the pin is released in power-down by the cascodes' gates and by the parked
bias lines ``vbm`` and ``vbco`` together, and no single device left on opens a path. Its place
in the planted faults is taken by the replica's steering gates exchanged in the core, which
puts the replica's current on vdd while Enkir works (caught by ``dc_current``, 305.5 uA at
tt).

With the loop, mirror, replica and input pair extracted and the rest schematic, the flatness
bench at slow reads an own capacitance of 186 fF and a -3 dB frequency of 15.38 MHz
(``signoff sim signoff/enkir.toml flatness --corner slow``, 2026-12-26).

Substrate ties of Z
-------------------

The first drawing of Z had one substrate tie below the row and one above it, and each dummy
tied its lower head to the lower tie and its upper head to the upper one. The two ties met
only through the substrate, and ``signoff extract signoff/enkir_z.toml enkir_z`` refused the
layout, since a dummy reached the rest of vss through the substrate alone. The ties now form
a ring whose sides are joined in Metal1.

Well tie and thin Metal1 joins in the vx buffer
-----------------------------------------------

The first drawing of the vx buffer failed two rules of the kit's deck. The n-well tie stood
0.5 um inside the well, where NW.e1 asks 0.62 um of NWell around an N+ tie under
ThickGateOx, so the tie is now inset by 0.8 um. A dummy's outer strip met its gate strip
along an edge only 0.13 um long, which the deck read as Metal1 under the 0.16 um of M1.a.
The strip now runs the whole height of the gate strip and the join covers the strip's width.

Code lines beside the DAC's bias lines
--------------------------------------

In the first drawing of the DAC, the trunks of ``e0`` and ``e1`` ran beside the trunk of
``vbn`` over the height of the unit array, and the extraction put 10.5 and 12.5 fF between
them, against 2.1 fF from ``e0b``. A code change then kicked ``vbn``, which carries the gates
of every unit, base sink and bias source (about 3700 um^2) and recovers only through the
reference diode and ``xref_tie``. With the DAC extracted,
``signoff sim signoff/enkir.toml function --corner tt`` (2026-12-26) read ``settle_ns`` 127 ns
against 100 ns at code 60, and the pin current settled to 10 nA only after 149.5 ns, with 59
edges unsettled in their windows. The same bench with the DAC as schematic read 7.975 ns and
16.95 ns.

The layout script then kept every code-line trunk at least 8 um from a bias-line trunk, ran
each code line beside its complement, so that what couples in from the pair cancels, and
sorted each channel's tracks so that no bias track lies next to a code track. The largest
code-line coupling to ``vbn`` fell to 2.6 fF (``e0``, with 1.8 fF from ``e0b``), and the same
bench read ``settle_ns`` 8.15 ns and the current's settling 107.3 ns at code 60, every edge
settled in its window.

With each bit's fingers merged into one device (``layout/merge_fingers.py``), the same bench
(2026-12-26, DAC extracted) read ``settle_current_ns`` 113.9 ns at code 60 and ``settle_ns``
7.108 ns. The code lines still carried 14.8 fF to ``vbn`` and 3.1 fF to ``vbcn`` in all, and a
line's coupling to ``vbn`` differed from its complement's by up to 0.79 fF (bit 0). Most of it
came from crossings. The code trunks ran down through the unit array over the ``vbn`` track of
every channel and over the base sinks' ``vbn`` tracks, and the trunks of ``vbn`` and the other
bias lines crossed the code tracks of the steering and code-gate channels.

The code lines and ``pdb`` now climb in a lane of their own left of every row. A vss trunk
runs between each two bit pairs and one between the lane and the rows. Every bias trunk
stands at least 3 um right of the last code stub. The PMOS row, the code-gate row and the
four steering rows begin next to the lane, with the PMOS row's code gates at that end and its
bias chain at the other, so that no code track reaches a bias trunk and no bias track reaches
a code trunk. With the lane alone, the main cascodes' ``vbcn`` gates still faced the ``e*b``
steering row 5.5 um away, within the extraction's 8 um sidewall halo, and the extraction put
0.14 fF between ``e5b`` and ``vbcn`` and nothing on ``e5``. Empty tracks now widen that channel
to 8.8 um. The couplings from ``signoff extract
signoff/enkir_dac.toml enkir_dac`` (2026-12-26) before and after, in fF (0 where the
extraction gives no capacitor):

.. list-table::
   :header-rows: 1

   * - line
     - to ``vbn`` before
     - to ``vbn`` after
     - to ``vbcn`` before
     - to ``vbcn`` after
   * - ``e0``, ``e0b``
     - 2.567, 1.780
     - 0.008, 0.002
     - 0.294, 0.253
     - 0.022, 0.023
   * - ``e1``, ``e1b``
     - 1.402, 0.727
     - 0.004, 0
     - 0.224, 0.160
     - 0, 0
   * - ``e2``, ``e2b``
     - 1.127, 1.034
     - 0, 0
     - 0.208, 0.153
     - 0, 0
   * - ``e3``, ``e3b``
     - 0.969, 0.969
     - 0, 0
     - 0.193, 0.210
     - 0, 0
   * - ``e4``, ``e4b``
     - 0.929, 0.602
     - 0, 0
     - 0.287, 0.341
     - 0, 0
   * - ``e5``, ``e5b``
     - 0.975, 1.730
     - 0, 0
     - 0.332, 0.427
     - 0, 0
   * - all twelve
     - 14.81
     - 0.014
     - 3.08
     - 0.045
   * - ``pdb``
     - 1.120
     - 0.012
     - 0.130
     - 0

The same bench (2026-12-26, DAC extracted) now reads ``settle_current_ns`` 17.27 ns and
``settle_ns`` 6.971 ns, both at code 63, with every other figure as before (no misses, the
residual current 0.1673 uA at code 63, Zin 16.72 and -11.93 kohm at the code ends). With the
DAC alone as schematic (the same command on a copy of ``signoff/enkir.toml`` without the
DAC's ``[[cell]]`` entry, same day) it reads 17.36 ns and 6.993 ns, and with every cell as
schematic (``--schematic``) 18.86 ns and 6.931 ns.

The lane costs area and loads the code lines. The cell grew from 113.7 by 245.4 um
(27902 um^2) to 125.7 by 248.7 um (31259 um^2), and its wiring from 2523 to 2985 fF. Each code
line now carries 86 to 144 fF where it carried 55 to 91 fF, because its tracks run from the
lane to its gates. The coupling between lines of different bits rose from 101 to 261 fF in
all, the largest pair now ``e2`` and ``e3`` with 27 fF where their tracks run side by side in
the channels (before, ``e1b`` and ``e2`` with 15 fF). The bench's settling shows none of it.


Planted faults on drawn cells
-----------------------------

Once a cell is drawn, every bench simulates its extracted layout and no longer its schematic,
so a fault that patches the schematic moves no figure. The first ``.ci/run`` with the signal
path drawn (commit 7eb2028, 2026-12-26) failed on ``vx_buffer_inputs_swapped``, which
exchanged the vx buffer's inputs in ``ip/enkir_vx.sp``: no item of ``vx_error`` went from
pass to fail. The fault now labels the buffer's two input lines the wrong way round in
``layout/enkir_vx.py``, rebuilds the GDS in its copy and is caught by the ``lvs`` of
``signoff/enkir_vx.toml``; with that layout the level bench reads ``vx_error`` 1662 mV at tt.
Z's length fault moved the same way, to ``layout/enkir_z.py``, where LVS does not compare
resistor bodies and the ``model`` row catches it (8.53 uS at tt). The power-down fault on the
mirror's output switch lost its device when the outputs came to be steered at their cascodes
(The pin's own capacitance).

CI time with the signal path drawn
----------------------------------

With every signal-path cell extracted, the first ``.ci/run`` (commit 7eb2028) spent 1101 s in
the whole circuit's spec stage and 419 s in its faults stage, 26 min 3 s in all when it stopped
at the failed fault above; the seven drawn cells' configurations, run one after another, add
about seven minutes. The DAC's 711 extracted fingers are merged for simulation
(``layout/merge_fingers.py``, 108 devices), and ``make test`` now runs every configuration
side by side, the drawn cells' on two cores each. The second run (commit df48a0f), with the
configurations side by side on all cores each, returned 0 after 42 min 22 s: its spec stage
took 1862 s and its faults stage 631 s, although the cells' runs had ended after 4 min and
nothing else ran on the machine. The faults stage, alone on the machine, was 1.5 times slower
than in the run before, so the machine itself ran slower in that half hour; the cause was not
traced.

The third run (commit 3b54a66) stopped in ``make layout``: the DAC's configuration had come to
name the merged netlist as its own, so ``signoff extract`` on it looked for the file it was to
make. The extraction for the merger now reads ``layout/extract.toml``, a configuration of the
DAC's layout alone. The fourth run (commit e000572), with the drawn cells' configurations on
two cores each beside the whole circuit's, returned 0 after 29 min 21 s on 8 cores with
nothing else running: spec stage 1258 s, faults stage 453 s, every configuration SIGNOFF PASS.

Z in segments and the first operating point
-------------------------------------------

With Z drawn as four rppd segments, the level bench's seed operating point at tt (no
nodeset) reported ``singular matrix: check nodes xdut.xz.n1 and xdut.xz.n2`` inside its gmin
stepping, which the bench counts as a failed run. The kit's rppd model gave near-zero
conductance at the first Newton step's large voltages, and the nodes between two segments have
nothing else on them, so they floated; one strip had no such node. ``rshunt=1e14`` in the
configurations' ngspice options (10 fA a volt from every node) gave the seed a direct solution
with no warning (standalone runs of the seed deck, 2026-12-26). Its effect on the rows was not
measured apart; at 2.5 V it is 25 fA a node, against the 0.35 nA of pin leakage, the smallest
current that a row reads.

Loop bandwidth at code 32
-------------------------

Once the loop's follower gates sat on ``cx`` itself (the input pair's port, with no 5 ohm
wire estimate and 20 fF between), ``signoff run signoff/enkir_loop.toml`` failed at every
corner: at code 32 the balanced loop held io/ii within 0.4 dB to the sweep's end at 100 GHz,
and the post stopped on a code with no -3 dB point. That code's bandwidth is then at least the
sweep's top and cannot be the worst, so the post prints it as beyond the sweep and takes the
worst of the codes that do depart; it still fails when none does or when the sweep's end lies
below the worst found. The start-up bench's hold on the follower gates moved from ``g`` and
``gr`` to ``cx`` and ``cinr`` for the same change.

Model parameters away from V_X
------------------------------

The model bench took k per code, r, R, C and the level with the pixel source at a fixed 1.5 V,
in its block runs and in its transistor pixel run, and the coverage bench, from which the code
map is written, did the same. The DC current that then flows in Z moves the drain levels of the
loops, the mirror and the replica, and with them k (Input window), so the model described the
block away from V_X, the level that it is referred to. The ``model`` row passed because it
compared the model with the transistors at that same point: 0.1207 uS at tt and 0.1658 uS at
cold. With the pixel source's DC level following ``vx``, the datasheet's use, the same model
missed the transistors by 3.783 uS at tt and 9.925 uS at cold, both at code 63 (``signoff sim
signoff/enkir.toml model`` at tt and cold, with the bench of commit df5e06e, which added a
second transistor pixel run that follows ``vx`` and the project's row ``model_vx``). At cold,
code 63, the transistors give -14.02 kohm at V_X where the code map gave -12.33 kohm and the
model -12.30 kohm.

Both benches now drive the pixel through a source whose DC level follows ``vx`` (the lone Z of
the model bench sits at the same level), so Z carries no DC current while the parameters are
taken, and the model bench keeps one transistor pixel run, which both rows read. The circuit
did not change. With the benches of commit c94b767, at each corner, the rows read 0.03232,
0.0467, 0.02612 and 0.05483 uS at tt, slow, fast and cold. The fit's R at tt rose from 11.25 to
28.24 Mohm and r fell from 0.9933 to 0.966 kohm. The coverage rows stay met: k(0) 0.3429 to
0.3471, k(63) 1.854 to 1.884 and the reach at least 726.0 kohm over the four corners. The
``.ci/run`` of commit b857787 gives the same figures (Enkir datasheet, Rows).
