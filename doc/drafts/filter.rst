.. ===========================================================================
.. filter.rst  Rate filter, replica and rate comparator: design notes
.. ===========================================================================

1. Rate filter topology
=======================

The rate filter is a unity-feedback Gm-C low-pass. A bump-linearised NMOS
pair (M1 on vpulse, M2 on vrate) feeds two PMOS 1:20 divisions directly.
Path 1 (MP1D, MP1O) sources i1/20 into the capacitor node vc. Path 2 (MP2D,
MP2O) sources i2/20 into the diode of an NMOS 1:1 turn (MN3D, MN3O), whose
output sinks it from vc. So one filter has four matching-critical pairs.
Both division outputs and the turn output reach vc through small cascodes
(MP1C, MP2C, MN3C). A small-gate follower (MFO) between vc and the large
gates gives vrate. The capacitor is four cap_cmim squares of 61.5 um, 23 pF
at typical.

The turn carries the divided current (35 to 58 pA) on both sides, and at
that density a 6u/700u NMOS needs a gate-source voltage near zero or below
it at fast_hot. The turn is therefore built as follows.

* Its sources sit on sn, held by the follower MSF one pair-like gate-source
  voltage below vpulse (0.26 to 0.31 V over the corners). The body effect
  then lifts the turn's threshold, so g3 stays above vss at fast_hot.
  Taking sn from vpulse and not from vrate matters: with sn on vrate the
  operating point at fast_hot found a second, latched state with vc near
  0 V.
* Its gates are driven by the short follower MF3 from the diode's drain t2,
  which holds t2 one gate-source voltage (0.13 to 0.45 V) above g3, so the
  diode stays saturated at every corner. The gate current of 8400 um2 of
  NMOS (about 23 pA at fast_hot) comes from MF3, not from the signal.
* The buffer loop (t2 to g3) has the large gate capacitance on g3 as its
  second pole. CC3, 2 pF of cap_cmim on t2, makes t2 the dominant pole of
  that loop. Without it the loop oscillated with a period near 1 ms.
* The output cascode MN3C takes its gate from t2, so that y3 sits near the
  diode's drain voltage. It is 0.15u/20u so that its drain-edge current
  into vc stays small and it still saturates at fast_hot.

The PMOS divisions are plain diodes. A gate buffer on MP1D and MP2D was
tried and removed. It removes only the diode's own gate current, about 1.3%
of the branch at typical and 2.5% at fast_hot, which is the same in both
paths. It cost 0.13 V of pair headroom at slow_cold, and its loop needed
about 3 pF of compensation on each diode node. The division ratio is set
mostly by the output unit's own gate current, which flows from its channel
to the gate whatever drives the gate.

2. Mirror proof
===============

The mirror bench (benches/mirror.sp with benches/mirror.py) puts a 0 V
ammeter on each mirror terminal of a copy of the schematic netlist, settles
the filter at vtarget for 1 s and prints the terminal ratios and the current
into vc that does not pass a cascode channel. It lowers gmin to 1e-16 S for
itself: at the default 1e-12 S each probe node carries about 1 pA to
ground, which read as 1.4 pA of false leakage into vc at typical.

The table below gives the last runs (schematic, `signoff sim
signoff/godrate.toml mirror --corner C -j 1 --out build/work/mi_C`).
Division ratios are 20 times output over input. The turn ratio is output
over input at the terminals.

+-----------+-------+-------+-------+---------+--------+---------+
| Corner    | div1  | div2  | turn  | turn    | turn   | vc leak |
|           |       |       |       | error   | input  |         |
+===========+=======+=======+=======+=========+========+=========+
| typical   | 0.955 | 0.955 | 0.978 | -0.95 pA| 43.0 pA| 0.09 pA |
+-----------+-------+-------+-------+---------+--------+---------+
| slow_cold | 0.969 | 0.970 | 0.962 | -1.40 pA| 36.8 pA| 0.04 pA |
+-----------+-------+-------+-------+---------+--------+---------+
| fast_hot  | 0.986 | 0.995 | 1.013 | +0.75 pA| 57.9 pA| 3.1 pA  |
+-----------+-------+-------+-------+---------+--------+---------+

