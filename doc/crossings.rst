Crossings
=========

The specification's corners are tt, slow (ss, 3.0 V, 85 C, passives wcs), fast (ff, 3.6 V,
-20 C, passives bcs) and cold (ss, 3.0 V, -20 C, passives wcs). The crossings below put the
same blocks where process, supply, temperature and passives meet otherwise: cold for the
drawn cells, whose own configurations hold tt, slow and fast only; ff at low supply and high
temperature; and passives against transistors. They are run once, outside CI:

    make crossings

which runs ``doc/runs/crossings.py``. It calls ``signoff sim`` on the configurations in
``doc/runs/crossings/``, each of which includes a configuration of ``signoff/`` and adds the
crossing corners, so the benches and rows are those of CI. The drawn cells run their own
bench; the whole circuit runs its stability, coverage and function benches (cold is a corner
of ``signoff/enkir.toml`` already) and a deck that prints the drain-source voltage over the
saturation voltage (PSP's ``vsat``) of M1 and M4 in both loops and of every cascode above
them (M1's, the output branches' and the mirror's) at codes 0 and 63, on the schematic, since
extracted devices lose their names.

Run of 2026-12-26 at commit 5e4eefc (``make crossings``, 15 min 7 s on 8 cores beside a
``.ci/run`` and ``make mismatch``), on the circuit with the vx buffer, the power-down and the
input stage's series resistor, the trim logic idle. The whole circuit now also runs its
``level`` and ``powerdown`` benches at the three crossings. Every row met at every crossing,
so no crossing is kept as a corner of the project's configuration. The run before it, at
commit 2461f5e, found the powerdown bench's post unable to name a liberty corner for the
crossings' corners (it then went by corner name, now by process and temperature); the run
before that, at commit 1dbe885, found the vx buffer's loop at 44.6 deg at slow_bcs and 46.4
deg at hot_low, which the 4 pF Miller capacitor mended (design notes, Level output). The
smallest figures against their rows:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst at a crossing
     - crossing
   * - ``enkir_loop`` bandwidth
     - at least 60 MHz
     - 105 MHz
     - hot_low
   * - ``enkir_mirror`` bandwidth
     - at least 50 MHz
     - 73.1 MHz
     - hot_low
   * - ``enkir_replica`` out_capacitance_ff
     - at most 80 fF
     - 47.2 fF
     - cold
   * - stability, stability_margin
     - at least 45 and 52 degrees
     - 57.8 degrees (replica, code 0)
     - hot_low
   * - coverage_low, coverage_high
     - k at most 0.5, at least 1.5
     - 0.369, 1.862
     - hot_low
   * - coverage_reach
     - at least 200 kohm
     - 759 kohm
     - slow_bcs
   * - residual
     - at most 1 uA
     - 0.219 uA
     - fast_wcs
   * - settling
     - at most 100 ns
     - 9.05 ns
     - slow_bcs
   * - vx_error, dc_current
     - at most 5 mV, 1 uA
     - 0.024 mV, 0.213 uA
     - hot_low, fast_wcs
   * - pd_supply
     - at most 5 uA
     - 0.252 uA
     - hot_low
   * - pd_leakage
     - at most 10 nA
     - 0.276 nA
     - hot_low
   * - wake
     - at most 5 us
     - 1.83 us
     - fast_wcs

The function bench reports no miss at any crossing. V_DS stays above the saturation voltage by
119 mV or more for every M1 and M4 at codes 0 and 63 (the least is the replica's M4 at code 63
at cold), and by 226 mV or more for M1's cascodes and the output branches' cascodes. The
mirror's input cascode at code 0 does not: -109 mV at hot_low, the case that stands in
``signoff/pending`` (design notes, Cascode headroom of the mirror). At hot_low V(cin) falls to
1.30 V at code 0; k is taken at the circuit's own operating point there as everywhere.

The table below is written by the script; its figures come from the loop, mirror and replica
extracted, and from the schematic for the drain-voltage deck.

.. include:: crossings_table.rst
