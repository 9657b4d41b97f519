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

Run of 2026-12-25 at commit 948b4e7, on the circuit with the trim parts (sense path, copier,
trim DAC, level shifters) and each DAC bit as one instance of its units, loop, mirror and
replica extracted, input stage, DAC and trim parts from the schematic, 6 min 52 s on 8 cores:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - samples
     - 300
   * - mean of k(32)
     - 1.00947
   * - sigma/mean of k(32)
     - 0.885%
   * - k(32), worst sample
     - 1.03843 (sample 227), 3.2 sigma above the mean
   * - k(32), range
     - 0.98369 to 1.03843
   * - mean of the residual current at code 32
     - 0.039 uA
   * - sigma of the residual current at code 32
     - 2.00 uA
   * - residual current at code 32, worst sample
     - 7.01 uA

An earlier run of 300 samples, on the circuit before the trim parts with one instance a DAC
unit, read a mean k(32) of 1.00964, sigma/mean 0.884 %, and a residual current at code 32 of
0.028 uA mean, 2.00 uA sigma and 6.72 uA in the worst sample.

The sigma of k(32) against the specification's 2% leaves the 30-sample row a wide margin;
the 30 samples of the ``signoff run`` made by ``.ci/run`` for commit 247a64c read 1.016%.

The residual current is set by mismatch, not by the circuit's own offset: without mismatch it
stays within 0.23 uA over all codes at all four corners (the ``residual`` row), while 300
samples spread it with 2.0 uA of sigma at code 32. The main and the replica branch each carry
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

Before trim, the 300 samples above spread k(32) with a sigma of 0.885 % of its mean; after
it the sigma is 0.049 %, and no sample lies further than 0.20 % from k(32) = 1. The mean stays
0.09 % high, as k(32) after trim is without mismatch at every corner (0.06 to 0.20 %, Enkir
datasheet). An earlier
run of 15 samples, with one instance a DAC unit, read a mean of 1.00087, a sigma of 0.043 %
and a worst of 0.16 %.
