Layout
======

The scaling loop, the mirror, the output cascodes, the input pair, Z, the vx buffer and the
DAC are drawn from the kit's ``SG13_dev`` PCells (``nmosHV``, ``pmosHV``, ``rppd``,
``rhigh``, ``cmim``, ``via_stack``, ``ptap1``, ``ntap1``) by one KLayout script a cell in
``layout/``. ``make layout`` writes ``build/layout/CELL.gds``; the GDS is never committed.
Every port is labelled on metal in the top cell, and each cell holds its own substrate or well
ties. The trim's cells stay schematic.

Each drawn cell is simulated from its extracted netlist (capacitance only, ``parasitics =
"c"``) in every bench of ``signoff/enkir.toml``, and has a configuration of its own,
``signoff/CELL.toml``, with DRC, LVS, extraction and one row on the block alone at tt, slow
and fast.

Cells
-----

``enkir_loop``
   Each of M1 to M4 is four units of w=50u l=1u with five fingers, in a four by four common
   centroid (rows M1 M4 M4 M1, M2 M3 M3 M2, M3 M2 M2 M3, M4 M1 M1 M4), so that M1 and M4
   and M2 and M3 share one centroid and each pair is mirrored in both axes. A one-finger
   dummy closes each row end. The sources of M1 and M4 sit on vss strips over substrate tie
   rows, their drains on ``ii`` and ``io`` tracks in Metal2; the followers' drains go to vdd
   and their sources to the ``s1`` and ``s2`` tracks. ``s1`` runs down the left side and
   ``s2`` down the right, ``ii``, ``io`` and vdd on Metal3.

``enkir_mirror``
   One row of 28 PMOS fingers of w=7u l=0.7u carries both mirror devices interleaved
   ``abbaabbaabba`` in finger pairs, with a dummy pair at each end, and a row of l=0.5u
   cascodes sits under it in the same order, moved one unit right so that the cascodes'
   source risers clear the mirror's drain risers. The sense-side cascode (twelve fingers) stands
   at the right end of that row, beyond a dummy. ``sa`` and ``sb`` join the rows on Metal2,
   ``din``, ``dout`` and ``dsn`` run on Metal2 buses under the cascodes, and a Metal3 riser
   takes ``din`` to the mirror's gate bar. Each cascode group has its own gate bar, and a
   Metal1 riser takes it down to its net's Metal2 line (``vbm``, ``gout``, ``gsn``) below the
   row. Both rows share one n-well with tie strips along the top and bottom, joined on the
   left. The cell has no vss port and no substrate tie.

``enkir_replica``
   Two rows of two-finger units of w=20u l=0.5u. The inner cascodes on ``vbcn`` below are ten
   units interdigitated ``abbaabbaab`` between the replica and the main branch; the outer row
   above holds eight, ``abcbacba``, the replica's pin-side cascode (a, gate ``grin``), the
   main one (b, ``vbco``) and the replica's vdd-side one (c, ``grdd``). A substrate tie strip
   lies between the rows and a dummy at every row end. The outer gates are contacted above the
   row and rise on Metal1 to three Metal2 lines. ``out`` is the outer row's top bus, away from
   the inner gate bar.

``enkir_input_pair``
   Both input stages in one cell, the main stage on the left and the replica mirrored on the
   right. The Ib sources are one 22-finger PMOS of l=2u under the top n-well tie, and the Ib
   cascodes a row of twelve two-finger PMOS units of w=8u l=0.5u below them in the same
   n-well, over a second tie. M1's cascodes are a row of twelve two-finger NMOS units of w=20u
   l=0.5u over a substrate tie strip. ``sb`` and ``sbr`` leave the source row on Metal2 and
   drop to the cascode row at its left and right ends. The Ib cascodes' drains rise to the
   ``cx`` and ``cinr`` buses between the PMOS rows, M1's cascodes meet the same nets on the
   NMOS row's upper buses, and a Metal3 spine at each side joins the two. Each spine carries
   its port label and a via stack up to a TopMetal1 strap from its capacitor's top plate. The
   two 28.9 um MIM capacitors stand beside the rows, each on its own stage's side, and each
   rppd of 2u by 2u sits at its capacitor's lower inner corner, one head on a Metal5 strap
   from the bottom plate and the other on the substrate tie.

   The replica's Ib against the main one's sets the pin's DC current, so every pair is
   interdigitated ``abbaabbaab``: the Ib sources in finger pairs that share their vdd
   sources, the cascodes in units. The two centroids of a row then lie 0.2 of a pair pitch
   apart, the least that five units each allow in one row. A dummy closes each end of every
   row, a finger on the source row and a unit on the others, with gate, source and drain on
   the row's own tie, so that main and replica fingers see the same neighbours.

