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

Run of 2026-12-25 at commit 4dec0db with the drain-voltage deck's instance given the trim
ports (``make crossings``, 7 min 4 s on 8 cores beside another run), on the circuit with the
trim parts and the trim logic idle. Every row met at every crossing, so no crossing is kept as
a corner of the project's configuration and none stands in ``signoff/pending``. The smallest
figures against their rows:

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
   * - stability
     - at least 45 degrees
     - 51.5 degrees (replica, code 0)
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
     - 9.06 ns
     - slow_bcs

The function bench reports no miss at any crossing. V_ds stays above the saturation voltage by
120 mV or more for every M1 and M4 at codes 0 and 63; the least is the replica's M4 at code 63
at cold, and the M4 margins at code 0 lie between 300 and 354 mV. At hot_low V(cin) falls to
1.30 V at code 0, 0.20 V under the 1.5 V that the specification sets at tt; k is taken at the
circuit's own operating point there as everywhere.

The table below is written by the script; its figures come from the loop, mirror and replica
extracted, and from the schematic for the drain-voltage deck.

.. include:: crossings_table.rst
