Input window
============

Enkir's Zin acts about V_X, the level of ``in`` at which no current flows into the pin. The
input stage holds ``cin`` between 1.44 and 1.76 V over the codes and corners below, and V_X
lies at or just below V(cin). Away from V_X the current in Z moves the drain levels of the
loops, the mirror and the replica, so k and Zin change with V(in). As V(in) rises, the
mirror's output cascode is left less source-drain voltage, and at the negative codes at slow
and cold Zin changes sign inside the sweep where that cascode leaves saturation. The
window is the band of V(in) about V_X within which the incremental input impedance

    Zin(V(in)) = dV(in) / dI(in)

stays within 10% of its value at V_X. I(in) is the current into the pin.

Measurement
-----------

The deck ``doc/runs/window/window.sp`` drives ``in`` as the other benches do, from a source
through the 1 kohm pixel resistance with 0.3 pF at the node, and sweeps the source from 0.8 to
2.4 V in 5 mV steps at codes 0, 16, 32, 48 and 63, one DC sweep a code. The trim logic is
idle and the trim DAC at mid-scale. I(in) is (V(src) - V(in)) / 1 kohm, taken from the
source's current. Each sweep solves its first point from scratch, and ngspice's dynamic gmin
stepping found it at every code and corner, so the deck needs no seeded operating point.

``input_window`` of ``enkir_meas`` takes the sweep's V(in), I(in) and V(cin) and returns:

.. list-table::
   :header-rows: 1

   * - figure
     - how it is taken
   * - V_X
     - zero of I(in), interpolated linearly between sweep points; where I(in) crosses zero more
       than once, the crossing nearest V(cin) is taken
   * - V(cin) at V_X
     - V(cin) interpolated at V_X
   * - Zin at V_X
     - the inverse of dI/dV at V_X, with dI/dV from second-order central differences over the
       sweep, interpolated
   * - window low and high
     - the first levels below and above V_X at which dI/dV leaves 1/1.1 to 1/0.9 of its value
       at V_X (Zin outside +-10%), interpolated; a band that reaches the sweep's end is given
       that end
   * - Zin changes sign at
     - the first levels below and above V_X at which dI/dV reaches zero, interpolated
   * - I(in) and V(cin), source at 1.5 V
     - the sweep's point at 1.5 V, printed by the deck

The measurement works on dI/dV, not on Zin, so that a Zin passing through infinity stays
continuous and the sign change is found where dI/dV crosses zero. A sign change above V_X
means that the mirror no longer returns the added current to ``in``. Where the sweep runs on
past it, the pin current can cross zero a second time (code 32 at slow, near 2.34 V), which
is why V_X is taken at the crossing nearest V(cin).

The run is kept outside CI:

    make window

which runs ``doc/runs/window.py``. It calls ``signoff sim doc/runs/window/enkir.toml window``
at tt, slow, fast and cold, two corners at once, and writes the tables below.
``doc/runs/window/enkir.toml`` includes the project's configuration and adds the bench, so
the corners and netlists are those of CI.

Results
-------

Run of 2026-12-26 at commit 0848b67 (``make window``, 1 min 36 s, two corners at once, beside
a two-core layout job), with the loop, mirror, replica, input pair, Z, vx buffer and DAC
extracted (capacitance only), the outputs steered at their cascodes. The narrowest window at
each corner is at code 32:

.. list-table::
   :header-rows: 1

   * - corner
     - V_X (V)
     - window (V)
     - narrower side (mV)
     - Zin changes sign at (V), codes 32, 48, 63
   * - tt
     - 1.501
     - 1.335 to 1.647
     - 146 above
     - not in the sweep
   * - slow
     - 1.535
     - 1.361 to 1.681
     - 146 above
     - 2.260, none, 2.412
   * - fast
     - 1.432
     - 1.275 to 1.575
     - 143 above
     - not in the sweep
   * - cold
     - 1.700
     - 1.562 to 1.817
     - 116 above
     - 2.351, none, none

The run before, at commit d2bc213 with the outputs switched at the pin and the mirror's
sources at l=1u, read at code 32 a narrowest window of 157, 152, 152 and 124 mV at tt, slow,
fast and cold, and sign changes at 2.196 and 2.206 V (slow, codes 32 and 63) and 2.313 and
2.332 V (cold). Without the pin switch's drop the sign changes moved up by 40 to 200 mV. The
window at code 32 narrowed by 6 to 11 mV while Zin at V_X stayed within 2 % of its value
there, and V_X at code 32 moved 11 to 21 mV lower against V(cin); the cause of the narrowing
was not traced further.

At codes 0, 16, 48 and 63 the window reaches at least 211 mV to either side of V_X, and Zin
keeps its sign over the whole sweep at codes 0 and 16. Code 32 is narrowest because k(32) is
within 1% of 1, so Zin is above 1 Mohm in magnitude and a change of k by 0.1% moves it by about
10%. For the same reason V_X at code 32 lies 26 to 62 mV below V(cin), which across more than
1 Mohm is a pin current of only 17 to 59 nA at V(in) = V(cin).

.. include:: window_table.rst