``enkir_z``
   The four rppd segments of Z (w=2u l=19.075u) stand side by side at a 3 um pitch in the
   order of the series string, joined by Metal1 bridges beyond their heads, alternately at the
   top and the bottom, so that ``in`` and ``cin`` both leave at the bottom. A segment of the
   same size closes each end of the row with both heads on vss. A substrate tie ring, its four
   sides joined in Metal1, holds the resistors' bulk on vss. Magic extracts each dummy as a
   resistor from vss to vss, and netgen drops both as shorted devices before it merges the
   four segments into one resistor and compares that with the schematic.

``enkir_vx``
   The NMOS devices stand in three rows over two substrate ties: the output sink (w=36u
   l=4.5u, eight fingers) with ``vx``'s power-down switch at its end, the tail (four fingers)
   with its gate bar facing the sink's across one ``vbn`` plate, and the input pair. The pair
   is four two-finger units of w=20u l=2u in the order xin_fb, xin_rp, xin_rp, xin_fb, a
   common centroid in one row, with a one-finger dummy on vss at each end. Its sources, ``n1``
   and ``n2`` run on Metal2 buses over the fingers, ``fb`` and ``cinr`` on Metal2 lines above
   the gate bars. One n-well above holds the load pair (xld_a and xld_b side by side between
   two dummies on vdd, sharing one gate bar, with ``n2``'s power-down switch beside them) and,
   across the well tie, the output PMOS. ``tail``, ``n1``, ``n2`` and ``vx`` climb between
   the rows on Metal3 in a channel right of them. The Miller resistor (rhigh) stands right of
   the channel, and the 51.7 um capacitor beside it takes ``n2`` on its top plate and ``cz``
   on its bottom plate, each through a via stack from Metal2.

``enkir_dac``
   The unit sources of both output pairs (w=4.5u l=4.5u, one finger each) form one array of
   16 by 8 places inside a ring of dummy sources whose gate, drain and source are on vss.
   Counted from the bottom, bit 5 fills rows 0, 2, 5 and 7, bit 4 rows 1 and 6, and bits 3
   to 0 the middle rows 3 and 4. Main and replica units alternate along every row, and every
   bit of each pair is placed in pairs of places that are point-symmetric about the array's
   centre, so that each bit's main and replica units share the centre as centroid. ``main0``
   and ``replica0``, one unit each, sit diagonally about the centre, and the two places left
   over are dummies. Substrate tie rows run between rows 1 and 2 and between rows 5 and 6.

   Above the array are the main pair's base sink sources, its cascodes (one device a bit,
   2^B fingers of w=1.5u l=1u) and one steering row for each output (2^B fingers of w=0.5u
   l=0.45u), with the base sinks' cascodes at the end of the steering rows. The replica pair's
   rows mirror them below the array, beyond the bias row. The bias row, next to the array's
   lower edge, holds the bias chain's ``vbn`` sources, the ``vbcn`` and ``vbco`` diodes, the
   power-down pulls and the ``iref`` switch, whose PMOS sits in a well of its own tied to
   ``iref``. The code gates are one NMOS row and one PMOS row at the top, the PMOS row shared
   with the bias chain's PMOS devices, and ``xref_tie`` lies along the top edge, outside the
   thick-oxide region. The code-gate rows and the steering rows start at the left edge of the
   base sink rows, next to the code lines' lane, and the PMOS row holds its code gates at that
   end and its bias chain at the other.

   Each row's sources and drains drop on Metal1 to Metal2 tracks in the channel on one side
   of it and its gates to the channel on the other, and Metal3 trunks join a net's tracks
   across the channels. A bit's units share one track a row for their drain node
   (``mainB_s``, ``replicaB_s``), which one trunk takes to the bit's cascode, so the extracted
   netlist has the schematic's nodes. Every finger extracts as a transistor of its own, 710 in
   all, which LVS merges. For simulation ``make layout`` merges them the same way
   (``layout/merge_fingers.py``: parallel fingers of one size become one device with ``m``,
   their junctions averaged), 108 devices, and ``signoff/enkir.toml`` simulates that netlist
   (its ``extracted`` key), which signoff matches against the schematic and Magic's
   capacitance; the function bench at tt took 4 min 41 s with it, on five cores. The code lines and ``pdb`` climb in a lane of their own left of the
   rows, each code line beside its complement, with a vss trunk between each two bit pairs and
   one between the lane and the rows. Every bias trunk stands at least 3 um right of the last
   code stub, so that no code track reaches a bias trunk and no bias track reaches a code
   trunk, and the channel between the main ``e*b`` steering row and the main cascodes is
   8.8 um high (design notes, "Code lines beside the DAC's bias lines").

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - wiring capacitance
     - row
     - tt
     - slow
     - fast
   * - ``enkir_loop``
     - 2219 um^2
     - 242 fF
     - ``bandwidth``, at least 60 MHz
     - 134.6 MHz
     - 121.5 MHz
     - 146.6 MHz
   * - ``enkir_mirror``
     - 1456 um^2
     - 132 fF
     - ``bandwidth``, at least 50 MHz
     - 202.0 MHz
     - 178.3 MHz
     - 232.8 MHz
   * - ``enkir_replica``
     - 766 um^2
     - 99 fF
     - ``out_capacitance_ff``, at most 80 fF
     - 30.4 fF
     - 31.0 fF
     - 30.0 fF
   * - ``enkir_input_pair``
     - 3892 um^2
     - 169 fF
     - ``pm_deg``, at least 56 deg
     - 61.79 deg
     - 65.11 deg
     - 58.09 deg
   * - ``enkir_z``
     - 528 um^2
     - 34 fF
     - ``c_sub``, at most 25 fF
     - 22.93 fF
     - 22.93 fF
     - 22.93 fF
   * - ``enkir_vx``
     - 5867 um^2
     - 149 fF
     - ``level``, at most 0.1 mV
     - 0.0216 mV
     - 0.0196 mV
     - 0.0247 mV
   * - ``enkir_dac``
     - 31259 um^2
     - 2985 fF
     - ``dnl``, at most 1e-4 steps
     - 1.158e-05
     - 2.047e-06
     - 1.179e-05

