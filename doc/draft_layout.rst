=====================================================
Draft: section 7, drawn rate filter (trimmed drawing)
=====================================================

This draft replaces sections 7.1 to 7.6 of the design notes. Sections 7.7 to
7.9 keep their text except where section 7.5.4 below gives new figures.

7. Drawn rate filter
====================

7.1 Scope
---------

The rate filter core (cell rate_filter, ports vdd vss vpulse ib vrate) is
drawn by one batch Magic script, layout/rate_filter.tcl, with the kit's
device generators (sg13g2::sg13_lv_nmos, sg13g2::sg13_lv_pmos,
sg13g2::cap_cmim). ``make layout`` writes build/layout/rate_filter.gds in
about a second, and ``make layout-png`` draws doc/img/rate_filter_layout.png
from it with KLayout. The GDS is built and never committed.

The drawn circuit is cells/rate_filter.sch with the sizes of section 10:
stacked tail and nt sinks, MPCB cascode bias, four 61.5 um capacitors on vc
and one 36.5 um capacitor on t2. This drawing answers design review R25 and
R26. It replaces the end dummies with tied poly stripes and puts the
capacitors over the device rows. The pair's rows stand at one pitch. d1 and
d2 are routed as mirror images, and the turn's drains are joined at the
turn. The script is written for this core alone.

7.2 Script organisation
-----------------------

The script is written for this core's rows and nets. It has no size table,
no floorplan table and no track or riser allocation. It has three parts.

1. Drawing procedures: ``unit`` places one single-finger generated cell and
   draws its two Metal2 strips and its gate drop to a via pad, above or
   below the unit. ``up`` and ``gate`` run a Metal3 stub from a strip or
   pad to a Metal4 track. ``bar`` joins two neighbouring strips in Metal2,
   ``jog`` moves a strip sideways to a Via2, and ``tie`` and ``mtie`` take
   a source to its row's tap. ``tap`` draws a tap strip, and ``ends`` draws
   a matched row's two tied poly stripes.
2. The rows, from the bottom: turn, stack row, pair, divisions, tail. Each
   row section places its units, then draws each net's route by name: its
   stubs, its track in a named zone slot, its verticals.
3. The capacitors, their landings and the labels.

The layers have fixed roles.

.. list-table:: Layer use
   :header-rows: 1

   * - Layer
     - Use
   * - Metal1
     - Taps; source ties and poly-stripe ties to their tap; gate drops; the
       vss and vdd lines at the left edge (x = -3.5 um)
   * - Metal2
     - Drain and source strips; joints of neighbouring strips (stack joints,
       shared sources); jogs
   * - Metal3
     - Vertical stubs and verticals: the turn's sn, g3, t2 and y3; d1 and d2
       at both ends of the pair; vcp and nt in a channel at x = 512 um; t2,
       y3, vc and vdd at the right edge (x = 700.5 to 702.3 um)
   * - Metal4
     - Horizontal tracks in the zones between rows
   * - Metal5, TopMetal1
     - Capacitor plates, their joints across the array's gaps and three
       landings (vss, vc, t2), all outside the array's footprint. No other
       net uses Metal5.

A 0.13 um gate's pad stands within 0.26 um of its own strips. In the stack
row, strips therefore stub only upwards and gates only downwards, and a
stack's vss end reaches the tap on a Metal2 tie between two neighbouring
ends. Where two rows drop gates into one zone, a long gate's pad sits 0.5 um
off its centre, left when the pad is above the row and right when it is
below. Stubs from the two rows then never share an x.

7.3 Floorplan
-------------

The cell is 706.6 um wide and 128.4 um high: 90,731 um2 (rate_filter.area_um2
in ``signoff run signoff/rate_filter.toml -j 3``), against 120,235 um2
(728.0 um by 165.2 um) before. The four vc capacitors (2 by 2, x = 531.1 to
659.5 um) set the height, and the turn's 700 um gates set the width. The
rows below are listed from the bottom, with the unit centres of the GDS.

