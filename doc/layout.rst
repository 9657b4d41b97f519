Layout
======

The scaling loop, the mirror, the output cascodes and the DAC are drawn from the kit's
``SG13_dev`` PCells (``nmosHV``, ``pmosHV``, ``ptap1``, ``ntap1``, ``rppd``) by one KLayout
script a cell in ``layout/``. ``make layout`` writes ``build/layout/CELL.gds``; the GDS is never committed.
Every port is labelled on metal in the top cell, and each cell holds its own substrate or
well ties. The input stage stays schematic.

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
   One row of 28 PMOS fingers of l=1u carries both mirror devices interleaved
   ``abbaabbaabba`` in finger pairs, with a dummy pair at each end, and a row of l=0.5u
   cascodes sits under it in the same order. ``sa`` and ``sb`` join the rows on Metal2,
   ``din`` and ``dout`` run on Metal2 buses under the cascodes, and a Metal3 riser takes
   ``din`` to the mirror's gate bar. Both rows share one n-well with tie strips along the top
   and bottom. The cell has no vss port and no substrate tie.

``enkir_replica``
   Two rows of ten two-finger units of w=20u l=0.5u, interdigitated ``abbaabbaab`` between
   the replica and the main branch: the inner cascodes on ``vbcn`` below, the outer cascodes on
   ``vbco`` above, a substrate tie strip between the rows and a dummy at every row end.
   ``out`` is the outer row's top bus, away from the gate bars.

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
   thick-oxide region.

   Each row's sources and drains drop on Metal1 to Metal2 tracks in the channel on one side
   of it and its gates to the channel on the other, and Metal3 trunks join a net's tracks
   across the channels. A bit's units share one track a row for their drain node
   (``mainB_s``, ``replicaB_s``), which one trunk takes to the bit's cascode, so the extracted
   netlist has the schematic's nodes. Every finger extracts as a transistor of its own, 710 in
   all, which LVS merges. Code-line trunks keep at least 8 um from bias-line trunks and each
   runs beside its complement, and no bias track lies next to a code track in a channel
   (design notes, "Code lines beside the DAC's bias lines").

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
     - 119 MHz
     - 107 MHz
     - 131 MHz
   * - ``enkir_mirror``
     - 1289 um^2
     - 125 fF
     - ``bandwidth``, at least 50 MHz
     - 97.6 MHz
     - 86.0 MHz
     - 113 MHz
   * - ``enkir_replica``
     - 688 um^2
     - 98 fF
     - ``out_capacitance_ff``, at most 80 fF
     - 46.5 fF
     - 47.2 fF
     - 46.1 fF
   * - ``enkir_dac``
     - 27902 um^2
     - 2523 fF
     - ``dnl``, at most 1e-4 steps
     - 1.158e-05
     - 2.047e-06
     - 1.179e-05

Area and wiring capacitance are signoff's figures (``CELL.area_um2``, ``CELL.wiring_fF``);
the rows come from the extracted netlists, from the ``.ci/run`` of 2026-12-25 for commit
0d02229 and, for the mirror's row, of 2026-12-26 for commit 388db89, after its cascode gate
moved to ``enkir_mirror_bias``; in each run the three configurations ended SIGNOFF PASS. The crossings of the
same rows are in the crossings record.

The DAC's figures come from ``signoff run signoff/enkir_dac.toml`` on 2026-12-26, which ended
SIGNOFF PASS (LVS: 107 devices and 22 ports match). Its row is the largest error of a code
step of I1 - I2, in units of the mean step (4.697 uA at tt), the worse of the main and replica
pairs. On the schematic (``signoff sim signoff/enkir_dac.toml dnl --corner C --schematic``)
it reads 1.158e-05, 2.057e-06 and 1.179e-05 at tt, slow and fast, always at the step from
code 0 to 1, and the limit is about eight times the worst of these. Extraction leaves the
figure unchanged in four digits at tt and fast, lowers it by 0.5 % at slow and raises the
step by 0.03 %, since ``xref_src`` is drawn 4.69 um a finger against 4.6915 um.
``vbn`` carries 836 fF of the wiring, and each output about 23 fF.

The loop's ``s1`` and ``s2`` carry 76 and 74 fF of wiring, against the 20 fF a node that the
schematic estimated, most of it between the Metal1 source and drain columns and the gate
poly of the 20-finger devices. The mirror's ``din`` carries 63 fF and the replica's ``out``
10 fF.

The loop's row is the first frequency where the current gain io/ii leaves a 3 dB band about
its low-frequency value, either way. At code 0 the gain rises before it falls (k tends to 1
once the follower gates drive M1 and M4 alike), and that rise, not a fall, ends the band.

Planted fault
-------------

``signoff/enkir_loop.toml`` carries one layout fault, ``tests/faults/loop_gate_wrong_row.patch``:
in the bottom row of the loop's centroid every gate stub lands on the ``s2`` line, so the two
M1 units of that row take their gates from ``s2``. Its build remakes the GDS in the copy, and
the configuration's ``lvs`` check catches it (5 devices in the layout against 4 in the
schematic).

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
layer numbers come from the kit's layer properties. ``make margins`` prints them and CI runs
it. From ``make margins`` on 2026-12-25:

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
     - 0.40 um
     - 0.76 um
     - no line that the rule applies to
   * - ``enkir_replica``
     - 9.00 um
     - 0.36 um
     - 1.51 um
     - no line that the rule applies to
   * - ``enkir_dac``
     - 0.90 um
     - 0.73 um
     - no line that the rule applies to
     - no line that the rule applies to

The loop's Mn.e margin of 0.02 um is the 0.26 um between the 0.5 um wide ``s1`` and ``s2``
gate lines in Metal2. The DAC's margins come from ``layout/rule_margins.py build/layout/enkir_dac.gds``
on 2026-12-26; its Metal2 and Metal3 lines are all 0.3 um wide, and its LU.b margin is the
thinnest of the four cells. The script measures LU.b from every point of an N+ area, where the
kit's deck flags only an N+ shape that lies wholly out of reach.

Pictures
--------

``make pictures`` writes these from the GDS (``layout/render.py``).

.. image:: layout/enkir_loop.png
.. image:: layout/enkir_mirror.png
.. image:: layout/enkir_replica.png
.. image:: layout/enkir_dac.png
