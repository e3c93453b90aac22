.. ===========================================================================
.. design_notes.rst  Design failures met on godrate, causes and fixes
.. ===========================================================================

====================
godrate design notes
====================

1. Design failures
==================

Each failure below was met in a simulation of the first cut at the typical
corner unless another corner is named. The circuits are schematics with the
kit's models (ngspice 45, IHP SG13G2 sg13_lv).

1.1 Gate current into vrate
---------------------------

The plan budgets 30 fA of gate and junction current into vrate at fast_hot.
A thin-oxide PMOS of 30u/30u biased at 2 nA with its gate at 0.5 V carries
8 to 23 pA of gate current at fast_hot, and geometries of 1000 um2 carry 11
to 185 pA, depending on the drain voltage and W/L. With the well tied to the
source it is still 6 to 53 pA. A 1 um2 gate alone carries 0.1 to 0.4 pA.
Divided by the filter's 1 nS, these currents move vrate by 10 to 185 mV,
against a 4 mV signal at 100/s, and the area that the offset rows need rules
out small gates.

Fix: the channel carries a second, identical rate filter, the replica, with
vtarget on its input. The rate comparator compares vrate with the replica's
output vtref. Both nodes see the same gate current, the same systematic OTA
offset and the same follower gain, so at balance they cancel to the matching
of the two filters. The gate current's own mismatch is not in the kit's
mismatch model, so the rate_offset figure does not contain it.

1.2 Leakage of long NMOS devices at picoamp densities
-----------------------------------------------------

The first OTA had the plan's PMOS pair and a 20:1 NMOS division mirror with
4u/20u units. Its operating point settled with vrate at 25 mV: the output
unit conducts 178 pA at Vgs = 0 at typical, more than the largest divided
current of about 100 pA. Long lv NMOS devices carry 1 nA at a Vgs of 5 to
30 mV at typical, and a minimum device carries 37 pA at 9 mV at fast_hot, so
an NMOS diode at tens of picoamps per unit sits in triode.

Fix: the pair is NMOS and bump-linearised, path 1 divides in PMOS (whose
long devices keep 0.1 to 0.3 V of Vsg at 37 pA), and path 2 turns its current
in PMOS at full value and divides it in an NMOS mirror made of short devices
in series. Short devices keep a higher threshold, and the diode (five
devices of 20 fingers of 0.15u/0.13u) runs at the density of the output
(five single fingers in series), so both sit at the same Vgs of about 0.2 V at
typical. At fast_hot this diode still falls to about 0.08 V; the corner
figures of the filter rows show what remains.

1.3 Division ratio set by finger width
--------------------------------------

With a 0.3 um output unit against a 6 um diode the PMOS division came to 1:15
and the NMOS series division to 1:23, and the filter settled 17.5 mV above
its input. Every division device now repeats the output unit's finger
width (ng fingers of the same width), which brought the standalone offset to
2.5 mV at typical. The replica removes the rest at the comparator.

1.4 The channel's operating point does not converge
---------------------------------------------------

Each block converges alone, and the channel without either the replica or
the rate comparator converges, but the whole channel fails dynamic and true
gmin stepping and source stepping. ngspice then falls back to a transient
operating point, which leaves the 20 pF nodes near 11 mV. The benches of the
whole channel therefore start from supplies and references ramped in
200 us, with .ic on vrate, vtref and the ramp node.

1.5 Flip-flop state lost on det edges
-------------------------------------

The first pulse former had a six-NAND edge-triggered flip-flop. With a 10 us
maximum step, a det edge from the detection comparator made it fire on the
falling edge or not at all, through a momentary low on the clear input; with
a 100 ns maximum step it worked but cost 190 s of CPU for 30 ms. The cell now
uses the kit's sg13g2_dfrbp_1, which holds its state at the same steps.

1.6 Absolute current tolerance
------------------------------

At ngspice's default abstol of 1 pA the filter's picoamp currents are not
resolved, and channel runs stopped on 'timestep too small' at det edges and
during the supply ramp. abstol = 1e-15 and chgtol = 1e-17, in the signoff
configuration's spice options, let every bench run to its end.

1.7 Simulation cost of the DAC decoder
--------------------------------------