.. list-table:: Rows of the drawn filter
   :header-rows: 1

   * - Row
     - Type
     - Unit centres, y (um)
     - Units, left to right (x in um)
   * - T0 to T3
     - NMOS
     - 3.87, 10.41, 16.95, 23.49
     - Turn: MN3Da, MN3Oa, MN3Ob, MN3Db (3u/700u), one a row, x = 0 to
       700.7; tied stripes at both ends
   * - S
     - NMOS
     - 32.73
     - MSS stack, MSF (1u/420u), MTL and MNT stacks (x = 0 to 463.0); MSO,
       MS3 and MF3 stacks, MN3C (0.15u/20u), MFO (0.15u/1u) (x = 634.3 to
       699.6)
   * - P0 to P3
     - NMOS
     - 44.47, 55.11, 65.75, 76.39 (pitch 10.64)
     - MB1a M1a / MB2a M2a / M2b MB2b / M1b MB1b (2u/84u and 5u/420u), x = 0
       to 506.0; tied stripes at both ends
   * - D1
     - PMOS
     - 89.53
     - MP1Da MP1O MP1Db (10u/70u, 4u/280u, 10u/70u), x = 0 to 425.1, tied
       stripes at both ends; MP1C (0.15u/1u) at x = 697.2
   * - D2
     - PMOS
     - 107.27
     - The same with MP2; it faces D1
   * - B
     - PMOS
     - 116.51
     - Tail: MPB and MPT (1u/20u) alternating, B T B ... B, x = 0 to 415.5,
       tied stripes at both ends; MPCB (0.15u/30u) at x = 419.4; it shares
       D2's tap

The capacitors stand over the turn, stack, pair and division rows at the
right. The vc array covers x = 531.1 to 659.5 um and y = 0 to 128.4 um, and
CC3 (t2) covers x = 663.0 to 700.7 um and y = 2.0 to 39.7 um. The device
rows route on Metal1 to Metal4 only, so they pass under the plates freely.
The array's bottom plates join across its gaps on Metal5 and reach vss by a
via stack on T0's tap beside CC3. The vc top plates join on TopMetal1 down
each column and land left of the array on the vc track (x = 529.5 um). CC3
lands above itself on the t2 vertical, at P0's height.

The zones between rows hold these tracks.

