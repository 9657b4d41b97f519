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

Run of 2026-12-26 at commit 5e4eefc, on the circuit with the vx buffer, the power-down and
the trim parts, each DAC bit as one instance of its units, loop, mirror and replica extracted,
the rest from the schematic, 43 min 49 s on 8 cores beside a ``.ci/run``
and, for its first part, ``make crossings``. Besides k(32) and the residual current, each
sample solves codes 0, 32 and 63 with the pixel source following V(vx) (a controlled
source in the bench) and gives V(vx) - V(cin) and the pin current there:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - samples
     - 300
   * - mean of k(32)
     - 1.01001
   * - sigma/mean of k(32)
     - 0.935%
   * - k(32), worst sample
     - 1.03864 (sample 189)
   * - k(32), range
     - 0.98202 to 1.03864
   * - mean of the residual current at code 32
     - -0.0738 uA
   * - sigma of the residual current at code 32
     - 1.8585 uA
   * - residual current at code 32, worst sample
     - -5.7971 uA
   * - V(vx) - V(cin), code 0: mean, sigma, worst sample
     - 0.0098 mV, 1.7027 mV, -5.5716 mV
   * - pin current, source at V(vx), code 0: mean, sigma, worst sample
     - -0.0146 uA, 0.6503 uA, -2.1817 uA
   * - V(vx) - V(cin), code 32: mean, sigma, worst sample
     - -0.0006 mV, 1.7333 mV, -5.8924 mV
   * - pin current, source at V(vx), code 32: mean, sigma, worst sample
     - -0.0746 uA, 1.8597 uA, -5.7968 uA
   * - V(vx) - V(cin), code 63: mean, sigma, worst sample
     - -0.0129 mV, 1.8149 mV, -6.2019 mV
   * - pin current, source at V(vx), code 63: mean, sigma, worst sample
     - -0.2602 uA, 3.6875 uA, -10.5534 uA

The level output's offset is mostly the vx buffer's own (its input pair of 80 um2 a device,
about 1.1 mV of sigma) and the replica's input stage against the main one; the pin current
with the source at V(vx) follows the residual current, which mismatch sets (below).

An earlier run of 300 samples, on the circuit before the trim parts with one instance a DAC
unit, read a mean k(32) of 1.00964, sigma/mean 0.884 %, and a residual current at code 32 of
0.028 uA mean, 2.00 uA sigma and 6.72 uA in the worst sample.

The sigma of k(32) against the specification's 2% leaves the 30-sample row a wide margin;
the 30 samples of the ``signoff run`` made by ``.ci/run`` for commit 5e4eefc read 0.948%.

The residual current is set by mismatch, not by the circuit's own offset: without mismatch it
stays within 0.23 uA over all codes at all four corners (the ``residual`` row), while 300
samples spread it with 1.86 uA of sigma at code 32. The main and the replica branch each carry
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

Before trim, the 300 samples above spread k(32) with a sigma of 0.935 % of its mean; after
it the sigma is 0.049 %, and no sample lies further than 0.20 % from k(32) = 1. The mean stays
0.09 % high, as k(32) after trim is without mismatch at every corner (0.06 to 0.20 %, Enkir
datasheet). An earlier
run of 15 samples, with one instance a DAC unit, read a mean of 1.00087, a sigma of 0.043 %
and a worst of 0.16 %.
