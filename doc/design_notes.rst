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
configuration's spice options, let every bench run to its end. Section 1.10
later relaxed them to 1e-14 and 1e-15.

1.7 Simulation cost of the DAC decoder
--------------------------------------

A transmission-gate tree of 252 devices made the DAC two thirds of the
channel's CPU time. The decoder is now an NMOS pass tree (the taps lie
between 0.248 and 0.5 V, so the pass devices keep more than 0.58 V of Vgs),
and the 61 units below tap 63, which only set the string current, are one
resistor of the same width.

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

1.9 Code changes through the cosim bridge
-----------------------------------------

The first last_step run at slow_cold stopped on 'timestep too small' at
1.38501 s, the instant at which the logic put out its end code (28 to 27).
A 40 ms channel deck that changes the preset pins by hand (the code follows
preset while the logic is idle) stopped in the same way at slow_cold on 28
to 27, 28 to 30 and 27 to 26, on 28 to 31 and 28 to 24 on a detected spike,
and at typical on 28 to 27 on a detected spike; 28 to 29 on a spike and 28
to 24 between spikes at slow_cold, and 28 to 27 between spikes at typical,
ran. The change of 28 to 27 on a spike at
slow_cold also stopped with the tight tolerances, with trap integration and
with a resistor of 10 or 1000 TOhm from every node to ground, and 27 to 26
with trap integration. The same change of 27 to 26 from PWL sources through
the kit buffers ran. Every failure fell on the instant at which the
dac_bridge outputs began their 1 us ramps.

Fix: the bridge outputs ramp over 10 us (benches/include/logic_cosim.spice).
The kit buffers still give the decoder sharp edges. With it the same deck
runs 28 to 27 (between spikes and on a detected spike), 28 to 30 and 27 to
26 at slow_cold, 28 to 27 at typical, and 28 to 27 and 28 to 30 at
fast_hot. These were hand runs of that deck outside signoff; the last_step
bench at every corner is the standing check.

1.10 Solver tolerances and the cost of a detected spike
-------------------------------------------------------

A 120 ms channel deck at typical (preset 12, the periodic 100/s template
from 20 ms) took 396 CPU seconds at reltol 1e-4, abstol 1e-15 and chgtol
1e-17, against 78 CPU seconds with the spikes held off. Each detected spike
cost about 35 CPU seconds and 3000 accepted time steps, which puts the
channel at about 3800 CPU seconds per simulated second while it detects
100/s. The time steps gather at four edges: the rise of det and the
flip-flop's set (about 600 steps), the fall of det (about 460), and the end
of the pulse (about 1070), where the ramp comparator clears the flip-flop,
the reset switch empties the ramp and the clear returns. Each is a slow
comparator output crossing a buffer's threshold while the flip-flop's
inputs sit near mid-supply.

Fix, first step: chgtol 1e-15 and abstol 1e-14 in the configuration's spice
options. On a 50 ms deck with three detected spikes this takes 2.1 to 2.2
times less CPU at slow_cold, typical and fast_hot, and moves the pulse
widths and the mean of vrate by less than 1e-5 relative. The channel bench
at typical reads 92.5/s and 1.686 uA as with the tight settings (92.5/s and
1.69 uA in the CI run of 2026-12-23), in 8.0 CPU minutes against 22. A
looser setting does not serve: reltol 3e-4 or 1e-3 with chgtol 1e-15 stops
on 'timestep too small' at slow_cold (during the supply ramp, or at the
first pulse end), and chgtol 1e-14 at reltol 1e-4 turned the third pulse
of the deck into a 0.21 ms one. A maximum step of 1 ms in place of 100 us
saved another 12% and is not used. The remaining cost sits in the four
edges above and is a matter for the pulse former and the comparators'
buffers, not for the solver. The deck runs were hand runs outside signoff.

The pulse bench, which then had no event-driven instance, read a 0.21 ms
pulse (8.4 uVs) at slow_cold with these tolerances in a CI run, against
1.157 ms with the tight ones: the clear edge ends the pulse early, as in the
linearity bench of section 1.12. The bench now keeps the same adc_bridge on
vdd and reads 46.23, 39.975 and 62.75 uVs at slow_cold, typical and
fast_hot (`signoff sim signoff/godrate.toml pulse`, schematic), against
46.2, 39.98 and 62.8 with the tight tolerances. Every bench that holds the
pulse former now has an event-driven instance: the logic's d_cosim in the
channel, start-up and last-step benches, the bridge on vdd in the pulse
and linearity benches. The clear edge's dependence on the integration is a
fragility of the pulse former that its rework must remove.

