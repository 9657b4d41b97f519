Design notes
============

Failures met while the first schematic was built, with their cause and fix. Figures are
from the schematic; each names its corner and the run that made it. The run times in the
notes on the DAC bias loop and the linear solver come from ngspice runs made while the
circuit was built, whose decks are not kept, except where a ``signoff sim`` command is named.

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
too far from the next solution, and each such point fell back to gmin stepping. The benches
sweep ``vcode`` in eighths of a code, and the bits ramp across the middle half of each step,
so that each point starts near its solution. Codes are read at integer ``vcode``, where the
bits sit at the rails.

Linear solver at -20 C
----------------------

At -20 C on the ss models the default sparse solver spent most of each operating point in
factoring: a DAC operating point took 13.4 s, of which 9.9 s was matrix factor time, against
2.7 s at 27 C with a like number of iterations. The function, coverage and THD benches at the
cold corner did not finish in 30 minutes.

The KLU solver took the same DAC point in 2.3 s, but it made every transient slower, at 27 C
as well: about 30 iterations a time point and many rejected steps, so it was not kept. The
sparse solver with ``pivtol=1e-20`` in the ``[spice]`` options took the DAC point at -20 C in
3.05 s. With it, ``signoff sim signoff/enkir.toml BENCH --corner cold`` ran the function
bench in 13.6 minutes, the THD bench in 6.1 minutes and the coverage bench in 22.7 minutes,
each alone on one thread; the coverage bench at the fast corner took 2.2 minutes. In the
coverage bench at cold, the second sweep (the core alone, fed by a behavioural current) fell
back on dynamic gmin stepping 179 times in its first five minutes; partial runs showed the same
with KLU, with a kit rppd in place of the behavioural feed, and with the code swept alone. The
cause is not found yet; the coverage run is given 45 minutes in the configuration.

Wire loads and the kit's device list
------------------------------------

Estimated wire loads are plain ``r`` and ``c`` elements under a ``wire load`` label. The
kit's parasitic resistor model is not among the devices that the sign-off reads as the kit's,
so it is not used for them.

Replica output headroom
-----------------------

The replica's M4 drain sits at ``vbcn`` less the cascode's gate-source voltage, while the
main M4 drain sits at the mirror's input. ``make headroom`` runs
``doc/runs/replica_headroom.sp``, operating points of the whole circuit at tt:

.. list-table::
   :header-rows: 1

   * - code
     - main M4 drain
     - replica M4 drain
     - V(in)
   * - 0
     - 2.575 V
     - 0.458 V
     - 1.504 V
   * - 40
     - 2.377 V
     - 0.378 V
     - 1.530 V
   * - 63
     - 2.233 V
     - 0.329 V
     - 1.553 V

The loops still give k_max = 2.05 at tt (coverage bench, ``signoff run`` of 2026-12-25), but
the difference in drain voltage shifts the replica's current against the main branch, which
shows as V(in) 53 mV above 1.5 V at code 63. This is left for the corner work.

Matching weights of the loop
----------------------------

``make weights`` runs ``doc/runs/loop_weights.sp`` on the schematic at tt: k at code 32 from
the lone core, as the matching bench takes it, with the threshold of one loop device raised
by 1 mV at a time through a source in series with its gate. The offset is applied in both
instances of the deck, the circuit that sets the operating point and the lone core.

.. list-table::
   :header-rows: 1

   * - device
     - k(32)
     - change of k for +1 mV
   * - none
     - 1.05766
     -
   * - M1
     - 1.06733
     - +0.91%
   * - M2
     - 1.06554
     - +0.75%
   * - M3
     - 1.04963
     - -0.76%
   * - M4
     - 1.04784
     - -0.93%

With 0.49 mV of threshold sigma for a 200 um^2 device the loop alone gives 0.83% for
sigma(k)/k. The 30-sample matching run of the whole circuit at tt in the ``signoff run`` of
2026-12-25 read 1.04%, which holds the mirror and the DAC besides the loop.
