.. ===========================================================================
.. draft_centroid.rst  Centroid check of the drawn rate filter
.. ===========================================================================

==================================================
Centroid check of the drawn rate filter (draft)
==================================================

1. Scope
========

The matching measures of the drawn rate filter (Drawn rate filter, section
7.4) place the two sides of every matched group about one centroid. The
centroid check measures that claim on the built GDS. layout/centroids.py
runs on KLayout's Python ($PYTHON_EXE) and prints, for each matched group,
the distance between the gate-area centroids of its two sides, and last the
largest of them as centroid_um. The row pair_centroid of
signoff/rate_filter.toml holds centroid_um to 0.1 um.

2. How the check reads the GDS
==============================

2.1 Extraction
--------------

The script reads the GDS, removes the texts below the top cell (the MIM
capacitor cells carry their own pin names, C1 and C2), flattens the top
cell in memory and extracts it with klayout.db.LayoutToNetlist. The layer
numbers are those of the kit's KLayout LVS deck (layer definitions); the
table below lists the layers the check reads.

.. list-table:: Layers read by the centroid check
   :header-rows: 1

   * - Layer
     - GDS layer/datatype
     - Use
   * - Activ, GatPoly, pSD, NWell
     - 1/0, 5/0, 14/0, 31/0
     - Gates and diffusion of the MOS devices
   * - ThickGateOx
     - 44/0
     - Excludes thick-oxide gates from the sg13_lv devices
   * - Cont, Metal1 to Metal5, Via1 to Via4
     - 6/0; 8/0, 10/0, 30/0, 50/0, 67/0; 19/0, 29/0, 49/0, 66/0
     - Connectivity
   * - TopVia1, TopMetal1
     - 125/0, 126/0
     - Connectivity
   * - Metal1 to Metal5, TopMetal1 text
     - 8/25, 10/25, 30/25, 50/25, 67/25, 126/25
     - Net names from the top cell's labels

