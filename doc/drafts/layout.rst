.. ===========================================================================
.. layout.rst  Drawn rate filter: script, floorplan, results
.. ===========================================================================

=======================
Rate filter layout
=======================

1. Scope
========

The rate filter core (cell rate_filter, ports vdd vss vpulse ib vrate) is
drawn by one batch Magic script, layout/rate_filter.tcl, with the kit's
device generators (sg13g2::sg13_lv_nmos, sg13g2::sg13_lv_pmos,
sg13g2::cap_cmim). ``make layout`` writes build/layout/rate_filter.gds, and
``make layout-png`` draws doc/img/rate_filter_layout.png from it with
KLayout. The GDS is built, never committed.

The drawing below is of the first-cut filter schematic (cells/rate_filter.sch
as on main, with the two estimated wire loads XCW1 and XCW2 taken out,
because the extraction replaces them and LVS refuses ideal elements).

2. Script organisation
======================

The script has five parts, in this order.

1. A size table: one ``dev`` line for each unit (type, finger width, length,
   fingers, drain, gate, source). A schematic device is split into units of
   one finger or a few; units of one device are in parallel, and LVS merges
   them. A unit whose three terminals are all the supply is a dummy.
2. A floorplan: rows from the bottom, each a list of units from the left,
   with the row's type (NMOS or PMOS).
3. The script's own drawing rules (track pitch, gaps, pad sizes).
4. Placement and wiring, derived from the two tables, with fixed layers:

   - Metal1 and Metal2 inside the generated devices, plus a Metal1 drop
     from each unit's bottom gate contact to a stacked gate pad;
   - Metal3 vertical stubs, drain and source strips upwards, gates
     downwards;
   - Metal4 horizontal tracks in the zone between two rows, one for each
     net that the zone's stubs reach: the drain and source tracks of the
     row below lie at the bottom of the zone and the gate tracks of the row
     above at its top, so stubs from below and from above never share a
     height;
   - Metal5 vertical risers to the right of the rows, one for each net
     with more than one track and for each port, joined to the tracks by
     Via4;
   - TopMetal1 for the capacitor's top plates and their strap to the vrate
     riser.

5. The capacitor array, the taps (a tap strip under each row, NWell over
   each PMOS row, Metal1 out to the vdd or vss riser) and the port labels
   (vdd vss vpulse ib vrate on their Metal5 risers, in the top cell).

Every drain and source strip of every unit has its own stub, so the
fingers of a multi-finger unit are joined on the tracks, not inside the
generated cell. The script holds no general router: a new circuit is drawn
by editing the two tables.

3. Floorplan
============

The rows of the first cut are listed below, from the bottom. The capacitor
array (four 57.7 um by 57.7 um cap_cmim, 2 by 2, 3 um apart) stands to the
right of the risers.

.. list-table:: Rows of the first cut
   :header-rows: 1

   * - Row
     - Type
     - Units
   * - 0
     - NMOS
     - Stack sections 0 to 4, 20 single-finger 0.15u/0.13u units each
   * - 1
     - NMOS
     - Stack sections 5 to 9, tail diode MNT, tail MTL, the ten output
       devices MN2O0 to MN2O9
   * - 2
     - NMOS
     - MB1a M1a M2a MB2a (pair and bump, 2u/50u and 4u/50u units)
   * - 3
     - NMOS
     - MB2b M2b M1b MB1b
   * - 4, 5
     - PMOS
     - Tail mirror, MPB and MPT 1u/20u units alternating, a dummy at each
       end
   * - 6, 7
     - PMOS
     - Division 1: 20 diode units and the output unit (0.5u/20u), the
       output unit in the middle of row 7, a dummy at each end
   * - 8 to 11
     - PMOS
     - Division 2: 20 diode and 20 output units (0.5u/20u) in a
       checkerboard, a dummy at each end

4. Matching measures
====================

- Input pair and bump devices: each device is two units in a 2 by 2 common
  centroid (rows 2 and 3). M1 and M2 sit on the diagonals, the bump devices
  at the row ends, crossed the same way, so each device's centroid is the
  array's centre.
- Division mirrors: the units of a diode and its output are the same cell
  (the same finger), placed in one row pitch, interleaved (division 2 as a
  checkerboard over four rows), with a dummy unit at each row end so that
  every active unit has a neighbour on both sides.
- The tail mirror alternates its two devices' units over two rows.
- All units of one device have the same orientation, since every unit is the
  same generated cell placed without rotation.

5. Results
==========

The figures below come from ``signoff run signoff/rate_filter.toml``
(signoff 1.6c) on the extracted netlist (Magic, capacitance only).