The typical and fast_hot rows were run with MP1C and MP2C at 1u/0.3u, the
slow_cold row from a held start (uic) in a copy of the deck with the
earlier cascodes. The committed bench (uic, 1 s) stops at slow_cold with
the final netlist on 'timestep too small' at the initial time point, so
the mirror bench has no slow_cold value for the committed cell. The cascodes were then narrowed to 0.3u/0.15u to cut the
fast_hot leakage (2.8 pA from MP1C at 1u), and that netlist is the one
committed; its fast_hot leakage was not measured again before this note.

The turn meets 2 pA at every corner and 2% at typical and fast_hot. At
slow_cold it returns 0.962 (3.8% low). The diode's drain sits at 0.50 V
above sn and the output's at 0.31 V, and the remaining difference is the
output conductance of the 700 um device between the two. The division
ratios are 1.4 to 4.5% low. That error is the same in both paths and both
filters, so it moves Gm and not the offset. The capacitor-node current is
within the 1 pA budget at typical and slow_cold and over it at fast_hot.

3. Offset budget
================

Each matching-critical pair refers its own threshold difference to the
input one to one in weak inversion. The threshold sigma of one device is
3.9 mV um/sqrt(WL) for NMOS and 2.2 mV um/sqrt(WL) for PMOS (the kit's
mismatch library, sg13g2_moslv_mismatch.lib). The same library draws a
width error of 4 nm per device, which a pair turns into a current error of
4 nm x sqrt(1/W1^2 + 1/W2^2) and refers to the input times n UT (33 mV).
That term is listed separately, because it rules out narrow matching
devices. The current-factor terms are below 0.005 mV and are left out.

The table below gives one line per pair, the sums and each share of the
path variance.

+-----------------+------+----------------+----------+--------+--------+-------+
| Pair            | Type | Area (um2)     | Vt sigma | Width  | Pair   | Share |
|                 |      |                | (mV)     | term   | (mV)   |       |
+=================+======+================+==========+========+========+=======+
| M1/M2           | N    | 4200 / 4200    | 0.085    | 0.020  | 0.087  | 17%   |
+-----------------+------+----------------+----------+--------+--------+-------+
| MP1D/MP1O       | P    | 1400 / 1120    | 0.088    | 0.036  | 0.095  | 20%   |
+-----------------+------+----------------+----------+--------+--------+-------+
| MP2D/MP2O       | P    | 1400 / 1120    | 0.088    | 0.036  | 0.095  | 20%   |
+-----------------+------+----------------+----------+--------+--------+-------+
| MN3D/MN3O       | N    | 4200 / 4200    | 0.085    | 0.033  | 0.091  | 18%   |
+-----------------+------+----------------+----------+--------+--------+-------+
| One filter      |      |                |          |        | 0.185  |       |
+-----------------+------+----------------+----------+--------+--------+-------+
| Both filters    |      |                |          |        | 0.261  | 75%   |
+-----------------+------+----------------+----------+--------+--------+-------+
| MA/MB           | P    | 880 / 884      | 0.105    | 0.009  | 0.105  | 12%   |
+-----------------+------+----------------+----------+--------+--------+-------+
| MND/MNO         | N    | 2760 / 2760    | 0.105    | 0.005  | 0.105  | 12%   |
+-----------------+------+----------------+----------+--------+--------+-------+
| Comparator      |      |                |          |        | 0.149  | 25%   |
+-----------------+------+----------------+----------+--------+--------+-------+
| Rate path       |      |                |          |        | 0.300  | 100%  |
+-----------------+------+----------------+----------+--------+--------+-------+

