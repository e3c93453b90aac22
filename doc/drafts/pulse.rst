.. ===========================================================================
.. pulse.rst  Pulse former rework: ramp reset, corners, clear and start-up
.. ===========================================================================

=====================
Pulse former rework
=====================

Every figure below is from schematics with the kit's models (ngspice 45,
IHP SG13G2 sg13_lv). A figure marked *signoff sim* comes from
``signoff sim signoff/godrate.toml BENCH --corner CORNER``; a figure marked
*hand run* comes from a deck run outside signoff with the same corner
libraries and solver options, and is a design aid only.

1. Circuit
==========

1.1 Ramp current
----------------

The ramp current is taken from ibias by unit ratios in parallel only. The
bias cell's ib_ramp branch is now one cascoded unit of the 50-unit mirror
(20 nA), in place of a cascode over ten 1u/4u units in series. In the pulse
former a PMOS diode of ten 1u/20u fingers takes that unit, and one 1u/20u
finger feeds the ramp, 2.02 nA at typical. The ramp capacitor is 66.84 um
square (6.70 pF), which centres the typical pulse on 1.00 ms.

The table below gives the ramp current and the bias unit at each corner
(hand run, operating point of bias and the ramp mirror, ramp held at
0.15 V).

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias unit, nA
     - Ramp current, nA
   * - typical
     - 20.15
     - 2.024
   * - slow_cold
     - 20.07
     - 2.014
   * - fast_hot
     - 20.65
     - 2.076

The 10:1 ratio holds within 0.5% at every corner. The +2.5% of the bias
unit at fast_hot comes from the shared mirror core, not from the ratio.

1.2 Reset T-switch
------------------

The ramp reset is a T-switch of two 0.15u/0.13u NMOS devices, both gated by
pulse_b. While they are off, a unity-gain follower (PMOS pair 4u/2u, NMOS
mirror 1u/10u, 20 nA tail from ib) holds their middle node rs at the ramp
voltage, so the device on the ramp sees no drain-source voltage and a
negative gate-source voltage as soon as the ramp rises. The other device's
leakage is drawn from the follower, not from the ramp.

Minimum length is deliberate. A single-device run at ff and 70 C with
0.3 V on the drain and the gate at 0 V gave 157 pA for 0.15u/0.13u and
2.92 nA for 0.15u/1u (hand run): long lv NMOS devices have the lower
threshold, which is why the first cut's stacked 0.15u/0.5u switch leaked
about 1 nA.

The follower cannot pull rs below about 20 mV, because its mirror output
device enters triode. For the first few tens of microseconds of each pulse,
while the ramp is below that level, the device on the ramp passes current
from rs into the ramp. The pulse bench therefore prints two figures: the
mean magnitude of the drain current of that device over the pulse
(leak_pa, the figure that moves the pulse area) and its peak
(leak_peak_pa).

1.3 Ramp comparator and clear
-----------------------------

The ramp comparator keeps its first-cut stages: a PMOS pair against vref/3,
an NMOS second stage with a 20 nA load, a weak inverter on the slow node and
a minimum-length inverter that drives the flip-flop's RESET_B. The clear is
low from the trip until the reset has emptied the ramp below vref/3, a few
microseconds, so the flip-flop's reset is always complete.

At DC the ramp has no path to ground while the pulse is high, so its
current source takes it above vref/3 and the comparator clears the
flip-flop: an operating point with the flip-flop set is not consistent.
This is what now starts the linearity bench cleared (section 3).

2. Design failures and attempts
===============================

2.1 Positive feedback on the comparator's second stage
------------------------------------------------------

