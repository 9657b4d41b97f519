Start-up trim
=============

The trim sets k(32) = 1 once, at start-up, by a small current added to di. It measures the
gain of the real main branch, M1, M4 and the mirror together, with one test current that
takes two paths in turn, so that no pair of copies has to match. The rows of the
specification stay judged untrimmed: every bench but ``trim`` holds the trim DAC at
mid-scale with the logic idle.

Principle
---------

A test current D is added to the main branch in one of two places:

* phase A, D into ``cx``, the input stage's node above M1's cascode. While the trim runs a
  transmission gate cuts Z's lower end ``cin`` off ``cx``, so M1 carries Ib + D, and the
  mirror's output grows by m k D (m is the mirror's gain, k the loop's);
* phase B, D straight into the sense node ``sn``, beside the mirror's output.

During the trim the mirror's output goes to ``sn`` instead of ``in``. The current into ``sn``
is then m k (Ib + D) in phase A and m k Ib + D in phase B. Their difference, (m k - 1) D, is
zero at the trim's aim. Ib is the same in both phases, so it cancels out, and D is one device
in both phases, so its own error cancels too. D enters above the cascode so that M1's drain
falls with its current as M4's does under its own cascode; entered at M1's drain, under the
cascode, the drain stays put and its output conductance takes 1 % off the measured gain
(first cut, recorded in the design notes). With Z joined to ``cx``, D would move ``cx`` by
D/gm1, near 23 mV, and shift the current in Z by 7 % of D between the phases; the gate
removes that term and leaves 130 ohm in series with Z at tt after the trim.

``sn`` is held by a current copier: an NMOS whose gate is joined to its drain while one
phase runs (sample), then left on its hold capacitor while the other phase runs (compare).
In the compare phase the difference current flows into the copier's drain, and a comparator
reads the sign of V(sn) - V(hg), hg being the held gate. The copier has no partner to match;
its error is the charge that the sample switch leaves on hg, which acts as a fixed current e.

Chopping: a search that samples phase B and compares phase A finds m k = 1 - e/D; one that
samples A and compares B finds m k = 1 + e/D, and the comparator's offset enters both with
opposite signs in the same way. The whole search runs once in each order and the average of
the two trim codes is loaded. The trim DAC has a half-step cell below the searched bits, so
the average is loaded exactly: each search sets six bits in whole steps, and the sum of the
two codes and one half step, in half steps, is the loaded seven-bit code.

Blocks and ports
----------------

New blocks, one file each in ``ip/``, analog at vdd unless named; the logic in ``rtl/``.

.. list-table::
   :header-rows: 1
   :widths: 18 34 48

   * - cell
     - ports
     - job
   * - ``enkir_sense``
     - ``sn cin cx vbm gout gsn vbco grin grdd vbp vbcp hold holdb inject injectb pd vdd vss``
     - steering of the mirror's output (its pin-side cascode's gate ``gout`` on ``vbm``, or
       its sense-side cascode's gate ``gsn`` while ``hold``) and of the replica's output (its
       pin-side outer cascode's gate ``grin`` on ``vbco``, or its vdd-side one's ``grdd`` while
       ``hold``), each gate through a transmission gate from its bias and otherwise at the rail
       that turns its cascode off; the transmission gate from ``cin`` to ``cx``, open while
       ``hold``; the test source D (30 uA, cascoded PMOS from vbp and vbcp, enabled only while
       ``hold``) and its steering to ``cx`` (``inject``) or ``sn``, by PMOS switches; while
       ``hold`` is low, ``sn`` is parked at vss and D's drain at vdd
   * - ``enkir_copier``
     - ``sn hg cmp sample sampleb vbn vdd vddd vss``
     - copier NMOS (long, gm near 0.3 mS, against its own sampled noise), sample switch with
       a half-size dummy, 4 pF MIM hold capacitor, comparator (PMOS differential pair on
       ``sn`` and ``hg``, which sit near 1 V, and a gain stage) and its output at vddd through
       an hv inverter supplied from vddd, so that no lv gate sees 3.3 V
   * - ``enkir_trim_dac``
     - ``t0 .. t6 t0b .. t6b i1 i2 i1r i2r vbn vss``
     - seven binary-weighted NMOS sinks from the DAC's vbn, least 0.112 uA (a half step;
       the whole step It is 0.224 uA, built in fingers a fifth of the DAC unit's w/l), each steered to i1 or i2 (main) and, by a second matched set, to i1r or
       i2r (replica), so that main and replica keep one k
   * - ``enkir_level``
     - ``a y yb vdd vddd vss``
     - 1.2 V to 3.3 V level shifter: an sg13_lv inverter at vddd gives the complement, an
       sg13_hv cross-coupled pair gives y and yb at vdd
   * - ``enkir_trim`` (rtl)
     - ``clk rst_n cmp pd hold inject sample t[6:0] done``
     - the search, on the kit's sg13g2 cells at vddd, its flops clocked through a clock gate
       that stops them once ``done`` is set