The shares in the per-filter lines are shares of the path variance for
both filters together (twice one filter's line). The bump devices, the
cascodes and the followers carry no branch current or sit inside a loop,
and add no first-order offset.

4. Rate comparator
==================

The rate comparator keeps its form: PMOS pair (MA on vrate, MB on vtref),
NMOS mirror load (MND, MNO), second stage MN2 with load MP2, and two
inverters. Its gate loading is the same on vrate and vtref. MB is 0.45%
wider than MA (20.09u against 20u), which puts the trip point n UT x 0.0045
= 0.146 mV below zero. The tail now runs at 100 nA, five units of ib_rc,
so that the load's gate current (about 50 fA/um2 on 5520 um2 at typical)
stays near 0.5% of the branch. At 20 nA it would have shifted the trip
point by about 0.9 mV, a systematic shift that the replica does not cancel.
MN2 keeps twice the mirror's W/L at a quarter of its area, so that its gate
current on o1 stays near 17 pA.

5. Time constant, stability and noise
=====================================

The table below gives the block benches on the schematic. Each was run at
one corner with `signoff sim signoff/godrate.toml BENCH --corner C -j 1`.

+-------------------------------+---------+-----------+----------+
| Figure                        | typical | slow_cold | fast_hot |
+===============================+=========+===========+==========+
| filter_step tau_ms            | 18.42   | 22.78     | 15.68    |
+-------------------------------+---------+-----------+----------+
| filter_loop phase_margin_deg  | 86.2    | no value  | 85.3     |
+-------------------------------+---------+-----------+----------+
| filter_loop crossover_hz      | 7.97    | no value  | 9.33     |
+-------------------------------+---------+-----------+----------+
| noise output_uv               | 126.9   | not run   | not run  |
+-------------------------------+---------+-----------+----------+

The step figures are those of `signoff run signoff/rate_filter.toml`
(schematic, the committed netlists, 15 s), which reads filter_tau as met on
the schematic and stays open only because the filter is not drawn yet. The
loop runs were made with 23 pF and the 20 nA comparator.
At slow_cold the loop bench's pinned operating point did not converge
(DC solution failed), so filter_stability has no value there. The noise
figure (127 uV, stretch row, limit 100 uV) is read from the .noise log; the
bench itself failed its pin check by 13 fA (0.113 pA against 0.1 pA), so it
gave no row value.

The benches changed with the cell: filter_step holds vrate and vc for its
operating point and steps at 300 ms; filter_loop and noise settle for 1 s,
pin vc as well as vrate through 1e15 H chokes, and accept gmin stepping
that fails where source stepping then converges, since the pin current
shows that the point found is the settled one.

6. Rate offset
==============

rate_offset was not run to a value with this filter. Its first run
(`signoff sim signoff/godrate.toml rate_offset --corner typical --samples 0
-j 1 --out build/work/ro0`, 4 s) stopped with 'no trip within 150 mV': the
operating point fell back to a transient one with vrate near 78 mV. The
bench holds vrate and vtref, which are now follower outputs; the node that
must be held is the capacitor node vc of each filter, and its value is
vrate plus the follower's gate-source voltage, which moves with corner and
with the follower's own mismatch (about 10 mV). The bench's searches must
be moved to the capacitor nodes before the 30-sample run. No attempt at the
0.4 mV row is recorded yet; the written budget gives 0.300 mV.

7. Channel check
================

The channel bench was run once at typical with this rate path
(`signoff sim signoff/godrate.toml channel --corner typical -j 1 --out
build/work/ch1`, schematic, about 10 minutes). Its operating point fell back
to a transient one, as it did for the first cut, and the deck holds vrate
and vtref but not the capacitor nodes, so the filters start unsettled. It
read rate_hz = 2706 (row missed) and supply_ua = 1.80 uA (row met). The
rate figure does not measure the filter; the channel deck needs
v(xch.xfilt.vc) and v(xch.xrepl.vc) in its .ic line, which is the bench's
owner's change.