Area and wiring capacitance are signoff's figures (``CELL.area_um2``, ``CELL.wiring_fF``);
the rows come from the extracted netlists in the ``signoff run`` of each configuration made
by ``.ci/run`` for commit e000572, in which every configuration ended SIGNOFF PASS. The crossings
of every row are in the crossings record.

The mirror's row rose from 86.0 to 178 MHz at slow when its sources went from w=120u l=1u to
w=84u l=0.7u, half the gate area on ``din``; the replica's ``out`` carries half the outer
cascode's drain of before, 31 fF against 47 fF. Both were redrawn with a second output
cascode on each source node and the output cascodes' gates apart, for the steering.

Z's ``c_sub`` is its capacitance to the substrate, Im(Y)/(2 pi f) at 10 MHz into vss with
both ends driven together at 1.5 V, each through 10 ohm. The rppd model alone gives 18.74 fF
on the schematic at all three corners, and the limit of 25 fF leaves a third of that for the
drawn bridges, port pads and their coupling to the tie ring. The extracted figure is 22.93 fF
at every corner, 4.19 fF above the schematic, so 2.07 fF of the limit is left.

The vx buffer's ``level`` is abs(V(vx) - V(cin)) at codes 0 and 63, the larger, in the whole
circuit with the pixel source following V(vx) through 1 kohm, so that no DC current flows in Z
and the figure is the buffer's own. On the schematic it reads 0.0216, 0.0196 and 0.0247 mV at
tt, slow and fast (code 63), and the limit of 0.1 mV keeps four times the worst; the
extracted netlist gives the same figures, since the row is a DC one. A first version of the
bench held the pixel at a fixed 1.5 V, where the pin current at the code ends moves ``cin``
away from ``cinr`` by up to 13 mV and the figure no longer measures the buffer.