The first rework added a second 20 nA load on the second stage, switched
off by the inverter's output, so that the stage snaps at the trip, and
cleared the flip-flop through a NAND of the trip and the pulse, so that the
clear would hold until the pulse had fallen. Hand runs of the pulse deck
(1 us maximum step, solver options of the configuration, no XSPICE
instance) gave the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Area, uVs
     - Width, ms
     - Ramp device current, largest, pA
   * - typical
     - 39.99
     - 1.001
     - 0.06
   * - slow_cold
     - 44.19
     - 1.106
     - 0.0002
   * - fast_hot
     - 35.02
     - 0.876
     - 3.0
   * - ss, 0 C, 1.32 V, wcs
     - 44.02
     - 1.100
     - 0.0002
   * - ff, 70 C, 1.08 V, bcs
     - 35.25
     - 0.883
     - 3.2

The current column is the subthreshold channel current of the device on
the ramp from 160 us after the pulse's rise, so it misses the start of
the pulse (section 1.2).

The pulse bench through signoff then read 8.32 uVs (0.209 ms) at
slow_cold. Cause: a numerical flip of the kit flip-flop. At 5.2545 ms,
while det, RESET_B, D and the clock inverters' outputs were all steady at
the rails, one accepted step of 25 to 96 ns flipped both latches of the
flip-flop into the reset state; the internal stack nodes net3 and xc of that
step read 1.35 V and -0.29 V, outside the rails. The flip fell on the slow
falling transition of the detection comparator's first inverter. With
RESET_B tied to vdd no flip occurred. Removing the positive feedback made
that run right, but a hand run with a capacitor 0.14% larger flipped again
at the same instant (8.34 uVs), and so did runs with trap integration,
chgtol 1e-16, rshunt 1e15 or 1e12, gmin 1e-10, an ideal bias for either
comparator, and a minimum-length first inverter in the detection
comparator.

2.2 Cause: the truncation tolerance, not the clear edge
-------------------------------------------------------

