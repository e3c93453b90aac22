.. ===========================================================================
.. draft_filter.rst  Rate filter tail, cascode bias and step bench
.. ===========================================================================

===========================================
Rate filter: tail, cascode bias, step bench
===========================================

1. Scope
========

This note covers four changes to the rate filter (cells/rate_filter.sch,
layout/rate_filter.tcl) and its benches:

- the tail mirror and every other sink on nt, and the turn's gate buffer,
  are series stacks of ten short NMOS in place of single minimum devices;
- the division cascodes MP1C and MP2C take their gate from a diode of their
  own, MPCB, in place of the division diodes d1 and d2;
- the filter_step bench pre-charges the filter with a servo and gives no
  time constant unless the level before the step is settled;
- signoff/rate_filter.toml holds a row that runs filter_step over 30
  mismatch samples at typical.

The ports are unchanged, so the replica, rate_offset and the channel take
the new filter as it is. Unless stated otherwise, every figure comes from
the kit's models (ngspice, IHP SG13G2 sg13_lv) in a run named beside it;
mirror figures are of the schematic filter (the bench probes the schematic
netlist), filter_step figures of the extracted layout.

2. Failures and fixes
=====================

2.1 The tail from two minimum devices
-------------------------------------

MNT and MTL, the 1:1 mirror that sets the tail and so the filter's Gm and
time constant, were single 0.15u/0.13u devices with about 28 mV of
threshold sigma each. Over 30 mismatch samples the tail of the old filter
spread as section 3 shows, and some samples gave no settled operating point
at all.

A single long device of the same area was tried first in scratch DC runs of
one diode at 2 nA (tt at 27 C, ss at 0 C, ff at 70 C): a 1.5u/1.3u NMOS
diode sits at 75 mV at tt and 12 mV at ff, because long lv NMOS have a
threshold near 0.2 V. A diode under 4 UT is not saturated, and the mirror's
ratio would then follow its drain voltages. A series stack of ten
1.5u/0.13u devices keeps the short gate's threshold: its diode sits at
279, 382 and 165 mV at tt, ss and ff, against 255, 381 and 118 mV for the
single 0.15u/0.13u device. Ten fingers of 0.15u (ng=10) a
stage gave 262, 392 and 118 mV; single 1.5u fingers keep more voltage at
fast_hot, and the layout script draws a finger under 0.45 um only alone, so
each stage is one 1.5u finger.

Fix: every device on nt and the turn's gate buffer is a stack of ten
separate instances in series, each at the single device's W/L times ten,
so the stack keeps the mirror's voltages and averages ten threshold draws
(2.8 mV of threshold sigma for a 1.5u/0.13u stack):

.. list-table:: Stacks of the tail and the nt sinks
   :header-rows: 1

   * - Stack
     - Stage
     - Role
   * - MNT0 to MNT9
     - 1.5u/0.13u
     - Tail diode on nt
   * - MTL0 to MTL9
     - 1.8u/0.13u
     - Tail sink; 1.2 times MNT sets 2.21 nA at typical
   * - MS30 to MS39
     - 6u/0.13u
     - Turn buffer bias, four times MNT
   * - MSS0 to MSS9
     - 1.5u/0.13u
     - MSF's bias, which also feeds the cascode gate diode (section 2.3)
   * - MSO0 to MSO9
     - 1.5u/0.13u
     - Output follower bias
   * - MF30 to MF39
     - 1.5u/0.13u
     - Turn gate buffer (t2 to g3)

The first stack drawing gave each of the 54 joints between stages a Metal4
track of its own, which pushed the PMOS rows up by 37 um. The joints are now
Metal2 bars between the two neighbouring strips, with no track; the cell
keeps its outline within 1 um (729.0 um by 165.2 um against 728.0 um by
165.2 um; rate_filter.area_um2 = 1.204e5 in ``signoff run
signoff/rate_filter.toml --only drc,lvs``).

2.2 Division outputs with 68 mV at slow_cold
--------------------------------------------