The DAC's LVS matches 107 devices and 22 ports. Its row is the largest error of a code step of I1 - I2,
in units of the mean step (4.697 uA at tt), the worse of the main and replica pairs. On the schematic (``signoff sim signoff/enkir_dac.toml dnl --corner C --schematic``)
it reads 1.158e-05, 2.057e-06 and 1.179e-05 at tt, slow and fast, always at the step from
code 0 to 1, and the limit is about eight times the worst of these. Extraction leaves the
figure unchanged in four digits at tt and fast, lowers it by 0.5 % at slow and raises the
step by 0.03 %, since ``xref_src`` is drawn 4.69 um a finger against 4.6915 um. The row is
simulated on the merged extraction (Cells, ``enkir_dac``), as in the whole circuit.
``vbn`` carries 834 fF of the wiring, and each output about 20 fF (the sum of the extracted
capacitances on the net).

The loop's ``s1`` and ``s2`` carry 76 and 74 fF of wiring, against the 20 fF a node that the
schematic estimated, most of it between the Metal1 source and drain columns and the gate
poly of the 20-finger devices. The mirror's ``din`` carries 43 fF, its pin output ``dout``
14 fF, and the replica's ``out`` 7 fF (the sums of the extracted capacitances on each net).

The input pair's ``cx`` and ``cinr`` carry 28 and 30 fF of wiring against 1.25 pF each.

The input pair's row is the least phase margin of the main and the replica local loop at
codes 0, 32 and 63, from a Tian probe between ``cx`` or ``cinr`` and its loop's follower
gates, with Z and the pixel model at ``cx``, the pixel's level set to V(cx) at each code, both
loops, the DAC and the output branch attached and the outputs held at 1.5 V. The replica at
code 0 is the worst case at every corner. The same bench on the schematic
(``signoff sim signoff/enkir_input_pair.toml margin --corner C --schematic``, 2026-12-26)
read 62.09, 65.41 and 58.39 deg at tt, slow and fast. The drawing costs 0.3 deg at each
corner. The limit keeps 2.4 deg under the schematic's worst for wiring, and stays above the
52 deg that the whole circuit's ``stability_margin`` asks.

The loop's row is the first frequency where the current gain io/ii leaves a 3 dB band about
its low-frequency value, either way. At code 0 the gain rises before it falls (k tends to 1
once the follower gates drive M1 and M4 alike), and that rise, not a fall, ends the band. At
code 32, with the follower gates on ``cx`` itself, the balanced loop holds k within 0.4 dB of
its low-frequency value to the sweep's end at 100 GHz; that code cannot set the worst, and
the bench prints it as beyond the sweep.

Planted faults
--------------

``signoff/enkir_loop.toml`` carries one layout fault, ``tests/faults/loop_gate_wrong_row.patch``:
in the bottom row of the loop's centroid every gate stub lands on the ``s2`` line, so the two
M1 units of that row take their gates from ``s2``. Its build remakes the GDS in the copy, and
the configuration's ``lvs`` check catches it (5 devices in the layout against 4 in the
schematic).

``signoff/enkir_input_pair.toml`` carries ``tests/faults/pair_cascode_wrong_stage.patch``:
the first unit of the replica's M1 cascode has its drain on the main stage's ``cx`` bus, so
the main cascode has six units and the replica's four. ``lvs`` catches it (``signoff run
signoff/enkir_input_pair.toml`` on 2026-12-26, faults stage 1 of 1).

