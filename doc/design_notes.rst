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
46.2, 39.98 and 62.8 with the tight tolerances. The bridge was later found
to act only through the truncation tolerance: ngspice sets trtol to 1 in
any deck with an XSPICE instance (section 5.2.2). The configuration now
sets trtol 1 for every deck, and the pulse and linearity benches hold no
bridge.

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

With the rebuilt filter this bench gave no value: vrate and vtref are now
follower outputs, and holding them no longer fixes the filter's state.
Section 8.1 describes the present bench.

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
CPU minutes. The bridge's effect was the trtol of 1 that ngspice imposes
with it (section 5.2.2), and section 1.15 gives the bench's present start.

1.13 Rate comparator stuck high
-------------------------------

The rebuilt rate_offset bench (section 8) found rate_hi high for every
input within 4 mV of vtref at typical. The mirror load MND/MNO was 40u/69u
(W/L 0.58) so that its gate-source voltage stayed low at 50 nA, and long lv
NMOS have a threshold near 0.2 V: the diode sat at 63 mV at typical and
26 mV at fast_hot (DC runs of a bench diode at 50 nA). MNO was then not
saturated, the first stage's gain was about 5, and the second-stage device
MN2 (20u/17.25u) needed 97 mV at 100 nA, which o1 never reached. The
earlier trip figure of -0.146 mV was the design value of the MB trim, not a
measured one.

Attempt 1: MND/MNO 6u/460u (W/L 0.013, 0.27 V at 50 nA) and MN2 1u/30u. A
slow triangle on vrate against a fixed vtref (bench deck, 0.25 mV/ms, the
mean of the rising and falling trips) gave trips of +0.24, -0.30 and
+3.29 mV at typical, slow_cold and fast_hot. The fast_hot shift is the gate
current of 5520 um2 of thin-oxide gate on dn, which only the diode side
pays: the same bench with a 300 um2 load read +0.39 mV there.

Attempt 2: a source-follower helper on the mirror gates. It rang, and the
triangle runs stopped on 'timestep too small' at typical and fast_hot: the
40 pF gate node and the high-impedance diode drain form two close poles.

Fix: MND/MNO 2u/150u and MN2 4u/150u. MN2 has the same length and twice
the width, so at 100 nA it sits at the diode's gate-source voltage, and its
gate puts the leakage of both mirror gates on o1 as the mirror puts it on
dn. The triangle reads -0.06, -0.03 and -0.06 mV at typical, slow_cold and
fast_hot. A 3u/230u version read -0.03 and +0.03 mV at typical and
slow_cold and stopped on 'timestep too small' at fast_hot. The price is
matching: 300 um2 a device in place of 2760 (section 8.2).

1.14 Filter start from a guessed level
--------------------------------------

The divided currents of the rate filter (35 to 58 pA) slew its 23 pF node
at about 2 mV/ms, and the follower's gate-source voltage that separates vc
from vrate moves from 0.06 V (fast_hot) to 0.29 V (slow_cold). A bench that
starts vc from one guessed level is then a few tenths of a volt off at some
corner and does not settle before its first reading. The CI run read
3307/s at typical with vrate alone held, and the channel bench at slow_cold
read 8430/s with vc started 0.18 V above vrate (zero-rate level 0.169 V at
0.13 s).

Fix: every bench that reads the filter after a start holds it with a bench
servo: a behavioural current source into each capacitor node, 1 uA at most
and 20 uA/V, drives vrate to the level it takes with a quiet input (vmid,
or the input itself in the offset bench) and vtref to vtarget, and lets go
before the first reading.
The mirror gates need tens of milliseconds to settle from the supply ramp:
released at 20 ms, the servo left both outputs 11 mV off, and released over
100 to 120 ms it left them on their own offsets. The channel bench at
slow_cold then read 82.6/s (signoff sim, extracted filter). The start-up
bench keeps no servo, since the start-up itself is under test.

1.15 Linearity bench operating point
------------------------------------

With the reworked pulse former the linearity bench's operating point, with
the supply on at time zero, fails on the T-switch's middle node (singular
matrix at xpf.t7), and the transient operating point then stopped on
'timestep too small' in six of the bench's runs at typical. The bench now
ramps its supply and references in 200 us with the ramp node started above
its trip point, so that the pulse former's clear holds the flip-flop reset
through the ramp. In a 2 ms probe of each run the pulse output stayed below
0.16 V at every corner before the first spike.

1.16 Slow tail of the filter's inner nodes
------------------------------------------

Three benches showed that the rate filter keeps a state in its inner nodes
far longer than its 20 ms time constant. In the linearity bench at typical,
a servo that held vrate 10 mV above its balance for 100 ms left the
zero-rate level 1.8 mV low 0.3 s later, and a servo that made vrate follow
a low-passed vpulse left the 20/s level 1 mV below the zero level. In the
loop bench at typical the operating point pinned at the state of a 1 s
settling run converged on a solution that drew 0.5 nA from the pin,
although the node voltages of the settling run moved by no more than
24 uV between 1 s and 2 s. In the rate_offset bench the coarse and fine
readings of one sample differ by up to 1.2 mV (section 8.3). The node that
holds the state was not found; the diode nodes of the divisions and the
turn's buffer node t2 are the high-impedance candidates.

Fix in the benches: no bench forces the filter away from its balance. The
servo holds the filter only at the level it settles to with a quiet input
(vmid, or the input itself), and the linearity bench runs its five rates
in one transient, rising from rate to rate, with 160 ms of settling before
each window. The filter itself is unchanged, and the tail is open.

1.17 Loop bench operating point
-------------------------------