MP1C and MP2C (0.3u/0.15u) had their gates on the division diodes d1 and
d2, which left MP1O and MP2O 68 mV of drain voltage at slow_cold. Sizing
the cascode alone does not reach 150 mV: a scratch DC run of a 0.3u PMOS at
35 pA (ss at 0 C) gives a Vsg of 238, 234, 243, 256 and 270 mV for lengths
of 0.15, 0.5, 1, 2 and 4 um, and 199 mV for 1u/0.15u. Lowering Vsg by a
further 100 mV would take a cascode about 26 times wider, whose drain
junction and overlap on vc would carry several picoamps at fast_hot.

Fix: the cascode gates sit on vcp, the drain of MPCB, a 0.15u/30u PMOS
diode that carries MSF's current (the MSS stack, about 2 nA). MSF's drain
moves from vdd to vcp, so the diode costs no current of its own. The
diode's Vsg sets the outputs' drain voltage, Vsg(MPCB) less Vsg(MP1C), and
at slow_cold vdd less vc is 286 mV for MP1O and MP1C together: MPCB's length
was chosen to split it about 175 to 111 mV (attempts in section 4). MP1C's
gate current no longer lands on d1, which also brought the division ratios
closer to 1/20 (section 4).

2.3 Cascode drain leakage into vc
---------------------------------

With the gate on vcp, the 0.3u/0.15u cascode still put 0.76 pA into vc at
fast_hot (0.15u/16u diode; vc total 1.04 pA against 1 pA). The current
follows the drain's width, so the cascodes are 0.15u wide: 0.29 pA from
MP1C and 0.557 pA in all at fast_hot (section 5).

2.4 Metal1 notch of a 0.15u/0.3u PMOS
-------------------------------------

A 0.15u/0.3u cascode failed KLayout's M1.b 16 times: the generated gate
contact's Metal1 comes within 0.12 um of the generated source and drain
contact Metal1 of a 0.15 um finger, inside the kit's cell. Halving the
gate contact (polycov 50) or drawing the script's contact extension
outwards only did not clear it.

Fix: the cascodes are 0.15u/1u, the geometry that MFO already uses (gate
contacts cut to half). The longer gate raised Vsg(MP1C), and MPCB went from
0.15u/20u to 0.15u/30u to keep the split of section 2.2. The 1u gate also
halves MP1C's threshold sigma (5.7 mV against 10.4 mV).

2.5 Mirror bench operating point under mismatch
-----------------------------------------------

The mirror bench sweeps the bias reference down to ibias so that each point
starts from the last. Over 30 samples of the new filter, starting at ten
times ibias, 4 samples at slow_cold fell back to a transient operating
point at the first point; starting at 32 times ibias in steps of 0.01
decade, 1 or 2 samples at fast_hot failed near ibias and stopped the sweep
(in one of them the fallback state read vrate 90 mV below its input).

Fix: the sweep starts at 32 times ibias, steps by 0.005 decade, and allows
500 Newton iterations a point (itl2). All 90 samples of section 3 then
converge without a fallback. On the old filter the same bench still hangs
for minutes on some samples (section 3).

2.6 Unsettled levels before the step
------------------------------------

The step bench started from an .ic and read the step 300 ms later; its post
script compared two points 50 ms apart against 40 uV. On the parent
commit's drawn filter the new bench, too, finds 7 of 30 samples still
moving before the step (section 6): the cause there is the slow tail, not
the bench.

Fix: a bench servo (the rate_offset form) drives vc until vrate sits on its
input and lets go between 100 and 120 ms; the post script compares the
means of the two halves of 250 to 300 ms, prints the difference as
pre_drift_uv, and prints no tau_ms (exit 1, with the reason on stderr) when
they differ by more than 40 uV. With the stacks every sample passes with
margin (section 6).

3. Tail spread
==============