A hand run of the same deck with trtol=1 gave 44.2351 uVs and a 1.10703 ms
pulse at slow_cold, the same to every printed digit as the run with the
adc_bridge on vdd. ngspice sets trtol to 1 by itself in any deck that holds
an XSPICE instance (cktdojob.c, 'Reducing trtol to 1 for xspice A
devices'), which is why the event-driven instance appeared to be a fix. At
the default trtol of 7 the truncation test accepts a step in which the
flip-flop's femtofarad latch nodes swing the whole supply; with trtol 1 it
rejects it.

Fix: the configuration's spice options now read ``reltol=1e-4 abstol=1e-14
chgtol=1e-15 trtol=1 method=gear``. The channel, start-up and last-step
decks hold the logic's d_cosim and ran with trtol 1 already, so their
integration does not change. The pulse and linearity benches no longer hold
an XSPICE bridge.

2.3 NAND clear stops the linearity bench
----------------------------------------

With trtol 1 and the NAND clear, the pulse bench read 44.235, 40.017 and
34.765 uVs at slow_cold, typical and fast_hot (signoff sim), but the
linearity bench at slow_cold stopped on 'timestep too small' (trouble with
node vmid) at the end of a pulse, at 117.819 ms in the 150/s run and at
43.65 ms in the 200/s run. The NAND releases the clear as soon as the pulse
falls, so the flip-flop's reset and its release form one fast loop. The
clear now comes from the comparator through two inverters, as in the first
cut (section 1.3).

3. Results
==========

3.1 Pulse bench
---------------

The pulse bench runs without any XSPICE instance. The table below gives
its figures for the final cell (signoff sim, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Area, uVs (limit 34.4 to 45.5)
     - Width, ms
     - leak_pa (mean)
     - leak_peak_pa
   * - typical
     - 40.035 (typical limit 39.6 to 40.4)
     - 1.0019
     - 0.046
     - 0.708
   * - slow_cold
     - 44.250
     - 1.1074
     - 0.000
     - 0.003
   * - fast_hot
     - 34.803
     - 0.8711
     - 4.03
     - 61.0

The area follows cap_cmim, which the kit moves by -10% (bcs) and +10%
(wcs), plus the +2.6% of the ramp current at fast_hot. Every corner is
met, with 1.2% of margin at fast_hot. The mean reset leakage is within
the 20 pA budget at every corner; the peak at fast_hot (61 pA) is not, and
lasts only while the ramp is below the follower's 20 mV floor. Resetting
the ramp to a small positive level from the vref/3 divider would remove
it and is not done.

Hand runs of the same deck at the two crossings gave the figures below
(final cell, configuration's options).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Area, uVs
     - leak_pa (mean)
     - leak_peak_pa
   * - ss, 0 C, 1.32 V, wcs
     - 44.083
     - 0.000
     - 0.003
   * - ff, 70 C, 1.08 V, bcs
     - 35.039
     - 4.01
     - 60.9

3.2 Linearity bench
-------------------

The linearity bench now starts from the operating point with the ramp
above its trip, which clears the flip-flop through the pulse former's own
clear, and holds no XSPICE bridge.

The table below gives the bench at each corner (signoff sim, schematic,
one ngspice thread; wall time on the shared machine).

.. list-table::
   :header-rows: 1

   * - Corner
     - error_pct (limit 4)
     - slope_uvs
     - Wall time, s
   * - typical
     - 0.0358
     - 37.685
     - 313
   * - slow_cold
     - 0.1757
     - 42.847
     - 295
   * - fast_hot
     - 0.0227
     - 30.581
     - 314

Every corner runs to its end and meets the row on the schematic; the
specification judges it with the extracted filter, which is not drawn yet.
The first cut's bench with its bridge took 12 to 13 CPU minutes a corner.

3.3 Channel
-----------

The table below gives the whole-channel and last-step benches with the
final cells (signoff sim, schematic).

.. list-table::
   :header-rows: 1

   * - Bench
     - typical
     - slow_cold
     - fast_hot
   * - channel rate_hz (limit 80 to 120)
     - 92.615
     - not run
     - 76.368
   * - channel supply_ua (limit 6, typical)
     - 1.724
     - not run
     - 1.785
   * - last_step error_codes (limit 1)
     - 0 (centre 26; 864 and 766 CPU s)
     - 0 (centre 27; 806 and 712 CPU s)
     - 2 (centre 25; 968 and 837 CPU s)

channel_rate is not met at fast_hot. The pulse there is 34.80 uVs, 13%
below typical, as cap_cmim's bcs corner sets it, and the filter follows
the pulse train with a gain of 0.879 at fast_hot against 0.941 at typical
and 0.968 at slow_cold (linearity slope_uvs over the pulse area), so the
channel reads 76.4/s. The pulse alone would need about 36.5 uVs at
fast_hot; with the pulse_area window and typical held at 40.0 that leaves
the filter's gain as the lever, or a ramp current that falls with the
capacitor's corner, which this cell does not have.

last_step misses at fast_hot for the same reason: the centre code comes
from the ideal-block search with the plan's pulse-area factor of +11% at
fast_hot (godrate/study.py), while the channel's pulse there is now 13%
short, so the step from 24 moves down to 23. Each last-step run took 712
to 968 CPU seconds, against 872 to 1107 for the first cut.

3.4 Power-up pulse
------------------

A power-up pulse can reach the filter. Hand runs of the start-up deck
(supplies ramped from 0 in 100 us, no initial conditions, the bench's
100 us maximum step, stopped at 6 ms) gave one pulse from 0.050 to
1.053 ms at typical (39.3 uVs on vpulse) and from 0.053 to 1.169 ms at
slow_cold (41.3 uVs), and none at fast_hot: the flip-flop comes up set
while the supply ramps, and the ramp then ends the pulse like any other.
It adds one pulse's area to a filter that is still settling from 0 V, and
the start-up bench at typical settles in 194.65 ms (signoff sim, 47 s
wall), against the 640 ms lockout. The same hand deck with a 10 us maximum
step stopped on 'timestep too small' at 83.7 us at typical, during the
supply ramp and that pulse's rise; the bench's own step does not.