.. list-table:: Tracks in the zones
   :header-rows: 1

   * - Zone
     - Tracks
   * - T3 to S
     - sn, g3, y3; nt, t2
   * - S to P0
     - vpulse, vcp, g3, vc; cs, nt, vdd; vrate
   * - P0 to P1
     - vpulse (P0's gates), vrate (P1's gates)
   * - P1 to P2
     - xb, vdd (MB2's drains)
   * - P2 to P3
     - vrate (P2's gates), vpulse (P3's gates)
   * - P3 to D1
     - d1, d2
   * - D1 to D2
     - d1, x1, vc, vcp, t2, x2, d2
   * - above B
     - ib and vcp, nt

7.4 Matching measures
---------------------

- Input pair and bump devices: each device is two units in ABBA order over
  four rows (M1, M2, M2, M1), and the bump units sit at opposite row ends.
  The array is symmetric net for net under a half turn about its centre.
  The three zones between pair rows are two tracks high each, so the rows
  stand at one pitch (10.64 um) and M1, M2, MB1 and MB2 share one centroid.
- Turn: MN3D and MN3O are two units each in ABBA order over four rows of one
  pitch (6.54 um).
- Divisions: each diode is two 10u/70u units on either side of its 4u/280u
  output unit, in one row.
- Tail: MPB and MPT units alternate in one row at one pitch (21.9 um).
- d1 and d2: M1's drains stand at P0's right end and P3's left end, and
  M2's at P1's right end and P2's left end. Each net jogs out of its strips
  in the same order at both ends and rises on a vertical at each end; the
  two verticals of each net add up to the same length. Above P3 the two
  nets run on neighbouring tracks. D1 drops its gates upwards and D2
  downwards into one zone, whose tracks run d1 x1 vc vcp t2 x2 d2, a mirror
  image about vcp. The extraction gives d1 439.0 fF and d2 438.2 fF.
- Matched rows end in gate-poly stripes over field, 1 um wide, standing
  where a neighbouring unit's gate would (0.6 um between unit boxes). Each
  is tied by a poly contact and Metal1 to its row's tap, so the stripes add
  no device and no net. All units have the same orientation.
- The inner nets of every matched group carry plain text labels in the top
  cell (d1 d2 xb cs t2 y3 g3 x1 x2 nt, and vc) for a centroid check from the
  GDS. The ports are vdd vss vpulse ib vrate.

The table below gives the gate centroids from the GDS: gate poly over active,
grouped by unit size and row (a KLayout reading of
build/layout/rate_filter.gds). Every group's centroids coincide exactly.

.. list-table:: Gate centroids of the matched groups (um)
   :header-rows: 1

   * - Group
     - Units (x, y)
     - Centroid of each device
   * - M1, M2
     - M1a (295.62, 44.47), M2a (295.62, 55.11), M2b (210.34, 65.75), M1b
       (210.34, 76.39)
     - both (252.98, 60.43)
   * - MB1, MB2
     - MB1a (42.34, 44.47), MB2a (42.34, 55.11), MB2b (463.62, 65.75), MB1b
       (463.62, 76.39)
     - both (252.98, 60.43)
   * - MN3D, MN3O
     - D at y = 3.87 and 23.49, O at y = 10.41 and 16.95, x = 350.34
     - both (350.34, 13.68)
   * - MP1D, MP1O
     - D at x = 35.65 and 389.45, O at 212.55, y = 89.53
     - both (212.55, 89.53)
   * - MP2D, MP2O
     - as MP1, y = 107.27
     - both (212.55, 107.27)
   * - MPB, MPT
     - B at x = 10.65 + 43.8 k (k = 0 to 9), T at 32.55 + 43.8 k (k = 0 to 8),
       y = 116.51
     - both (207.75, 116.51)

7.5 Results
-----------

7.5.1 Sign-off
~~~~~~~~~~~~~~

The figures below come from ``signoff run signoff/rate_filter.toml -j 3``
(signoff 1.6c) on this drawing.

.. list-table:: Sign-off of the drawn filter
   :header-rows: 1

   * - Check
     - Result
   * - DRC (KLayout kit deck)
     - 0 violations (density and antenna rules not run)
   * - LVS (netgen)
     - match: 83 devices and 5 ports
   * - Area (rate_filter.area_um2)
     - 90,731 um2 (706.6 um by 128.4 um)
   * - filter_tau, extracted (limit 12 to 30 ms)
     - met: 18.14, 17.63 and 19.57 ms at typical, slow_cold and fast_hot
   * - filter_tau_samples, 30 samples at typical (limit 12 to 30 ms)
     - met: 14.30 to 22.70 ms, mean 18.50 ms, sigma 1.91 ms; drift before
       the step -1.28 to 4.18 uV
   * - Layout fault pair_diagonal_crossed
     - caught by LVS
   * - Verdict
     - SIGNOFF PASS

The extraction holds 103 MOS instances and 5 capacitors, against 125 MOS
before. The 22 dummies are gone, and the split units remain: two for each of
M1, M2, MB1, MB2, MN3D, MN3O, MP1D and MP2D, and ten MPB and nine MPT
units. LVS merges them into the schematic's 78 MOS devices.

7.5.2 Wiring
~~~~~~~~~~~~

The table below gives each net's wiring capacitance, summed over the
extracted netlist's capacitors that touch the net
(build/signoff/rate_filter/netlists/rate_filter.spice).

.. list-table:: Wiring capacitance of the drawn filter (fF)
   :header-rows: 1

   * - Net
     - Before
     - This drawing
   * - t2
     - 528
     - 41.8
   * - vc
     - 293
     - 130.4
   * - vrate
     - 946
     - 762.2
   * - vpulse
     - 1,066
     - 793.0
   * - g3
     - 1,637
     - 1,305.1
   * - d1, d2
     - not listed
     - 439.0, 438.2
   * - All nets
     - 8,555
     - 4,354

t2 now carries 42 fF, 2% of CC3. Its two 700 um Metal4 tracks are gone: the
turn's drains join on a vertical at the turn's right end, and CC3, MF3, MN3C
and MP2C sit beside it. g3 keeps most of its load in the turn's own gate
poly, and d1 and d2 most of theirs in their division's diode and output
gate poly.

7.5.3 Simulation cost
~~~~~~~~~~~~~~~~~~~~~

The filter bench of the channel configuration (``signoff sim
signoff/godrate.toml filter_step --corner typical``) was timed on main's GDS
and on this one, each deck rerun by itself with ``rusage all``. Runs marked
"with ct" carry the vtarget capacitor of section 7.6.7.

.. list-table:: filter_step at typical, one ngspice thread
   :header-rows: 1

   * - Filter
     - Equations
     - Newton iterations
     - Accepted / rejected points
     - Analysis CPU s
     - ms per iteration
   * - Before, without ct
     - 625
     - 48,245
     - 3930 / 504
     - 28.9
     - 0.60
   * - Before, with ct
     - 625
     - 27,505
     - 2575 / 432
     - 16.2
     - 0.59
   * - This drawing, without ct
     - 559
     - 37,391
     - 3998 / 470
     - 17.8
     - 0.48
   * - This drawing, with ct
     - 559
     - 38,536
     - 3997 / 463
     - 18.7
     - 0.48

Each Newton iteration costs 20% less, and 66 fewer equations are solved.
The iteration count follows the comparator's trip, which moves with the
extraction, so single runs differ by up to 40% in either direction. On the
bench as it stands (with ct) this run took longer than main's. The
channel's long benches, which carry two filters, were not rerun.

7.5.4 tau on the channel configuration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same ``signoff sim signoff/godrate.toml filter_step --corner typical
--out build/work/fs_new`` run (25.6 s wall time) simulated this drawing's
extraction and gave tau_ms = 18.14.

7.6 Failures met
----------------

Sections 7.6.1 to 7.6.4 keep their text. The new drawing met the failures
below.

7.6.5 Metal2 end enclosure of jog and tie vias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first KLayout run of this drawing gave three M2.c1 and six V2.c1
violations (Metal2 endcap enclosure of Via1 and Via2). The cause was the
0.2 um Metal2 jogs and stack-end ties ending in a 0.2 um via area.

Fix: a 0.4 um Metal2 pad at every jog's and tie's via.

7.6.6 TopMetal1 enclosure at the capacitor landings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same run gave three TV1.d violations (TopMetal1 enclosure of TopVia1,
0.42 um). The cause was the vc and t2 straps ending at their landings'
TopVia1.

Fix: a 1.8 um TopMetal1 pad at each landing.

7.6.7 Comparator kickback on vtarget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On this drawing's extraction, sample 21 of filter_tau_samples stopped on
"Timestep too small" at 306.5 ms, with trouble at node vtarget. The other
29 samples gave 15.10 to 22.71 ms. vrate stood at 503.7 mV, at this
sample's comparator trip, and the run stopped there every time it was
rerun. The bench fed vtarget through 1 kOhm with nothing but the
comparator's gates on the node. The mismatch draws follow the extracted
device order, so the new extraction gives sample 21 a different chip from
the one it gave on the old drawing.

Fix: benches/filter_step.sp puts 1 pF on vtarget, a pin's capacitance. With
it sample 21 gives 14.30 ms, and all 30 samples and the three corners pass.
The time constant of 1 kOhm with 1 pF is 1 ns, and tau at the corners moved
by 0.01 to 0.02 ms (18.13, 17.61 and 19.55 ms before).

7.5.5 Not run
~~~~~~~~~~~~~

- The channel's long benches (channel, last_step, linearity) were not rerun
  on this drawing, and their cost with two filters is not measured.
- signoff/godrate.toml's fault run was not rerun. Its regenerated
  tests/faults/tail_ratio_doubled.patch applies (``git apply --check``). It
  doubles MPT in the schematic (18 fingers of 1u/20u) and in the layout
  script (nine units of 2u/20u).
- The centroid bench of the parallel branch (layout/centroids.py) has not
  read this GDS. The centroids of section 7.4 come from a KLayout reading of
  gate poly over active, which was not committed.