The table below gives the tail (the current of the MTL stack's top device)
from the mirror bench.

.. list-table:: Tail current, schematic filter, mirror bench
   :header-rows: 1

   * - Filter
     - typical
     - slow_cold
     - fast_hot
     - 30 samples at typical
   * - Before (single 0.15u/0.13u MNT, MTL)
     - 2.03 nA
     - 1.62 nA
     - 2.85 nA
     - 0.42 to 10.84 nA over the 19 of 22 samples that settled (run
       stopped after 6.8 minutes)
   * - After (stacks)
     - 2.21 nA
     - 2.10 nA
     - 2.55 nA
     - 1.80 to 2.59 nA, sigma 0.19 nA, 30 of 30

The 30-sample tail after the change is 1.64 to 2.56 nA at slow_cold and
2.12 to 2.89 nA at fast_hot, every sample converged. Before the change, the
30-sample run (the final mirror bench on a copy of the parent commit)
reached 22 samples in 6.8 minutes and was stopped: 19 settled, sample 17
fell back to a transient operating point (0.19 nA read), and samples 16 and
22 were still in their DC sweep after more than five minutes each.

Runs: before, ``signoff sim signoff/godrate.toml mirror --corner C --out
build/work/m0_C`` on the parent commit (bench with the new prints, sweep
from ten times ibias) and ``signoff sim signoff/godrate.toml mirror
--corner typical --samples 30 -j 2 --out build/work/mb30`` on a copy of the
parent commit with the final bench; after, ``signoff sim
signoff/godrate.toml mirror --corner C --samples 0 --out build/work/mf_C``
and ``... --samples 30 -j 2 --out build/work/mf30_C`` for C in typical,
slow_cold and fast_hot.

Every other device on nt keeps its drain well clear of saturation over the
30 samples at every corner (mirror bench, same runs). The table below gives
the least drain voltage over the samples.

.. list-table:: Least drain-source voltage over 30 samples, schematic
   :header-rows: 1

   * - Device
     - typical
     - slow_cold
     - fast_hot
   * - MTL stack (cs)
     - 407 mV
     - 374 mV
     - 454 mV
   * - MS3 stack (g3)
     - 302 mV
     - 309 mV
     - 270 mV
   * - MSS stack (sn)
     - 278 mV
     - 249 mV
     - 313 mV
   * - MN3D (t2 less sn)
     - 398 mV
     - 527 mV
     - 227 mV
   * - MN3O (y3 less sn)
     - 297 mV
     - 328 mV
     - 200 mV

nt itself spans 268 to 279 mV at typical, 370 to 381 mV at slow_cold and
159 to 169 mV at fast_hot over the samples.

4. Cascode bias
===============

The table below gives each attempt, with the mirror bench at slow_cold and
fast_hot (schematic, nominal).

.. list-table:: Cascode attempts
   :header-rows: 1

   * - MP1C, MP2C
     - Gate on
     - MP1O drain, slow_cold
     - vc current, fast_hot
   * - 0.3u/0.15u
     - d1, d2 (before)
     - 68.4 mV
     - 1.12 pA (0.81 from MP1C)
   * - 0.3u/0.15u
     - MPCB 0.3u/0.7u
     - 79.8 mV
     - 1.10 pA
   * - 0.3u/0.15u
     - MPCB 0.15u/2u, 5u, 12u
     - 127.7, 147.5, 171.2 mV
     - 1.08, 1.06, 1.04 pA
   * - 0.3u/0.15u
     - MPCB 0.15u/16u, 24u
     - 180.2, 194.0 mV
     - 1.04, 1.03 pA
   * - 0.15u/0.3u
     - MPCB 0.15u/20u
     - 174.2 mV
     - 0.584 pA; DRC M1.b (section 2.4)
   * - 0.15u/1u
     - MPCB 0.15u/40u
     - 187.2 mV (MP1C 99 mV)
     - 0.555 pA
   * - 0.15u/1u
     - MPCB 0.15u/30u (kept)
     - 174.9 mV (MP1C 111 mV)
     - 0.557 pA

The table below gives the drain voltages of the kept design at each corner
(mirror bench, schematic; nominal, and the range over 30 samples).

.. list-table:: Division output and cascode drain voltages
   :header-rows: 1

   * - Corner
     - MP1O (vdd less x1)
     - MP2O (vdd less x2)
     - MP1C (x1 less vc)
   * - typical
     - 197.0 mV (185.9 to 210.1)
     - 196.2 mV (186.7 to 208.3)
     - 322 mV (302 to 349)
   * - slow_cold
     - 174.9 mV (163.5 to 188.6)
     - 173.9 mV (163.6 to 186.7)
     - 111 mV (89.6 to 138.2)
   * - fast_hot
     - 231.0 mV (220.2 to 242.8)
     - 231.2 mV (222.3 to 242.7)
     - 537 mV (518 to 563)

Every sample keeps at least 150 mV on both division outputs at slow_cold.
The cascode's own drain voltage at slow_cold falls to 89.6 mV in the worst
sample, 3.8 UT at 0 C: vdd less vc leaves 286 mV for the two devices there,
and the split favours the output, which carries the ratio.

With the gate off d1 and d2 the divisions also return closer to 1/20: 0.957,
0.973 and 0.968 of it at typical, slow_cold and fast_hot (0.952, 0.932 and
0.959 before), with errors of -2.06, -1.27 and -1.70 pA on path 1 and
-2.14, -1.30 and -1.65 pA on path 2.

5. Capacitor-node current
=========================

The mirror bench gives the current into vc that passes no cascode channel.
At fast_hot (schematic, nominal) it is 0.557 pA: 0.291 pA from MP1C,
0.198 pA from MFO's gate and 0.068 pA from MN3C, against 1.122 pA before.
Over 30 samples at fast_hot it is 0.467 to 0.834 pA. At typical it is
0.035 pA and at slow_cold 0.031 pA. Runs: section 3's mf_fast_hot and
mf30_fast_hot.

6. Time constant
================

The table below gives filter_step on the extracted layout of the kept
design.

.. list-table:: Step response, extracted filter
   :header-rows: 1

   * - Corner
     - tau
     - Drift before the step
     - Run
   * - typical
     - 18.04 ms
     - 0.49 uV
     - ``signoff sim signoff/rate_filter.toml filter_step --corner typical
       --samples 30 -j 2 --out build/work/fs30``
   * - slow_cold
     - 17.59 ms
     - 1.83 uV
     - ``signoff sim signoff/rate_filter.toml filter_step --corner
       slow_cold --samples 0 --out build/work/fs_slow_cold``
   * - fast_hot
     - 19.53 ms
     - 1.52 uV
     - ``signoff sim signoff/rate_filter.toml filter_step --corner
       fast_hot --samples 0 --out build/work/fs_fast_hot``
   * - 30 samples, typical
     - 15.28 to 22.59 ms, sigma 1.86 ms
     - -1.24 to 3.96 uV
     - the fs30 run

All 30 samples fall within 12 to 30 ms and pass the drift check, so the
row filter_tau_samples is met on the extracted filter.

The same bench on a copy of the parent commit (single minimum-size tail,
extracted filter; ``signoff sim signoff/rate_filter.toml filter_step
--corner typical --samples 30 -j 2 --out build/work/fsb30``) gives 20.11 ms
at typical without mismatch, but over the 30 samples:

- 20 samples give a time constant, 9.50 to 39.82 ms, of which 10 lie
  outside 12 to 30 ms;
- 7 samples are still moving before the step (the halves of the window
  differ by 110 to 1308 uV) and give no value;
- 2 samples respond too slowly for the record (under five time constants in
  the 250 ms after the step);
- 1 sample stops with "Timestep too small" just after the step.

6.1 Loop and cost
-----------------

The filter loop bench (schematic filter, ``signoff sim
signoff/godrate.toml filter_loop --corner typical,slow_cold,fast_hot -j 2
--out build/work/fl``) gives a phase margin of 85.3, 85.4 and 86.1 deg at
typical, slow_cold and fast_hot (85.4, 85.9 and 84.6 deg on the parent
commit), crossing over at 8.0, 8.2 and 7.1 Hz. Its DC loop gain is 62.9,
84.8 and 31.3 dB (71.0, 55.0 and 48.0 dB before). At fast_hot the MF3
stack holds t2 higher than the single device did, so MN3C keeps 13 mV of
drain voltage there (78 mV before) and no longer cascodes the turn; the
loop gain error is 3% at fast_hot, and at the rate path's balance point,
where vrate meets vtref, it carries no offset.

The filter has 78 MOS devices in the schematic (23 before) and 125 in the
extraction, dummies included (73 before). One filter_step run
at typical takes 22.9 s of CPU on the extracted filter against 16.8 s
before (``/usr/bin/time`` around ``signoff sim signoff/rate_filter.toml
filter_step --corner typical --samples 0``, this branch and a copy of the
parent commit).

7. Layout
=========

The stacks stand in row 8 between MSF and MN3C, MF3's stack between MN3C
and MFO, left to right from the drain; the joints are Metal2 bars (section
2.1). MPCB (0.15u/30u) ends the tail mirror's PMOS row, and the cascodes
keep their places at the division rows' ends. Row 8 is now 529.0 um wide and
8.2 um high (457.6 um and 3.2 um before), row 11 481.3 um; the capacitor
array still sets the height. ``signoff run signoff/rate_filter.toml --only
drc,lvs`` passes both (DRC clean, LVS match).

8. Faults
=========

tests/faults/tail_ratio_doubled.patch was regenerated against the new
files; it still doubles MPT (18 units in the schematic, two fingers a unit
in the layout script). tests/faults/pair_diagonal_crossed.patch applies
unchanged (``git apply --check``).

``signoff run signoff/rate_filter.toml --only faults -j 2`` passes: the
crossed pair is caught by LVS.

``signoff run signoff/godrate.toml --only faults -j 2`` ran the tail fault:
with MPT doubled, filter_tau reads 9.226 to 9.914 ms over the three corners
on the extracted filter (every corner outside 12 to 30 ms), so the row
catches it (build/signoff/godrate/faults/tail_ratio_doubled/run.log). The
same command then runs every row on the clean design for reference
(``--only =spec``, the whole channel at three corners). That part stopped
after 11.7 minutes with no verdict and no report, and its channel run at
typical had already failed (section 9.1), so the fault check itself gave no
verdict line. The regenerated patch, applied to a copy of the final tree,
gives filter_tau = 9.423 ms at typical (``signoff sim
signoff/rate_filter.toml filter_step --corner typical --samples 0`` in that
copy), outside 12 to 30 ms.

9. Open items
=============

9.1 The channel bench at typical stops at 1.04 ms
-------------------------------------------------

``signoff sim signoff/godrate.toml channel --corner typical --out
build/work/ch_new`` on this branch (extracted filter) stops at 1.04365 ms
with "Timestep too small" on a node of the pulse former's resistor string
(xch.xpf.xrs7). With the schematic filter (``--schematic``) and on the
parent commit's extraction the same bench runs on past that point (100 s
and 150 s of run, stopped by hand). At slow_cold and fast_hot the runs that
the fault check started passed the first millisecond.