``signoff/enkir_vx.toml`` carries ``tests/faults/vx_buffer_inputs_swapped.patch``: the
buffer's two input lines are labelled the wrong way round, so that ``cinr`` reaches the
pair's diode side. ``lvs`` catches it; with that layout the level bench reads ``vx_error``
1662 mV at tt (``signoff sim signoff/enkir.toml level --corner tt`` in a patched copy,
2026-12-26).

``signoff/enkir_dac.toml`` carries ``tests/faults/dac_unit_wrong_output.patch``: the first
unit of row 3 has its drain on ``replica3_s`` in place of ``main3_s``, so bit 3 has seven
main units and nine replica units. ``lvs`` catches it (``xmain3_src`` W=31.5 against 36 in
the schematic, ``xreplica3_src`` W=40.5).

Rule margins
------------

``layout/rule_margins.py`` reads each GDS and prints the smallest margin to two rules that the
kit's deck checks only as pass or fail: LU.b (every part of an N+ area outside a well within
20 um of a substrate tie) and the space beside wide lines (M1.e 0.22 um beside Metal1 wider
than 0.3 um; Mn.e 0.24 um beside Metal2 to Metal5 wider than 0.39 um, for runs above 1 um;
M1.f and Mn.f 0.6 um where width and run pass 10 um; TM2.bR 5 um beside TopMetal2 wider than
5 um over 50 um). A margin is the limit's distance to the worst case, positive when met; the
layer numbers come from the kit's layer properties. The script measures LU.b from every point
of an N+ area, where the kit's deck flags only an N+ shape that lies wholly out of reach.
``make margins`` prints them and CI runs it. From the ``make margins`` of the ``.ci/run`` for
commit e000572:

.. list-table::
   :header-rows: 1

   * - cell
     - LU.b
     - M1.e
     - Mn.e
     - M1.f, Mn.f, TM2.bR
   * - ``enkir_loop``
     - 8.60 um
     - 0.46 um
     - 0.02 um
     - no line that the rule applies to
   * - ``enkir_mirror``
     - no N+ outside a well
     - 0.12 um
     - 0.06 um
     - no line that the rule applies to
   * - ``enkir_replica``
     - 9.00 um
     - 0.36 um
     - 0.06 um
     - no line that the rule applies to
   * - ``enkir_input_pair``
     - 9.00 um
     - 0.13 um
     - 0.11 um
     - Mn.f 61.66 um; no M1.f or TM2.bR line
   * - ``enkir_z``
     - no N+ outside a well
     - 0.76 um
     - no line that the rule applies to
     - no line that the rule applies to
   * - ``enkir_vx``
     - 9.00 um
     - 1.00 um
     - 0.02 um
     - no line that the rule applies to
   * - ``enkir_dac``
     - 0.90 um
     - 0.73 um
     - no line that the rule applies to
     - no line that the rule applies to

The Mn.e margins of 0.02 um are the 0.26 um between the 0.5 um wide ``s1`` and ``s2`` gate
lines of the loop in Metal2, and the same space between the vx buffer's ``fb`` and ``cinr``
lines; those of 0.06 um in the mirror and the replica are the 0.3 um between their 0.7 um wide
Metal2 gate lines (``vbm``, ``gout``, ``gsn`` and ``grin``, ``vbco``, ``grdd``). The input
pair's M1.e margin of 0.13 um is the 0.35 um between an end dummy's outer strip, which
continues the edge of the dummy's tie plate, and the next unit's strip; its Mn.e margin of
0.11 um is the 0.35 um between the ``cx`` and ``cinr`` buses between the PMOS rows, and its
Mn.f figure is the space between the two capacitors' Metal5 bottom plates. The DAC's Metal2 and
Metal3 lines are all 0.3 um wide, and its LU.b margin is the thinnest of the cells.

Pictures
--------

``make pictures`` writes these from the GDS (``layout/render.py``).

.. image:: layout/enkir_loop.png
.. image:: layout/enkir_mirror.png
.. image:: layout/enkir_replica.png
.. image:: layout/enkir_input_pair.png
.. image:: layout/enkir_z.png
.. image:: layout/enkir_vx.png
.. image:: layout/enkir_dac.png
