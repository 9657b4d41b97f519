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

Run of 2026-12-26 at commit e000572 (``make crossings``, 9 min 49 s on 8 cores beside a
one-core noise run), on the circuit with the signal path drawn: the loop, mirror, replica,
input pair, Z, vx buffer and DAC extracted, the outputs steered at their cascodes, the trim
logic idle. The drawn cells' own configurations run at cold and at the three crossings, and the
whole circuit also runs its ``level`` and ``powerdown`` benches at the three crossings. Every
row met at every crossing, so no crossing is kept as a corner of the project's configuration.
The run before, at commit d2bc213 with the outputs switched at the pin and only the loop,
mirror and replica drawn, also met every row; the one before that, at commit cf21ead, with the
tracking gate's first sizes, read 68 mV over vdss on the mirror's input cascode at hot_low,
which those sizes mend (design notes, Cascode headroom of the mirror); the run at 5e4eefc, with
the gate on ``vbcp``, read -109 mV there. Earlier, the run at commit 2461f5e found the
powerdown bench's post unable to name a liberty corner for the crossings' corners (it then went
by corner name, now by process and temperature), and the run at commit 1dbe885 found the vx
buffer's loop at 44.6 deg at slow_bcs and 46.4 deg at hot_low, which the 4 pF Miller capacitor
mended (design notes, Level output). The smallest figures against their rows:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst at a crossing
     - crossing
   * - ``enkir_loop`` bandwidth
     - at least 60 MHz
     - 119 MHz
     - hot_low
   * - ``enkir_mirror`` bandwidth
     - at least 50 MHz
     - 179 MHz
     - slow_bcs
   * - ``enkir_replica`` out_capacitance_ff
     - at most 80 fF
     - 31.0 fF
     - slow_bcs
   * - ``enkir_input_pair`` pm_deg
     - at least 56 deg
     - 59.1 deg
     - hot_low
   * - ``enkir_z`` c_sub
     - at most 25 fF
     - 22.9 fF
     - every crossing
   * - ``enkir_vx`` level
     - at most 0.1 mV
     - 0.0271 mV
     - hot_low
   * - ``enkir_dac`` dnl
     - at most 1e-4 steps
     - 1.18e-05
     - fast_wcs
   * - stability, stability_margin
     - at least 45 and 52 degrees
     - 60.1 degrees
     - slow_bcs
   * - coverage_low, coverage_high
     - k at most 0.5, at least 1.5
     - 0.369, 1.861
     - hot_low
   * - coverage_reach
     - at least 200 kohm
     - 750 kohm
     - slow_bcs
   * - residual
     - at most 1 uA
     - 0.202 uA
     - fast_wcs
   * - settling
     - at most 100 ns
     - 7.65 ns
     - slow_bcs
   * - vx_error, dc_current
     - at most 5 mV, 1 uA
     - 0.027 mV, 0.195 uA
     - hot_low, fast_wcs
   * - pd_supply
     - at most 5 uA
     - 0.264 uA
     - hot_low
   * - pd_leakage
     - at most 10 nA
     - 0.350 nA
     - fast_wcs
   * - wake
     - at most 5 us
     - 1.88 us
     - fast_wcs

The function bench reports no miss at any crossing. V_DS stays above the saturation voltage by
119 mV or more for every M1 and M4 at codes 0 and 63 (the least is the replica's M4 at code 63
at cold), by 192 mV or more for M1's cascodes and the output branches' cascodes (the inner
ones at hot_low, code 63, under outer cascodes of w/l 120), and by 125 mV or more for the
mirror's input cascode (hot_low, code 0) and 691 mV for its output cascode. At hot_low V(cin)
falls to about 1.30 V at code 0; k is taken at the circuit's own operating point there as
everywhere.

The table below is written by the script; its figures come from the drawn cells extracted,
and from the schematic for the drain-voltage deck.

.. include:: crossings_table.rst