A copy of the deck that saves the capacitor nodes shows the cause in the
bench: the pre-charge servo (1 uA into vc) drives xch.xfilt.vc to -0.63 V
by 0.9 ms on this branch, and to -0.80 V at 0.4 ms on the parent commit,
because vrate, with tens of picofarads of gates on it and about 2 nA of
follower bias, cannot follow vc, and the servo keeps pulling. vc comes back when the
reset releases at 1 ms, and the step that follows is where the run stops.
With a 10 us maximum step the same deck passes 1.1 ms, and with MPCB moved
one row down in the layout the channel run went on for 72 s without
stopping, so the stop is a numerical accident of a violent start, not a
state that the filter cannot reach. The layout keeps MPCB where all the
figures above were taken. The channel deck is not
part of this change; a servo that cannot drive vc far from vrate (a lower
gain, or a clamp on vc less vrate) would remove the cause. The filter_step
bench uses the same servo form; its 30 samples settle to within 4 uV, so its
start does no harm there.

9.2 Turn ratio at slow_cold
---------------------------

The NMOS turn returns 0.960 of its input at slow_cold (error -1.94 pA,
nominal); over 30 samples the error is -2.51 to -1.50 pA, so some samples
miss 2 pA. The turn's input is larger now (48.0 pA against 35.4 pA) because
the divisions lose less to gate current.

9.3 Turn cascode at fast_hot
----------------------------

At fast_hot MN3C keeps 13 mV of drain voltage and the loop's DC gain falls
to 31.3 dB (section 6.1). Wider MF3 stages lower t2 and give MN3C more
room, but the turn then loses accuracy at fast_hot (mirror bench,
schematic, nominal):

.. list-table:: MF3 stage width at fast_hot
   :header-rows: 1

   * - MF3 stage
     - MN3C drain
     - MN3D drain
     - Turn ratio
     - Filter offset
   * - 1.5u/0.13u (kept)
     - 13 mV
     - 238 mV
     - 1.011
     - -0.27 mV
   * - 3u/0.13u
     - 28 mV
     - 201 mV
     - 1.060
     - -2.20 mV
   * - 6u/0.13u
     - 49 mV
     - 163 mV
     - 1.174
     - -6.37 mV

The kept stage gives the best turn ratio and offset; the turn's cascode at
fast_hot stays open.