The DAC gets a port ``hold`` (3.3 V): its code inverters become gates that force code 32
while ``hold`` is high, so the code pins need not be driven during the trim.

The analog top ``enkir`` has the ports ``in iref d0 .. d5 hold inject sample t0 .. t6 cmp
vdd vddd vss``: the logic's outputs come in at vddd levels and are shifted up inside, and
``cmp`` goes out at vddd. The logic sits beside it on the same supplies, with ``clk`` and
``rst_n`` its own pins, and takes ``pd``, the power-down input, active high at vddd levels.
Benches that hold the logic idle drive these ports from vddd through 1 kohm at the idle
levels: hold 0, inject 0, sample 1, trim code 64 of 127 (mid-scale), and load ``cmp`` with
5 fF.
``vbp`` and ``vbcp``, which bias D, are the DAC's fixed bias lines, not the mirror's gate, so
D is the same current in both phases.

Sequence
--------

Clock ``clk``, 2 MHz nominal, 1 to 2.4 MHz allowed; ``rst_n``, active low, held low by the
system until vdd, vddd and iref are valid (the datasheet states it).

1. Reset: hold = 1, inject = 0, sample = 1, trim = 64, done = 0. The analog starts up in
   the trim configuration, with the DAC at code 32 and both outputs steered off ``in``.
2. Wait: 24 clock cycles after reset leaves, at least 10 us at 2.4 MHz, for the loops, the
   bias lines and the hold capacitor to settle.
3. Search with polarity 0 (sample phase B, compare phase A), then polarity 1 (sample A,
   compare B). Each search sets a six-bit code c, starting at 32 and deciding bits 5 to 0,
   and drives trim = 2 c (the half-step bit low). A decision takes six cycles:

   * S: sample = 1, inject = polarity (the sampled phase);
   * H: sample = 0, inject unchanged (the switch opens before D moves);
   * C, C: inject = not polarity (the compared phase), one microsecond at 2 MHz; at its
     end the first flop of ``cmp``'s two-flop synchroniser takes the comparator's output
     (1: V(sn) > V(hg), more current into ``sn`` than the copier holds);
   * W, W: inject unchanged while ``cmp`` crosses the synchroniser, then the logic decides.

   Polarity 0 compares phase A: cmp = 1 means m k > 1, so the bit is cleared (less current
   to i1 lowers k). Polarity 1 compares phase B: cmp = 1 means m k < 1, so the bit is kept.
   The bit is kept when cmp equals the polarity.
4. Load trim = c0 + c1 + 1, the average in half steps with half a step added, since each
   search lands on the code just below its own balance; then hold = 0, inject = 0,
   sample = 1, done = 1. The pins take over the DAC.

Search time with ``pd`` low: 2 (reset synchroniser) + 24 + 2 x 6 x 6 = 98 cycles, 49 us at
2 MHz; the first decision comes 10.5 us after ``rst_n`` rises at 2.4 MHz.

Power-down
----------

``pd`` enters beside ``cmp`` through one two-flop synchroniser, two bits wide. Before
``done``, each clock cycle in which the synchronised ``pd`` is high puts the search back to
its reset state: the wait with its count reloaded, hold = 1, inject = 0, sample = 1,
trim = 64, the first search next and bit 5 first. The outputs therefore stay at their reset levels while ``pd`` is high
through power-up, and a pulse of ``pd`` during a search discards it. The search starts once
the synchronised ``pd`` has been low for a whole wait of 24 cycles, on the 26th clock edge
(2 + 24) after ``pd`` falls, and then runs in full.

After ``done`` the logic ignores ``pd``. The loaded trim code, hold = 0 and done = 1 are kept
through any power-down, and no new search starts until ``rst_n`` is asserted.

Clock gate
----------

Every flop of the logic, the synchronisers included, is clocked through one latch-based
integrated clock gate of the kit, ``sg13g2_lgcp_1``, whose enable is the inverse of ``done``.
Its latch is transparent while ``clk`` is low, so the edge that sets ``done`` is the last to
pass and the gated clock stays low afterwards. ``rst_n`` clears the reset synchroniser at
once, which clears ``done`` and opens the gate again.

The RTL instantiates the cell by name. Synthesis takes it from the kit's Liberty as a black
box, and the flow times its enable as a clock-gating check. The Icarus benches compile the
kit's Verilog model of the cell together with its primitives (``sg13g2_stdcell.v`` and
``sg13g2_udp.v`` of the kit's standard cells).

Budgets
-------

* Trim range: k steps 0.027 a DAC unit near code 32 (2.35 uA of di). As built, ``make
  trim-dac`` reads a half step of 111.9 nA, and in the trim bench at tt seven half steps took
  k(32) from 1.0092 to 1.0018, 0.106 % each, so the trim spans +-6.8 % about mid-scale. Needed: untrimmed
  k(32) of 1.009 (all four corners, from the coverage run), 3 sigma of mismatch 2.7 % (the
  mismatch record), e/D up to 1.5 % in one search order: 5.1 %.