A transmission-gate tree of 252 devices made the DAC two thirds of the
channel's CPU time. The decoder is now an NMOS pass tree (the taps lie
between 0.248 and 0.5 V, so the pass devices keep more than 0.58 V of Vgs),
and the 61 units below tap 63, which only set the string current, are one
resistor of the same width.

2. Unmet limits
===============

Each limit below is not met by the first cut. Every one is open in
signoff/pending with its figure.

The table below lists the unmet limits known before the sign-off run, with
the run that measured each and the attempts made so far. All figures are
from schematics. Section 3 adds the figures of the CI run.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Row
     - Best figure
     - Cause, attempts and next step
   * - rate_offset
     - sigma 8.85 mV over 3 mismatch samples at typical
       (`signoff sim ... rate_offset --samples 3`)
     - The 20:1 division is built from minimum-size units (0.15u/0.13u NMOS
       in series, 0.5u/20u PMOS) for the leakage reason of section 1.2, and
       the comparator pair is 1u/20u for the loading reason of section 1.8.
       One attempt (the first cut). The offset closure needs large-area
       division units that still run at a high current density, which is
       open.
   * - pulse_area at the corners
     - 39.98 uVs at typical after the capacitor change; before it 49.1
       (slow_cold) and 66.7 (fast_hot) with 42.5 at typical
     - The ramp reset switch (stacked lv NMOS) leaks about 1 nA at fast_hot
       against a 2 nA ramp, and the ten-device series division of ib_ramp
       moves by -5% to +10% over the corners. Attempt 1: the ramp capacitor
       was resized to 64.3u x 64.3u to centre typical. An hv switch would
       leak 0.9 pA but the channel uses sg13_lv devices only; a reset switch
       held off below its source, and a ramp current taken from one bias
       unit and divided 10:1 in parallel PMOS units, are the next attempts.
   * - detection comparator mean offset
     - +5.2 mV at typical, +7.4 mV at fast_hot (detect_offset bench without
       mismatch)
     - Not a row (the row is sigma, 2.35 mV over 30 samples, met). The
       first stage rests at 0.84 V while the first inverter trips at 0.50 V.
       Raising the inverter's trip point is the fix, not yet made.

1.8 Rate comparator loading vrate
---------------------------------

The first channel run read 70.5/s at typical with pulses of 42.5 uVs: the
filter's mean rose only 0.66 times the mean of vpulse. The filter alone
follows with a gain of 0.96, but the rate comparator's input gate (a 20u/20u
PMOS pair) adds a gate-current conductance of about 0.35 nS at vrate, a
third of the filter's Gm. The gate current scales with the gate's width
rather than its area (a 2u/2u gate loads more than a 1u/25u one), so the
comparator pair is now 1u/20u and the filter's pair 4u/50u. With ten short
devices in series in the NMOS division for output resistance, the mean gain
of the filter with its comparator is 0.937 in a 40 mV pulse-train run at
typical (ideal 1.88 nA bias sinks).

3. Figures of the CI run
========================

The CI run on a clean clone (`.ci/run`, 2026-12-23, schematic netlists)
gives the unmet figures below. The README's results table holds every row.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Row
     - Figure
     - Note
   * - channel_rate
     - 137.8/s at fast_hot
     - Follows the pulse area at fast_hot; typical (92.5/s) and slow_cold
       (101.4/s) are met.
   * - pulse_area
     - 46.2 uVs at slow_cold, 62.8 uVs at fast_hot
     - See section 2; typical is 39.98 uVs.
   * - rate_offset
     - sigma 11.9 mV over 23 samples
     - 7 of 30 samples trip outside the bench's fine sweep of 1.5 mV about
       the coarse trip point and give no value; the bench's window must grow
       with the offset closure.
   * - linearity
     - 0.036% at typical; no value at slow_cold and fast_hot
     - slow_cold stops on 'timestep too small' at 1.1 ms; at fast_hot a pulse
       fires before the first spike of the 200/s run. The row is judged on
       the extracted filter, which is not drawn yet.
   * - last_step
     - not run
     - Two whole-channel steps of 1.4 s each took more than 30 CPU minutes a
       run at typical; the bench runs as `make last-step`.
