.. ===========================================================================
.. layout.rst  Drawn rate filter: script, floorplan, results
.. ===========================================================================

==================
Rate filter layout
==================

1. Scope
========

The rate filter core (cell rate_filter, ports vdd vss vpulse ib vrate) is
drawn by one batch Magic script, layout/rate_filter.tcl, with the kit's
device generators (sg13g2::sg13_lv_nmos, sg13g2::sg13_lv_pmos,
sg13g2::cap_cmim). ``make layout`` writes build/layout/rate_filter.gds in
under a second, and ``make layout-png`` draws doc/img/rate_filter_layout.png
from it with KLayout ($PYTHON_EXE, layout/plot_layout.py). The GDS is built,
never committed.

The drawn circuit is cells/rate_filter.sch as merged on main (last changed
in commit 5ded3db: PMOS divisions, buffered NMOS turn on a raised source,
cascoded outputs, follower between the capacitor node vc and the large
gates, four 61.5 um capacitors on vc). The script was first written for the
filter branch's commit 09a81e1 and brought to the final sizes afterwards
(section 5.2). The flow was first proved on the first-cut filter
(section 8).

2. Script organisation
======================

The script has five parts, in this order.

1. A size table: one ``dev`` line for each unit (type, finger width, length,
   fingers, drain, gate, source), and the capacitor groups (top-plate net,
   side, count, columns). A schematic device is split into units; units of
   one device are in parallel, and LVS merges them. A unit whose three
   terminals are all the supply is a dummy.
2. A floorplan: rows from the bottom, each a list of units from the left,
   with the row's type (NMOS or PMOS) and, where it is not the supply, the
   row's bulk net.
3. The script's own drawing rules (track pitch, gaps, pad sizes).
4. Placement and wiring, derived from the two tables, on fixed layers:

   - Metal1 and Metal2 inside the generated devices; a Metal1 drop from each
     unit's bottom gate contact to a stacked gate pad; a 0.8 um Metal2 strip
     over every drain and source contact;
   - Metal3 vertical stubs, drain and source strips upwards, gates
     downwards;
   - Metal4 horizontal tracks in the zone between two rows, one for each net
     that the zone's stubs reach. The drain and source tracks of the row
     below lie at the bottom of the zone and the gate tracks of the row
     above at its top, so stubs from below and from above never share a
     height;
   - Metal5 vertical risers to the right of the rows, one for each net with
     more than one track, for each port and for each bulk net, joined to
     the tracks by Via4. The vss riser stands first, next to the capacitor;
   - TopMetal1 for the capacitor's top plates and their straps to their
     net's riser through TopVia1.

5. The capacitor groups, the taps (a tap strip under each row, NWell over
   each PMOS row, Metal1 out to the row's bulk riser through a Via1 to Via4
   stack) and the labels: vdd vss vpulse ib vrate as ports on their Metal5
   risers in the top cell, and vc, which the filter branch's step bench
   probes, as a plain label.

Every drain and source strip of every unit has its own stub, so the fingers
of a multi-finger unit are joined on the tracks, not inside the generated
cell. The script holds no general router: a new circuit is drawn by editing
the two tables, as was done for the redesign.

3. Floorplan
============

The rows below are those that ``make layout`` logs (build/layout/rate_filter.log),
from the bottom.