The devices are derived as the kit's deck derives them: an NMOS gate is
GatPoly over Activ outside pSD and NWell, a PMOS gate is GatPoly over Activ
inside pSD and NWell, and both exclude ThickGateOx. Each gate polygon is one
device (KLayout's three-terminal MOS extractor, devices not combined), so a
device drawn as several units gives one device for each unit.

2.2 Groups
----------

A side of a group is every device of the side's type whose gate is on the
side's gate net and whose drain or source is on its drain net; the
extraction does not tell drain from source. The table below lists the
groups.

.. list-table:: Matched groups of the centroid check
   :header-rows: 1

   * - Group
     - Type
     - Side A (gate, drain)
     - Side B (gate, drain or source)
   * - pair
     - NMOS
     - M1 (vpulse, d1)
     - M2 (vrate, d2)
   * - bump
     - NMOS
     - MB1 (vpulse, xb)
     - MB2 (vrate, source xb)
   * - turn
     - NMOS
     - MN3D (g3, t2)
     - MN3O (g3, y3)
   * - division1
     - PMOS
     - MP1D (d1, d1)
     - MP1O (d1, x1)
   * - division2
     - PMOS
     - MP2D (d2, d2)
     - MP2O (d2, x2)
   * - tail
     - PMOS
     - MPB (ib, ib)
     - MPT (ib, nt)

A side's centroid is the area-weighted centroid of the merged gate
polygons of all its devices. The check fails, with one line on stderr and
no figure, when a label of a group net is missing, names two nets or shares
its net with another label, when a side has no device, when a device fits
both sides, or when any gate area (GatPoly over Activ) is not part of an
extracted sg13_lv device.

2.3 Agreement with the extracted netlist
----------------------------------------

Under signoff, the bench passes the extracted netlist ($SIGNOFF_NETLIST) as
a second argument. Each side's gate area in the GDS must then equal the sum
of W L over the netlist's sg13_lv devices of the same type on the same gate
and drain nets, within 0.1%. This confirms that each label sits on the net
that the extraction names so, and that the check counts the same units as
the simulated netlist.

3. Known answer on today's drawing
==================================

The figures below come from ``$PYTHON_EXE layout/centroids.py
build/layout/rate_filter.gds`` on the drawing of main with labels added on
d1 d2 xb cs t2 y3 g3 x1 x2 nt (Metal4 text on the first track of each
net); ``signoff sim signoff/rate_filter.toml centroids`` prints the same.

.. list-table:: Centroid distances of the drawn filter
   :header-rows: 1

   * - Group
     - Gates (A + B)
     - Gate area (um2, A + B)
     - dx (um)
     - dy (um)
     - Distance (um)
   * - pair
     - 2 + 2
     - 4200 + 4200
     - 0
     - -0.300
     - 0.300
   * - bump
     - 2 + 2
     - 336 + 336
     - 0
     - -0.300
     - 0.300
   * - turn
     - 2 + 2
     - 4200 + 4200
     - 0
     - 0
     - 0
   * - division1
     - 2 + 1
     - 1400 + 1120
     - 0
     - 0
     - 0
   * - division2
     - 2 + 1
     - 1400 + 1120
     - 0
     - 0
     - 0
   * - tail
     - 10 + 9
     - 200 + 180
     - 0
     - 0
     - 0

centroid_um is 0.300 um, against the row's 0.1 um, so pair_centroid fails
on today's drawing (section 5.1).

4. Known-answer test
====================

tests/test_centroids.py draws small cases with tests/centroid_gds.py on
$PYTHON_EXE: rectangular gates of L = 1 um on one axis, one Metal2 bus a
net. In the clean case the pair's sides stand 12.5 um apart by gate area
(15 um by unit count) and the other groups' sides 5 um apart; the check
must print those, agree with the case's netlist, and fail on a netlist with
a wider tail unit. Four damaged cases (no nt label, no MPT, ThickGateOx over
a bump unit, an x2 label on the x1 bus) must each fail with their own line
and no figure. The cases fail, and are not skipped, where $PYTHON_EXE has no
klayout module.

5. Design failures
==================

5.1 Pair centroids 0.30 um apart in y
-------------------------------------

The pair's rows (rows 4 to 7, M1 M2 M2 M1) do not stand at one pitch. The
zone under a row holds one Metal4 track for each drain and source net of
the row below and each gate net of the row itself. The zone under row 5
holds six tracks (vss xb cs d1 below, vss vrate above), and the zones
under rows 6 and 7 seven (five drain and source nets below each), so row 5
stands 0.6 um closer to row 4 than the ABBA order assumes. M1's centroid
(rows 4 and 7) lies 0.30 um above M2's (rows 5 and 6); the bump units, in
the same rows, show the same 0.30 um. The claim of section 7.4 of the
drawn filter's notes that M1, M2, MB1 and MB2 share one centroid holds in x
only.

Fix: give the zones between the rows of an ABBA array the same track count
(pad the short zone with a spare track), or place the rows at a fixed pitch
of the largest zone. The rewrite of layout/rate_filter.tcl on its own
branch is to carry this; the check's figure on that drawing is its proof.

5.2 Empty top circuit from a hierarchical extraction
----------------------------------------------------

A LayoutToNetlist made from a shape iterator extracts hierarchically: each
generated device cell became its own circuit and the top circuit held no
device. Fix: flatten the top cell in memory before the extraction, so every
device and net lands in the top circuit and its gate geometry is in top-cell
coordinates.

5.3 Pin names of the capacitor cells
------------------------------------

The generated MIM capacitor cells carry texts C1 (TopMetal1) and C2
(Metal5). Flattened, they would name the vc, t2 and vss nets. Fix: remove
every text below the top cell before flattening.

5.4 A command bench must read the extracted netlist
---------------------------------------------------

signoff gave no value for a command bench with cell rate_filter that read
only the GDS ("never read $SIGNOFF_NETLIST, so its figures are not this
circuit's"). Fix: the bench passes $SIGNOFF_NETLIST, and the check compares
each side's gate area with that netlist (section 2.3), which ties the
figure to the extracted circuit.