The loop bench pins vrate and vc at the state of a 1 s settling run and
finds the operating point for the AC runs. With the 2u/150u comparator load
that point failed at slow_cold (DC solution failed), a comparator
reference 30 mV down moved the failure to typical, and pinning every named
inner node through chokes failed at every corner. Starting every named node
from its settled voltage (a nodeset from the settling run's wrnodev) and
accepting source-stepping warnings in the settling run gave 85.36, 85.85
and 84.59 degrees at typical, slow_cold and fast_hot. At the range
crossings the same bench still fails at two of four (section 9).

1.18 Last-step run stopped in the supply ramp
---------------------------------------------

At slow_cold the last-step run from preset 28 stopped on 'timestep too
small' at 0.15 ms, in the supply ramp, while the run from preset 26 went
on. Newton's operating point at time zero had failed (gmin and source
stepping, singular matrix at the reset T-switch's nodes), and ngspice's
transient fallback left a state from which the ramp could not be followed.
A hand run of the same deck to 2 ms reproduced the stop. The deck now
starts the transient without an operating point (uic): the supplies and
references start at zero, so every node at zero is the consistent state,
and the capacitor nodes take their .ic values. The hand run then passed
the ramp, and the bench's run at slow_cold (`signoff sim
signoff/godrate.toml last_step --corner slow_cold --out build/work/ls_sc`,
extracted filter, the pulse former before section 5.2.4) ran both steps
to their end: from preset 26 to code 25 and from 28 to 27, against the
ideal-block centre code 27, an error of 2 codes. Each run took 35 and
39 CPU minutes.

1.19 Mirror bench operating point
---------------------------------

The mirror bench settled the filter in a 1 s transient from a held start;
at fast_hot the transient aborted and at the other corners it ran for over
15 CPU minutes. At abstol 1e-14 Newton finds no operating point of the
filter, and even a single kit PMOS with its terminals held fails at that
tolerance and converges at 1e-12. The bench now sweeps the bias reference
from ten times ibias down to ibias in 100 steps, each point starting from
the last, and reads the last point: Newton converges at ten times the bias
at every corner. Each corner takes under 1 CPU second (section 4.2).

2. Unmet limits
===============

The table below lists every limit that is not met, with its best figure,
the run that made it and the attempts recorded. Section 3 gives the CI
run's figures for every row.

.. list-table::
   :header-rows: 1
   :widths: 18 26 56

   * - Limit
     - Best figure
     - Cause, attempts and next step
   * - rate_offset (sigma at most 0.4 mV, 30 samples)
     - 23 of 30 samples give a value, sigma 0.41 mV over those (CI run of
       2026-12-24, extracted filter)
     - Three recorded attempts (section 8.3): the first cut read 30.5 mV;
       the rebuilt filter with the 2u/150u comparator load reads 0.41 mV
       over the samples that measure; a bench that settles to 0.9 s read
       0.74 mV over 27 samples, with the filters still moving in its
       window. The written budget is 0.330 mV at the comparator load's
       measured weight (section 4.3). The filter's slow tail under
       mismatch (section 1.16) bounds the row; it was not found.
   * - last_step (at most 1 code)
     - 0, 2 and 0 codes at typical, slow_cold and fast_hot (CI run of
       2026-12-24, commit 7e6cdea, extracted filter)
     - Each 1.39 s run takes 37 to 48 CPU minutes, and the bench now has
       90 minutes; the slow_cold stop in the supply ramp is mended
       (section 1.18). The channel runs at
       about 3000 CPU seconds per simulated second on the extracted filter
       (section 6.5). The centre code still comes from the ideal-block
       search, since the model does not exist, so the row is not judged as
       the specification states it.
   * - Channel speed (plan: 300 CPU s per simulated second)
     - about 1200 on the schematic filter, about 3000 on the extracted one
     - Section 6. The threshold DAC takes about half of the channel's
       cost, mostly in its 65 rppd resistors (section 6.6); a DAC with few
       resistors is the next step, not built.
   * - CI budget (240 core-minutes)
     - 456 CPU minutes, 73 minutes of wall time (CI run of 2026-12-24,
       commit 7e6cdea)
     - The six last-step runs take about 250 CPU minutes, and the channel
       and linearity benches about 25 to 30 CPU minutes each a corner.
   * - Current into the capacitor node (R10 budget 1 pA at fast_hot)
     - 1.12 pA at fast_hot (mirror bench, DC sweep, schematic filter)
     - MP1C's drain junction and gate-drain overlap give 0.81 pA of it
       (section 4.2). A narrower or shorter cascode, or its n-well taken
       to its source, is the next step; not tried.
   * - Turn ratio (R11: within 2%)
     - 0.962 at slow_cold; the error, -1.35 pA, meets 2 pA (mirror bench)
     - The output conductance of the 700 um devices between the diode's
       and the output's drain voltages (section 4.2).
   * - Division ratios (R11: within 2% and 2 pA)
     - 0.932 to 0.962 and -2.1 to -2.5 pA at every corner (mirror bench)
     - Gate current of the 1120 to 1400 um2 PMOS mirror devices into d1
       and d2, and at slow_cold 68 mV across MP1O (section 4.2). The same
       in both paths within 0.35%, so it scales Gm.
   * - output_noise (stretch, 100 uV)
     - 130.0, 138.7 and 131.6 uV (CI run, extracted filter)
     - A stretch row: printed, gates nothing.

3. Figures of the CI run
========================

The run of `.ci/run` on a clean clone with an empty HOME on 2026-12-24
(commit 7e6cdea) ended with SIGNOFF OPEN for the channel and SIGNOFF PASS
for the drawn filter, exit status 0, in 73 minutes of wall time and 456 CPU
minutes. Every transistor row below simulates the extracted rate filter and
replica, with the other cells from their schematics; the pulse bench sees
the extracted filter only as its load. The table below gives each row.

.. list-table::
   :header-rows: 1
   :widths: 26 18 18 18 20

   * - Row
     - typical
     - slow_cold
     - fast_hot
     - Status
   * - channel_rate, Hz
     - 96.81
     - 82.59
     - 85.17
     - met
   * - supply_current, uA
     - 1.890
     -
     -
     - met
   * - pulse_area, uVs
     - 40.00
     - 44.14
     - 34.91
     - met
   * - filter_tau, ms (rate_filter configuration, layout)
     - 20.11
     - 24.39
     - 17.55
     - met
   * - filter_stability, deg
     - 85.36
     - 85.85
     - 84.59
     - met
   * - startup, ms
     - 270.7
     - 419.0
     - 202.5
     - met
   * - linearity, %
     - 0.307
     - 0.518
     - 0.183
     - met
   * - rate_offset, mV
     - 23 of 30 samples, sigma 0.41 over those
     -
     -
     - open
   * - last_step, codes (centre from the ideal-block search)
     - 0
     - 2
     - 0
     - open
   * - output_noise, uV (stretch)
     - 130.0
     - 138.7
     - 131.6
     - missed, gates nothing

Every transistor row now prints its figure at every corner. The last-step
runs end at code 25 from presets 24 and 26 at typical and fast_hot, and at
25 and 27 from presets 26 and 28 at slow_cold, where the ideal-block search
puts the centre at 27; each run took 2217 to 2854 CPU seconds. The pulse
bench's reset leakage peaks at 0.005, 0.001 and 0.271 pA. The detection
offset (2.35 mV over 30 samples) and the DAC rows (INL 0.051, DNL 0.014
LSB, no reversal) are unchanged. The tail fault
(tests/faults/tail_ratio_doubled.patch, schematic and layout script alike)
was caught by filter_tau, and the layout fault
(tests/faults/pair_diagonal_crossed.patch) by LVS.

4. Rate path
============

4.1 Rate filter topology
------------------------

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

4.2 Mirror proof
----------------

The mirror bench (benches/mirror.sp with benches/mirror.py) puts a 0 V
ammeter on each mirror terminal of a copy of the schematic filter and prints
the terminal ratios and the current into vc that passes no cascode channel.
The copy is made from build/netlist/rate_filter.spice, the schematic netlist
that `make netlists` writes, and not from $SIGNOFF_NETLIST: godrate.toml
gives rate_filter a layout key, so that netlist holds the extraction, whose
devices (X0, X1, ...) have no schematic names. The proof is a proof of the
schematic's mirror devices (XM1, XMP1C, ...). The bias cell still comes
from $SIGNOFF_NETLIST. The bench stops if the netlist is older than
cells/rate_filter.sch.

The bench reads the settled filter as its DC operating point. The capacitor
is open at DC, so this is the state that a transient reaches once it has
settled. At the project's abstol of 1e-14, Newton finds no operating point
from scratch at slow_cold or fast_hot. ngspice then falls back to a short
transient, which leaves the large gates unsettled (vrate 0.28 V at fast_hot)
or does not end within 10 minutes (slow_cold). A plain op converges at
abstol 1e-12, but that tolerance is the size of the leakage being read. At
ten times the bias current Newton converges at every corner. The deck
therefore runs a DC sweep that takes the bias reference from 10 x ibias down
to ibias in 100 steps of 2.3%, each point starting from the last, and it
reads the last point. The loop is closed and nothing is held. mirror.py
rejects a log that shows a transient-op fallback and a point whose vrate is
more than 10 mV from vpulse.

The bench lowers gmin to 1e-16 S for itself. At the default 1e-12 S each
probe node carried about 1 pA to ground, and in the earlier transient bench
that read as 1.4 pA of false leakage into vc at typical. In the DC sweep, a
check run at 1e-12 S gave the same figures within 1e-4 in the ratios and
0.001 pA in the currents into vc. Each corner takes 0.7 to 0.9 CPU s in
ngspice. The 1 s transient that the bench used before stopped at fast_hot
and ran for over 15 CPU minutes at the other corners.

The table below gives the figures at each corner for the final netlist,
schematic filter, from `signoff sim signoff/godrate.toml mirror --corner
typical,slow_cold,fast_hot -j 2 --out build/work/mirror_final`. A division
ratio is 20 times output over input. A division error is the output less
1/20 of the input. The turn ratio is output over input at the terminals.
The budgets come from the review (R10 to R12): each mirror that carries the
divided current must be within 2% and 2 pA at every corner, and the current
into vc must be at most 1 pA at fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - Budget
   * - div1_ratio
     - 0.952
     - 0.932
     - 0.959
     - 0.98 to 1.02: missed at every corner
   * - div2_ratio
     - 0.952
     - 0.933
     - 0.962
     - 0.98 to 1.02: missed at every corner
   * - div1_error_pa
     - -2.12
     - -2.50
     - -2.42
     - 2 pA: missed at every corner
   * - div2_error_pa
     - -2.17
     - -2.53
     - -2.19
     - 2 pA: missed at every corner
   * - turn_ratio
     - 0.978
     - 0.962
     - 1.013
     - 0.98 to 1.02: missed at slow_cold
   * - turn_error_pa
     - -0.94
     - -1.35
     - +0.76
     - 2 pA: met
   * - turn_in_pa
     - 42.9
     - 35.4
     - 56.1
     -
   * - leak_mfo_pa
     - -0.004
     - +0.004
     - -0.185
     -
   * - leak_mp1c_pa
     - +0.018
     - -0.005
     - +0.805
     -
   * - leak_mn3c_pa
     - -0.022
     - -0.016
     - +0.132
     -
   * - vc_leak_pa
     - 0.044
     - 0.026
     - 1.122
     - 1 pA at fast_hot: missed by 0.12 pA
   * - offset_mv (vrate - vpulse)
     - +0.72
     - +1.08
     - -0.52
     -
   * - vc_v
     - 0.688
     - 0.797
     - 0.565
     -

The ratios move by up to 5e-4 between runs with extra probes or another
gmin, which is within the solver's tolerance. At fast_hot, the leakage parts
agree within 0.001 pA with one device evaluated alone at its settled
terminal voltages.

Three figures miss their budgets. The filter's sizes were not changed.

* Current into vc at fast_hot: 1.12 pA against 1 pA. MP1C contributes
  0.81 pA of it. Evaluated alone at its settled voltages, MP1C draws
  0.37 pA of gate current from d1 (1.18 V) and 0.44 pA from its n-well
  (1.32 V). Most of this crosses at its drain on vc (0.56 V). With its
  source taken to the n-well, 0.34 pA of bulk current remains, and the gate
  sits 0.61 V above the drain but only 0.05 V above the source.
  MFO's gate carries 0.19 pA out of vc, and MN3C carries 0.13 pA, of which
  0.12 pA is gate current to t2. The figure is therefore set by MP1C's
  drain junction and its gate-drain overlap at 0.3 um width. The earlier
  1u/0.3u cascodes gave 3.1 pA. With vdd at 1.08 V at fast_hot (`--at
  vdd=1.08`) the figure is 0.72 pA.
* Turn at slow_cold: 0.962 (3.8% low) against 2%. Its error, -1.35 pA,
  meets 2 pA. Evaluated alone, the pair MN3D/MN3O gives 0.963 with MN3D's
  drain (t2) 0.50 V above sn and MN3O's (y3) 0.31 V above it. The error is
  the output conductance of the 700 um devices between those two drain
  voltages.
* Divisions: 4.1 to 6.8% low and 2.1 to 2.5 pA at every corner, the same in
  both paths within 0.35%.

  * At typical, the gates of the diode MP1D and the output unit MP1O
    deliver 7.0 and 5.0 pA into d1. That is 1.4% of the 882 pA that M1
    draws, and the diode's channel does not carry it. MP1O's own gate
    current also leaves its channel between its source (47.0 pA) and its
    drain (41.9 pA).
  * At slow_cold, x1 sits one MP1C source-gate voltage above d1, which
    leaves MP1O 68 mV of drain-source voltage against the diode's 298 mV.
    That alone costs 4.5%: evaluated alone, MP1O gives 0.939 of 1/20 of the
    diode's current at 68 mV and 0.982 at the diode's 298 mV.
  * At fast_hot, the gate currents into d1 add up to 32 pA (2.7% of the
    input), and MP1O's own gate current is 12 pA.

  The common part of the division error scales Gm. The difference between
  the paths (at most 0.35%, at fast_hot) reaches the offset.

4.3 Offset budget
-----------------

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
| M1/M2           | N    | 4200 / 4200    | 0.085    | 0.020  | 0.087  | 8%    |
+-----------------+------+----------------+----------+--------+--------+-------+
| MP1D/MP1O       | P    | 1400 / 1120    | 0.088    | 0.036  | 0.095  | 10%   |
+-----------------+------+----------------+----------+--------+--------+-------+
| MP2D/MP2O       | P    | 1400 / 1120    | 0.088    | 0.036  | 0.095  | 10%   |
+-----------------+------+----------------+----------+--------+--------+-------+
| MN3D/MN3O       | N    | 4200 / 4200    | 0.085    | 0.033  | 0.091  | 9%    |
+-----------------+------+----------------+----------+--------+--------+-------+
| One filter      |      |                |          |        | 0.185  |       |
+-----------------+------+----------------+----------+--------+--------+-------+
| Both filters    |      |                |          |        | 0.261  | 36%   |
+-----------------+------+----------------+----------+--------+--------+-------+
| MA/MB           | P    | 880 / 884      | 0.105    | 0.009  | 0.105  | 6%    |
+-----------------+------+----------------+----------+--------+--------+-------+
| MND/MNO         | N    | 300 / 300      | 0.318    | 0.093  | 0.331  | 58%   |
+-----------------+------+----------------+----------+--------+--------+-------+
| Comparator      |      |                |          |        | 0.347  | 64%   |
+-----------------+------+----------------+----------+--------+--------+-------+
| Rate path       |      |                |          |        | 0.434  | 100%  |
+-----------------+------+----------------+----------+--------+--------+-------+

The shares in the per-filter lines are shares of the path variance for
both filters together (twice one filter's line). The bump devices, the
cascodes and the followers carry no branch current or sit inside a loop,
and add no first-order offset. The comparator's load is weighted one to
one, an upper bound: at 0.27 V it sits nearer moderate inversion than the
input pair, and its weight gm_load/gm_in was not measured. Written for the
2760 um2 load that the plan's table assumed, the path came to 0.300 mV; the
300 um2 load that gate leakage forced (section 1.13) brings it to 0.434 mV
at weight one, above the 0.4 mV row.

The load's weight was then measured. An operating point of the rate
comparator alone, fed from the bias cell with both inputs at vtarget,
gives a transconductance of 0.591 uS for MND against 1.135 uS for MA at
typical (hand run of a scratch deck, schematic), a weight of 0.52. At that
weight the load pair refers 0.172 mV to the input, the comparator 0.202 mV
and the path 0.330 mV, with shares of 63% for the two filters, 10% for
MA/MB and 27% for the load. Section 8 sets the 30-sample figure against
it.

4.4 Rate comparator
-------------------

The rate comparator keeps its form: PMOS pair (MA on vrate, MB on vtref),
NMOS mirror load (MND, MNO), second stage MN2 with load MP2, and two
inverters. Its gate loading is the same on vrate and vtref. The tail runs at
100 nA, five units of ib_rc. MB is 0.45% wider than MA (20.09u against
20u), a trim meant to put the trip n UT x 0.0045 = 0.146 mV below zero.

The mirror load and the second stage were redesigned after the rate_offset
bench found the comparator stuck (section 1.13). MND and MNO are 2u/150u
(0.27 V of gate-source voltage at 50 nA), and MN2 is 4u/150u: at twice the
current it sits at the diode's gate-source voltage, and its gate carries
the leakage of both mirror gates, so that o1 and dn lose the same gate
current. A slow triangle on vrate against a fixed vtref (bench deck,
0.25 mV/ms, mean of the rising and falling trips, schematic) reads the
trips below.

+-----------+----------+---------------+
| Corner    | Trip, mV | Hysteresis at |
|           |          | 0.25 mV/ms, mV|
+===========+==========+===============+
| typical   | -0.06    | 0.32          |
+-----------+----------+---------------+
| slow_cold | -0.03    | 0.39          |
+-----------+----------+---------------+
| fast_hot  | -0.06    | 0.18          |
+-----------+----------+---------------+

The hysteresis is the comparator's delay at that slope and cancels in the
mean.

4.5 Time constant, stability and noise
--------------------------------------

The table below gives the block benches on the drawn filter's extraction
with the final cells (`signoff sim signoff/godrate.toml BENCH --corner
typical,slow_cold,fast_hot`; the step figures from the rate_filter
configuration's run of section 7.5.1). The first rows of the schematic
filter, before it was drawn, read 18.42, 22.78 and 15.68 ms.

+-------------------------------+---------+-----------+----------+
| Figure                        | typical | slow_cold | fast_hot |
+===============================+=========+===========+==========+
| filter_step tau_ms            | 19.97   | 24.35     | 17.30    |
+-------------------------------+---------+-----------+----------+
| filter_loop phase_margin_deg  | 85.36   | 85.85     | 84.59    |
+-------------------------------+---------+-----------+----------+
| filter_loop crossover_hz      | 7.14    | 5.86      | 8.04     |
+-------------------------------+---------+-----------+----------+
| noise output_uv (stretch)     | 130.0   | not run   | not run  |
+-------------------------------+---------+-----------+----------+

filter_step holds vrate and vc for its operating point and steps at
300 ms. filter_loop and noise settle for 1 s, pin vc and vrate through
1e15 H chokes, start every other named node from its settled voltage, and
accept stepping that fails where a later method converges, since the pin
current (at most 1 pA) shows that the point found is the settled one.
Section 1.17 gives the loop bench's failures. The noise figure is over the
stretch row's 100 uV; noise_post.py leaves the drawn filter's end dummies
out of its check that every device makes noise.

5. Pulse former
===============


Every figure below is from schematics with the kit's models (ngspice 45,
IHP SG13G2 sg13_lv). A figure marked *signoff sim* comes from
``signoff sim signoff/godrate.toml BENCH --corner CORNER``; a figure marked
*hand run* comes from a deck run outside signoff with the same corner
libraries and solver options, and is a design aid only.

5.1 Circuit
-----------

5.1.1 Ramp current
~~~~~~~~~~~~~~~~~~

The ramp current is taken from ibias by unit ratios in parallel only. The
bias cell's ib_ramp branch is now one cascoded unit of the 50-unit mirror
(20 nA), in place of a cascode over ten 1u/4u units in series. In the pulse
former a PMOS diode of ten 1u/20u fingers takes that unit, and one 1u/20u
finger feeds the ramp, 2.02 nA at typical. The ramp capacitor is 67.13 um
square (6.77 pF), which centres the typical pulse on 1.00 ms with the ramp
running from the reset level vref/9 to the trip at 4/9 vref (section
5.2.4).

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

5.1.2 Reset T-switch
~~~~~~~~~~~~~~~~~~~~

The ramp reset is a T-switch of two 0.15u/0.13u NMOS devices, both gated by
pulse_b, that resets the ramp to vrs (vref/9, 100 mV) rather than to
ground. While they are off, a unity-gain follower (PMOS pair 4u/2u, NMOS
mirror 1u/10u, 20 nA tail from ib) holds their middle node rs at the ramp
voltage, so the device on the ramp sees no drain-source voltage and a
negative gate-source voltage as soon as the ramp rises. The other device's
leakage is drawn from the follower, not from the ramp.

Minimum length is deliberate. A single-device run at ff and 70 C with
0.3 V on the drain and the gate at 0 V gave 157 pA for 0.15u/0.13u and
2.92 nA for 0.15u/1u (hand run): long lv NMOS devices have the lower
threshold, which is why the first cut's stacked 0.15u/0.5u switch leaked
about 1 nA.

The follower cannot pull rs below about 25 mV, because its mirror output
device enters triode; the reset level sits well above that floor (section
5.2.4). The pulse bench prints two figures: the mean magnitude of the drain
current of the device on the ramp over the pulse (leak_pa, the figure that
moves the pulse area) and its peak (leak_peak_pa).

5.1.3 Ramp comparator and clear
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ramp comparator keeps its first-cut stages: a PMOS pair against vtr
(4/9 vref, from the nine-unit divider that also gives vrs),
an NMOS second stage with a 20 nA load, a weak inverter on the slow node and
a minimum-length inverter that drives the flip-flop's RESET_B. The clear is
low from the trip until the reset has brought the ramp below vtr, a few
microseconds, so the flip-flop's reset is always complete.

At DC the ramp has no path to ground while the pulse is high, so its
current source takes it above vtr and the comparator clears the
flip-flop: an operating point with the flip-flop set is not consistent.
This is what now starts the linearity bench cleared (section 5.3).

5.2 Design failures and attempts
--------------------------------

5.2.1 Positive feedback on the comparator's second stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
the pulse (section 5.1.2).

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

5.2.2 Cause: the truncation tolerance, not the clear edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

5.2.3 NAND clear stops the linearity bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With trtol 1 and the NAND clear, the pulse bench read 44.235, 40.017 and
34.765 uVs at slow_cold, typical and fast_hot (signoff sim), but the
linearity bench at slow_cold stopped on 'timestep too small' (trouble with
node vmid) at the end of a pulse, at 117.819 ms in the 150/s run and at
43.65 ms in the 200/s run. The NAND releases the clear as soon as the pulse
falls, so the flip-flop's reset and its release form one fast loop. The
clear now comes from the comparator through two inverters, as in the first
cut (section 5.1.3).

5.2.4 Reset leakage below the follower's floor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reset T-switch (MRS0 on the ramp, MRS1 to the reset level, both
0.15u/0.13u and gated by pulse_b) leaked up to 61 pA into the ramp at
fast_hot against the R14 budget of 20 pA, while its mean over the pulse was
4 pA.

Cause: the ramp was reset to 0 V, and the follower that holds the middle
node rs at the ramp voltage cannot follow it there. Its output is the drain
of the NMOS mirror device MFO (1u/10u), which enters triode near the
ground rail, so at fast_hot rs stays at about 25 mV while the ramp starts
from 0 V. MRS0 then has its gate at 0 V, its source on the ramp and 25 mV
across it, and passes current from rs into the ramp until the ramp has
risen through the follower's floor. The table below gives the device's
current, the ramp and rs after the pulse's rise at fast_hot on the
unchanged cell (hand run of the pulse bench's deck with the ramp and rs
saved; its pulse figures equal the signoff sim ones).

.. list-table::
   :header-rows: 1

   * - Time after the rise, us
     - Ramp, mV
     - rs, mV
     - MRS0 current, pA
   * - 1
     - 0.4
     - 25.6
     - 65.4
   * - 20
     - 7.1
     - 28.7
     - 48.4
   * - 40
     - 14.1
     - 32.3
     - 34.8
   * - 80
     - 28.1
     - 40.3
     - 17.1
   * - 160
     - 55.7
     - 60.1
     - 3.1
   * - 320
     - 110.8
     - 108.7
     - 0.3

The follower tracks within a few millivolts only above about 60 mV, and the
current stays over 20 pA for about the first 70 us of each pulse.

Fix: the ramp is now reset to a positive level that the follower tracks.
MRS1's source goes to vrs instead of vss, and vrs and the comparator's
reference come from one divider. The three 3M units of the vref/3 divider
are cut into nine equal 1M units (0.5u/1.9333m rppd, the same 9M and
100 nA from vref), with the reset level vrs at 1/9 of vref (100 mV) and the
trip vtr at 4/9 of vref (0.4 V), so the ramp's swing stays vref/3 and both
taps are set by unit ratios. A level near the floor would not do: with the
ramp at 28 mV the unchanged cell still passed 17 pA (table above); 100 mV
leaves 75 mV over the floor at fast_hot. The ramp current is unchanged: one
1u/20u finger beside the ten-finger diode that takes the 20 nA bias unit,
parallel units only, and so are the switch and follower devices. At the
pulse's rise the ramp now sits at 101 to 103 mV and rs within 1.2 mV of it
at fast_hot (within 6 mV over the rest of the pulse), and MRS0's gate is at
least 0.1 V below both of its terminals, so its current is at most
0.27 pA at fast_hot and 0.28 pA at the ff_hot_low crossing.

The divider's resistance seen at vrs (1M against 8M, 0.89 MOhm) carries
the 2 nA ramp current while the switch is on, and whatever the saturated
follower delivers into rs. Before the pulse vrs sat at 101.4, 102.1 and
102.7 mV at fast_hot, typical and slow_cold against 99.98 mV unloaded, and
vtr returned to 399.9 mV within 10 us of the rise (hand runs). The swing
fell by 0.7%, and with the 66.84 um capacitor the typical pulse fell to
39.65 uVs (0.9954 ms, hand run). The ramp capacitor was re-centred from
66.84 um to 67.13 um square (6.71 to 6.77 pF), which puts the typical
pulse at 39.998 uVs (1.004 ms) and leaves 1.5% of margin at fast_hot
against 0.7% before.

The reset level now depends on the follower's offset, since the follower
pushes current into vrs while the switch is on. Hand runs at fast_hot with
a source of +10 and -10 mV in series with the follower's input gate moved
vrs by +2.1 and -2.1 mV, the area to 34.66 and 35.17 uVs (-0.73% and
+0.73%) and the peak current to 1.28 and 2.41 pA. The follower's offset
from mismatch is about 2 mV (one sigma, PMOS pair 4u/2u and NMOS mirror
1u/10u with the coefficients of section 4.3), about 0.15% of area; the
pulse bench has no mismatch samples.

The table below gives the pulse bench before the change (commit bd53b65)
and after it at each corner and at the ff_hot_low crossing (signoff sim;
the pulse former from its schematic, the extracted rate filter as its
load). The figures after the change came from ``signoff sim
signoff/godrate.toml pulse --corner typical,slow_cold,fast_hot -j 2 --out
build/work/reset_level`` and ``signoff sim crossings/crossings.toml pulse
--corner ff_hot_low --out build/work/reset_level_ffl``; those before it from
the same commands at bd53b65 (``--corner fast_hot``, ``--corner
typical,slow_cold -j 2`` and the crossing).

.. list-table::
   :header-rows: 1

   * - Corner
     - leak_pa (mean), before / after
     - leak_peak_pa, before / after
     - Area, uVs, before / after (limit 34.4 to 45.5; typical 39.6 to 40.4)
     - Width, ms, before / after
   * - typical
     - 0.046 / 0.002
     - 0.706 / 0.005
     - 39.914 / 39.998
     - 1.0019 / 1.0040
   * - slow_cold
     - 0.000 / 0.000
     - 0.003 / 0.001
     - 44.117 / 44.139
     - 1.1076 / 1.1081
   * - fast_hot
     - 4.047 / 0.075
     - 61.327 / 0.271
     - 34.655 / 34.913
     - 0.8711 / 0.8775
   * - ff_hot_low (crossing)
     - 4.011 / 0.076
     - 60.852 / 0.275
     - 34.880 / 35.142
     - 0.8770 / 0.8836

The reset leakage, mean and peak, is within the 20 pA budget at every
corner and at the crossing, and pulse_area and pulse_area_typical stay met.
The ratio of fast_hot to typical area rose from 0.868 to 0.873: about
0.17% is the leakage charge no longer added at fast_hot (4 pA over
0.87 ms, 3.5 fC against the ramp's 2 pC), and about 0.25% the lower vrs
there (101.4 against 102.1 mV, from the bcs divider's lower resistance and
the follower's current).

The linearity bench at slow_cold, the corner at which the NAND clear had
stopped it (section 5.2.3), ran to its end with the new cell: error_pct
0.518 and slope_uvs 42.682 (``signoff sim signoff/godrate.toml linearity
--corner slow_cold``, extracted filter), against 0.521 in the CI run of
2026-12-24.

Two side effects. The ramp comparator's inputs now sit at 0.4 V at the trip
instead of 0.3 V. The benches that start the ramp at 0 V (channel,
last_step) and a power-up (section 5.3.4) take the first ramp from 0 V to
vtr, so a power-up pulse is about a third longer than a pulse from vrs;
neither was run again.


5.3 Results
-----------

The runs of this section were made with the first cut's rate filter,
before the rebuilt filter was merged; the pulse bench's load on vpulse is
the only part of the filter that they see. Sections 2 and 3 of these notes
give the figures with the present filter.

5.3.1 Pulse bench
~~~~~~~~~~~~~~~~~

The pulse bench runs without any XSPICE instance. The table below gives
its figures for the cell before the reset level moved to vrs (signoff sim,
schematic); section 5.2.4 gives those of the final cell.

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
met, with 1.2% of margin at fast_hot. The peak reset leakage at fast_hot
(61 pA) was over the 20 pA budget; section 5.2.4 gives its cause and the
fix that brings it to 0.27 pA.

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

5.3.2 Linearity bench
~~~~~~~~~~~~~~~~~~~~~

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

5.3.3 Channel
~~~~~~~~~~~~~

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

5.3.4 Power-up pulse
~~~~~~~~~~~~~~~~~~~~

A power-up pulse can reach the filter. Hand runs of the start-up deck
(supplies ramped from 0 in 100 us, no initial conditions, the bench's
100 us maximum step, stopped at 6 ms) gave one pulse from 0.050 to
1.053 ms at typical (39.3 uVs on vpulse) and from 0.053 to 1.169 ms at
slow_cold (41.3 uVs), and none at fast_hot: the flip-flop comes up set
while the supply ramps, and the ramp then ends the pulse like any other.
It adds one pulse's area to a filter that is still settling from 0 V, and
the start-up bench at typical settled in 194.65 ms with the first cut's
filter (signoff sim, 47 s wall), against the 640 ms lockout. With the
rebuilt, extracted filter a 0.1 s run of the start-up deck at typical shows
the same pulse (pulse high from about 0.1 to 1 ms, vpulse at 0.54 V), and
the start-up bench settles in 270.7 ms (signoff sim, maximum step 1 ms):
the filter's output slews from 0 V at about 4 mV/ms and takes some 200 ms to
reach its level, against which one pulse's area is small. The same hand deck with a 10 us maximum
step stopped on 'timestep too small' at 83.7 us at typical, during the
supply ramp and that pulse's rise; the bench's own step does not. Since
the ramp now resets to vrs (section 5.2.4), a power-up pulse runs the ramp
from 0 V to vtr, about a third longer than a pulse from vrs; the start-up
deck was not run by hand again with that cell, and the start-up bench of
the CI run covers it.


6. Channel simulation speed
===========================


6.1 Summary
-----------

The plan asks for the whole channel at no more than 300 CPU seconds per
simulated second while it detects 100/s at typical. This is not met. The
final cells run at about 1195 CPU seconds per simulated second in the speed
deck, against about 1150 for the first cut: no gain. An intermediate cell
whose clear was a NAND of the trip and the pulse ran at 985 (14% faster),
but it stopped the linearity bench at slow_cold (section 5.2.3) and was
not kept. Sections 6.2 to 6.4 give the measurements on the schematic filter,
and section 6.5 those on the drawn filter's extraction, which costs about 90%
more.

6.2 Measurement
---------------

6.2.1 Deck
~~~~~~~~~~

The speed deck is the channel bench with the spikes on from 5 ms: the whole
channel with the logic in d_cosim holding preset 12, supplies ramped in
200 us, the periodic 100/s template, 0.1 s (ten detected spikes), typical
corner, the configuration's solver options, ``tran 100u``, and ``rusage
all`` for the counts of time points. Each figure below is a hand run of
that deck at typical on the schematic netlists, one ngspice thread, while
other jobs shared the machine; the CPU seconds are user time from
``/usr/bin/time``. The same deck with the spikes held off gives the cost of
the quiet channel.

The table below gives the runs.

.. list-table::
   :header-rows: 1

   * - Cells
     - Spikes
     - CPU s for 0.1 s
     - CPU s per simulated second
     - Accepted / rejected points
   * - First cut (d2e43f3)
     - on
     - 114.8
     - 1148
     - 15114 / 6205
   * - First cut (d2e43f3)
     - off
     - 17.2
     - 172
     - 3125 / 556
   * - Rework, NAND clear (573c7d5)
     - on
     - 98.5
     - 985
     - 14143 / 5490
   * - Final cells (two-inverter clear)
     - on
     - 119.5
     - 1195
     - 14948 / 6055
   * - Final cells (two-inverter clear)
     - off
     - 16.1
     - 161
     - 3116 / 549

The channel bench itself (0.5 s, quiet to 150 ms, then 100/s) gives the
before and after on the configuration: 8.0 CPU minutes (480 s) for the first cut in the CI run of
2026-12-24, and 382 s of wall time for the rework (signoff sim channel
--corner typical, one ngspice thread on the shared machine, so the CPU time
is at most that). rate_hz reads 92.615 against 92.5 for the first cut, and
the pulse bench 40.035 uVs against 39.975 at typical.

6.2.2 Where the time steps go
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each time point of the deck's waveform was binned by its distance from the
nearest det rise, det fall and pulse fall (rising and falling crossings of
half supply). The table below gives the mean accepted points within 30 us
of each edge, per spike, and all points from 0.1 ms before to 1.5 ms after
each spike.

.. list-table::
   :header-rows: 1

   * - Cells
     - det rise
     - det fall
     - Pulse end
     - Whole spike
   * - First cut
     - 231
     - 230
     - 437
     - 1193
   * - Rework, NAND clear
     - 234
     - 230
     - 344
     - 1106
   * - Final cells
     - 232
     - 230
     - 418
     - 1177

The step sizes near an edge run through every decade from 1 ps to 10 us.
In one spike of the NAND-clear rework at typical (0.03 s run), the 299 points within
200 us of the det rise hold 77 steps below 100 ps (the flip-flop's and the
inverters' switching) and 107 between 0.1 and 10 us (the comparator output
crossing the first inverter); the pulse end holds 149 steps below 100 ps.
The ramp between the edges costs 52 points and the 8.8 ms between spikes
108.

6.3 What changed
----------------

6.3.1 Devices
~~~~~~~~~~~~~

The bias cell's ib_ramp branch lost its ten-device series stack (41 to 32
MOS devices). The pulse former gained the T-switch's second device and a
five-device follower (20 to 25). The channel holds about 340 MOS devices, of
which the DAC holds 138; its decoder is unchanged.

6.3.2 Solver options
~~~~~~~~~~~~~~~~~~~~

The configuration's options gained trtol=1 (reltol 1e-4, abstol 1e-14,
chgtol 1e-15, gear unchanged). Decks that hold the logic's d_cosim already
ran with trtol 1, which ngspice imposes on any deck with an XSPICE
instance, so the channel's speed does not change with it. No option was
loosened: at trtol 7, chgtol 1e-14 or reltol 3e-4 the kit flip-flop can
flip in one accepted step at slow_cold (section 5.2).

6.3.3 Edges
~~~~~~~~~~~

A minimum-length first inverter in the detection comparator (0.13u in place
of 1u) left the counts unchanged: 4643 against 4632 accepted points in the
0.03 s deck, 207 points at each det rise in both. The cost of an edge is
the flip-flop's and the inverters' own switching, which the truncation
test follows down to picosecond steps, and it does not shrink with a
faster driving edge.

6.3.4 Breakpoints
~~~~~~~~~~~~~~~~~

No breakpoint was removed. The quiet channel costs about 170 CPU seconds
per simulated second, of which the 100 us maximum step and the logic clock
(about 80 points at each rising clk edge, 20 at each falling one) take
most.

6.4 What remains
----------------

The 300 CPU-second target needs about four times fewer steps per spike or
a much cheaper step. The steps sit in the digital switching of the kit
flip-flop and the comparator buffers, which the tolerances that keep the
flip-flop's state (trtol 1, chgtol 1e-15) resolve in picoseconds. A lighter
DAC decoder (138 of about 340 devices) would cut the cost of every step,
and a pulse former whose flip-flop switches once per spike, with the clear
and the clock edges merged, would cut the edges; neither was done.

6.5 The extracted filter
------------------------

Every bench of the channel configuration now simulates the drawn filter's
extraction. A 35 ms channel deck with three detected spikes (the channel
bench with the spikes gated on at 5 ms, typical, ``rusage all``, signoff
sim on the shared machine) gives the counts below.

.. list-table::
   :header-rows: 1

   * - Filter
     - Maximum step
     - CPU s
     - Equations
     - Newton iterations
     - Accepted / rejected points
   * - Schematic
     - 100 us
     - 73.4
     - 1701
     - 40221
     - 6267 / 2476
   * - Extracted
     - 100 us
     - 140.5
     - 2001
     - 52280
     - 6209 / 2458
   * - Extracted
     - 1 ms
     - 121.5
     - 2001
     - 43896
     - 5967 / 2449

The extraction holds 73 MOS instances for each filter against 23 in the
schematic, because the drawn units, the interleaved division units and the
dummies each come out as a device, and it needs about 30% more Newton
iterations for the same time points. Each iteration costs 2.4 ms against
1.6 ms. The channel bench (0.5 s, 0.35 s of it at 100/s) took about
28 CPU minutes a corner on the extracted filter with up to ten jobs on the
machine's eight cores, against 8 minutes for the first cut.

The channel, start-up and last-step decks now take a maximum step of 1 ms
in place of 100 us, which saves 13% in the deck above and most of the
quiet stretches' cost. The linearity bench keeps 100 us: its slow_cold run
is the one that stops on 'timestep too small' at a pulse end when the
integration changes (section 5.2.3).

6.6 Cost by block
-----------------

To find where the remaining cost sits, the 35 ms deck of section 6.5
(extracted filter, 1 ms maximum step, typical, the pulse former before
section 5.2.4) was run by hand with one part of a copy of its netlist
replaced at a time. These are diagnostic runs, not designs. The Newton
iteration counts are exact; the CPU seconds of the last three rows were
taken while the CI run shared the machine and are high. The table below
gives the runs.

.. list-table::
   :header-rows: 1

   * - Netlist copy
     - CPU s
     - Newton iterations
     - Accepted / rejected points
   * - As simulated
     - 134.9
     - 43722
     - 5967 / 2449
   * - KLU in place of Sparse 1.3
     - over 2200 (stopped)
     -
     -
   * - Filter dummies (44 devices with all four terminals on one net)
       removed
     - 101.6
     - 38560
     - 5952 / 2442
   * - Threshold DAC replaced by a 48 mV source from vmid
     - 65.4
     - 27506
     - 4878 / 1928
   * - DAC's 65 rppd resistors replaced by ideal 40 kOhm resistors
     - 99.2
     - 31108
     - 5911 / 2419
   * - 2 pF on vth
     - 144.6
     - 43642
     - 6076 / 2489

The threshold DAC takes about half of the channel's cost, and most of that
is its rppd string: the kit's resistors are r3_cmc devices, and the 65 of
them add 29% to the Newton iterations at the same time points. Device
evaluation takes 88% of the run (ngspice's load time), so the matrix
solver is not the lever, and KLU is much slower here. A capacitor on vth
changes nothing. The lever for the 300 CPU-second target is therefore a
threshold DAC with few resistors, for example a binary-weighted current
DAC into one resistor from vmid, whose current cells are sized for the
DAC rows; with that DAC the 35 ms deck would take about half its time,
still some 1500 CPU seconds per simulated second on the extracted filter.
It was not built. The nine-unit divider of the pulse former (section
5.2.4) adds six rppd devices to the three it had.


7. Drawn rate filter
====================


7.1 Scope
---------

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
(section 7.5.2). The flow was first proved on the first-cut filter
(section 7.8).

7.2 Script organisation
-----------------------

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

7.3 Floorplan
-------------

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

7.4 Matching measures
---------------------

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

7.5 Results
-----------

7.5.1 Final schematic
~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``signoff run signoff/rate_filter.toml --out
build/work/lay2 -j 1`` (signoff 1.6c, 101 s wall, 100 s CPU) on the extracted netlist
(Magic, capacitance only), with the size table of section 7.3 (commit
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

7.5.2 Changes from the 09a81e1 sizing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
draws a finger alone (section 7.6.1), so it stays four single-finger units.
MN3C at 0.15u/20u takes the narrow-finger gate contact rule of section 7.6.2;
it drew without DRC errors at the first run.

7.5.3 Earlier sizing (09a81e1)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

7.6 Failures met
----------------

7.6.1 Metal minimum area of narrow fingers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first KLayout run of the first cut gave 234 violations of M1.d (Metal1
area under 0.09 um2) and 380 of M2.d (Metal2 area under 0.144 um2): the
generated contact Metal1 of a 0.15 um finger is 0.3 um by 0.21 um, and the
Metal2 strip of a 0.5 um finger 0.2 um by 0.44 um.

Fix: the script draws a 0.8 um Metal2 strip over every drain and source
contact, and extends a narrow finger's (under 0.45 um) contact Metal1
outwards by 0.15 um. The outward extension needs a free side, so such a
finger is drawn as a single-finger unit, and the script stops with an error
on a multi-finger unit of that width.

7.6.2 Gate-joining metal and unused top contacts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

7.6.3 Ideal wire loads in the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

LVS of the first cut failed with "the schematic holds ideal elements, which
can't be drawn: XCW1, XCW2". They were taken out of that schematic; the
redesign has none.

7.6.4 The step bench's fixtures listed as cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With bias and rate_comparator in the configuration's cell list and no
layout, filter_tau failed with "bias, rate_comparator has no layout yet;
met on the schematic".

Fix: signoff/rate_filter.toml lists rate_filter alone and brings the two
fixtures in as schematic netlists through spice.include; the bench still
feeds the filter from the bias cell and loads it with the comparator.

7.7 The channel on the extracted filter
---------------------------------------

signoff/godrate.toml gives rate_filter its layout in a [[cell]] entry, so
every bench of the channel configuration simulates the extraction, for the
rate filter and the replica alike. ``signoff sim signoff/godrate.toml
filter_step --corner typical -j 1 --out build/work/fs4`` (23.5 s) simulated
the extraction of the final filter (its netlists/rate_filter.spice opens
with "rate_filter, extracted by Magic"; bias and rate comparator are
schematic) and gave tau_ms = 19.99, against 19.97 ms from the rate_filter
configuration's run at typical (section 7.5.1). The other corners and the long
channel benches were not run in the channel configuration.

For the 09a81e1 sizing the same bench gave no value, because the bench then
held vrate (31.6 mV of drift); the filter branch's bench in a trial
configuration (build/work/fs3, 15.7 s) read 16.96 ms on that extraction.

7.8 First cut
-------------

The first-cut filter (36 devices, 0.15u/0.13u division stacks, 20 um PMOS
units, four 57.7 um capacitors on vrate) was drawn with the same script
before the redesign: DRC clean, LVS match, 53,073 um2, 2,886 fF of wiring,
and filter_tau of 19.90, 27.48 and 13.52 ms on the extraction at typical,
slow_cold and fast_hot against 20.72, 28.78 and 13.75 ms on the schematic.
Its pair and bump devices were split into half-width units as well; the
cause of its 4% difference was not isolated.

7.9 Layout fault
----------------

tests/faults/pair_diagonal_crossed.patch crosses the gates of the pair's
second half in the size table: unit b of M1 takes vrate and unit b of M2
takes vpulse. The fault entry in signoff/rate_filter.toml rebuilds the GDS
(``make layout``) and expects LVS to fail; signoff reports it caught by
LVS, with 17 NMOS in the layout against 15 in the schematic after parallel
merging and vpulse and vrate each reaching one gate too many.


8. Rate-path offset
===================

8.1 Bench
---------

The rate_offset bench (benches/rate_offset.sp) holds the rate filter, the
replica on vtarget and the rate comparator, fed from the bias cell, with
the filter's input through 360 kOhm. Each sample makes two runs.

* A coarse run: a bench servo holds both filters for 100 ms and lets go
  over 100 to 120 ms (section 1.14), the input sits 3 mV below vtarget, and
  the difference of the two filters' offsets is read at 190 to 200 ms.
* A fine run: the same start, then a triangle of +-3 mV about the input at
  which vrate meets vtref by the coarse reading, up over 250 to 400 ms and
  down over 400 to 550 ms (40 mV/s). The offset is the mean of the input at
  the rising and at the falling trip of rate_hi, less vtarget; the filter's
  lag and the comparator's delay change sign with the slope and drop out.

A sample whose fine run sees no rising or no falling trip has no value, and
its run fails. The settled-level search of section 1.11 was dropped: with
the rebuilt filter vrate and vtref are follower outputs, and holding them
no longer fixes the filter's state, so its first run found no trip within
150 mV.

8.2 Budget
----------

Section 4.3 gives the written budget: 0.184 mV for one filter, 0.261 mV
for both, 0.347 mV for the comparator at a load weight of one, 0.434 mV
for the path. The plan's 0.300 mV assumed a 2760 um2 comparator load, which
gate leakage ruled out (section 1.13).

8.3 Attempts
------------

The table below gives every 30-sample attempt at typical with its run.

.. list-table::
   :header-rows: 1
   :widths: 14 36 50

   * - Attempt
     - Figure
     - Design and run
   * - 1
     - sigma 30.5 mV, every sample measured (-111.5 to +81.5 mV)
     - First cut: minimum-size division units, 1u/20u comparator pair
       (CI run of 2026-12-24, schematic, settled-level bench).
   * - 2
     - 23 of 30 samples gave a value; sigma 0.41 mV over those (-1.07 to
       +0.52 mV, mean -0.07 mV)
     - Rebuilt filter (four matched pairs of 1120 to 4200 um2, section 4)
       with the 2u/150u comparator load (`signoff sim
       signoff/godrate.toml rate_offset --corner typical -j 3 --out
       build/work/ro30b`, extracted filter; the CI run of 2026-12-24 reads
       the same 23 values).
   * - 3
     - 27 of 30 samples gave a value; sigma 0.74 mV over those (-3.07 to
       +1.26 mV); not kept as the row's figure (see below)
     - The design of attempt 2, the comparator load's weight measured at
       0.52 (section 4.3, budget 0.330 mV), and a bench that lets both
       filters settle to 0.9 s before a +-4 mV triangle from 0.9 to 1.4 s
       in one run (`signoff sim signoff/godrate.toml rate_offset --corner
       typical --samples 30 -j 6 --out build/work/ro30c`, extracted filter,
       deck kept as build/work/rate_offset_settled.sp; sample 29 was
       stopped after 16 CPU minutes).

A first run of the same design with the bench's servo let go at 20 ms
(build/work/ro30) gave values for 15 of 30 samples: the release kicked both
outputs by about 10 mV, and the coarse reading at 150 ms was off by up to
1.5 mV in the samples that measured. That run is a bench fault, not an
attempt, and led to the 100 ms hold.

In the seven samples without a value one filter's coarse reading lay 3 to
12 mV from its input (samples 6, 7, 11, 13, 19, 22 and 26), and the fine
run's trips fell outside the triangle or on the wrong slope: the filters
were still moving at 250 to 550 ms. In the 23 that measured, the coarse and
fine figures differ by up to 1.2 mV, so the 200 ms reading is not settled
either. The row stays open. The figure over 23 samples is at the limit, and
the budget at a load weight of one is over it; the next steps are a longer
hold and settle in the bench, and a comparator load whose gate leakage is
balanced at a larger area (the 3u/230u load with 6u/230u MN2 tripped
within 0.03 mV at typical and slow_cold, and stopped on 'timestep too
small' at fast_hot).

The third attempt asked whether the settled filters meet the row. A 2 s
run of samples 1 to 7 with the input held showed that samples 1 to 5 settle
by 200 ms, while in samples 6 and 7 one or both filters sit 7 to 9 mV off at
200 ms, 1.5 to 2.2 mV at 0.5 s and within 0.2 mV of their final level at
1 s. The bench of attempt 3 therefore held the input at vtarget to 0.9 s
and took the mean of the rising and the falling trip of one triangle of
+-4 mV at 40 mV/s. In samples 1 to 5 it read the figures of attempt 2
within 0.03 mV, but over the 30 samples it did not measure the offset
alone. The difference of the two trip inputs, twice the filter's lag at
that slope, ranged from 0.42 to 7.3 mV against about 1.6 mV for a 20 ms
filter: in many samples the filters were still moving in the window, and
where the drift is not the same on the way up and down the mean carries
it. Sample 10 read -3.07 mV with its rising trip at 1.04 s and its falling
trip at 1.40 s, against +0.11 mV in attempt 2; samples 22 and 26 saw no
rising trip, and sample 29 had not ended after 16 CPU minutes. That bench
costs about 3.4 CPU minutes a sample against about 1, and was not kept.

What bounds the row is now the filter's slow tail under mismatch, not the
matching areas: the written budget at the load's measured weight is 0.330
mV, and the samples that settle read within it (sigma 0.41 mV over 23
samples in attempt 2, including samples that were still moving). Three
attempts are recorded; the row stays open with the figure of attempt 2 as
its best. The next step is to find which inner node of the filter settles
in seconds at picoampere currents for some mismatch draws (section 1.16),
with the filter's step response run over the same 30 samples.


9. Range crossings
==================

9.1 Run
-------

``make crossings`` runs the shortest bench of each block once at four
crossings of the specification's ranges (crossings/crossings.toml, which
includes the channel configuration and adds the corners): ss_cold_high (ss,
0 C, 1.32 V, wcs passives), ff_hot_low (ff, 70 C, 1.08 V, bcs), ss_bcs (ss,
0 C, 1.08 V, bcs) and ff_wcs (ff, 70 C, 1.32 V, wcs). It writes
build/crossings/table.txt with crossings/table.py. The benches with
mismatch rows run two fixed-seed samples (signoff sim takes no fewer), and
the table's sigma of two samples is no estimate of the row's statistic.
The run below was made on the committed cells with the extracted filter.
filter_loop was run again after the bench's changes of section 1.17
(`signoff sim crossings/crossings.toml filter_loop --corner
ss_cold_high,ff_hot_low,ss_bcs,ff_wcs --samples 0`); its line gives that
run, and the first run's failures beneath the table.

9.2 Results
-----------

The table below gives each bench's figure at each crossing, failures too.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - Figure (limit)
     - ss_cold_high
     - ff_hot_low
     - ss_bcs
     - ff_wcs
     - Status
   * - pulse area_uvs (34.4 to 45.5)
     - 43.98
     - 34.88
     - 36.14
     - 42.30
     - met
   * - pulse leak_peak_pa (budget 20)
     - 0.003
     - 60.9
     - 0.003
     - 61.9
     - over at ff with the earlier cell; 0.275 at ff_hot_low after the
       reset level moved to vrs (section 5.2.4)
   * - filter_step tau_ms (12 to 30)
     - 23.90
     - 17.91
     - 19.98
     - 21.43
     - met
   * - filter_loop phase_margin_deg (60)
     - no value (DC solution failed)
     - 84.49
     - 85.48
     - no value (AC operating point failed)
     - open
   * - detect_offset offset_mv, 2 samples
     - 3.19, 7.80
     - 5.10, 9.74
     - 1.87, 6.47
     - 6.09, 10.73
     - runs
   * - dac inl_lsb, worst of 2 (0.5)
     - 0.028
     - 0.029
     - 0.029
     - 0.050
     - met
   * - rate_offset offset_mv, 2 samples
     - -4.01, -0.33
     - -1.02, +0.66
     - -4.38, -0.59
     - -1.15, +0.65
     - runs

In the first run, with the pin limit at 0.1 pA and no nodeset, the loop
bench gave 84.98 degrees at ff_wcs alone (settling run's source stepping
at ss_cold_high, a pin current of 0.15 pA at ff_hot_low, DC solution
failed at ss_bcs).

Every bench runs at every crossing except the loop bench, whose pinned
operating point is the fragile part, not the filter: the same filter's
step response settles at every crossing. The reset-switch leakage peak at
ff is the same as at fast_hot (section 5.3.1) and is listed in
signoff/pending. No crossing is added as a corner: the pulse area, the
filter's time constant and the DAC hold at every crossing, and the open
figures stand in signoff/pending.