1.11 Rate-path offset bench
---------------------------

The first rate_offset bench ramped the input through the trip twice, a
coarse pair over 100 mV and a fine pair over 3 mV about the coarse trip,
and 7 of its 30 samples gave no value. Three of those have offsets beyond
the coarse span (-111.5, +81.5 and +61.0 mV). With the present solver
tolerances a run that crosses the trip can also stop on 'timestep too
small'. The bench now searches settled levels instead: a bisection on
operating points finds the comparator's trip on vrate, and a secant search
finds the DC state of the whole path with the comparator input 0.5 mV on
either side of it, each run stopping before the comparator flips. Every one
of the 30 samples gives a value, within 0.1 mV of the old bench where both
measured, in about 20 CPU seconds a sample; a run with no trip within
150 mV at the comparator or 300 mV at the input fails.

The bench showed two properties of the present rate path. The comparator's
input gates draw about 3.5 pA each, against the few picoamps that the
filter's output can supply near balance, so vtref moves by up to 0.5 mV per
mV of vrate near the trip. And in one sample of another seed (20008) the
main filter holds vrate 32.7 mV above vtarget with its input 150 mV below
it: with minimum-size division units a large mismatch can leave the filter
unable to follow at all. Both go with the offset closure.

1.12 Linearity bench at the corners
-----------------------------------

The first linearity bench started each run with an initial condition on
the flip-flop's output. At fast_hot the operating point then left the
flip-flop set, so a pulse fired before the first spike, and at slow_cold
the run stopped on 'timestep too small' at 1.08 ms, where that first pulse
ended. The bench now starts each run with the ramp node above its trip
point, so that the operating point holds the flip-flop in reset, and keeps
one XSPICE bridge (an adc_bridge on vdd): without an event-driven instance
ngspice integrates the reset edge differently and still stops at
slow_cold. With both, the bench printed 0.181% at slow_cold and 0.023% at
fast_hot (`signoff sim signoff/godrate.toml linearity --corner slow_cold`,
and fast_hot, with the tolerances of section 1.6, schematic), in 13 and 12
CPU minutes. Section 3 gives the CI run's figures with the present
tolerances.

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
     - sigma 30.5 mV over 30 samples at typical, every sample measured
       (`signoff sim signoff/godrate.toml rate_offset`, section 1.11)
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
   * - last_step
     - 2 codes at fast_hot (CI run of 2026-12-24)
     - Follows the pulse area at fast_hot, and the centre code comes from
       the ideal-block search, not the model. One attempt (the bench in CI
       at every corner); the pulse area closure and the model come next.
   * - detection comparator mean offset
     - +5.2 mV at typical, +7.4 mV at fast_hot (detect_offset bench without
       mismatch)
     - Not a row (the row is sigma, 2.35 mV over 30 samples, met). The
       first stage rests at 0.84 V while the first inverter trips at 0.50 V.
       Raising the inverter's trip point is the fix, not yet made.

3. Figures of the CI run
========================

The CI run on a clean clone (`.ci/run`, 2026-12-24, schematic netlists)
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
     - 46.23 uVs at slow_cold, 62.75 uVs at fast_hot
     - See section 2; typical is 39.98 uVs. An earlier CI run the same day,
       before the pulse bench gained its bridge, read 8.4 uVs at slow_cold
       (section 1.10).
   * - rate_offset
     - sigma 30.5 mV over 30 samples
     - Every sample gives a value (section 1.11); the offset closure is
       open.
   * - last_step
     - 2 codes at fast_hot; 0 at slow_cold and typical
     - The centre code (25 at fast_hot) comes from the ideal-block search
       with the budgeted pulse area of +11%, while the channel's pulse
       there is 57% long, so the step from 26 finds the rate high and
       moves up. Each run took 872 to 1107 CPU seconds.

The linearity row reads 0.034, 0.178 and 0.020% at typical, slow_cold and
fast_hot in the same run, met on the schematic; the specification judges it
with the extracted filter, which is not drawn yet.