.. list-table:: Sign-off of the drawn first cut
   :header-rows: 1

   * - Check
     - Result
   * - DRC (KLayout kit deck)
     - 0 violations
   * - LVS (netgen)
     - 36 devices and 5 ports match
   * - Area (rate_filter.area_um2)
     - 53,073 um2 (424.9 um by 124.7 um)
   * - Wiring (rate_filter.wiring_fF)
     - 2,886 fF in all; vrate 295 fF, vpulse 165 fF
   * - Layout fault pair_diagonal_crossed
     - caught by LVS

The wiring figure is dominated by the gate contacts of the 20 um long PMOS
units: Magic gives one 0.5u/20u unit 2.5 fF from its gate to NWell and
3.6 fF to the substrate, from the poly and Metal1 of its gate contacts along
the 20 um of gate. The 40 units on d2 carry 775 fF in all. These loads sit on
mirror nodes, not on vrate, whose 295 fF is 1.5% of the 20 pF capacitor.

The table below gives filter_tau at each corner, extracted, against the
schematic run of the same configuration (``signoff sim
signoff/rate_filter.toml filter_step --schematic --corner C``).

.. list-table:: filter_tau, first cut (limit 12 to 30 ms)
   :header-rows: 1

   * - Corner
     - Extracted (ms)
     - Schematic (ms)
   * - typical
     - 19.90
     - 20.72
   * - slow_cold
     - 27.48
     - 28.78
   * - fast_hot
     - 13.52
     - 13.75

The difference of 4% is not the layout's. With the schematic filter put in
place of the extracted one in the channel configuration's typical deck
(build/work/fs1, ``signoff sim signoff/godrate.toml filter_step``), tau
reads 19.90 ms, the same as the extraction; the same schematic filter in the
rate_filter configuration's deck reads 20.72 ms. The two decks differ only
in the kit's standard-cell library include and the order of the
subcircuits, and the settled vrate before the step differs by 0.57 mV
(503.09 against 503.67 mV). The bench resolves tau to about 4%, and no
layout effect shows at that resolution.

6. Failures met
===============

6.1 Metal minimum area of the 0.15 um and 0.5 um fingers
--------------------------------------------------------

The first KLayout run gave 234 violations of M1.d (Metal1 area under
0.09 um2) and 380 of M2.d (Metal2 area under 0.144 um2). The generated
device's contact Metal1 on a 0.15 um finger is 0.3 um by 0.21 um, and its
Metal2 strip on a 0.5 um finger is 0.2 um by 0.44 um.

Fix: the script draws a 0.8 um Metal2 strip over every drain and source
strip, and extends a 0.15 um finger's contact Metal1 outwards by 0.15 um.
The outward extension needs a free side, so a 0.15 um finger is drawn as a
single-finger unit (the stack's 20-finger sections became 20 units each) and
the script stops with an error on a multi-finger unit of that width.

6.2 Ideal wire loads in the schematic
-------------------------------------

LVS failed with "the schematic holds ideal elements, which can't be drawn:
XCW1, XCW2" (the cparasitic estimates of the vpulse and vrate routes).

Fix: both are taken out of the drawn cell's schematic; the extraction now
carries the wiring.

6.3 The step bench's fixtures listed as cells
---------------------------------------------

With bias and rate_comparator in the configuration's cell list and no
layout, filter_tau failed with "bias, rate_comparator has no layout yet;
met on the schematic".

Fix: the configuration lists rate_filter alone and brings the two fixtures
in as schematic netlists through spice.include; the bench still feeds the
filter from the bias cell and loads it with the comparator.

7. The channel on the extracted filter
======================================

signoff/godrate.toml gives rate_filter its layout in a [[cell]] entry, so
every bench of the channel configuration simulates the extraction (both the
rate filter and the replica, which are the same cell). ``signoff sim
signoff/godrate.toml filter_step --corner typical -j 1 --out
build/work/fs1`` ran in 11.5 s of wall time; its cells.spice opens with
"rate_filter, extracted by Magic", and it reads tau_ms = 19.9. The long
channel benches were not run.

8. Layout fault
===============

tests/faults/pair_diagonal_crossed.patch crosses the diagonal of the pair's
common centroid in the script's size table: unit b of M1 takes vrate on its
gate and unit b of M2 takes vpulse. The fault entry in
signoff/rate_filter.toml rebuilds the GDS (``make layout``) and expects LVS
to fail; signoff reports it caught by lvs (28 NMOS in the layout against 26
in the schematic after parallel merging, and the cs, d1 and d2 nets
unmatched).
