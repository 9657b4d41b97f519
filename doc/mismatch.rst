Mismatch record
===============

The matching row of the specification is judged on 30 fixed-seed samples at tt in every
``signoff run``. This record takes 300 samples of the same bench, outside CI:

    make mismatch

which runs ``signoff sim signoff/enkir.toml matching --corner tt --samples 300`` and then
``doc/runs/mismatch.py`` over the samples' logs. Each sample solves the whole circuit, with
its own draw of the kit's mismatch models for every transistor and resistor, at code 32. It
prints k(32) of its own core at its own operating point (one AC solution, as the coverage
bench takes k) and, from the same sample, the residual bias current at code 32: the pin
current taken to V(in) = V(cin) on the line through two DC solutions 5 mV to either side of
V(cin), as the function bench takes it.

Run of 2026-12-26 at commit a0ba103, on the circuit with the mirror's and the replica's
outputs steered at their cascodes and the mirror's sources at w=84u l=0.7u, loop, mirror,
replica, input pair, Z, vx buffer and DAC extracted, the trim's cells from the schematic,
``signoff sim -j 5``, 36 min 33 s beside a two-core layout job. Besides k(32) and the residual
current, each sample solves codes 0, 32 and 63 with the pixel source following V(vx) (a
controlled source in the bench) and gives V(vx) - V(cin) and the pin current there:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - samples
     - 300
   * - mean of k(32)
     - 1.01009
   * - sigma/mean of k(32)
     - 1.001%
   * - k(32), worst sample
     - 0.97956 (sample 79)
   * - k(32), range
     - 0.97956 to 1.03655
   * - mean of the residual current at code 32
     - -0.2732 uA
   * - sigma of the residual current at code 32
     - 2.2454 uA
   * - residual current at code 32, worst sample
     - 7.4179 uA
   * - V(vx) - V(cin), code 0: mean, sigma, worst sample
     - -0.3430 mV, 1.6923 mV, -5.0685 mV
   * - pin current, source at V(vx), code 0: mean, sigma, worst sample
     - -0.1009 uA, 0.7962 uA, 2.5652 uA
   * - V(vx) - V(cin), code 32: mean, sigma, worst sample
     - -0.3597 mV, 1.7442 mV, -5.0625 mV
   * - pin current, source at V(vx), code 32: mean, sigma, worst sample
     - -0.2740 uA, 2.2465 uA, 7.4144 uA
   * - V(vx) - V(cin), code 63: mean, sigma, worst sample
     - -0.3881 mV, 1.8677 mV, -5.6024 mV
   * - pin current, source at V(vx), code 63: mean, sigma, worst sample
     - -0.5764 uA, 4.5502 uA, 15.0670 uA

The mirror's sources have half the gate area of the run before (59 against 120 um2 a side),
which the pin's own capacitance asked for (design notes, "The pin's own capacitance"). Its
ratio's sigma grows by about sqrt(2), and k(32)'s sigma/mean rose from 0.934 % to 1.001 %, the
residual current's sigma at code 32 from 2.08 to 2.25 uA.

The level output's offset is mostly the vx buffer's own (its input pair of 80 um2 a device,
about 1.1 mV of sigma) and the replica's input stage against the main one; the pin current
with the source at V(vx) follows the residual current, which mismatch sets (below).

The run before, at commit d2bc213 with the mirror's sources at l=1u and its outputs switched at
the pin, read a mean k(32) of 1.01005, sigma/mean 0.934 % (range 0.98570 to 1.04068), a
residual current at code 32 of -0.2243 uA mean, 2.0845 uA sigma and -7.5098 uA in the worst
sample, V(vx) - V(cin) sigmas of 1.64 to 1.78 mV, and pin current sigmas with the source at
V(vx) of 0.74 uA at code 0 and 4.11 uA at code 63.

The run before that, at commit 5e4eefc with the mirror's cascodes on ``vbcp``, read a mean k(32)
of 1.01001, sigma/mean 0.935 % (range 0.98202 to 1.03864), a residual current at code 32 of
-0.074 uA mean, 1.86 uA sigma and -5.80 uA in the worst sample, V(vx) - V(cin) sigmas of 1.70
to 1.81 mV, and pin current sigmas with the source at V(vx) of 0.65 uA at code 0 and 3.69 uA
at code 63. An earlier run, before the trim parts and with one instance a DAC unit, read a
sigma/mean of 0.884 % and a residual current of 0.028 uA mean, 2.00 uA sigma and 6.72 uA in
the worst sample.

At d2bc213 the residual's sigma had risen by 12 % against the run at 5e4eefc. The draws are not those of that
run: k(32), which the mirror's gate does not set, moved its range by up to 0.4 %. A sigma taken
from 300 samples carries about 4 % of spread of its own. The two ways in which the tracking
gate reaches the pin current are small: with the mirror at tt, code 32, a 1 mV shift of
``vbm`` moves the pin current by 0.1 nA, and a 1 mV offset of the output cascode's gate by
4.0 nA against 1.9 nA with the gate on ``vbcp`` (sensitivity runs at tt on the schematic,
scratch decks not kept), while the cascodes' threshold sigma at 60 um2 is under 1 mV. The
cause of the rise was not traced further.

The sigma of k(32) against the specification's 2% leaves the 30-sample row a wide margin;
the 30 samples of the ``signoff run`` made by ``.ci/run`` for commit e000572 read 1.11%.

The residual current is set by mismatch, not by the circuit's own offset: without mismatch it
stays within 0.17 uA over all codes at all four corners (the ``residual`` row), while 300
samples spread it with 2.25 uA of sigma at code 32. The main and the replica branch each carry
about 100 uA of k Ib, and the threshold sigma of their loops, their input stages' Ib sources
and the mirror each move one branch against the other by a fraction of a percent. A pixel node
at 1.5 V through 1 kohm then moves by 2 mV a sigma. The start-up trim centres k(32) of the
main loop and does not null this current.

Trim over mismatch
------------------

``make trim-mismatch`` runs the ``trim`` bench at tt over fixed-seed mismatch samples, 100
unless ``TRIM_SAMPLES`` says otherwise, and ``doc/runs/trim_mismatch.py`` over their logs.
Each sample is the whole start-up of the circuit with its own draw of the kit's mismatch
models and the logic in Icarus, followed by k(32) taken as the coverage bench takes it.
Run of 2026-12-25, started at commit 317597d (the circuit and the trim bench were not changed
while it ran), 100 samples, schematic with the logic in Icarus, 48 min 28 s on 8 cores, part
of it beside ``make crossings``:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - samples
     - 100
   * - mean of k(32) after trim
     - 1.00093
   * - sigma of k(32) after trim
     - 0.00049
   * - worst abs(k(32) - 1) after trim
     - 0.2000 % (sample 60)
   * - samples over the trim row's 0.5 %
     - 0
   * - trim codes
     - 33 to 74 of 127

Before trim, the 300 samples of d2bc213 spread k(32) with a sigma of 0.934 % of its mean (1.001 % at a0ba103); after
it the sigma is 0.049 %, and no sample lies further than 0.20 % from k(32) = 1. The mean stays
0.09 % high, as k(32) after trim is without mismatch at every corner (0.07 to 0.20 %, Enkir
datasheet). An earlier
run of 15 samples, with one instance a DAC unit, read a mean of 1.00087, a sigma of 0.043 %
and a worst of 0.16 %.