* Resolution: each search lands within one step below its own balance; the sum of the two
  and a half step puts the loaded code within half a step either way, 0.11 %, against the
  trim row's 0.5 %. As built, the trim bench reads k(32) 0.06 % to 0.20 % high after trim
  over the four corners (the ``signoff run`` named in the README): up to two half steps,
  more than this budget and within the row; the cause of the remainder has not been traced.
* Noise: ngspice's transient is silent, so the trim bench and the mismatch run see no noise.
  The hold capacitor's sampled kT/C noise and the branch's noise, taken from ``.noise`` as an
  estimate, are budgeted at a quarter of a step a decision (copier gm near 0.3 mS, 4 pF,
  about 20 nA against a step of 67 nA); the logic bench draws a random threshold of that size
  each decision.
* Test current D = 30 uA: the comparison current at 0.1 % is 30 nA; with the copier's and the
  mirror cascode's output resistance together near 100 kohm that is 3 mV at ``sn``, above
  the comparator's offset only because chopping cancels the offset.
* Hold capacitor 4 pF, sample switch w=0.5u l=0.45u with a half-size dummy: the charge left
  on hg is below 0.1 mV, e below 0.1 uA, e/D near 0.3 %.
* Settling a decision: the branch's current settles in 17 ns (settle_current_ns), ``sn``
  with 4 pF on hg and about 3 kohm of copier in about 15 ns; a phase of 0.5 us and a
  compared phase of 1 us leave more than thirty time constants.
* Steering: no switch carries the outputs. Each output has two cascodes on one source node,
  and the trim turns one on by its gate: the mirror's sense-side cascode is as wide as its
  pin-side one, so that the mirror's output source sits at the same V_SD while the trim
  measures as while Enkir works (at half the width the trim settled 1.3 % high, design
  notes). Only the output cascodes' drains are at ``in``, which counts against the flatness
  row.
* During the trim ``in`` sees no current from Enkir (Z's lower end open, both outputs
  steered off), so the pixel node stays at its own bias, and M1 carries Ib + D or Ib
  whatever the pixel does.
* Level shifters: at vddd = 1.08 V (slow, cold) the hv NMOS pull-downs have little
  overdrive (about 0.4 V with a threshold near 0.65 V); they are made wide against the cross-coupled PMOS, and are static after the
  trim.

Benches and rows
----------------

* ``trim`` (command bench, every corner): the whole circuit from power-up in ngspice with
  the logic in Icarus through d_cosim (one input and one output vector), clocked at
  2.4 MHz, the fastest allowed, so that the wait and each phase are their shortest; supplies
  ramp over 1 us with ``pd`` high, ``rst_n`` rises at 3 us and ``pd`` falls at 20 us, so
  ``done`` comes at 60.4 us (the logic's ``pd`` comes from the analog side's ``pdl``). After
  ``done`` it
  measures k(32) in the same run by the coverage bench's method (a 10 mV step of the pixel
  source from a fixed 1.5 V, then a 1 uA step into ``cin``), and prints abs(k(32) - 1) in percent, k(32), the
  loaded trim code and the time ``done`` rose. Project row ``trim``: abs(k(32) - 1) at most
  0.5 %.
* ``make trim-mismatch``: 100 fixed-seed samples at tt; sigma and the worst
  abs(k(32) - 1) after trim go to the mismatch record.
* ``logic`` (command, no corners): a self-checking bench around a model of the analog part
  with a comparator offset and a slow settle, and the Icarus reset test. The bench also holds
  ``pd`` high through power-up, pulses it during the search (from one cycle to longer than a
  wait, and on the clock edge that would set ``done``) and after ``done``, checks every output
  each cycle, and counts the gated clock's rising edges after ``done``, which must be none.
  The reset test leaves ``pd`` unknown until ``rst_n`` rises and then drives it low, high or
  toggling.
* ``flow`` (command, no corners): the stock OpenROAD flow on ihp-sg13g2 with a 5 % derate, at
  the slow, fast and typical corners of the kit's Liberty (1.08 V 125 C, 1.32 V -40 C,
  1.2 V 25 C). Setup and hold are judged at slow and fast. The logic's leakage at each corner
  is read from ``report_power`` in the finish stage's report and must stay within 5 % of the
  record in ``flow/leakage.txt``, which ``python3 flow/run.py --record`` writes.

Leakage of the routed logic, from the kit's Liberty on the flow's final netlist at each
corner, by ``python3 flow/run.py --record`` on the flow run of commit 81bcd42 on 2026-12-26, after
the comparator's and ``pd``'s synchronisers became one:

.. list-table::
   :header-rows: 1

   * - corner
     - Liberty
     - leakage
   * - typical
     - 1.2 V, 25 C
     - 82 nW
   * - slow
     - 1.08 V, 125 C
     - 236 nW
   * - fast
     - 1.32 V, -40 C
     - 140 nW