.. list-table:: Rows of the drawn filter
   :header-rows: 1

   * - Row
     - Type
     - Width (um)
     - Units
   * - 0 to 3
     - NMOS
     - 707.2
     - Turn: MN3Da, MN3Oa, MN3Ob, MN3Db (3u/700u each), one a row, a 3u/2u
       dummy at each end
   * - 4 to 7
     - NMOS
     - 512.5
     - Pair and bump: MB1a M1a / MB2a M2a / M2b MB2b / M1b MB1b (5u/420u
       and 2u/84u units), a 5u/2u dummy at each end
   * - 8
     - NMOS
     - 457.6
     - MSF (1u/420u), MNT, MTL, MS3 (four 0.15u/0.13u units for the
       schematic's 0.6u ng=4), MSS, MSO, MN3C (0.15u/20u), MF3, MFO
       (0.15u/1u)
   * - 9
     - PMOS
     - 435.0
     - Division 1: MP1Da MP1O MP1Db (10u/70u, 4u/280u, 10u/70u) between
       10u/2u dummies, cascode MP1C (0.3u/0.15u)
   * - 10
     - PMOS
     - 435.0
     - Division 2, the same with MP2C
   * - 11
     - PMOS
     - 459.3
     - Tail mirror: MPB and MPT 1u/20u units alternating, a dummy at each
       end

The capacitor groups stand in the space that rows 4 to 11 leave at the right
of the turn rows, from y = 37.4 um: CC3 (36.5 um, t2) next to the risers,
and the four 61.5 um units on vc in a 2 by 2 array to its left, 3 um apart
(x = 538.1 to 666.5 um, clear of the 512.5 um pair rows). Metal4 tracks and
the taps' Metal1 pass under them. The vc array sets the cell's height
(165.8 um); the turn rows set its width.

4. Matching measures
====================

- Input pair and bump devices: each device is two units, stacked in ABBA
  order over four rows (M1, M2, M2, M1), and the bump units sit at opposite
  row ends, mirrored between the two halves, so that M1, M2, MB1 and MB2 all
  have their centroid at the array's centre.
- Turn: MN3D and MN3O are two units each in ABBA order over four rows.
- Divisions: each diode is two 10u/70u units on either side of its
  4u/280u output unit in one row, so diode and output share a centroid;
  dummies close both row ends.
- Tail mirror: MPB and MPT units alternate in one row, with a dummy at each
  end.
- All units have the same orientation: every unit is a generated cell
  placed without rotation or mirroring.

5. Results
==========

5.1 Final schematic
-------------------

The figures below come from ``signoff run signoff/rate_filter.toml --out
build/work/lay2 -j 1`` (signoff 1.6c, 101 s wall, 100 s CPU) on the extracted netlist
(Magic, capacitance only), with the size table of section 3 (commit
f53b5ce).

.. list-table:: Sign-off of the drawn filter, final schematic
   :header-rows: 1

   * - Check
     - Result
   * - DRC (KLayout kit deck)
     - 0 violations (density and antenna rules not run)
   * - LVS (netgen)
     - match: 28 devices and 5 ports
   * - Area (rate_filter.area_um2)
     - 120,235 um2 (728.0 um by 165.2 um)
   * - Wiring (rate_filter.wiring_fF)
     - 8,555 fF in all; vc 293 fF, vrate 946 fF, g3 1,637 fF, vpulse
       1,066 fF, t2 528 fF
   * - filter_tau, extracted (limit 12 to 30 ms)
     - met: 17.30 to 24.35 ms over the corners
   * - Layout fault pair_diagonal_crossed
     - caught by LVS
   * - Verdict
     - SIGNOFF FAIL, from the spec check alone: the pending row
       rate_filter:spec:filter_tau in signoff/pending still holds the row
       open, and signoff asks for its removal now that the row is met

The per-net wiring figures are sums of the extracted netlist's capacitors
(build/work/lay2/netlists/rate_filter.spice) that touch the net. vc, the
capacitor node, carries 293 fF, 1.3% of its 23 pF (four 61.5 um MIM units).

The table below gives filter_tau on the extraction at each corner, from the
same run (build/work/lay2/spec/values.csv). The step bench of this branch
gives a value at every corner. The schematic was not simulated in this run.

.. list-table:: filter_tau of the final filter, extracted (limit 12 to 30 ms)
   :header-rows: 1

   * - Corner
     - Extracted (ms)
   * - typical
     - 19.97
   * - slow_cold
     - 24.35
   * - fast_hot
     - 17.30

The area is 0.120 mm2 for one filter, against the plan's 0.05 to 0.09 mm2
for both filters and the comparator with their capacitors (R17); the
estimate is not met with this floorplan. The larger vc array adds 7.6 um to
the cell's height; the turn's 700 um units still set its width.

5.2 Changes from the 09a81e1 sizing
-----------------------------------

The final schematic changes five entries of the size table; all other
devices keep their units. The table below lists them.

.. list-table:: Size table changes for the final schematic
   :header-rows: 1

   * - Device
     - 09a81e1
     - Final
   * - C0 to C3 (vc)
     - 57.7 um side
     - 61.5 um side
   * - MP1C, MP2C
     - 0.3u/0.3u
     - 0.3u/0.15u
   * - MN3C
     - 1u/1u
     - 0.15u/20u
   * - MSF
     - 2.5u/420u
     - 1u/420u
   * - MS3
     - four 0.15u/0.13u
     - 0.6u/0.13u ng=4 in the schematic; still four 0.15u/0.13u units,
       which LVS merges

MS3's fingers are 0.15 um wide, under the 0.45 um below which the script
draws a finger alone (section 6.1), so it stays four single-finger units.
MN3C at 0.15u/20u takes the narrow-finger gate contact rule of section 6.2;
it drew without DRC errors at the first run.

5.3 Earlier sizing (09a81e1)
----------------------------

The figures of this section come from the 09a81e1 sizing, after commit
7bc526b, and are kept for the comparison with the schematic that they hold.
That run gave 0 DRC violations, an LVS match, 114,702 um2 (727.4 um by
157.6 um) and 8,594 fF of wiring (vc 295 fF, vrate 945 fF, g3 1,638 fF).

The wiring is dominated by the long gates' own poly and contacts: Magic
gives one 3u/700u unit 291 fF from its gate to the substrate, from the gate
poly's ends along 700 um, so the four turn units put about 1.2 pF on g3, and
the pair and MSF gates about 1 pF each on vpulse and vrate.

The table below gives filter_tau of the 09a81e1 sizing at each corner. The
rows marked with the filter branch's bench come from a copy of that branch's
benches/filter_step.sp (``.ic`` on xfilt.vc) in a trial configuration under
build/work, since the bench in this branch still holds ``.ic`` on vrate,
which does not settle the redesign (vrate drifts 31.6 mV in the 50 ms before
the step at typical).

.. list-table:: filter_tau of the redesign (limit 12 to 30 ms), filter branch's bench
   :header-rows: 1

   * - Corner
     - Extracted (ms)
     - Schematic (ms)
   * - typical
     - 16.96
     - 15.70
   * - slow_cold
     - no value: vrate drifts 130.4 mV before the step
     - no value: vrate drifts 137.7 mV before the step
   * - fast_hot
     - 14.48
     - 13.09

At slow_cold the filter has not settled 200 ms after the start on the
schematic either (vrate rises from 5 mV at 1 ms to 0.35 V at 200 ms); this is
the circuit's start-up, not the layout's.

The extraction reads 8% (typical) to 11% (fast_hot) slower than the
schematic. The wiring capacitance is not the cause: the extracted netlist
without its capacitors reads 16.94 ms at typical, and without its junction
areas 16.95 ms. The cause is the split of devices into units of half the
width, which the PSP model sees as narrower fingers. Splitting one device
pair at a time in the schematic netlist at typical (same deck, ngspice with
the kit's OSDI start-up file) gives:

.. list-table:: Effect of the unit split on tau at typical (schematic 15.70 ms)
   :header-rows: 1

   * - Devices split into two half-width units
     - tau (ms)
   * - M1, M2 (10u into 2 x 5u)
     - 17.23
   * - MP1D, MP2D (20u into 2 x 10u)
     - 16.26
   * - MB1, MB2 (4u into 2 x 2u)
     - 15.19
   * - MN3D, MN3O (6u into 2 x 3u)
     - 15.65

The schematic can carry the drawn units (two instances or ng=2 for each
split device) so that the schematic and the extraction agree; that is the
filter's schematic's choice.

6. Failures met
===============

6.1 Metal minimum area of narrow fingers
----------------------------------------

The first KLayout run of the first cut gave 234 violations of M1.d (Metal1
area under 0.09 um2) and 380 of M2.d (Metal2 area under 0.144 um2): the
generated contact Metal1 of a 0.15 um finger is 0.3 um by 0.21 um, and the
Metal2 strip of a 0.5 um finger 0.2 um by 0.44 um.

Fix: the script draws a 0.8 um Metal2 strip over every drain and source
contact, and extends a narrow finger's (under 0.45 um) contact Metal1
outwards by 0.15 um. The outward extension needs a free side, so such a
finger is drawn as a single-finger unit, and the script stops with an error
on a multi-finger unit of that width.

6.2 Gate-joining metal and unused top contacts
----------------------------------------------

On the redesign's 0.15u/20u and 0.3u/2u devices KLayout found M1.b (Metal1
spacing 0.12 um) and M1.d. With conn_gates set on a single finger, the
generator paints Metal1 along the whole gate, which comes within 0.12 um of
a narrow finger's contact Metal1; the top gate contact of a short gate,
which the script does not use, is under the Metal1 area.

Fix: conn_gates only on multi-finger units; a 0.6 um Metal1 stub on every top
gate contact; gate contacts of gates over 2.5 um long cut to 2 um (polycov),
those of narrow fingers 1 um or longer to half. Turning the top contact off
instead (topc 0) moved the device off the cell's centre, and the script's
strips missed the contacts by 0.135 um (M1.b again); the script therefore
keeps both contacts and places each unit by its cell's box.

6.3 Ideal wire loads in the schematic
-------------------------------------

LVS of the first cut failed with "the schematic holds ideal elements, which
can't be drawn: XCW1, XCW2". They were taken out of that schematic; the
redesign has none.

6.4 The step bench's fixtures listed as cells
---------------------------------------------

With bias and rate_comparator in the configuration's cell list and no
layout, filter_tau failed with "bias, rate_comparator has no layout yet;
met on the schematic".

Fix: signoff/rate_filter.toml lists rate_filter alone and brings the two
fixtures in as schematic netlists through spice.include; the bench still
feeds the filter from the bias cell and loads it with the comparator.

7. The channel on the extracted filter
======================================

signoff/godrate.toml gives rate_filter its layout in a [[cell]] entry, so
every bench of the channel configuration simulates the extraction, for the
rate filter and the replica alike. ``signoff sim signoff/godrate.toml
filter_step --corner typical -j 1 --out build/work/fs4`` (23.5 s) simulated
the extraction of the final filter (its netlists/rate_filter.spice opens
with "rate_filter, extracted by Magic"; bias and rate comparator are
schematic) and gave tau_ms = 19.99, against 19.97 ms from the rate_filter
configuration's run at typical (section 5.1). The other corners and the long
channel benches were not run in the channel configuration.

For the 09a81e1 sizing the same bench gave no value, because the bench then
held vrate (31.6 mV of drift); the filter branch's bench in a trial
configuration (build/work/fs3, 15.7 s) read 16.96 ms on that extraction.

8. First cut
============

The first-cut filter (36 devices, 0.15u/0.13u division stacks, 20 um PMOS
units, four 57.7 um capacitors on vrate) was drawn with the same script
before the redesign: DRC clean, LVS match, 53,073 um2, 2,886 fF of wiring,
and filter_tau of 19.90, 27.48 and 13.52 ms on the extraction at typical,
slow_cold and fast_hot against 20.72, 28.78 and 13.75 ms on the schematic.
Its pair and bump devices were split into half-width units as well; the
cause of its 4% difference was not isolated.

9. Layout fault
===============

tests/faults/pair_diagonal_crossed.patch crosses the gates of the pair's
second half in the size table: unit b of M1 takes vrate and unit b of M2
takes vpulse. The fault entry in signoff/rate_filter.toml rebuilds the GDS
(``make layout``) and expects LVS to fail; signoff reports it caught by
LVS, with 17 NMOS in the layout against 15 in the schematic after parallel
merging and vpulse and vrate each reaching one gate too many.
