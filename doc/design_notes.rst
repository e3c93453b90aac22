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
a 100 ns maximum step it worked but cost 190 s of CPU for 30 ms. The cell
then took the kit's sg13g2_dfrbp_1, which held its state at the same steps;
section 1.20 replaces it by a set-reset latch of three kit NAND cells.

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

That release kicked vrate by 12.7 mV at slow_cold, and the 82.6/s was a
reading taken before the filter had settled. Every level bench now lets go
at least 100 ms before its first window and checks the window's drift
(section 12).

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

1.20 CI time: the DAC's pass tree and the kit flip-flop
------------------------------------------------------

The CI runs of commits e09fd25 and e31c398 did not end within the 120
minutes that CI allows (section 6.8). Cause: every Newton iteration of a
channel deck evaluates every device, and two blocks that switch once per
spike or not at all held most of the evaluations. The threshold DAC's
6-bit NMOS pass tree and its complements (138 devices) and its 65 rppd
units, and the pulse former's kit flip-flop (34 devices, with an internal
cascade at each det edge), took 53% of a channel deck's CPU time at
typical (section 6.9).

Fix: the DAC selects tap j of a coarse string of 8-unit steps by a 3-bit
pass tree, and the three low bits shift the whole string by 1, 2 and 4
units, with shorting devices at vmid and matching ones at vss so that the
string keeps its 125 units and 100 nA at every code (32 MOS and 14 rppd
devices). The pulse former holds its pulse in a set-reset latch of three
kit NAND cells (section 5.1.3). The same deck then takes 47% of its former
CPU time. The pulse and channel figures at typical are unchanged to their
printed digits, and the DAC's INL and DNL stay within 0.05 LSB over 30
samples (section 6.9).

1.21 Rate-path offset at fast_hot
---------------------------------

Over 1300 samples at fast_hot the rate path spreads 0.4026 mV against
0.4 mV (one standard error 0.008 mV; schematic filter, section 8.5), while
rate_offset_corners, over 30 samples, read 0.361 mV there: a sigma from 30
samples has a standard error of about 13% and cannot show a miss of a few
percent. The filter pair spreads 0.324 mV and the rate comparator
0.238 mV. The comparator alone spreads 0.259 to 0.269 mV at the three
corners against the 0.202 mV of the budget (section 4.3). With the
mismatch of its load pair MND/MNO switched off it read 0.114 mV at
fast_hot, and with that of its input pair switched off 0.228 mV (200
samples each, comparator alone held at its trip, scratch DC deck,
schematic): the 2u/150u load, through its threshold and its 2 um width,
holds most of it.

Attempts (comparator alone held at its trip, 100 to 200 samples, schematic,
unless stated):

1. MND/MNO 4u/300u (the same W/L at four times the area), MN2 8u/300u:
   0.167 mV at fast_hot and 0.163 mV at typical and slow_cold, but the
   nominal trip moved from -0.065 to +0.100 mV at fast_hot and spread
   0.170 mV over the corners against 0.028 mV. Each 0.1 mV of trip moves
   the loop's balance by 2.5% of its 4 mV level at 100/s. MN2's width sets
   the trip through the first stage's gain, which is lowest at fast_hot:
   6u read -0.285, -0.236 and -0.226 mV and 10u +0.428, +0.102 and
   +0.048 mV at fast_hot, typical and slow_cold.
2. MND/MNO 6u/450u, MN2 12u/450u and MA/MB 40u/44u: 0.109 mV, but the
   nominal trip stood at +0.456 mV at fast_hot.
3. MND/MNO 4u/300u and MN2 7.4u/300u: nominal trips -0.004, -0.095 and
   -0.112 mV at fast_hot, typical and slow_cold (before: -0.065, -0.093,
   -0.089 mV), and the row read 0.358 mV (comparator 0.151 mV) in the CI
   rehearsal of commit 05c612f. In that rehearsal the channel run and the
   start-up run at typical stopped on 'timestep too small' (at 0.407 s and
   at 83 us), and rate_offset sample 25 at typical stopped at a comparator
   trip with trouble at vtarget. In the transient rate_offset bench 3 of 30
   samples at fast_hot had stopped the same way without a capacitor on
   vtarget; with 10 pF on it sample 25 ran through and sample 6 at typical
   stopped. The 3u/230u load of section 1.13 had stopped alike at fast_hot.
   Not kept: every channel row needs those runs.

The comparator keeps its 2u/150u load, and the row stands in
signoff/pending as unmet with 0.4026 mV. The next step is a load whose
larger area does not slow dn and o1 into the transient stops, for example
a degenerated mirror, with the channel benches run before the row.

2. Unmet limits
===============

The table below lists every limit and design budget that is not met, with
its best figure, the run that made it and the attempts recorded. Section 3
gives the CI run's figures for every row.

.. list-table::
   :header-rows: 1
   :widths: 18 26 56

   * - Limit
     - Best figure
     - Cause, attempts and next step
   * - last_step (at most 1 code)
     - 0, 2, 0 codes at typical, slow_cold and fast_hot (CI rehearsal of 0c0134f, extracted filter)
     - At slow_cold the run from preset 26 ends at code 25, two below the
       centre 27; the runs now reach their end at every corner (section
       7.6.7). The centre code still comes from the ideal-block search,
       since the last-step bench does not run the model's search yet, so
       the row is not judged as the specification states it. Each 1.39 s
       run took 37 to 48 CPU minutes in that rehearsal.
   * - rate_path_offset_fast_hot (project row: sigma at most 0.4 mV over
       1300 samples at fast_hot)
     - 0.4026 mV, one standard error 0.008 mV (signoff sim rate_path,
       2026-12-27, schematic filter)
     - The comparator's 2u/150u load holds most of its 0.238 mV. Three
       attempts failed: two moved the comparator's trip, and the 4u/300u
       load that met the row (0.358 mV) stopped the channel runs at typical
       (section 1.21).
   * - Channel speed (plan: 300 CPU s per simulated second)
     - about 3200 at 100/s on the extracted filter (channel deck to 0.7 s
       at typical, 2026-12-26, with four other runs on the machine)
     - Sections 6 and 6.9. A detected spike costs about 32 CPU seconds
       and about 1160 accepted time points, most of them at det's edges,
       the clear and its release. The lighter DAC and the set-reset latch
       halved a channel deck's CPU time on the same machine.
   * - CI budget (240 CPU minutes, 45 minutes on 8 cores)
     - 592.9 CPU minutes, 77.0 minutes of wall time on 8 cores (CI
       rehearsal of 0c0134f, 2026-12-26, printed by .ci/run)
     - Sections 6.7 to 6.9: the six last-step runs hold about half of the
       CPU time, and the fast_hot one starts when the first channel run
       ends, so it sets the wall time. Every gate needs their spikes.
   * - output_noise at slow_cold (stretch row)
     - no value (54.5 and 56.8 uV at typical and fast_hot)
     - The noise bench's pinned operating point fails at slow_cold on the
       drawing without end dummies (section 7.6.7). Not mended.
   * - Turn ratio (R11: within 2%)
     - 0.960 at slow_cold, error -1.91 pA; -2.5 to -1.5 pA over 29
       samples (mirror bench, schematic)
     - The output conductance of the 700 um devices between the diode's
       and the output's drain voltages (section 10.9.2); some samples miss
       2 pA.
   * - Division ratios (R11: within 2% and 2 pA)
     - 0.957, 0.974 and 0.966 of 1/20 at typical, slow_cold and fast_hot;
       -2.06 and -2.12 pA at typical, -2.84 to -1.73 pA over 30 samples
       (mirror bench, schematic)
     - Gate current of the 1120 to 1400 um2 PMOS mirror devices into d1
       and d2. The same in both paths within 0.4%, so it scales Gm.
   * - Pulse area over mismatch at the corners (no row; the row holds
       typical)
     - 2 of 30 samples outside 34.4 to 45.5 uVs at slow_cold (up to 45.83)
       and 2 at fast_hot (down to 33.86); sigma 1.87% and 1.51%
     - The cap_cmim corner leaves 2.4 to 2.8% between the nominal pulse and
       the limits, about 1.5 sigma (section 11.2.7).

3. Figures of the latest runs
=============================

The figures below come from the CI rehearsal of commit 0c0134f on
2026-12-26 (a clean clone, an empty HOME, ``.ci/run``), which ran
``signoff run`` on signoff/godrate.toml and signoff/rate_filter.toml.
Every transistor row simulates the extracted rate filter and replica,
with the other cells from their schematics; the pulse bench sees the
extracted filter only as its load, and model_agreement compares the
Verilog-A model fitted at each corner with those transistors. The table below gives each row.

.. list-table::
   :header-rows: 1
   :widths: 26 18 18 18 20

   * - Row
     - typical
     - slow_cold
     - fast_hot
     - Status
   * - channel_rate, Hz
     - 95.34
     - 103.78
     - 84.81
     - met
   * - supply_current, uA
     - 2.386
     -
     -
     - met
   * - pulse_area, uVs
     - 40.22
     - 44.24
     - 35.25
     - met
   * - pulse_area_samples, uVs (30 samples, project row)
     - 38.75 to 41.53
     -
     -
     - met
   * - filter_tau, ms (both configurations)
     - 17.85
     - 17.56
     - 18.78
     - met
   * - filter_tau_samples, ms (30 samples, project row, rate_filter
       configuration)
     - 15.38 to 21.68
     -
     -
     - met
   * - pair_centroid, um (project row, rate_filter configuration)
     - 0.000
     -
     -
     - met
   * - filter_stability, deg
     - 86.07
     - 86.25
     - 84.94
     - met
   * - turn_buffer_stability, deg (project row)
     - 83.91
     - 84.22
     - 84.04
     - met
   * - reset_follower_stability, deg (project row)
     - 73.00
     - 72.74
     - 74.02
     - met
   * - startup, ms
     - 179.0
     - 241.6
     - 197.4
     - met
   * - linearity, %
     - 0.396
     - 0.500
     - 0.210
     - met
   * - rate_offset, mV (sigma of 30 samples)
     - 0.331
     -
     -
     - met
   * - rate_offset_corners, mV (sigma of 30 samples, project row)
     -
     - 0.335
     - 0.361
     - met
   * - rate_path_offset_fast_hot, mV (sigma of 1300 samples, project
       row, schematic filter; signoff sim of 2026-12-27, not the rehearsal)
     -
     -
     - 0.4026
     - open
   * - model_agreement, %
     - 1.72
     - 0.98
     - 2.36
     - met
   * - last_step, codes (centre from the ideal-block search)
     - 0
     - 2
     - 0
     - open
   * - output_noise, uV (stretch)
     - 31.45
     - no value (section 7.6.7)
     - 35.52
     - gates nothing

The detection offset, the DAC rows and the logic rows are in the README,
section 2. The layout faults were caught by LVS
(pair_diagonal_crossed.patch) and pair_centroid (pair_rows_swapped.patch)
in the rate_filter run above. The tail fault
(tests/faults/tail_ratio_doubled.patch) and the logic fault
(tests/faults/majority_at_32.patch) were caught in the godrate run above,
by filter_tau and logic_bench. A clone of commit 55e4ee4 with the tail
patch applied, built with make and run with ``signoff sim
signoff/godrate.toml filter_step``, read 10.16, 9.67 and 11.09 ms at
typical, slow_cold and fast_hot, all below the 12 ms limit. The drawn
filter covers 90,731 um2.

model_agreement grew from 0.51% to 2.07% at typical when the gated
template left the model bench (section 6.8.1; ``signoff sim
signoff/godrate.toml model --corner typical`` on commit e07a447, and the
run above). The block fits moved with
it: the pulse run's charge gain from 0.941 to 0.957 and the filter's
linear range from 86.4 to 102.5 mV, while the transistors' level at 100/s
stayed within 6 uV (3815.0 and 3809.7 uV). The pulse run reads the
filter's output integral over 116 ms after one spike, and that integral
follows the time steps that the unused spikes' breakpoints used to force,
so the fit rests on a figure that the integration sets by a few percent.
With the lighter DAC and the pulse latch (section 6.9) the row reads
1.72%, 0.98% and 2.36% in the rehearsal above, and holds with 2.6% to
spare at fast_hot; the fit was not changed.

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
(MP1C, MP2C, MN3C). A follower with a 5 um2 gate (MFO, 0.5u/10u at twice
the sink current of the other followers) between vc and the large gates
gives vrate. The capacitor is four cap_cmim squares of 61.5 um, 23 pF
at typical.

The turn carries the divided current (35 to 58 pA) on both sides, and at
that density a 6u/700u NMOS needs a gate-source voltage near zero or below
it at fast_hot. The turn is therefore built as follows.

* Its sources sit on sn, held by the follower MSF (0.3u/420u) one
  gate-source voltage below vpulse (0.23 to 0.31 V over the corners). The
  body effect then lifts the turn's threshold, so g3 stays above vss at
  fast_hot.
  Taking sn from vpulse and not from vrate matters: with sn on vrate the
  operating point at fast_hot found a second, latched state with vc near
  0 V.
* Its gates are driven by the short follower MF3 from the diode's drain t2,
  which holds t2 one gate-source voltage above g3, so the diode stays
  saturated at every corner (182 to 490 mV of drain voltage). The gate
  current of 8400 um2 of NMOS (about 23 pA at fast_hot) comes from MF3, not
  from the signal. MF3's drain sits on mfd, a 0.15u/30u PMOS diode about
  0.3 V below vdd: with its drain on vdd, MF3's drain-to-gate tunnelling
  put 2 to 5 pA into t2 at fast_hot, which the turn copies into vc.
* The buffer loop (t2 to g3) has the large gate capacitance on g3 as its
  second pole. CC3, 2 pF of cap_cmim on t2, makes t2 the dominant pole of
  that loop. Without it the loop oscillated with a period near 1 ms.
* The output cascode MN3C takes its gate from t2, so that y3 sits near the
  diode's drain voltage. It is 0.15u/20u so that its drain-edge current
  into vc stays small. It keeps 153 mV of drain voltage at fast_hot, where
  vc is lowest: vc is one MFO gate-source voltage above vrate, and t2 one
  MF3 and one turn gate-source voltage above sn (section 8.4).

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

The table below gives the figures at each corner for the schematic filter
(`signoff sim signoff/godrate.toml mirror --schematic --corner
typical,slow_cold,fast_hot`). A division ratio is 20 times output over
input. A division error is the output less 1/20 of the input. The turn
ratio is output over input at the terminals. The budgets come from the
review (R10 to R12): each mirror that carries the divided current must be
within 2% and 2 pA at every corner, and the current into vc must be at most
1 pA at fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - Budget
   * - div1_ratio
     - 0.957
     - 0.974
     - 0.966
     - 0.98 to 1.02: missed at every corner
   * - div2_ratio
     - 0.957
     - 0.974
     - 0.968
     - 0.98 to 1.02: missed at every corner
   * - div1_error_pa
     - -2.06
     - -1.25
     - -1.77
     - 2 pA: missed at typical
   * - div2_error_pa
     - -2.12
     - -1.30
     - -1.67
     - 2 pA: missed at typical
   * - turn_ratio
     - 0.971
     - 0.960
     - 1.000
     - 0.98 to 1.02: missed at typical and slow_cold
   * - turn_error_pa
     - -1.37
     - -1.91
     - +0.01
     - 2 pA: met
   * - turn_in_pa
     - 46.9
     - 47.9
     - 51.0
     -
   * - leak_mfo_pa
     - +0.115
     - +0.064
     - -0.047
     -
   * - leak_mp1c_pa
     - -0.008
     - -0.006
     - +0.232
     -
   * - leak_mn3c_pa
     - -0.022
     - -0.019
     - +0.155
     -
   * - vc_leak_pa
     - 0.145
     - 0.089
     - 0.434
     - 1 pA at fast_hot: met
   * - offset_mv (vrate - vpulse)
     - +0.88
     - +1.16
     - -0.02
     -
   * - vc_v
     - 0.712
     - 0.781
     - 0.631
     -

The ratios move by up to 5e-4 between runs with extra probes or another
gmin, which is within the solver's tolerance.

Two figures miss their budgets.

* Divisions: 2.6 to 4.3% low at every corner and 2.06 to 2.12 pA at
  typical, the same in both paths within 0.2%. The gates of the diode and
  of the output unit take their current from d1 and d2, and the output
  unit's own gate current leaves its channel between its source and its
  drain. The common part of the division error scales Gm; the difference
  between the paths reaches the offset.
* Turn at typical and slow_cold: 0.971 and 0.960. The error at slow_cold,
  -1.91 pA, is within 2 pA at the nominal point but not over mismatch
  (section 10.9.2). MN3D's drain sits 490 mV above sn and MN3O's 300 mV,
  and the 700 um devices' output conductance between those voltages sets
  the error.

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
cascodes and the followers carry no branch current or sit inside the
filter loop, so their offset is divided by a cascode's gain or by the
loop's DC gain. That holds only while both gains are high, which section
8.4 shows at every corner. The comparator's load is weighted one to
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

Two terms that the pair lines leave out are added below.

* Systematic current times the Gm mismatch. Each filter carries the same
  systematic current into its capacitor node (gate and junction current,
  and the two divisions' unequal errors), about 1 pA, which puts its output
  I/Gm off its input. The replica cancels it only to the mismatch of the
  two filters' Gm. Gm follows the tail, which spreads by 8.6% (0.19 nA
  over 2.21 nA, 30 samples, section 10.3), so the difference of two filters
  has a sigma of 12%. With Gm = 23 pF / 18 ms = 1.28 nS, 1 pA gives
  0.78 mV, and the term is 0.094 mV.
* Cascodes and devices inside the loop. MP1C and MP2C (0.15u/4u, 2.8 mV
  of threshold sigma) move the offset only through the output conductance
  of MP1O and MP2O, and the followers, the turn buffer and the sinks only
  through the loop's finite gain and the turn's drain voltages. Settled
  operating points of one filter over 40 mismatch samples, with only these
  devices drawing mismatch (hand runs of a scratch DC deck, schematic),
  give 0.020 mV a filter at typical and 0.090 mV at fast_hot, where the
  loop gain is lowest; for both filters 0.028 and 0.128 mV.

The table below gives the budget with both terms, at the load's measured
weight.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18

   * - Contributor
     - Sigma, mV
     - Share
   * - Both filters, matched pairs
     - 0.261
     - 57%
   * - Systematic current times the Gm mismatch
     - 0.094
     - 7%
   * - Cascodes and devices inside the loop (typical)
     - 0.028
     - 1%
   * - Rate comparator, pair and load at weight 0.52
     - 0.202
     - 34%
   * - Rate path
     - 0.344
     - 100%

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
configuration's run on the earlier drawing of commit f53b5ce, with end
dummies). The first rows of the schematic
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

This section gives the ramp branch before its mismatch repair. The present
cell takes ib_ramp from 25 parallel bias units (500 nA) and divides it
250:1 with a 25-finger diode and a ten-finger series output, and its ramp
capacitor is 66.90 um square (section 11.2.4).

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
a minimum-length inverter that drives the clear, clr. The clear is low
from the trip until the reset has brought the ramp below vtr, a few
microseconds, so the reset is always complete.

The pulse is held by a set-reset latch of three kit NAND cells (section
1.20): pulse = NAND(setb, pulse_b) and pulse_b = NAND(clr, pulse), with
setb = NAND(det, clr), so that a low clr resets the latch and holds off
its set. The latch is set while det is high, not on det's edge: a det
still high when the clear returns would start a second pulse. A detection
lasts for the part of the spike's 0.3 ms negative phase below the
threshold, far less than the 1 ms pulse, so no template of the benches
does this. At fast_hot the latch comes up set with the supply in the
linearity bench, and the ramp ends that pulse at 1.3 ms, while the bench's
servo still holds the filter; the flip-flop had not fired there. The
linearity post therefore refuses a pulse only from the servo's release to
the first spike, the interval whose zero-rate level it reads.

At DC the ramp has no path to ground while the pulse is high, so its
current source takes it above vtr and the comparator clears the
latch: an operating point with the pulse high is not consistent.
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
per simulated second, of which the 100 us maximum step and the breakpoints
of the gated template take most; its spikes lie on the rising clk edges
(section 6.8.1).

6.4 What remains
----------------

The 300 CPU-second target needs about four times fewer steps per spike or
a much cheaper step. The steps sit in the digital switching of the kit
flip-flop and the comparator buffers, which the tolerances that keep the
flip-flop's state (trtol 1, chgtol 1e-15) resolve in picoseconds. A lighter
DAC decoder (138 of about 340 devices) would cut the cost of every step,
and a pulse former whose flip-flop switches once per spike, with the clear
and the clock edges merged, would cut the edges; section 6.9 does both.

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
It was not built; section 6.9 keeps the rppd string and cuts its devices
and its pass tree instead. The nine-unit divider of the pulse former (section
5.2.4) adds six rppd devices to the three it had.


6.7 CI time on the trimmed filter
---------------------------------

The CI run of commit fbf9947 took 469.5 CPU minutes and 72.2 minutes on the
machine's eight cores, against a budget of 240 CPU minutes and 45 minutes.
Its runs, timed by their folders' first and last files, spent their wall
time as below: the six last-step runs (three commands of two ngspice runs
each), the three linearity runs and the three channel runs held the
machine for most of it, and the fast_hot last-step command started 21.5
minutes in, when the first channel run had ended.

.. list-table:: Run time by bench, CI run of commit fbf9947 (wall minutes, summed over runs)
   :header-rows: 1

   * - Bench
     - Runs
     - Wall minutes
   * - last_step
     - 3 commands, 6 ngspice runs
     - 158 (59.6, 50.7 and 47.9 a command)
   * - linearity
     - 3
     - 108
   * - channel
     - 3
     - 88
   * - rate_offset
     - 30
     - 59
   * - startup
     - 3
     - 20
   * - pulse
     - 33
     - 15
   * - all others
     - 104
     - 13

6.7.1 Where a spike's time goes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The channel deck of that run was rerun by hand at typical, stopped at 0.35,
0.40 or 0.45 s, with ``rusage all``; these are diagnostic runs, not
benches. The quiet 0.35 s (supply ramp, servo, zero level) took 125 CPU
seconds. Each spike at 100/s took about 19 to 25 CPU seconds, so a spike
costs as much as 60 ms of quiet channel, and the 35 spikes of the channel
bench cost about seven times its quiet stretch. One spike period held about
1130 accepted time points and 8,600 Newton iterations. A run that saved
every node over one det rise showed where they go: 150 of the 235 points
in 60 us are steps below 10 ns, and the fastest nodes, at about 1e14 V/s,
are pulse, pulse_b and the internal nodes of the kit flip-flop
(sg13g2_dfrbp_1) in the pulse former. The det rise, the det fall and the
pulse end each take 150 to 460 points; the input spike's 18 PWL corners
take under 60.

The spikes of a CI run are what it costs: the six last-step runs simulate
468 of them, the three linearity runs 318 and the three channel runs 105.

6.7.2 Levers tried
~~~~~~~~~~~~~~~~~~

The table below gives each lever tried on the channel and bench decks, the
run that measured it, and whether it was kept.

.. list-table:: Levers on the CI time
   :header-rows: 1

   * - Lever
     - Measured
     - Kept
   * - End dummies replaced by tied poly stripes (section 7)
     - 103 MOS in each filter's extraction against 125; each Newton
       iteration of the filter bench 20% cheaper; the channel bench at
       typical took 20.5 minutes on one thread (signoff sim with up to six
       other runs on the machine), against 33.5 minutes in the CI run of
       fbf9947 with ten; how much of that is the stripes was not
       separated
     - yes
   * - Coarse rate_offset run stopped at its first window unless that
       window drifts
     - 1.02 s simulated a sample against 1.22 s, same figures on three
       samples; the fallback run to 0.56 s tried with a 4 uV bound
       (section 12.5.4)
     - yes
   * - Linearity maximum step 1 ms in place of 100 us
     - levels within 8 uV, error 0.3591% against 0.3594% at typical on
       the same extraction; about 3% fewer points
     - yes
   * - Logic clock as an XSPICE d_osc in place of the analog pulse source
     - quiet 0.35 s: 115 against 125 CPU seconds (8%)
     - no: the change reaches every logic bench for 8% of the quiet part
   * - reltol 1e-3 in place of 1e-4
     - quiet 0.35 s: 39 against 125 CPU seconds; the run stopped at
       0.406 s (the transient aborted)
     - no: it fails (tool traps, ngspice 13)
   * - itl4 50 and 200; trtol 7
     - Newton iterations within 1% of the base run; ngspice holds trtol at
       1 in any deck with an XSPICE instance (section 6.3.2)
     - no: no effect
   * - KLU
     - the supply ramp took over 40 CPU seconds for 0.12 ms
     - no (section 6.6)

6.7.3 What remains
~~~~~~~~~~~~~~~~~~

The spikes simulated on transistors set the CI time, and every gate needs
them: the last-step row runs one refinement step (64 clock samples after a
64-clock lockout) from each side of the centre code at every corner, and
the linearity, channel and pulse rows need their settled windows. Shorter
windows would weaken the drift check of hazard 14, and a smaller circuit
would need a threshold DAC other than the specification's rppd string,
which takes about half of the channel's cost (section 6.6). signoff starts
runs in the order of the locked rows, and no key of its configuration moves
the last-step runs ahead of the channel and linearity runs. Each last-step
command holds one of signoff's job slots and runs two ngspice processes, so
with eight slots up to eleven runs share the eight cores. A queue model of
the run list (each run's CPU minutes from the runs above, cores shared
evenly, 8% lost while over-committed) gave 53 to 58 minutes for any job
count from 5 to 11: fewer slots leave cores idle while the last-step runs
hold three of them, and the total CPU time divided by eight cores, about
47 minutes, bounds every schedule. .ci/run keeps signoff's default job
count. The CI time
that .ci/run printed after these changes is in the README, section 2, and
stands in signoff/pending (ci_core_minutes) while it misses the budget.

6.8 Gated templates and a slower machine
----------------------------------------

The CI run of commit e09fd25 did not end within the 120 minutes that CI
allows. The same decks run about 2.2 times slower on the machine of
2026-12-26 than in the CI rehearsal of 1fa7121: the model bench at typical
took 172 CPU s for its block fits and 834 CPU s for its two transistor
runs, against 101 and 377 s (section 14.5), and the channel bench at
typical took 2736 CPU s (45.6 minutes) alone on the machine. The new
filter is not the cause: a 0.4 s deck of the two extracted filters and the
rate comparator under a 100/s pulse train took 240 CPU s on this drawing
and 341 s on the drawing before section 8.4, and the channel's quiet
0.35 s took 331 and 418 s (hand runs, typical, one thread).

6.8.1 Gated templates
~~~~~~~~~~~~~~~~~~~~~

A PWL source puts each of its corners into the transient's breakpoints
whether or not a gate passes its output, and ngspice cuts the step after
every breakpoint. The channel bench gated the 100/s template until 350 ms,
so each quiet 10 ms carried one unused spike of 18 corners. A hand run of
the channel deck to 0.215 s at typical with every node saved (a diagnostic
run) held 114 time points in each 10 ms between 0.2 and 0.3 s, of which
64 lay in the 0.1 to 1 ms after the rising clk edge, where the template's
spike lies, and about 20 at that edge and 15 at the falling one. Section
6.3.4 had put the template's share on the clock. The linearity bench
carried its five templates through the whole 1.4 s (728 template spikes,
of which it passes 106), and the model bench's zero-rate and pulse-fit
runs carried 30 and 36 unused spikes.

Each bench now gets only the spikes that it passes. godrate.recording
takes --start and --stop for a periodic template, and make cases writes
channel_100 (100/s from 0.35 s) and linearity_20 to linearity_200 (each
rate in its window), which the linearity deck puts in series; the model
bench writes a spikes file for each run (model_fit.write_spikes). No
template spike straddles a gate edge, so every bench sees the waveform
that it saw before.

6.8.2 Levers tried
~~~~~~~~~~~~~~~~~~

The levers below were measured on a 60 ms copy of the channel deck with
the spikes on from 5 ms (five detected spikes, typical, one thread), on
the channel and linearity benches, or on the rate_offset bench. The table
gives each and whether it was kept.

.. list-table:: Levers on the CI time, 2026-12-26
   :header-rows: 1

   * - Lever
     - Measured
     - Kept
   * - Gated templates replaced by windowed ones (section 6.8.1)
     - model bench at typical: block fits 122 against 172 CPU s, and
       transistor runs 916 against 834 CPU s, both with other runs on the
       machine, so no saving shows there; the channel and linearity runs
       were not timed alone
     - yes
   * - rate_offset fine run at the coarse run's 1 ms maximum step in place
       of 100 us
     - 537 against 1017 CPU s for eight samples at fast_hot; each offset
       moved by 38 uV at most, where 50 us against 100 us moved three of
       them by up to 19 uV, so reltol sets that scatter more than the step
     - yes
   * - A pulse source as a time grid (a breakpoint every 100 us over the
       triangle only)
     - a 0.7 s test deck took 28,920 points against 724, since ngspice
       cuts the step to a tenth after every breakpoint
     - no
   * - reltol 3e-4 in the spike benches only
     - 40,280 against 65,747 Newton iterations and 283 against 474 CPU s
       on the 60 ms deck, pulse width within 15 ns; the channel bench
       stopped on 'timestep too small' at vmid at 0.153 ms at typical and
       the linearity bench at 0.326 s at slow_cold (section 6.3.2)
     - no
   * - chgtol 1e-14, abstol 1e-13, or both
     - the 60 ms deck stopped at 0.15 ms, in the supply ramp
     - no
   * - vntol 1e-5
     - 65,357 against 65,747 Newton iterations
     - no: no effect
   * - Logic's d_cosim replaced by fixed code sources (diagnostic only)
     - 62,651 against 65,747 Newton iterations, so the co-simulation is
       not where the iterations go
     - no
   * - bypass
     - stopped by hand before it ended, not measured
     - no

6.8.3 What remains
~~~~~~~~~~~~~~~~~~

On this machine a detected spike costs about 59 CPU s: the five spikes
from 0.35 to 0.40 s of the channel bench took 48,297 Newton iterations and
6299 accepted points at 5.9 ms an iteration, of which 88% is the devices'
evaluation. Each last-step run carries about 78 detected spikes, so it
takes about 80 CPU minutes whatever the rest of the run list does, and
the six of them held about half of the CI's CPU time. Section 6.9 takes
section 6.4's two levers, a lighter DAC decoder and a pulse former without
the kit flip-flop.


6.9 A lighter DAC and a set-reset latch
---------------------------------------

6.9.1 Cost by block
~~~~~~~~~~~~~~~~~~~

The deck of section 6.8.2 (60 ms, spikes on from 5 ms, six detected
spikes, typical, extracted filter, one thread, ``rusage all``) was run on
2026-12-26 with one part of a copy of its netlist changed at a time. The
first four copies are diagnostic runs, not designs; the last is the
present design. Up to seven runs shared the machine, so the CPU seconds
carry some tens of percent of load noise; the iteration counts are exact.
The table below gives the runs.

.. list-table:: Channel deck cost by block, 2026-12-26
   :header-rows: 1

   * - Netlist copy
     - CPU s
     - Newton iterations
     - Accepted points
   * - As committed in e31c398
     - 352
     - 65,747
     - 9886
   * - Threshold DAC replaced by a source at tap 12
     - 154
     - 50,017
     - 9094
   * - DAC pass tree and complements removed, vth from tap 12 through
       1 kOhm
     - 192
     - 58,054
     - 9097
   * - DAC's rppd units replaced by ideal resistors
     - 236
     - 53,082
     - 9875
   * - Kit flip-flop replaced by three kit NAND cells
     - 273
     - 59,973
     - 8989
   * - NAND latch and DAC source together
     - 129
     - 44,530
     - 8330
   * - NAND latch and a 5-bit tree with one shift bit
     - 213
     - 59,873
     - 8981
   * - NAND latch and the present DAC (3-bit tree, three shift bits)
     - 166
     - 54,811
     - 9199

The pass tree cost more than its share of devices, and the rppd units
added Newton iterations. The same deck with ``bypass=1`` gave the same
iterations and the same waveform to every printed digit, so ngspice does
not bypass these devices; with trap integration it stopped on 'timestep
too small' at vmid at 0.15 ms.

In the present design each spike still holds about 1160 accepted points
(the deck's points after 4 ms, binned by their nearest det, pulse or clr
edge): about 240 at det's rise and the set, 180 at det's fall, 180 at the
clear, 170 at its release and 390 elsewhere. The clear crosses half supply
four times in under a microsecond at each pulse end, which the latch
ignores.

6.9.2 Threshold DAC
~~~~~~~~~~~~~~~~~~~

Tap j (0 to 7) of a coarse string lies 32 mV x j below its top node s0,
each step one rppd device of 8 units (620.8 um). Between vmid and s0 lie
shift resistors of 1, 2 and 4 units; each is shorted by an NMOS while its
bit (0, 1 or 2) is 0. Below tap 7 lie 62 units in one device and then
compensation resistors of 1, 2 and 4 units to vss, each shorted while its
bit is 1, so the string holds 125 units and 100 nA at every code. A 3-bit
NMOS pass tree on bits 3 to 5 selects the tap, so vth = vmid - 4 mV x
code. The pass tree carries no DC current; the shorting devices carry the
string's 100 nA at 0.47 to 0.5 V, where at slow_cold an 8u device dropped
enough to give 0.11 LSB of INL and a 16u device (ng=4) gives 0.042 LSB. The
table below gives the dac bench (``signoff sim signoff/godrate.toml dac
--schematic``, the detection comparator as load).

.. list-table:: DAC bench, schematic, 2026-12-26
   :header-rows: 1

   * - Run
     - INL, LSB
     - DNL, LSB
     - Reversals
   * - typical, 30 samples, worst
     - 0.043
     - 0.049
     - 0
   * - slow_cold, no mismatch
     - 0.042
     - 0.048
     - 0
   * - fast_hot, no mismatch
     - 0.023
     - 0.022
     - 0

The former 64-unit string with a 6-bit tree gave 0.051 and 0.014 LSB over
30 samples. The coarse steps are no longer monotonic by construction: the
step from code 8j + 7 to 8j + 8 is an 8-unit device less the three shift
resistors, whose mismatch sets the DNL there.

6.9.3 Pulse latch
~~~~~~~~~~~~~~~~~

Section 5.1.3 gives the latch. The pulse bench reads 40.216, 44.235 and
35.248 uVs at typical, slow_cold and fast_hot, and 38.746 to 41.526 uVs
over 30 samples at typical, against 40.22, 44.24, 35.25 and 38.74 to
41.53 with the flip-flop; the reset follower's margin at typical is
73.00 deg (signoff sim, 2026-12-26).

6.9.4 CI time
~~~~~~~~~~~~~

Two clean-clone rehearsals of ``.ci/run`` with an empty HOME ran on the
machine on 2026-12-26. The first, of commit cd3b818, ended in 84.3
minutes and 630.6 CPU minutes (as ``.ci/run`` prints them) with exit 1:
the linearity post refused its fast_hot run for the latch's power-up
pulse (section 5.1.3). The second, of commit 0c0134f, which also runs
both configurations at once, reads the start-up level over 0.8 to 1.0 s
and starts the last-step spikes 100 ms before the first sample, ended in
77.0 minutes and 592.9 CPU minutes with exit 0 (godrate SIGNOFF OPEN,
rate_filter SIGNOFF PASS).
In both, the last-step runs took about 50 CPU minutes each with up to ten
ngspice runs on the eight cores, and the fast_hot last-step command
started when the first channel run ended, 16 and 17 minutes in; its end
set the wall time.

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
stacked tail and nt sinks, MPCB cascode bias, the turn buffer's drain
diode MPF, four 61.5 um capacitors on vc and one 36.5 um capacitor on t2. This drawing answers design review R25 and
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
       at both ends of the pair; vcp and nt in a channel at x = 512 um; MFO's
       gate (vc) at x = 529.5 um; mfd on MF30's strip (x = 675.9 um); t2,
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
     - MSS stack, MSF (0.3u/420u), MTL and MNT stacks (x = 0 to 463.0); MFO
       (0.5u/10u, x = 524.7 to 535.3); MSO, MS3 and MF3 stacks, MN3C
       (0.15u/20u) (x = 634.3 to 696.8)
   * - P0 to P3
     - NMOS
     - 44.47, 55.11, 65.75, 76.39 (pitch 10.64)
     - MB1a M1a / MB2a M2a / M2b MB2b / M1b MB1b (2u/84u and 5u/420u), x = 0
       to 506.0; tied stripes at both ends
   * - D1
     - PMOS
     - 89.53
     - MP1Da MP1O MP1Db (10u/70u, 4u/280u, 10u/70u), x = 0 to 425.1, tied
       stripes at both ends; MP1C (0.15u/4u) at x = 430.0
   * - D2
     - PMOS
     - 107.27
     - The same with MP2; it faces D1
   * - B
     - PMOS
     - 116.51
     - Tail: MPB and MPT (1u/20u) alternating, B T B ... B, x = 0 to 415.5,
       tied stripes at both ends; MPCB (0.15u/60u) at x = 419.4 and MPF
       (0.15u/30u) at x = 515.0; it shares D2's tap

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
     - ib, vcp and mfd; nt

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

The table below gives the gate centres that the script places, grouped by unit; the
centroid bench of section 7.5.4 reads the same drawing and prints 0.000 um
for every group.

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

The figures below come from ``signoff run signoff/rate_filter.toml -j 3
--out build/work/rf_main`` (signoff 1.6c) on this drawing's extraction
(Magic, capacitance only), with the pin capacitance of section 7.6.7 in the
step bench.

.. list-table:: Sign-off of the drawn filter
   :header-rows: 1

   * - Check
     - Result
   * - DRC (KLayout kit deck)
     - 0 violations (density and antenna rules not run)
   * - LVS (netgen)
     - match: 83 devices and 5 ports
   * - Area (rate_filter.area_um2)
     - 90,731 um2 (706.6 um by 128.4 um), against 120,235 um2 (728.0 um by
       165.2 um) with end dummies
   * - filter_tau, extracted (limit 12 to 30 ms)
     - met: 18.14, 17.63 and 19.57 ms at typical, slow_cold and fast_hot
   * - filter_tau_samples, 30 samples at typical (limit 12 to 30 ms)
     - met: 14.30 to 22.70 ms
   * - pair_centroid (project row, at most 0.1 um)
     - met: 0.000 um (every group 0.000 um)
   * - Layout fault pair_diagonal_crossed
     - caught by LVS
   * - Layout fault pair_rows_swapped
     - caught by pair_centroid: 10.64 um
   * - Verdict
     - SIGNOFF PASS

The extraction holds 103 MOS instances and 5 capacitors, against 125 MOS
with end dummies. LVS merges the units of M1, M2, MB1, MB2, MN3D, MN3O, MP1D,
MP2D, MPB and MPT into the schematic's devices.

7.5.2 Wiring
~~~~~~~~~~~~

The table below gives each net's wiring capacitance, summed over the
capacitors that touch the net in signoff's extraction of this drawing
(netlists/rate_filter.spice of ``signoff sim signoff/godrate.toml channel
--corner typical``, 2026-12-26). The column before is the drawing with end
dummies.

.. list-table:: Wiring capacitance of the drawn filter (fF)
   :header-rows: 1

   * - Net
     - Before
     - This drawing
   * - t2
     - 528
     - 84.5
   * - vc
     - 293
     - 117.2
   * - vrate
     - 946
     - 760.0
   * - vpulse
     - 1,066
     - 766.0
   * - g3
     - 1,637
     - 1,315.2
   * - d1, d2
     - not listed
     - 438.9, 438.2
   * - mfd
     - not drawn
     - 36.5
   * - All nets
     - 8,555
     - 4,365

t2 carries 85 fF, 4% of CC3. Its two 700 um Metal4 tracks are gone: the
turn's drains join on a vertical at the turn's right end, and CC3, MF3, MN3C
and MP2C sit beside it. g3 keeps most of its load in the turn's own gate
poly, and d1 and d2 most of theirs in their division's diode and output
gate poly.

7.5.3 Simulation cost
~~~~~~~~~~~~~~~~~~~~~

The filter bench of the channel configuration (``signoff sim
signoff/godrate.toml filter_step --corner typical``) was timed on the
drawing with end dummies and on this one, each deck rerun by itself with ``rusage all``. Runs marked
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

These timings were made on the drawing before the sizes of section 8.4
(one device fewer) and were not repeated. Each Newton iteration costs 20%
less, and 66 fewer equations are solved.
The iteration count follows the comparator's trip, which moves with the
extraction, so single runs differ by up to 40% in either direction. On the
bench as it stands (with ct) this run took longer than the one with end
dummies. The channel's long benches are timed in sections 6.7 and 6.8.

7.5.4 Centroid check
~~~~~~~~~~~~~~~~~~~~

layout/centroids.py, run with KLayout's Python ($PYTHON_EXE) by the
centroids command bench, reads the built GDS and prints, for each matched
group, the distance between the gate-area centroids of its two sides, and
last the largest as centroid_um; the project row pair_centroid holds it to
0.1 um. The script flattens the top cell in memory, drops the texts of the
generated capacitor cells, and extracts the MOS devices with
klayout.db.LayoutToNetlist on the layers of the kit's KLayout LVS deck (an
NMOS gate is GatPoly over Activ outside pSD and NWell, a PMOS gate the same
inside both, neither under ThickGateOx). Net names come from the top cell's
labels. A side is every device of its type whose gate is on the side's gate
net and whose drain or source is on its drain net; its centroid is the
area-weighted centroid of all its gate polygons. The groups are listed
below.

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

The script prints no figure and exits non-zero when a label of a group net
is missing, names two nets or shares its net with another label, when a
side has no device, when a device fits both sides, or when any gate area is
not part of an extracted sg13_lv device. The bench passes the extracted
netlist ($SIGNOFF_NETLIST) as well, and each side's gate area in the GDS
must equal the summed W L of the netlist's devices on the same nets within
0.1%, so a label on a wrong net or a lost unit fails the check.

tests/test_centroids.py draws small cases with tests/centroid_gds.py and
runs the script on them: in the clean case the pair's sides stand 12.5 um
apart by gate area (15 um by unit count) and the other groups' 5 um; four
damaged cases (no nt label, no MPT, ThickGateOx over a bump unit, an x2
label on the x1 bus) and a netlist with a wider tail unit must each fail.
The cases fail, and are not skipped, where $PYTHON_EXE has no klayout
module.

On the drawing with end dummies, with the inner labels added for the
reading, the check gave 0.300 um for the pair and the bump devices and 0 for
the other groups (section 7.6.8). On this drawing it gives 0.000 um for
every group.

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

The channel bench on this drawing then stopped on 'timestep too small' at
vmid at 0.15 ms, inside the supply ramp, and the last-step run from preset
26 at slow_cold had stopped the same way at vmid at 0.913 s on the drawing
with end dummies (section 12.8). Every bench that feeds a reference through
the source's 1 kOhm through a supply ramp (channel, last_step, startup,
linearity, pulse, dac, turn_loop) now puts a pin's 1 pF on it as well
(vmid, vref and vtarget); with it the channel's supply ramp runs through (a
20 ms run of the same deck), and the last-step run from preset 26 at
slow_cold ran to its end.

The first CI run on this drawing then met three more stops, each at a
bench's first time point; the pin capacitors were taken out of those three
benches again, since runs without them failed alike.

- rate_offset: 19 of 30 samples stopped on 'timestep too small' at
  vtarget at their first time point (20 of 30 without the pin capacitor,
  and 3 of 6 with the bench as it was before this drawing). The bench
  started its capacitor nodes at vtarget + 0.18 V under a zero supply.
  Fix: they start at zero with every other node, and the servo, which
  drives them from 0.3 ms to 150 ms with up to 1 uA, brings them up; six
  samples then all gave a value, and the 30-sample figure is in the
  README.
- filter_loop at fast_hot: the settling run stopped at its first time
  point with trouble at vmid after ngspice's transient operating point.
  Fix: gmin 1e-15 S in the deck (the default is 1e-12 S); the phase margins
  read 86.013, 86.123 and 86.99 deg at typical, slow_cold and fast_hot
  (signoff sim, build/work/fl_gmin), against 85.25, 85.44 and 86.07 deg on
  the drawing with end dummies (CI run of fbf9947).
- noise at slow_cold: the pinned operating point failed (NaN at every
  node, pin current 1.68 pA against the bench's 1 pA), with or without the
  pin capacitor and with gmin 1e-15 S. Not mended; output_noise is a
  stretch row, and the slow_cold run stands in signoff/pending.

7.6.8 Pair centroids 0.30 um apart in y
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the drawing with end dummies the pair's rows did not stand at one pitch.
The zone under a row held one Metal4 track for each drain and source net of
the row below and each gate net of the row itself: six tracks under the
second pair row and seven under the third and fourth. M1's centroid (first
and fourth rows) lay 0.30 um above M2's (second and third), and the bump
units, in the same rows, showed the same 0.30 um; the pair shared one
centroid in x only.

Fix: this drawing gives the three zones between pair rows two tracks each,
so the rows stand at one pitch (10.64 um); the centroid check reads 0.000
um.

7.6.9 Empty top circuit from a hierarchical extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A LayoutToNetlist made from a shape iterator extracted hierarchically: each
generated device cell became its own circuit, and the top circuit held no
device. Fix: the centroid script flattens the top cell in memory before the
extraction.

7.6.10 Pin names of the capacitor cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The generated MIM capacitor cells carry texts C1 (TopMetal1) and C2
(Metal5); flattened, they would name the vc, t2 and vss nets. Fix: the
script removes every text below the top cell before flattening.

7.6.11 A command bench must read the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff gave no value for a command bench with cell rate_filter that read
only the GDS ("never read $SIGNOFF_NETLIST, so its figures are not this
circuit's"). Fix: the bench passes $SIGNOFF_NETLIST, and the script compares
each side's gate area with that netlist (section 7.5.4).

7.6.12 Inner-net labels on empty metal
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the division cascodes moved left of the vcp vertical for their 4 um
gates (section 8.4), the x1 and x2 tracks were shortened, and the labels
x1 and x2 at x = 500 um stood on no metal. DRC and LVS passed, and the
centroid check stopped with "no label x1". Fix: both labels moved to
x = 400 um, on the tracks.

7.7 The channel on the extracted filter
---------------------------------------

signoff/godrate.toml gives rate_filter its layout in a [[cell]] entry, so
every bench of the channel configuration simulates the extraction, for the
rate filter and the replica alike. ``signoff sim signoff/godrate.toml
filter_step --corner typical --out build/work/fs_new`` gave tau_ms = 18.14
on this drawing. The channel's own figures on this drawing come from the
CI run (README, section 2).

7.8 First cut
-------------


The first-cut filter (36 devices, 0.15u/0.13u division stacks, 20 um PMOS
units, four 57.7 um capacitors on vrate) was drawn with the same script
before the redesign: DRC clean, LVS match, 53,073 um2, 2,886 fF of wiring,
and filter_tau of 19.90, 27.48 and 13.52 ms on the extraction at typical,
slow_cold and fast_hot against 20.72, 28.78 and 13.75 ms on the schematic.
Its pair and bump devices were split into half-width units as well; the
cause of its 4% difference was not isolated.

7.9 Layout faults
-----------------

Two layout faults, each a patch of layout/rate_filter.tcl that signoff
applies to a copy before ``make layout``, are caught in the rate_filter
configuration.

- tests/faults/pair_diagonal_crossed.patch crosses the gates of the pair's
  second half: unit b of M1 takes vrate and unit b of M2 takes vpulse. LVS
  fails (71 NMOS in the layout against 69 in the schematic after parallel
  merging, and d1, d2 and cs unmatched).
- tests/faults/pair_rows_swapped.patch draws the pair's last two rows
  swapped, M1 in the first and third rows and M2 in the second and fourth.
  The wiring follows the units. On a copy with the patch applied,
  ``signoff run signoff/rate_filter.toml -j 3`` passed DRC and LVS and
  filter_tau at the three corners; filter_tau_samples stopped at sample 17
  on 'timestep too small' at vtarget (the extraction's device order, and
  with it every sample's draw, changes with the patch); pair_centroid read
  10.64 um, one row pitch, and the fault entry expects that row to fail.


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

The bench of attempt 4 holds the servo to 150 ms, reads both filters'
levels in windows whose halves must agree within 40 uV before it centres
or starts the triangle, and retries the fine run 50 ms later when its
check fails (section 12.2.3).

8.2 Budget
----------

Section 4.3 gives the written budget: 0.184 mV for one filter, 0.261 mV
for both, 0.347 mV for the comparator at a load weight of one, 0.434 mV
for the path. The plan's 0.300 mV assumed a 2760 um2 comparator load, which
gate leakage ruled out (section 1.13). At the load's measured weight, and
with the systematic current times the Gm mismatch and the division
cascodes added, the path comes to 0.343 mV.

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
   * - 4
     - every sample gave a value; sigma 0.331 mV (-0.852 to +0.721 mV);
       met
     - The filter with its tail and nt sinks as stacks of ten short
       devices and the cascodes on their own diode (section 10), the
       settled bench (section 12.2.3), budget 0.343 mV (section 4.3)
       (`signoff sim signoff/godrate.toml rate_offset --corner typical
       --samples 30 -j 4 --out build/work/ro30_typ`, extracted filter).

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

The fourth attempt found that inner node: the filter's tail, set by a
mirror of two minimum-size devices, spread from 0.08 to 14.3 nA over the
60 filters of the 30 samples, and the filters with the lowest tails were
the slow ones (section 10.2.1). With the tail and every sink on nt as
stacks of ten short devices the tail spans 1.80 to 2.59 nA, every filter
settles within the bench's windows, every sample gives a value, and the
sigma over 30 samples is 0.331 mV against 0.4 mV and a written budget of
0.343 mV. The row is met at typical. The project row rate_offset_corners
draws the same 30 samples at slow_cold, where the division cascodes had
carried offset (R23), and at fast_hot in every CI run (section 8.4).


8.4 Offset at the process corners
---------------------------------

The locked rate_offset row draws its samples at typical. The project row
rate_offset_corners runs the same bench over the same 30 samples at
slow_cold and fast_hot. On the filter of section 10 it read 0.539 mV at
fast_hot (``signoff sim signoff/godrate.toml rate_offset --corner fast_hot
--samples 30``, extracted filter), against 0.4 mV.

Cause. At the ff corners the filter loop's DC gain fell to 33.6 dB
(filter_loop, schematic), against 66.5 and 85.8 dB at typical and
slow_cold. vc sits one MFO gate-source voltage above vrate, which is 52 mV
at fast_hot, and t2 one MF3 and one turn gate-source voltage above sn, so
t2 stood 6 mV above vc and the turn cascode MN3C kept 13 mV of drain
voltage. Held so, y3 follows vc and not t2. The devices inside the loop
then refer their offset to the input: MFO (0.15u/1u, 10 mV of threshold
sigma) through the low loop gain, and the sinks and the turn buffer
through MN3O's drain voltage. Settled operating points of one filter over
30 mismatch samples at fast_hot, with mismatch on one group of devices at
a time (hand runs of a scratch DC deck, schematic), gave these sigmas for
one filter: MFO 0.177 mV, MSS and MSF 0.102 mV, MP1C and MP2C 0.093 mV,
MF3 and MS3 0.078 mV, MSO 0.047 mV, the matched pairs 0.226 mV. With
mismatch on every device, one filter spread 0.364 mV at fast_hot over 40
samples against 0.196 mV at typical.

Fix. The table below gives the changed devices.

.. list-table:: Devices changed for the process corners
   :header-rows: 1

   * - Device
     - Before
     - Now
     - Reason
   * - MFO
     - 0.15u/1u
     - 0.5u/10u
     - 1.7 mV of threshold sigma against 10 mV; its gate-source voltage
       spreads 154 mV over the corners against 245 mV at the same current
       (single-device runs)
   * - MSO stages
     - 1.5u/0.13u
     - 3u/0.13u
     - Twice the follower's current; with the new MFO, vc stands 79 mV
       higher at fast_hot and 13 mV lower at slow_cold
   * - MSF
     - 1u/420u
     - 0.3u/420u
     - sn 49 mV lower at fast_hot, so the turn and its cascode gain room
   * - MF3 stages
     - 1.5u/0.13u
     - 3u/0.13u
     - t2 about 38 mV lower, so MN3C keeps 153 mV at fast_hot
   * - MPF (new)
     -
     - 0.15u/30u PMOS diode
     - MF3's drain sits 0.3 V below vdd. On vdd, its drain-to-gate
       tunnelling put 2.1 pA into t2 at fast_hot with 1.5u stages and
       5.4 pA with 3u stages, which the turn copies into vc
   * - MP1C, MP2C
     - 0.15u/1u
     - 0.15u/4u
     - 2.8 mV of threshold sigma against 5.7 mV; the division outputs' drain
       conductance at fast_hot carried 0.093 mV
   * - MPCB
     - 0.15u/30u
     - 0.15u/60u
     - Keeps the cascodes' split at slow_cold for the longer cascodes

The table below sets the filter before and after against each other
(mirror and filter_loop benches, schematic; the sigma of one filter from
the scratch DC deck over 40 samples).

.. list-table:: Filter before and after, schematic
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - DC loop gain, dB
     - 66.5 / 68.2
     - 85.8 / 78.1
     - 33.6 / 50.3
   * - MN3C drain voltage, mV
     - 91 / 213
     - 201 / 286
     - 13 / 153
   * - vc, V
     - 0.681 / 0.712
     - 0.794 / 0.781
     - 0.552 / 0.631
   * - Turn ratio
     - 0.973 / 0.971
     - 0.960 / 0.960
     - 1.011 / 1.000
   * - One filter's offset sigma, mV
     - 0.196 / 0.187
     - 0.192 / 0.189
     - 0.364 / 0.236

With every device drawing mismatch at fast_hot, the matched pairs now give
0.222 mV for one filter and all other devices together 0.090 mV (MN3C
0.049, the turn buffer 0.045, the tail 0.041, MSS and MSF 0.039, MSO
0.026 mV). Over the rows' 30 samples the rate path now reads 0.337,
0.336 and 0.361 mV at typical, slow_cold and fast_hot (``signoff sim
signoff/godrate.toml rate_offset --corner typical,slow_cold,fast_hot
--samples 30``, extracted filter), so rate_offset and rate_offset_corners
are met. The samples' filter difference alone (the bench's coarse reading)
spreads 0.275, 0.283 and 0.307 mV.

Attempts, in the order made (scratch DC deck and mirror bench, schematic):

1. MSF 0.15u/420u alone: MN3C 68 mV at fast_hot, but t2 fell, MF3's
   tunnelling into t2 grew and the turn returned 1.047 of its input; MSF's
   gate drew 430 pA from vpulse once MF3 was widened too. Not kept.
2. MFO 1u/20u on the former bias: one filter 0.270 mV at fast_hot, and
   the MFO term fell from 0.177 to 0.026 mV; at four times the bias its
   gate drew 2.4 pA from vc. Not kept.
3. MFO 1u/20u at twice the bias, MSF 0.3u/420u, MF3 3u stages on MPF: one
   filter 0.244 mV at fast_hot; MFO's gate current, 0.29 pA, then set the
   loop gain (47 dB).
4. Cascodes 0.15u/4u on MPCB 0.15u/60u: 0.230 mV.
5. MFO 0.5u/10u (kept): 0.236 mV, the same within the statistic, with
   MFO's gate current at -0.05 pA and a loop gain of 58 dB in the DC deck.

The rate comparator's tail and second stage at two and four times their
current were also tried (scratch DC deck, 60 samples): its own offset
sigma moved from 0.25 mV to 0.26 and 0.29 mV, since its mirror load sits in
weak inversion. Not kept.

8.5 Rate path over 1300 samples
-------------------------------

A sigma from 30 samples has a standard error of about 13%, so the rows
above cannot show a miss or a margin of a few percent. The project row
rate_path_offset_fast_hot draws 1300 samples at fast_hot, the corner with
least margin, for a standard error of 2.0%. Its bench, benches/rate_path.sp,
is run by benches/rate_path.py on the schematic filter and replica, since
the specification holds this offset from schematic mismatch; the bias cell
and the comparator come from their schematics as in every bench.

Each sample is one DC sweep at abstol 1e-12 A and gmin 1e-16 S:

* The filters' bias reference steps from 32 times ibias down to ibias in
  0.01-decade steps (Newton finds no operating point at ibias from scratch,
  section 4.2).
* The filter's input steps from -2 mV to +2 mV about vtarget in 80 uV
  steps. A line fitted to vrate - vtref over these 51 points gives the
  input at which vrate meets vtref and the gain from input to difference;
  Newton's voltage tolerance scatters single points by about 20 uV rms.
* The rate comparator, on inputs and a bias cell of its own, is held at
  its trip by a bench source, vd = vdd/2 - rate_hi.

The path offset is the filters' reading plus the comparator's trip over
the gain. The capacitor is open at DC, so the point read is the settled
state that the transient benches wait for. rate_path.py gives no value if
vrate or vtref is more than 10 mV from its input at any input step, if the
comparator is held more than 1 mV from vdd/2, or if the log shows a
transient-op fallback. At abstol 1e-14 A the comparator, swept through its
trip or held, stopped the sweep in 6 of 30 samples; at nominal devices the
filters' fitted reading moved by 1.3 uV between the two tolerances. At an
iteration limit of 100 one sample in 1300 failed a point and ran for over
9 minutes in ngspice's transient fallback; the bench uses 200.

Check against the transient bench: the same deck on the extracted filter
draws the devices in the order of rate_offset.sp, so sample N of either
bench is the same pair of filters. Over samples 1 to 30 at fast_hot the
path figures of the two benches differ by 5 uV on average and 28 uV rms,
and their sigmas are 0.361 and 0.362 mV.

The table below gives the 1300-sample runs at fast_hot (``signoff sim
signoff/godrate.toml rate_path --corner fast_hot``, 2026-12-27, and the
CI rehearsal of 05c612f for attempt 3 of section 1.21).

.. list-table::
   :header-rows: 1

   * - Design and filter netlist
     - Filters, mV
     - Comparator, mV
     - Path, mV (one standard error)
   * - Present design, schematic filter
     - 0.324
     - 0.238
     - 0.4026 (0.008)
   * - Present design, extracted filter
     - 0.311
     - 0.238
     - 0.386 (0.008)
   * - Attempt 3 (4u/300u load), schematic filter
     - 0.324
     - 0.151
     - 0.358 (0.007)

The filters spread less on the extraction, whose drawn devices are split
into units that each draw their own width error. The row costs about
3.7 CPU seconds a sample, 80.9 CPU minutes for the 1300 (the first run
above).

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
The run below was made on the committed cells with the extracted filter
(``make crossings CROSSING_JOBS=2``).

9.2 Results
-----------

The table below gives each bench's figure at each crossing, failures too,
from ``make crossings CROSSING_JOBS=6`` on the filter of section 8.4
(extracted filter, schematics of the other cells; 2026-12-26). The mismatch
rows give the two samples' own figures.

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
     - 44.12
     - 35.48
     - 36.34
     - 42.94
     - met
   * - pulse area_uvs, 2 samples
     - 45.02, 44.77
     - 36.04, 35.85
     - 37.02, 36.89
     - 43.60, 43.37
     - met
   * - pulse leak_peak_pa (budget 20)
     - 0.001
     - 0.275
     - 0.001
     - 0.271
     - met
   * - filter_step tau_ms (12 to 30)
     - 17.40
     - 19.31
     - 14.37
     - 22.91
     - met
   * - filter_loop phase_margin_deg (60)
     - 86.24
     - 84.79
     - 85.99
     - 85.19
     - met
   * - turn_loop phase_margin_deg (60)
     - no value: the settling run stopped at 10 us ('timestep too small'
       at vmid); 84.52 and 84.78 for the 2 samples
     - 83.92; one of 2 samples no value
     - 83.50
     - 84.59; one of 2 samples no value
     - open where no value
   * - follower_loop phase_margin_deg (60)
     - 72.70
     - 74.06
     - 72.74
     - 74.02
     - met
   * - detect_offset offset_mv, sigma of 2 samples
     - 3.26
     - 3.28
     - 3.25
     - 3.28
     - runs
   * - dac inl_lsb, worst of 2 (0.5)
     - 0.028
     - 0.029
     - 0.029
     - 0.050
     - met
   * - rate_offset offset_mv, 2 samples
     - -0.10, +0.29
     - +0.08, +0.42
     - -0.09, +0.27
     - +0.13, +0.47
     - runs

The pulse bench's run also judges pulse_area_typical at the crossings,
where it does not apply (its limit is the typical pulse's), so the bench's
signoff sim exits non-zero there. The rate_offset samples at the ff
crossings now read like those at ss; on the filter before section 8.4
they read -1.79 and +0.35 mV (ff_hot_low) and -1.87 and +0.42 mV (ff_wcs).

The loop benches' settling run starts from an operating point with the
supplies at their full value. For the turn loop that point failed at
ss_cold_high and in one sample at each ff crossing, and the transient
fallback stopped at its first time points, so the bench gave no value
there; at the three corners of the rows it gives a value. The allowance of
1000 Newton iterations does not reach the settling run's start. The open
item stands in signoff/pending under a project key.

No crossing is added as a corner: the pulse area, the filter's time
constant, the loops that give a value and the DAC hold at every crossing.

10. Rate filter bias, cascodes and step bench
=============================================

10.1 Scope
----------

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

10.2 Failures and fixes
-----------------------

10.2.1 The tail from two minimum devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

MNT and MTL, the 1:1 mirror that sets the tail and so the filter's Gm and
time constant, were single 0.15u/0.13u devices with about 28 mV of
threshold sigma each. Over 30 mismatch samples the tail of the old filter
spread as section 10.3 shows, and some samples gave no settled operating point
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
     - MSF's bias, which also feeds the cascode gate diode (section 10.2.3)
   * - MSO0 to MSO9
     - 3u/0.13u
     - Output follower bias, twice MNT (section 8.4)
   * - MF30 to MF39
     - 3u/0.13u
     - Turn gate buffer (t2 to g3), drain on MPF (section 8.4)

The first stack drawing gave each of the 54 joints between stages a Metal4
track of its own, which pushed the PMOS rows up by 37 um. The joints are now
Metal2 bars between the two neighbouring strips, with no track; the cell
keeps its outline within 1 um (729.0 um by 165.2 um against 728.0 um by
165.2 um; rate_filter.area_um2 = 1.204e5 in ``signoff run
signoff/rate_filter.toml --only drc,lvs``).

10.2.2 Division outputs with 68 mV at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
was chosen to split it about 175 to 111 mV (attempts in section 10.4). MP1C's
gate current no longer lands on d1, which also brought the division ratios
closer to 1/20 (section 10.4).

10.2.3 Cascode drain leakage into vc
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the gate on vcp, the 0.3u/0.15u cascode still put 0.76 pA into vc at
fast_hot (0.15u/16u diode; vc total 1.04 pA against 1 pA). The current
follows the drain's width, so the cascodes are 0.15u wide: 0.29 pA from
MP1C and 0.557 pA in all at fast_hot (section 10.5).

10.2.4 Metal1 notch of a 0.15u/0.3u PMOS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 0.15u/0.3u cascode failed KLayout's M1.b 16 times: the generated gate
contact's Metal1 comes within 0.12 um of the generated source and drain
contact Metal1 of a 0.15 um finger, inside the kit's cell. Halving the
gate contact (polycov 50) or drawing the script's contact extension
outwards only did not clear it.

Fix: the cascodes are 0.15u/1u, the geometry that MFO already uses (gate
contacts cut to half). The longer gate raised Vsg(MP1C), and MPCB went from
0.15u/20u to 0.15u/30u to keep the split of section 10.2.2. The 1u gate also
halves MP1C's threshold sigma (5.7 mV against 10.4 mV).

10.2.5 Mirror bench operating point under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mirror bench sweeps the bias reference down to ibias so that each point
starts from the last. Over 30 samples of the new filter, starting at ten
times ibias, 4 samples at slow_cold fell back to a transient operating
point at the first point; starting at 32 times ibias in steps of 0.01
decade, 1 or 2 samples at fast_hot failed near ibias and stopped the sweep
(in one of them the fallback state read vrate 90 mV below its input).

Fix: the sweep starts at 32 times ibias, steps by 0.005 decade, and allows
500 Newton iterations a point (itl2). All 90 samples of section 10.3 then
converge without a fallback. On the old filter the same bench still hangs
for minutes on some samples (section 10.3).

10.2.6 Unsettled levels before the step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The step bench started from an .ic and read the step 300 ms later; its post
script compared two points 50 ms apart against 40 uV. On the parent
commit's drawn filter the new bench, too, finds 7 of 30 samples still
moving before the step (section 10.6): the cause there is the slow tail, not
the bench.

Fix: a bench servo (the rate_offset form) drives vc until vrate sits on its
input and lets go between 100 and 120 ms; the post script compares the
means of the two halves of 250 to 300 ms, prints the difference as
pre_drift_uv, and prints no tau_ms (exit 1, with the reason on stderr) when
they differ by more than 40 uV. With the stacks every sample passes with
margin (section 10.6).

10.3 Tail spread
----------------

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
30-sample run (the final mirror bench on a copy of commit 51564ec)
reached 22 samples in 6.8 minutes and was stopped: 19 settled, sample 17
fell back to a transient operating point (0.19 nA read), and samples 16 and
22 were still in their DC sweep after more than five minutes each.

Runs: before, ``signoff sim signoff/godrate.toml mirror --corner C --out
build/work/m0_C`` at commit 51564ec (bench with the new prints, sweep
from ten times ibias) and ``signoff sim signoff/godrate.toml mirror
--corner typical --samples 30 -j 2 --out build/work/mb30`` on a copy of
commit 51564ec with the final bench; after, ``signoff sim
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

10.4 Cascode bias
-----------------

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
     - 0.584 pA; DRC M1.b (section 10.2.4)
   * - 0.15u/1u
     - MPCB 0.15u/40u
     - 187.2 mV (MP1C 99 mV)
     - 0.555 pA
   * - 0.15u/1u
     - MPCB 0.15u/30u
     - 174.9 mV (MP1C 111 mV)
     - 0.557 pA
   * - 0.15u/4u
     - MPCB 0.15u/60u (kept, with the follower of section 8.4)
     - 180.1 mV (MP1C 118 mV)
     - 0.434 pA

The table below gives the drain voltages of the kept design at each corner
(mirror bench, schematic; nominal, and the range over 30 samples, ``signoff
sim signoff/godrate.toml mirror --corner typical,slow_cold,fast_hot
--samples 30``). At slow_cold sample 2 fell back to a transient operating
point and gave no figures, so that range is over 29.

.. list-table:: Division output and cascode drain voltages
   :header-rows: 1

   * - Corner
     - MP1O (vdd less x1)
     - MP2O (vdd less x2)
     - MP1C (x1 less vc)
   * - typical
     - 199.5 mV (187.0 to 209.9)
     - 198.8 mV (187.4 to 209.7)
     - 288 mV (274 to 306)
   * - slow_cold
     - 180.1 mV (166.0 to 192.0)
     - 179.2 mV (166.2 to 191.1)
     - 118 mV (103 to 138)
   * - fast_hot
     - 231.1 mV (219.3 to 240.0)
     - 231.1 mV (220.5 to 241.3)
     - 458 mV (446 to 475)

Every sample keeps at least 166 mV on both division outputs at slow_cold.
The cascode's own drain voltage at slow_cold falls to 103 mV in the worst
sample, 4.4 UT at 0 C: vdd less vc leaves about 300 mV for the two devices
there, and the split favours the output, which carries the ratio.

With the gate off d1 and d2 the divisions also return closer to 1/20: 0.957,
0.973 and 0.968 of it at typical, slow_cold and fast_hot (0.952, 0.932 and
0.959 before), with errors of -2.06, -1.27 and -1.70 pA on path 1 and
-2.14, -1.30 and -1.65 pA on path 2.

10.5 Capacitor-node current
---------------------------

The mirror bench gives the current into vc that passes no cascode channel.
At fast_hot (schematic, nominal) it is 0.434 pA: 0.232 pA from MP1C,
0.155 pA from MN3C and 0.047 pA at MFO's gate. Over 30 samples at fast_hot
it is 0.36 to 0.54 pA. At typical it is 0.145 pA and at slow_cold
0.089 pA, most of it MFO's gate current (mirror bench runs of section 10.4).

10.6 Time constant
------------------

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

The same bench on a copy of commit 51564ec (single minimum-size tail,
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

10.6.1 Loop and cost
~~~~~~~~~~~~~~~~~~~~

The filter loop bench (schematic filter, ``signoff sim
signoff/godrate.toml filter_loop --corner typical,slow_cold,fast_hot -j 2
--out build/work/fl``) gives a phase margin of 85.3, 85.4 and 86.1 deg at
typical, slow_cold and fast_hot (85.4, 85.9 and 84.6 deg on the parent
commit), crossing over at 8.0, 8.2 and 7.1 Hz. Its DC loop gain is 62.9,
84.8 and 31.3 dB (71.0, 55.0 and 48.0 dB before). At fast_hot the MF3
stack holds t2 higher than the single device did, so MN3C keeps 13 mV of
drain voltage there (78 mV before) and no longer cascodes the turn. That
gain let the devices inside the loop add offset at fast_hot; section 8.4
gives the fault and the sizes that mend it.

The filter has 78 MOS devices in the schematic (23 before) and 125 in the
extraction, dummies included (73 before). One filter_step run
at typical takes 22.9 s of CPU on the extracted filter against 16.8 s
before (``/usr/bin/time`` around ``signoff sim signoff/rate_filter.toml
filter_step --corner typical --samples 0``, this design and a copy of
commit 51564ec).

10.7 Layout
-----------

The stacks stand in row 8 between MSF and MN3C, MF3's stack between MN3C
and MFO, left to right from the drain; the joints are Metal2 bars (section
2.1). MPCB (0.15u/30u) ends the tail mirror's PMOS row, and the cascodes
keep their places at the division rows' ends. Row 8 is now 529.0 um wide and
8.2 um high (457.6 um and 3.2 um before), row 11 481.3 um; the capacitor
array still sets the height. ``signoff run signoff/rate_filter.toml --only
drc,lvs`` passes both (DRC clean, LVS match).

10.8 Faults
-----------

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
typical had already failed (section 10.9.1), so the fault check itself gave no
verdict line. The regenerated patch, applied to a copy of the final tree,
gives filter_tau = 9.423 ms at typical (``signoff sim
signoff/rate_filter.toml filter_step --corner typical --samples 0`` in that
copy), outside 12 to 30 ms.

10.9 Open items
---------------

10.9.1 Channel stop at 1.04 ms
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the stacked filter drawn, the channel bench of the time (operating
point, then transient) stopped at typical at 1.04365 ms with 'timestep too
small' on a node of the pulse former's resistor string (xch.xpf.xrs7).
The schematic filter and the earlier extraction ran past that point. A copy
of the deck that saved the capacitor nodes showed the cause: from the
transient fallback's start the pre-charge servo (1 uA into vc) drove
xch.xfilt.vc to -0.63 V by 0.9 ms, because vrate, with tens of picofarads
of gates on it and about 2 nA of follower bias, could not follow vc; vc
came back when the reset released at 1 ms, and the step that followed was
where the run stopped. With a 10 us maximum step the same deck passed.

Fix: the channel bench starts without an operating point from zero
supplies (section 12.3). The channel bench at typical then ran to its end:
95.98/s, 2.382 uA, drifts of -0.3 and +0.3 uV (``signoff sim
signoff/godrate.toml channel --corner typical --out build/work/ch_typ``,
extracted filter, 22.3 CPU minutes).

10.9.2 Turn ratio at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The NMOS turn returns 0.960 of its input at slow_cold (error -1.94 pA,
nominal); over 30 samples the error is -2.51 to -1.50 pA, so some samples
miss 2 pA. The turn's input is larger now (48.0 pA against 35.4 pA) because
the divisions lose less to gate current.

10.9.3 Turn cascode at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

MN3C's 13 mV of drain voltage at fast_hot is mended: it keeps 153 mV with
the sizes of section 8.4, and the loop's DC gain at fast_hot is 50.3 dB.



11. Pulse width over mismatch and inner loops
=============================================

11.1 Scope
----------

These notes cover the pulse former's spread over mismatch, the pulse
bench's start, and the stability of the rate filter's turn gate buffer and
of the pulse former's reset follower. Every figure comes from schematics of
the bias cell, the detection comparator and the pulse former with the kit's
models (ngspice 45, IHP SG13G2 sg13_lv), with the drawn rate filter's
extraction where a filter appears, unless a figure is marked otherwise. A
figure marked *signoff sim* comes from the ``signoff sim`` command given
beside it; a figure marked *hand run* comes from a deck run outside signoff
with the same corner libraries and solver options, and is a design aid
only. Mismatch runs use signoff's fixed seeds, 30 samples a corner.

11.2 Pulse area over mismatch
-----------------------------

11.2.1 Starting point
~~~~~~~~~~~~~~~~~~~~~

The first cut's ramp current came from one 1u/4u NMOS unit of the bias cell
(MDA0, 20 nA beside the 50-unit diode MDI) and a 10:1 PMOS ratio in the
pulse former (the diode MRD, ten 1u/20u fingers, and one 1u/20u finger MRO
into the ramp). Over 30 samples at typical the pulse area ran from 34.85
to 48.70 uVs, mean 39.98 uVs, sigma 2.81 uVs (7.0%) (*signoff sim*,
``signoff sim signoff/godrate.toml pulse --corner typical --samples 30 -j 2
--out build/work/base_mc`` at commit 51564ec). Every rate figure of the
channel follows the pulse area one to one.

11.2.2 Sensitivity method
~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/pulse_sensitivity.py`` takes a typical pulse run of signoff sim
and moves one device at a time by one sigma of the kit's mismatch
coefficients (sg13g2_moslv_mismatch.lib) on the nominal models: its
threshold by a source in series with its gate (3.9 mV um/sqrt(WL) for
NMOS, 2.2 mV um/sqrt(WL) for PMOS), and its current factor by a wider
device (the width draw of 4 nm, the length draw of 2 nm and the factuo
draw of 0.5% and 0.33% um/sqrt(WL), combined). Each device's share is its
squared change of area over the sum of them all. The sum is a linear
estimate of the sigma, which the 30-sample runs then check.

The resistors and the capacitor were left out of the script after a check
of the kit's draws: over 30 seeds of the mismatch library one 0.5u/1.9333m
rppd unit of the trip divider spreads by 0.059% and one 0.5u/777u unit of
the pulse string by 0.083% (hand run, one unit each, res_typ_mismatch),
and the 67 um cap_cmim square by 1%/67 = 0.015% by the kit's own scaling.
The divider's swing and the pulse height, ratios of nine and ten such
units, move the area by less than 0.1%.

The commands were::

    signoff sim signoff/godrate.toml pulse --corner typical --out build/work/base_typ
    python3 benches/pulse_sensitivity.py build/work/base_typ/spec/pulse/typical --out build/work/sens_base

for the first cut (the netlists of commit 51564ec), and the same with
``--out build/work/v2_typ`` and ``--out build/work/sens_v2`` for the final
devices (section 11.2.5).

11.2.3 Sensitivity of the first cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives each device's change of area for one sigma of its
threshold and of its current factor, and its share of the summed variance.
The linear sigma is 5.72%; devices below 0.02% of the variance are left
out (the reset switch, the output transmission gates, the inverters and
the comparator's second stage).

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Threshold, % of area
     - Current factor, % of area
     - Share of variance, %
   * - MDA0 (bias, ib_ramp)
     - 1u/4u
     - -5.40
     - -0.48
     - 89.80
   * - MRO (ramp output)
     - 1u/20u
     - 1.39
     - -0.35
     - 6.28
   * - MDI (bias diode)
     - 50u/4u, 50 fingers
     - 0.79
     - 0.06
     - 1.94
   * - MRD (ramp diode)
     - 10u/20u, 10 fingers
     - -0.44
     - 0.04
     - 0.58
   * - MNO, MND (comparator mirror)
     - 1u/10u
     - 0.37, -0.37
     - 0.05, -0.05
     - 0.43, 0.41
   * - MA, MB (comparator pair)
     - 4u/2u
     - 0.26, -0.26
     - -0.02, 0.02
     - 0.21, 0.21
   * - MCA (bias cascode)
     - 1u/4u
     - -0.13
     - -0.01
     - 0.05
   * - MFO, MFD (follower mirror)
     - 1u/10u
     - 0.10, -0.10
     - 0.01, -0.01
     - 0.03, 0.03

Nine tenths of the spread is the one bias unit: a 1u/4u NMOS at 20 nA sits
in weak inversion, where its 1.95 mV of threshold sigma is 5.4% of its
current. By block, the ramp current's mirrors take 98.6% of the
variance, the ramp comparator 1.3%, the reset follower 0.07% and the clear
path (the inverters and the flip-flop's reset) below 0.01%.

11.2.4 Failures met and fixes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

11.2.4.1 Ramp current from one small bias unit
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Cause: in weak inversion a mirror's error is its threshold difference over
n UT, whatever its W/L, so a single 4 um2 unit copies the diode with 5.4%
of sigma, and a 20 um2 PMOS unit with 1.4%. The 7% of the first cut is
these two and the bias diode's own 0.8%.

Fix: the bias unit copies in more area at the diode's density, as parallel
units, and the PMOS divides the larger current down through a short series
stack of its own fingers (section 11.2.4.2 and 11.2.4.3 give the attempts that
set this form).

* The bias cell's ib_ramp branch is 25 units of 1u/4u in parallel (MDA,
  w=25u ng=25) under a cascode of 25 units (MCA), 500 nA. Its term falls
  to 1.10% of area (one draw over 100 um2, the kit scaling its sigma by the
  whole area, as for the 50-unit diode MDI). No other output of the bias
  cell changes; nd carries 100 um2 more of gate.
* The pulse former's diode MRD is 25 fingers of 1u/20u at 20 nA each, and
  the ramp is fed by ten single 1u/20u fingers in series (MRO0 to MRO9),
  a tenth of one finger at the diode's density: 2 nA, 1/250 of ib_ramp.
  Both are unit ratios of the same finger.

The bias diode MDI (0.79% of area) stays: it is shared by every output of
the bias cell, and it is now the second-largest term.

11.2.4.2 A series stack of bias units drifts over corners
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first attempt kept the 20 nA ib_ramp and stacked the bias unit: ten
devices in series, each ten 1u/4u fingers (100 unit draws), beside a PMOS
diode of two 20-finger devices in series and an output of four 4-finger
devices in series. The typical pulse rose from 40.0 to 43.58 uVs
(*signoff sim*, ``--corner typical --out build/work/v1_typ``), because the
stack carried 18.71 nA, not 20.

Cause: the stacked devices work at a few millivolts of drain voltage while
the diode's unit works at its gate voltage, and the lv NMOS current depends
on its drain voltage well beyond 4 UT. The stack's ratio to one unit was
0.930, 0.882 and 0.968 at typical, slow_cold and fast_hot (hand run,
operating point of the bias cell, ib_ramp held at 0.75 V), a 9% drift over
the corners that would take slow_cold past 45.5 uVs. This is the plan's
reason for taking the ramp current by parallel unit ratios only.

Fix: the parallel 25-unit copy of section 11.2.4.1, whose ratio to the
20 nA unit is 25.00, 25.00 and 25.00 at the three corners (503.09, 502.05
and 512.64 nA against 20.124, 20.082 and 20.507 nA, same hand run).

11.2.4.3 A longer PMOS output stack loses its current to gate leakage
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the 500 nA copy, two PMOS outputs were compared: ten single 1u/20u
fingers in series (200 um2) and twenty 2-finger devices in series (800 um2,
half the draw sigma). The table below gives the ramp current with the ramp
held at 0.1 V (hand run, operating point of the bias cell and the ramp
mirror).

.. list-table::
   :header-rows: 1

   * - Corner
     - First cut, nA
     - Ten fingers in series, nA
     - Twenty 2-finger devices in series, nA
   * - typical
     - 2.0246
     - 2.0134
     - 1.9381
   * - slow_cold
     - 2.0144
     - 2.0124
     - 1.9730
   * - fast_hot
     - 2.0804
     - 2.0429
     - 1.8940

Cause: each device of a PMOS stack at Vsg near 0.5 V leaks gate current
out of the channel, and the 800 um2 stack lost 4% of its 2 nA at typical
and 7% at fast_hot. The ten-finger stack keeps within 0.6% of 1/250 of
ib_ramp at every corner (250 x 2.0134/503.09 = 1.0005, 1.0021 at
slow_cold, 0.9962 at fast_hot), and between a ramp of 0.1 and 0.4 V it
moves by 0.02% at typical and 0.09% at fast_hot, against 0.12% and 0.18%
for the first cut's single finger.

Fix: ten single fingers in series.

11.2.4.4 Ramp comparator offset
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the ramp current fixed, the comparator's first stage becomes the next
term: a 1 mV offset moves the trip by 1 mV of the 300 mV swing, 0.33% of
area. The pair MA and MB went from 4u/2u to 8u/4u (0.39 mV each, the same
W/L) and the mirror MND and MNO from 1u/10u to 2u/20u (0.62 mV each, W/L
0.1 kept); the second stage MN2 went from 2u/10u to 4u/20u, so that at
the trip it still carries 20 nA against MP2 at the gate voltage of MND at
10 nA. The four devices now take 4.8% of the variance (0.32% of area)
against 1.3% of a variance 16 times larger before.

11.2.4.5 Re-centring the capacitor
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The new devices moved the typical pulse to 40.48 uVs (1.0161 ms): the
ramp current is 0.55% lower, and the larger comparator is slower. At that
point slow_cold read 44.652 and fast_hot 35.512 uVs (*signoff sim*,
``--corner typical --out build/work/v2_typ`` and ``--corner
slow_cold,fast_hot -j 2 --out build/work/v2_corners``), ratios of 1.1031
and 0.8773 to typical. The typical value that leaves equal margins to
34.4 and 45.5 uVs is sqrt(34.4/0.8773 x 45.5/1.1031) = 40.22 uVs, so the
ramp capacitor went from 67.13 to 66.90 um square (6.77 to 6.72 pF), for
40.2 uVs at typical.

11.2.5 Sensitivity of the final devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the final devices (*hand run* of
``benches/pulse_sensitivity.py`` on ``build/work/v2_typ``, the 67.13 um
capacitor, before the re-centring of section 11.2.4.5, which moves no share).
The linear sigma is 1.45%.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Threshold, % of area
     - Current factor, % of area
     - Share of variance, %
   * - MDA (bias, ib_ramp)
     - 25u/4u, 25 fingers
     - -1.10
     - -0.07
     - 58.23
   * - MDI (bias diode)
     - 50u/4u, 50 fingers
     - 0.79
     - 0.06
     - 30.14
   * - MRO0 to MRO9 (ramp output stack)
     - ten 1u/20u in series
     - 0.06 to 0.14 each
     - -0.04 each
     - 4.10 (MRO9, on the ramp, 1.02)
   * - MNO, MND (comparator mirror)
     - 2u/20u
     - 0.18, -0.18
     - 0.03, -0.03
     - 1.63, 1.58
   * - MFO, MFD, MFP, MFM (follower)
     - 1u/10u, 4u/2u
     - 0.10, -0.10, -0.07, 0.07
     - 0.01 each
     - 1.39
   * - MRD (ramp diode)
     - 25u/20u, 25 fingers
     - -0.16
     - 0.02
     - 1.27
   * - MA, MB (comparator pair)
     - 8u/4u
     - 0.13, -0.13
     - -0.01, 0.01
     - 0.80, 0.80
   * - MCA, MCI (bias cascodes)
     - 25u/4u, 50u/4u
     - -0.03, 0.02
     - 0.00
     - 0.05

Nine tenths of what is left is the bias mirror, the copy and the shared
diode. A further halving of the copy's share takes 500 nA more.

11.2.6 Pulse bench at the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the final cell without mismatch (*signoff sim*,
``signoff sim signoff/godrate.toml pulse --corner typical,fast_hot -j 2
--out build/work/v3u`` and ``--corner slow_cold --out
build/work/v3u_sc``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Area, uVs (limit 34.4 to 45.5)
     - Width, ms
     - leak_pa (mean)
     - leak_peak_pa
   * - typical
     - 40.214 (typical limit 39.6 to 40.4)
     - 1.0092
     - 0.002
     - 0.005
   * - slow_cold
     - 44.236
     - 1.1104
     - 0.000
     - 0.001
   * - fast_hot
     - 35.239
     - 0.8865
     - 0.075
     - 0.271

The margins to the corner limits are 2.4% at fast_hot and 2.8% at
slow_cold, against 1.5% and 3.0% before. The reset leakage is unchanged,
0.271 pA at its peak at fast_hot against the 20 pA budget.

11.2.7 Results over 30 samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the pulse bench over 30 mismatch samples at each
corner (*signoff sim*, ``signoff sim signoff/godrate.toml pulse --corner
CORNER --samples 30 -j 2 --out build/work/mc_typ``, ``mc_sc`` and
``mc_fh``), against the first cut's figures (typical: ``--out
build/work/base_mc`` at commit 51564ec; slow_cold and fast_hot: design
review, finding R29), all with the drawn filter as load.

.. list-table::
   :header-rows: 1

   * - Corner
     - Area, uVs, first cut
     - Area, uVs, final
     - Sigma, final
     - Samples outside 34.4 to 45.5, first cut / final
   * - typical
     - 34.85 to 48.70, sigma 2.81 (7.0%)
     - 38.73 to 41.53, mean 40.15
     - 0.686 uVs (1.71%)
     - 1 / 0
   * - slow_cold
     - 37.9 to 54.7
     - 42.35 to 45.83, mean 44.15
     - 0.827 uVs (1.87%)
     - 8 / 2
   * - fast_hot
     - 31.0 to 41.2
     - 33.86 to 36.26, mean 35.17
     - 0.531 uVs (1.51%)
     - 11 / 2

The sigma at typical is 1.71% of the mean against the 2% aimed at, and
the project row pulse_area_samples (every sample within 34.4 to 45.5 uVs at
typical) is met. The 30-sample sigma reads above the linear 1.45% of
section 11.2.5; the sampled estimate carries about 13% of its own spread.
At the corners the cap_cmim corner leaves 2.4% (fast_hot) and 2.8%
(slow_cold) between the nominal pulse and the limits, so about 1.5 sigma:
2 of 30 samples fall outside at each, against 11 and 8 before. The row is
held at typical, where the spread is the only term.

The reset leakage over the samples peaks at 0.032 pA at typical, 0.001 pA
at slow_cold and 3.44 pA at fast_hot (sample mean magnitudes up to
0.54 pA), against the 20 pA budget.

11.2.8 Range crossings
~~~~~~~~~~~~~~~~~~~~~~

The table below gives the pulse bench at the four range crossings of the
crossings configuration (*signoff sim*, ``signoff sim
crossings/crossings.toml pulse --corner
ss_cold_high,ff_hot_low,ss_bcs,ff_wcs -j 2 --out build/work/pulse_cross``).
Since the configuration holds a 30-sample row of the bench, signoff sim ran
30 samples at each crossing as well (``--samples 0`` leaves them out); the
run was stopped during the ff_wcs samples, so that crossing has no sample
figures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Area, uVs, nominal (limit 34.4 to 45.5)
     - leak_peak_pa, nominal
     - Area over 30 samples, uVs
     - Sigma
     - Samples outside
   * - ss_cold_high (ss, 0 C, 1.32 V, wcs)
     - 44.111
     - 0.001
     - 42.36 to 45.66
     - 1.86%
     - 2
   * - ff_hot_low (ff, 70 C, 1.08 V, bcs)
     - 35.473
     - 0.275
     - 34.03 to 36.50
     - 1.52%
     - 2
   * - ss_bcs (ss, 0 C, 1.08 V, bcs)
     - 36.337
     - 0.001
     - 34.79 to 37.62
     - 1.85%
     - 0
   * - ff_wcs (ff, 70 C, 1.32 V, wcs)
     - 42.927
     - 0.271
     - not run to its end
     - not run
     - not run

The nominal areas hold pulse_area at every crossing, 44.083 and 35.039 uVs
at the first two before (section 5.3.1, hand runs).

11.2.9 Cost
~~~~~~~~~~~

The ramp branch draws 503 nA from the supply at typical in place of 20 nA
(hand run of section 11.2.4.2), which adds about 0.48 uA to the channel's
supply current (1.69 uA in the CI run of 2026-12-24, limit 6 uA; the
channel bench was not run again). The plan's line of 60 nA for the pulse
former, ramp and comparator becomes about 540 nA. The cells gain 9 MOS
devices (the output stack) and about 840 um2 of gate: 192 um2 in MDA and
MCA, 300 um2 in MRD, 180 um2 in the output stack and 168 um2 in the
comparator. The project row pulse_area_samples adds 30 pulse runs at
typical to a sign-off run, about 10 CPU minutes; the two loop benches add
about 4 CPU minutes over the three corners.

11.3 Pulse bench start
----------------------

The pulse bench now starts as the last-step deck does: the supplies,
references and bias current ramp from zero in 200 us, and the transient
starts there without an operating point (``tran 1u 8.5m uic``), with .ic on
the capacitor nodes (the ramp at 0 V, vrate at 0.5 V and the filter's
capacitor node at 0.68 V). Before, ngspice found the zero-supply point by
dynamic gmin stepping; no transient fallback was seen at typical. The
flip-flop (a latch since section 1.20) decides while its supply rises, and
the ramp comparator clears it before the first spike at 5 ms.

The start moves the figures by little (*signoff sim*, final cell, the
operating-point start ``--out build/work/v3``, the uic start
``--out build/work/v3u``): typical 40.205 against 40.214 uVs, fast_hot
35.271 against 35.239 uVs, the width the same to every printed digit.
The difference is in the window's vpulse level, through the filter's input
node, which starts from zero under uic and is still settling at 5 ms.

11.4 Inner loops
----------------

11.4.1 Turn gate buffer
~~~~~~~~~~~~~~~~~~~~~~~

The turn's diode is MN3D, whose gate g3 is driven from its drain t2 through
the source follower MF3 and biased by MS3; CC3 on t2 is the loop's
dominant pole. The bench (``benches/turn_loop.sp``, run by
``benches/turn_loop_post.py``) copies the rate filter's netlist with every
MOS gate on g3 moved to a new port g3g, and injects a voltage and a current
between g3 and g3g (Middlebrook), with the outer loop closed as in use and
its operating point reached as the filter_loop bench reaches it (settled
in a 1 s transient, then vrate and the capacitor node pinned through
1e15 H chokes). It finds the gates by net name, so a stacked MF3 or MS3
leaves it unchanged; on the extraction it moves four devices, the two
halves of MN3D and of MN3O. The loop must start above 0 dB and cross it
exactly once; otherwise the bench prints no value.

The table below gives the loop at each corner (*signoff sim*,
``signoff sim signoff/godrate.toml turn_loop --corner typical --out
build/work/turn_typ`` and ``--corner slow_cold,fast_hot -j 2 --out
build/work/turn_corners``, extracted filter).

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin, deg (row at least 60)
     - Crossover, Hz
     - Loop gain at 1 mHz, dB
   * - typical
     - 84.38
     - 61.87
     - 41.91
   * - slow_cold
     - 85.06
     - 53.68
     - 42.94
   * - fast_hot
     - 83.94
     - 52.94
     - 37.35

The loop crosses 0 dB once at every corner and falls to -90 to -94 dB at
10 MHz. On the filter's schematic the bench finds MN3D and MN3O by the same
net and reads 83.75 deg at 84.11 Hz at typical (``signoff sim
signoff/godrate.toml turn_loop --corner typical --schematic --out
build/work/turn_sch``); the extraction's wiring on t2 lowers the
crossover. At typical and fast_hot the pinned deck was served by its second
start, without node voltages (section 11.4.4); at slow_cold by its first.

11.4.2 Reset follower
~~~~~~~~~~~~~~~~~~~~~

The follower (MFT tail, MFP on the ramp, MFM on rs, NMOS mirror MFD and
MFO) holds rs at the ramp through unity feedback from rs to MFM's gate.
The bench (``benches/follower_loop.sp``, run by
``benches/follower_loop_post.py``) copies the pulse former's netlist with
MFM's gate (every MOS gate on rs) moved to a new port, the switch gates
(every MOS gate on pulse_b) on a port of their own and the ramp on a port,
and injects between rs and MFM's gate. It runs four states: the switches
off with the ramp held at the reset level (vref/9), mid-swing (5/18 vref)
and the trip level (4/9 vref), as during a pulse, and the switches on with
the ramp free, as between pulses. The operating point converges by Newton
at every corner, and a transient fallback fails the bench. The figure is
the smallest margin of the three held states; with the switches on, the
ramp ties MFP's gate to rs, and the loop gain stays below 0 dB at every
frequency, which is stable whatever its phase; a crossing there would be
judged as in the other states.

The table below gives the follower loop at each corner (*signoff sim*,
``signoff sim signoff/godrate.toml follower_loop --corner
typical,slow_cold -j 2 --out build/work/fol_typ`` and ``--corner fast_hot
--out build/work/fol_fh``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin at vref/9, deg
     - Margin at 5/18 vref, deg
     - Margin at 4/9 vref, deg (row at least 60)
     - Crossover, MHz
     - Switches on, peak loop gain, dB
   * - typical
     - 76.13
     - 73.31
     - 73.00
     - 2.23 to 2.40
     - -8.77
   * - slow_cold
     - 74.44
     - 73.06
     - 72.74
     - 2.48 to 2.64
     - -6.66
   * - fast_hot
     - 80.54
     - 74.27
     - 74.02
     - 1.93 to 2.13
     - -11.34

The smallest margin, 72.74 deg, is at slow_cold with the ramp at the trip
level. The follower's crossover near 2 MHz is set by the small capacitance
of rs (the switch junctions and the follower's own drains) against MFM's
transconductance at 10 nA; the mirror's pole at fd is the second pole.

11.4.3 Outer loop: one crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The filter_loop deck now writes its loop gain and phase, and
``benches/filter_loop_post.py`` reads the crossing through
``benches/loop_gain.py``: a loop that does not start above 0 dB, or crosses
it more or less than once, prints no value and fails the bench. The three
loop benches share that code, and tests/test_loop_gain.py holds it to known
answers (one pole, two poles, a second crossing, a loop below 0 dB).

The table below gives the outer loop (*signoff sim*, ``signoff sim
signoff/godrate.toml filter_loop --corner CORNER --out
build/work/floop_typ``, ``floop_sc`` and ``floop_fh``, extracted filter); the
figures equal those of the deck's former meas lines (85.36 deg and
7.14 Hz at typical in the section 4.5).

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin, deg
     - Crossover, Hz
     - Crossings of 0 dB
   * - typical
     - 85.36
     - 7.137
     - 1
   * - slow_cold
     - 85.85
     - 5.859
     - 1
   * - fast_hot
     - 84.59
     - 8.036
     - 1

11.4.4 Loop bench operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The turn loop's pinned deck, started from the settling run's node voltages
as filter_loop's is, fell through gmin and source stepping to a transient
operating point with vrate 7.8 mV below the pin (pin current 129 pA at
typical). Without the node voltages, Newton found the pinned point with
0.38 pA in the pin. The shared runner now tries the node voltages first and
then none, and takes the first run that neither falls back to a transient
point nor carries more than 1 pA in the pin; it prints which start served.
filter_loop is served by its first start, as before.

11.5 Project rows
-----------------

The configuration gains three project rows, each met in the runs above
(schematic pulse former and bias cell, extracted filter). The table below
lists them.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Worst figure, run
   * - pulse_area_samples
     - pulse.area_uvs, 30 samples at typical
     - every sample 34.4 to 45.5 uVs
     - 38.73 to 41.53 uVs (``build/work/mc_typ``)
   * - turn_buffer_stability
     - turn_loop.phase_margin_deg
     - at least 60 deg
     - 83.94 deg at fast_hot (``build/work/turn_corners``)
   * - reset_follower_stability
     - follower_loop.phase_margin_deg
     - at least 60 deg
     - 72.74 deg at slow_cold (``build/work/fol_typ``)

filter_stability keeps its figures at every corner and now also requires
a single crossing of 0 dB.



12. Settled readings and measurement functions
==============================================

12.1 Scope
----------

This note covers the benches that read a rate-filter level (channel,
last_step, rate_offset, startup and linearity) and the measurement
functions behind the Python benches. Every figure names the run that made
it; every run simulates the extracted rate filter and replica, with the
other cells from their schematics, unless the run says otherwise.

12.2 Settled readings
---------------------

12.2.1 Rule
~~~~~~~~~~~

A level read while the filter still moves carries the drift into the
figure. Every bench that reads a filter level now follows one rule.

* The bench servo that pre-charges the capacitor nodes lets go at least
  100 ms before the first window that reads a level.
* Each level is the mean over a window whose two halves each hold whole
  spike periods. The drift is the second half's mean less the first's, and
  it must lie within 40 uV, 1/s of rate at 40 uVs a spike.
* The bench prints the drift beside the level. Where a drift is over the
  bound, it prints no value for the row, so the row fails.

12.2.2 Timelines
~~~~~~~~~~~~~~~~

The table below gives, for each bench, when the servo lets go, which
windows it reads and which figure the drift check withholds.

.. list-table::
   :header-rows: 1
   :widths: 14 16 40 30

   * - Bench
     - Servo off
     - Windows (s)
     - Withheld on drift
   * - channel
     - 100 ms
     - zero rate 0.25 to 0.35 (quiet input to 0.35 s); 100/s 0.5 to 0.7
     - rate_hz, zero_v, mean_v
   * - last_step
     - 100 ms
     - vrate and vtref quiet, 0.40 to 0.60, before the first spike at
       0.605 s; the logic reads rate_hi from 0.755 s
     - error_codes
   * - rate_offset
     - 160 ms (held to 150 ms)
     - coarse run: the first of 0.26 to 0.36, 0.31 to 0.41 ... 0.46 to
       0.56 in which vrate and vtref both pass; fine run: the 100 ms before
       the triangle, which starts where that window ends
     - offset_mv
   * - startup
     - no servo
     - vrate - vtref, final value 1.3 to 1.5 of a 1.5 s run
     - settle_ms
   * - linearity
     - 100 ms
     - zero rate 0.2 to 0.3; 20/s 0.5 to 0.6; 50/s 0.76 to 0.80; 100/s
       0.96 to 1.00; 150/s 1.16 to 1.20; 200/s 1.36 to 1.40
     - error_pct

The last-step deck keeps its logic timing (lockout to 635 ms, resume at
645 ms, rate_hi sampled from 755 ms to 1385 ms), its two parallel runs and
its figures; only the release moved from 40 ms to 100 ms and the quiet
drift check was added. The start-up bench judges vrate - vtref, the input of
the rate comparator, in place of vrate alone, over a run of 1.5 s in place
of 0.7 s.

12.2.3 rate_offset
~~~~~~~~~~~~~~~~~~

The coarse run holds both filters to 150 ms, with the input 3 mV below
vtarget, and runs to 0.56 s. It steps a 100 ms window from 0.26 s by 50 ms,
five windows at most, and takes the first in which vrate and vtref both
pass the drift check; the input at which vrate meets vtref comes from that
window's means. A fine run starts the same way with the input moved to
that centre, checks both filters again over the 100 ms before its
triangle, and starts the triangle (+-3 mV, 40 mV/s up and down) where the
coarse run's window ended. Where that check fails, the next fine run starts
its triangle 50 ms later, three fine runs at most: with the input moved, a
filter can settle more slowly than in the coarse run (sample 24 below). The
sample prints offset_mv only from a fine run whose check passed and whose
rate_hi was low before the triangle; a sample without a value fails its
run, and with it the row.

The fine run takes the coarse run's 1 ms maximum step (section 6.8).

12.3 Start without an operating point
-------------------------------------

The channel, linearity and rate_offset benches reached their operating
point only through ngspice's transient fallback, which can leave a node
floating or a latch undecided (section 12.1.18). Each now
starts as the last-step deck does: supplies and references ramp from zero,
the transient skips the operating point (uic), every node starts at zero
with the sources, and the capacitor nodes take their .ic values. The
start-up bench also runs with uic and no .ic, since its start from zero
is the case under test.

The linearity bench no longer starts the ramp node above its trip point:
at zero supply that charge would leave through the ramp source's drain
junction. The ramp node starts at zero with the rest. A 5 ms probe of the
new start (scratch copy of the deck, `signoff sim` at typical, slow_cold
and fast_hot, extracted filter) read a largest pulse output of 0.070,
0.163 and 0.050 V from time zero, below half supply, so no pulse fires
before the first spike. In the same probe of the channel deck a pulse fired
at slow_cold (pulse output 1.16 V between 0.5 and 5 ms) and none at
fast_hot; the servo holds the filter to 100 ms, so that pulse does not
reach a reading.

12.4 Measurement functions
--------------------------

The linearity error, the pulse edge pairing and the last-step code reading
moved from the bench scripts into godrate/measure.py, with a drift helper
for the Python benches. The table below lists them.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Function
     - Reads
   * - window_drift, settled
     - mean over a window and the second half's mean less the first's;
       whether a drift lies within 40 uV
   * - level_crossings, single_pulse
     - interpolated rising and falling crossings; the one pulse in a window,
       low at its start, rise before fall
   * - linearity_error
     - largest deviation from the least-squares line (slope and offset), in
       percent of the output at the highest rate; at least three rates
   * - logged_value, code_from_bits, logged_code
     - a figure printed once as 'name = number'; a code from six bit
       levels, least significant first, none between 10% and 90% of vdd

tests/test_measure.py holds known-answer cases for each: a perfect line of
any offset reads 0; the 100/s point 0.1 mV high reads 0.79925 of it
against 8 mV (0.999%); shuffled rates read alike; one or two rates, NaN,
unequal lengths, repeated rates and a negative top output raise; a 1 ms
pulse with 10 us edges reads rise and fall at the edges' middles; an
inverted pulse, two pulses, none, one high at the start and one not ended
raise; a ramp of 100 uV/s over 0.4 s drifts 20 uV with its sign; whole
periods of 2 mV ripple drift under 0.1 uV; a missing, repeated, NaN or
garbled figure and an undecided or missing bit raise. ``make test`` passed
(183 cases). linearity_post.py, pulse_post.py and last_step.py call these
functions; pulse_post.py keeps its printed names.

12.5 Failures met
-----------------

12.5.1 Control vectors lost across runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first retrying rate_offset deck stopped at its fine run with '&wfrom:
no such variable'. A vector made with let after a run lives in that run's
plot, and the next tran makes a new current plot without it. Fix: every
vector that a later run reads is declared before the first run, in the
const plot, where let then changes it in place.

12.5.2 Fine run unsettled after a settled coarse run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the 30-sample run of section 12.6.2 samples 10 and 24 passed the coarse
check and failed the same check in the fine run, 0.4 mV of input away.
Cause: the filter's slow settling under mismatch (section
1.16) does not repeat from another input, so a coarse window that passed
promises nothing for the fine run. Fix: the fine run retries its triangle
50 ms later, three tries at most (section 12.2.3).

12.5.3 signoff's table names a row by its description
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first slow_cold make target looked for the row name rate_offset in
signoff's spec/table.md, which names each row by its description
('Rate-path offset (filter and rate comparator) untrimmed, schematic
mismatch'). Fix: the target copies the line that holds 'Rate-path offset'.

12.5.4 Coarse windows after the first saw the triangle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rate_offset coarse run was meant to try five windows from 0.26 s, but
its input held the triangle at its default start of 0.36 s, so every window
after the first saw the input ramp: a hand run of sample 1 with the drift
bound set to 4 uV, which the first window (4.5 uV) misses, read 496 to
2002 uV of drift in windows two to five and printed no value. In the CI
runs every sample settled in the first window, so no figure was affected.

Fix: the coarse run holds the triangle off to 0.6 s (alterparam ts), and it
stops at the first window's end unless that window drifts. The same hand
run then settled in the second window (-3 uV), and its fine run read
-0.4544 mV against -0.4546 mV from the first window.

12.6 Runs
---------

12.6.1 Bench runs
~~~~~~~~~~~~~~~~~

The table below gives every bench run of this work, each made with
`signoff sim signoff/godrate.toml BENCH --corner CORNER --out
build/work/NAME` on the extracted rate filter and replica, with the other
cells from their schematics, one ngspice thread a run.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 44 18

   * - Bench
     - Corner
     - Out
     - Figure and drift
     - CPU
   * - channel
     - slow_cold
     - ch_sc
     - rate_hz 105.45 (zero level 501.09 mV, drift -0.8 uV; 100/s level
       505.31 mV, drift +3.5 uV); supply_ua 1.810
     - 16.5 min
   * - channel
     - fast_hot
     - ch_fh
     - rate_hz 85.18 (zero level 499.51 mV, drift +0.5 uV; 100/s level
       502.92 mV, drift +3.1 uV); supply_ua 2.247
     - 14.0 min
   * - channel
     - typical
     - ch_typ
     - rate_hz 96.71 (zero level 500.70 mV, drift -0.1 uV; 100/s level
       504.57 mV, drift +0.4 uV); supply_ua 1.890
     - 16.0 min
   * - linearity
     - slow_cold
     - lin_sc
     - error_pct 0.4717, slope 43.363 uV s, zero level 501.18 mV; drift
       +10.05 uV at zero rate, -0.48, +0.91, +1.62, +1.52 and +1.72 uV at
       20, 50, 100, 150 and 200/s
     - 17.1 min
   * - linearity
     - typical
     - lin_typ
     - error_pct 0.3115, slope 39.419 uV s, zero level 500.80 mV; drift
       +2.22 uV at zero rate, +1.72, +0.74, +1.01, +0.41 and +0.23 uV at
       20, 50, 100, 150 and 200/s
     - 15.5 min
   * - startup
     - slow_cold
     - su_sc
     - settle_ms 338.2; final vrate - vtref -4.006 mV, drift +1.1 uV
     - 2.6 min
   * - startup
     - typical, fast_hot
     - su_tf
     - settle_ms 199.4 and 147.0; final -4.012 and -4.009 mV, drift -2.4
       and +2.1 uV
     - 5.4 min
   * - last_step
     - typical
     - ls_typ
     - error_codes 0: centre code 25, presets 24 and 26 both end at 25;
       quiet drift 2.2 and 1.9 uV
     - 31.7 and 31.7 min
   * - rate_offset, 30 samples
     - typical
     - ro30_typ
     - 20 of 30 samples gave a value (see below); the row is not measured
     - 26.2 min

The channel figures lie within 2% of those that a copy of the bench with
the same release and windows gave before this work (96.8, 103.8 and
85.2/s at typical, slow_cold and fast_hot), against 82.6/s at slow_cold
with the release at 40 ms (CI run of 2026-12-24). Every level drift is
within 3.5 uV in the channel and 10.1 uV in the linearity bench, against
the bound of 40 uV. The linearity figures are within 0.05% of the CI run's
0.307 and 0.518% at typical and slow_cold. At fast_hot the rate is low
because the pulse area is (34.91 uVs in that CI run), not because of a
reading; the zero level there is settled within 0.5 uV. The start-up
figures are shorter than the CI run's 270.7, 419.0 and 202.5 ms, which
judged vrate alone against its own mean over 0.65 to 0.7 s: both filters
start from zero together, and their difference settles first.

12.6.2 rate_offset over 30 samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 30-sample run at typical used the bench with one fine run a sample
(`signoff sim signoff/godrate.toml rate_offset --corner typical --samples
30 -j 1 --out build/work/ro30_typ`, extracted filter). Twenty samples gave
a value, from -1.065 to +0.519 mV, mean -0.108 mV, standard deviation
0.43 mV over those 20. In eight samples (6, 7, 11, 13, 15, 18, 19 and 22)
no 100 ms window passed by 0.56 s: one filter still moved by 0.20 to
1.33 mV between the halves of the last window, 0.46 to 0.56 s. These are
the samples with a slow tail current under mismatch (review finding
R19), and the bench's failure there is the check working, not a
bench fault. In two
samples the coarse window passed and the fine run's check failed: sample
10 (vtref 34.9 uV in the coarse run, 46.9 uV in the fine run) and sample
24 (vrate 0.6 uV, then 43.4 uV). The retry of section 12.2.3 came from these
two.

A hand run of sample 24 with the retrying bench (its signoff deck with the
new control section, ngspice 45, typical) read vrate drifts of 43.4 uV
with the triangle at 0.36 s and 32.1 uV at 0.41 s, and printed 0.286 mV
from the second try, in 2.0 CPU minutes. A run of the retrying bench
without mismatch at slow_cold (scratch configuration that lists
benches/rate_offset.sp as a bench with no mismatch row) read -0.077 mV,
drifts -0.9 and +8.5 uV in the coarse window and +9.4 and +6.1 uV before
the triangle, in 2.3 CPU minutes. The 30 samples were not run again with
the retrying bench.

12.6.3 Probes
~~~~~~~~~~~~~

Short copies of the decks, run with `signoff sim` on a scratch
configuration that includes signoff/godrate.toml, checked the new starts
and the last-step timing before the full runs:

* channel deck to 5 ms at slow_cold and fast_hot, uic: no stop; code
  bits 3 and 2 high (preset 12); vrate and vtref on 500.0 and 504.0 mV under the servo;
* linearity deck to 5 ms at typical, slow_cold and fast_hot, uic: largest
  pulse output 0.070, 0.163 and 0.050 V from time zero;
* last-step deck from preset 26 to 0.62 s at slow_cold: quiet drift -0.4 uV
  on vrate and -0.3 uV on vtref over 0.40 to 0.60 s, in 1.75 CPU minutes.

12.7 Not run
------------

The following were not run, and wait for the rerun on the rebuilt filter:

* the last-step bench at slow_cold and fast_hot;
* the linearity bench at fast_hot;
* the rate_offset bench over 30 samples with the retrying fine run, and
  over 30 samples at slow_cold;
* any bench on the schematic filter.

12.8 Last-step stop at slow_cold
--------------------------------

In the CI rehearsal of 2026-12-25 (commit fbf9947, extracted filter) the
last-step run from preset 26 at slow_cold stopped on 'timestep too small'
at 0.912931 s, with ngspice naming node vmid, inside the step's sampling
window (rate_hi is read from 0.755 s), so the bench gave no error_codes at
that corner; the run from preset 28 ran. The same bench on the design
before this revision ran at slow_cold (2 codes, CI run of 2026-12-24). Its
cause, and whether the stop falls on a detected spike, were not looked into
in this revision, and no rerun was made. Sections 1.9 and 1.18
record earlier stops of the same kind at code changes and in the supply
ramp. The last_step row stays open in signoff/pending with this figure.


13. Search logic flow
=====================

13.1 Flow
---------

flow/run_flow.sh takes logic/rate_search.sv through the stock
OpenROAD-flow-scripts flow for ihp-sg13g2 (synthesis with the slang
front end, floorplan, placement, clock tree, global and detailed routing,
fill and final report) in build/flow. It then times the routed netlist
with OpenSTA, the extracted SPEF of the final report and the SDC
flow/constraint.sdc, once with the kit's slow Liberty (1.08 V, 125 C) and
once with its fast Liberty (1.32 V, -40 C), each in its own session, with
cell delays derated by 5% (late 1.05, early 0.95). Its last lines are
``slack_ns``, the worst of setup and hold over both corners, and
``violations``, the detailed router's final violation count. A missing
report, a tool that stops, an OpenSTA error, a slack that is no timed path,
or a net without parasitics other than the clock tree's dummy loads makes
it exit non-zero before it prints any figure. The tools run on one thread
unless FLOW_THREADS says otherwise. ``make logic-flow`` runs it, and the
command bench logic_flow of signoff/godrate.toml serves the rows
logic_slack and logic_route.

13.2 Settings
-------------

The table below gives each setting that departs from the platform's
defaults, with its reason.

.. list-table:: Flow settings
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - The RTL is SystemVerilog (typedef enum, always_comb, casts); Yosys
       has read_slang built in
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 55%, 0.70
     - 30% less die than 35% and 0.60, still routed clean in four
       iterations; the stock power ring's 17.5 um margin takes the rest
   * - PLACE_PINS_ARGS
     - -exclude left:* -exclude right:*
     - Pins on the top and bottom edges only (section 13.5.1)
   * - CORNERS
     - slow fast
     - The flow repairs at both corners that sign-off times, not at
       typical alone
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - Hold repaired with margin for the extracted routing
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - Liberty's fanout limit of 8 binds the clock tree's leaves; the
       root needs a buffer distance
   * - MAKE_TRACKS
     - 0.48 um in x, 0.42 um in y on Metal1 to Metal5
     - The platform's tracks miss the cells' site and pin grid
   * - FASTROUTE_TCL
     - layer adjustment 0.3
     - Holds back 30% of each layer in global routing (stock 0.05), so
       that detailed routing meets fewer conflicts; with the tracks above,
       routing took a third of the time (signoff's closing notes,
       ihp-sg13g2)
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - No decap cells in the fill placed after detailed routing

The stock ``make lvs`` fails as installed and is not used; the logic is
judged by its benches, the reset test and these two rows.

13.3 Constraints
----------------

The table below gives the constraints of flow/constraint.sdc and their
reasons. Units are ns and pF.

.. list-table:: Constraints
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - Clock clk
     - 100 ns period
     - At the product's 10 ms every setup slack reads about 10 ms and
       shows nothing. At 100 ns the slow corner's longest register path,
       4.78 ns with the derate, fits twenty times over: the logic would
       close with the product's clock a million times faster than it is
   * - Clock uncertainty
     - 0.2 setup, 0.05 hold
     - Jitter of a clock source not drawn yet
   * - Inputs start, resume, track, preset, rate_hi
     - 20 ns max, 0 min
     - Sources not drawn yet: an input may change on the clock edge
       itself, so every input path gets a hold check against the tree's
       latency. rate_hi is asynchronous and is timed alike, which bounds
       its wire to the register that samples it
   * - rst_n
     - port delays, then false path
     - The first edge after the release changes only lock_q[0] and the
       rate_hi register, so a release across that edge moves the 64-clock
       lockout by one clock at most
   * - Outputs code, busy, done
     - 20 ns max, 0 min, 10 fF
     - The DAC decoder's and the control's inputs
   * - Input drive
     - sg13g2_buf_4
     - The channel's own cells
   * - Timing derate
     - cell delays 1.05 late, 0.95 early
     - The specification's 5% derate, in the SDC so that the flow repairs
       against it, and set again by the timing script

13.4 Results
------------

The table below gives the figures of the run that stands: ``signoff sim
signoff/godrate.toml logic_flow`` at commit bed4908 on 2026-12-25, on one
thread, with other jobs on the machine. Slack is OpenSTA's on the routed
netlist and the flow's extracted SPEF, one corner loaded at a time.

.. list-table:: Flow results
   :header-rows: 1

   * - Figure
     - Slow (1.08 V, 125 C)
     - Fast (1.32 V, -40 C)
   * - Setup slack
     - 58.616 ns
     - 59.311 ns
   * - Hold slack
     - 0.385 ns
     - 0.133 ns
   * - Shortest period (register paths, with the derate)
     - 4.78 ns
     - 2.10 ns
   * - Clock latency, skew
     - 0.40 to 0.45 ns, 0.05 ns
     - 0.17 to 0.19 ns, 0.02 ns

The worst setup paths run from preset to code through the output
multiplexer, between the two 20 ns port budgets; the worst hold path is
the same feedthrough at the fast corner. The table below gives the figures
of the layout.

.. list-table:: Layout and run time
   :header-rows: 1

   * - Figure
     - Value
   * - slack_ns (row logic_slack, at least 0)
     - 0.1334 ns, met
   * - violations (row logic_route, at most 0)
     - 0, met (222, 72 and 59 after the first three iterations)
   * - Die
     - 147.7 um x 147.7 um, 21,811 um2
   * - Cell area
     - 7,332 um2 (2,400 of it in 49 flip-flops)
   * - Cells
     - 556: 49 flip-flops, 430 logic cells, 61 repair buffers (14 of them
       hold delays, ten right after input ports), 9 clock buffers and 7
       clock-tree loads
   * - Flow run time
     - 196 s wall, 181 CPU s (detailed routing 108 s)

The runs repeat. Three runs at 35% utilisation and 0.60 density, after
the fix of section 13.5.1, gave the same figures (slack 0.099 ns, no
violation, 31,066 um2 of die), one of them with an empty HOME and
FLOW_HOME unset; two runs of the final settings did too.

13.5 Failures met
-----------------

13.5.1 Routing violation beside the east edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run (35% utilisation, pins on all four edges) ended detailed
routing with one Metal3 spacing violation between clk and VDD at the
die's east edge, still there at the eleventh iteration, where the run
was stopped. The pin placer had put clk on
Metal3 at y = 38.22 um, 0.42 um above a row boundary, where the via stack
from the Metal1 followpin up to the TopMetal power ring lands on Metal3.

Fix: PLACE_PINS_ARGS keeps every pin off the left and right edges. On the
top and bottom edges the pins are on Metal2 and cross no followpin's via
stack; the next run routed clean in four iterations.

13.5.2 Clock-tree loads without parasitics
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

OpenSTA reported seven unannotated drivers after reading the SPEF: the
clock tree synthesiser's dummy loads clkload0 to clkload6, whose outputs
drive no net and so have nothing to extract.

Fix: the timing script accepts unannotated drivers only where they are
these loads' outputs, and stops on any other.

13.5.3 Reset port without a delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The flow's floorplan check reported one input port without an input delay,
rst_n, which had only its false path.

Fix: rst_n gets the ports' delays before its false path, and the timing
script runs check_setup with every check; it reports nothing.

13.6 Logic fault
----------------

tests/faults/majority_at_32.patch makes every window decide high on 32
high samples of 64 (total >= MAJORITY) instead of 33 or more. The
self-checking bench catches it with no new case: applied to a copy, ``bash
logic/run_tb.sh rate_search_tb failures`` ends with ``failures = 3``
(window_wait_and_32 gives code 21 against 19, rate_hi_across_edge misses
two of its four windows, and 2,372 clocks differ from the reference),
against ``failures = 0`` on the real logic. The [[fault]] entry names
spec:logic_bench.


14. Verilog-A model
===================

14.1 Model
----------

The channel's Verilog-A model replaces the detection comparator, the pulse
former, both rate filters and the rate comparator with one continuous-time
module each. OpenVAF compiles the modules (``make model``, output in
build/model/), and ngspice loads them with ``pre_osdi`` in the decks that
use them, so the configuration's [spice] section is unchanged. No module
uses cross, timer, transition, idtmod or absdelay, which OpenVAF compiles
but evaluates wrongly. The bias cell and the threshold DAC have no model:
the model blocks take no bias current, and the threshold comes from a bench
source, as in the linearity bench.

14.1.1 Blocks and equations
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below lists the modules, their ports and their equations. Every
state is a voltage on an internal node of unit capacitance.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Module (file)
     - Ports
     - Equation
   * - detect_comparator_model (model/detect_comparator.va)
     - vdd, vss, vin, vth, det
     - det follows vdd (out_lo + (out_hi - out_lo) (1 + tanh(gain (vth - vin + vos))) / 2)
       through a first-order lag of tau
   * - pulse_former_model (model/pulse_former.va)
     - vdd, vss, vmid, det, vpulse, pulse
     - A rising edge of det (det less its copy delayed by t_edge) sets a
       latch q, whose next state is (1 + tanh(sharpness (q - 1/2 + set -
       trip))) / 2 with a time constant t_latch. While q is set a ramp rises
       by 1 in width; the trip, a smooth step at 1, clears the latch, and
       the ramp resets once q is below 1/4. vpulse = vmid + idle + amplitude
       x held, where held is a smooth step of q at 1/2; pulse = vdd x held.
   * - rate_filter_model (model/rate_filter.va)
     - vmid, vin, vrate
     - dvrate/dt = gm_c vlin tanh(e / vlin), with the pair difference
       e = vos + gain_dc (vin - vmid) - (vrate - vmid)
   * - rate_comparator_model (model/rate_comparator.va)
     - vdd, vss, vrate, vtarget, rate_hi
     - rate_hi follows vdd (out_lo + (out_hi - out_lo) (1 + tanh(gain (vrate - vtarget - trip))) / 2)
       through a first-order lag of tau

Settled, the filter follows vin with gain_dc and sits vos above vmid at
vin = vmid. Its zero-rate level is therefore vmid + vos + gain_dc x idle,
and its small-signal time constant is 1 / gm_c. The replica is a second
instance of rate_filter_model on vtarget.

14.1.2 Fitted parameters
~~~~~~~~~~~~~~~~~~~~~~~~

Every parameter in the table below is fitted at each corner from that
corner's block runs (section 14.2), inside the bench that uses the model.

.. list-table::
   :header-rows: 1
   :widths: 22 14 10 54

   * - Block
     - Parameter
     - Unit
     - Meaning and source
   * - detect_comparator
     - vos
     - V
     - Trip of vin above vth, DC sweep
   * -
     - gain
     - 1/V
     - Argument slope of the tanh, from the 25% to 75% span of the DC sweep
   * -
     - out_lo, out_hi
     - share of vdd
     - Output levels at the ends of the DC sweep
   * -
     - tau
     - s
     - Output lag, the delay from vin at its trip to det at half the supply
       in the pulse run, over ln 2
   * - pulse_former
     - width
     - s
     - Width of the pulse signal at half the supply, pulse run
   * -
     - amplitude
     - V
     - Area of vpulse above its idle level over the width, so that
       amplitude x width keeps the area
   * -
     - idle
     - V
     - vpulse above vmid before the spike
   * - rate_filter
     - gm_c
     - 1/s
     - Gm/C, the rate of the trajectory fit to the 40 mV step's error from
       85% to 5% of the step (section 14.2.2)
   * -
     - gain_dc
     - V/V
     - Settled output change over input change across the step
   * -
     - vos
     - V
     - Settled output above vmid at vin = vmid, from the level before the step
   * -
     - vlin
     - V
     - Compression voltage at which the model passes one pulse with the
       output integral of the transistors (section 14.2.2)
   * - rate_comparator
     - trip
     - V
     - Trip of vrate above vtarget, rising DC sweep
   * -
     - gain, out_lo, out_hi
     - 1/V, share of vdd
     - As for the detection comparator
   * -
     - tau
     - s
     - Output lag, the delay from a 2 mV input step through the trip to
       rate_hi at half the supply, over ln 2

14.1.3 Fixed constants
~~~~~~~~~~~~~~~~~~~~~~

The pulse former's latch and ramp need four constants that shape the
model's edges and are not circuit properties. They are the same at every
corner and sit in the module's parameter defaults, as the table below
gives.

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
     - Role
   * - t_latch
     - 1 us
     - Time constant of the latch and of the ramp reset
   * - t_edge
     - 10 us
     - Memory of the edge detector on det
   * - sharpness
     - 4
     - Loop gain of the latch, above 2 so that it has two stable states
   * - smooth
     - 0.001
     - Width of the det, latch and trip steps, as a share of their swing

14.2 Fitting method
-------------------

godrate/model_fit.py runs the block decks of benches/model/ through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, so every block is simulated as the
corner's bench sees it, with the rate filter from its extraction. It runs
at most two ngspice processes at once, each on one thread. The table below
gives the runs.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Run
     - Circuit and stimulus
     - Parameters
   * - fit_detect (coarse, fine)
     - Bias and detection comparator, vth at vmid - 48 mV through 1 MOhm,
       vin swept through 20 kOhm: 0.2 mV steps over +-30 mV, then 1000
       steps over five 25%-to-75% spans of the coarse fit each side
     - detect_comparator vos, gain, out_lo, out_hi
   * - fit_rate (coarse, fine)
     - Bias and rate comparator, both inputs from sources, the difference
       swept as for the detection comparator
     - rate_comparator trip, gain, out_lo, out_hi
   * - fit_rate_step
     - As fit_rate, the difference stepped from 1 mV below the coarse trip
       to 1 mV above it at 0.5 ms, 5.5 ms run
     - rate_comparator tau
   * - fit_filter
     - Bias, rate filter loaded by the rate comparator, input through
       360 kOhm, servo pre-charge released at 120 ms, 40 mV step at 250 ms,
       levels over 199 to 249 ms and 420 to 470 ms (both must agree within
       40 uV between window halves)
     - rate_filter gm_c, gain_dc, vos
   * - fit_pulse
     - Detection comparator, pulse former, rate filter, replica and rate
       comparator wired as in the linearity bench; one spike of the 100/s
       template at 255 ms, 155 ms after the servo lets go; run to 370 ms
     - detect_comparator tau; pulse_former width, amplitude, idle;
       rate_filter vlin

14.2.1 Comparators
~~~~~~~~~~~~~~~~~~

A comparator that jumps within one step of the fine sweep, as the rate
comparator does at every corner, gets the gain of a transition one step
wide (about 5.5e5 /V); its DC transfer then reads as a jump, because the
comparator regenerates. The detection comparator is resolved, with a
25%-to-75% span near 12 uV.

14.2.2 Filter compression
~~~~~~~~~~~~~~~~~~~~~~~~~

The 40 mV step shows no static compression from 85% to 5% of its swing:
the trajectory fit of sinh(y / vlin) = sinh(y0 / vlin) exp(-gm_c t) puts
vlin at its 10 V bound at typical. The first millisecond after the step is
different. vrate jumps by 3.1 mV within 50 us of the step, falls back to
0.63 mV at 0.5 ms, and at 1 ms has risen by 1.46 mV against 2.16 mV for
the first-order response. It then approaches the first-order response from
below without overshoot (fit_filter run at typical), so the charge that
the first millisecond misses is lost. A 1 ms pulse
therefore passes only 93.3% of its area to the filter's mean at typical
(93.8% at slow_cold, 96.5% at fast_hot), against a gain_dc of 1.0015. The fit takes this loss from the pulse run: the
integral of vrate above its settled level after the pulse, with the tail
beyond the run's end added as the last deviation over gm_c, divided by the
pulse area, is the pulse's charge gain. vlin is then the value at which
the model filter, driven by a pulse of the fitted amplitude and width,
gives the same charge gain (RK4 through the pulse, and the tail's integral
from its closed-form trajectory). The model thus carries the loss as a static compression of
the pair, which is right for 1 ms pulses of 40 mV and is not a property of
the step response.

14.3 Model bench
----------------

The command bench ``model`` (benches/model.py, cell bias,
detect_comparator, pulse_former, rate_filter and rate_comparator) fits the
model at the corner and then runs the channel from detection to rate
comparator twice on the model and twice on transistors, in
benches/model/channel.sp with the threshold from a bench source at
vmid - 48 mV through 1 MOhm and the spikes through 20 kOhm, as in the
linearity bench. The table below gives the runs; each pair runs at once.

.. list-table::
   :header-rows: 1

   * - Run
     - Stimulus
     - Window
   * - zero rate
     - No spikes; servo holds vrate on vmid until 80 to 100 ms; 0.30 s
     - 0.20 to 0.30 s
   * - 100/s
     - Periodic 100/s template (tests/cases/periodic_100.spice) from
       0.10 s; servo holds vrate on vtarget until 80 to 100 ms; 0.35 s
     - 0.25 to 0.35 s, ten whole periods

On transistors the servo drives the filters' capacitor nodes, as in the
linearity bench. The model filter's output is its own state, so its runs
start vrate and vtref on their servo levels with .ic. Every window's level
is its mean, and its two halves must agree within 40 uV; the 100/s window
must hold exactly ten pulses. The bench prints each fitted parameter as
``block_parameter = value``, each run's level, drift and CPU time, and

   error_pct = 100 x |model level - transistor level| / transistor level,

where each level is the 100/s mean less the zero-rate mean of the same
kind. Any failed run, unsettled window or wrong pulse count ends the bench
with a non-zero exit before error_pct is printed.

14.4 Fitted parameters
----------------------

The table below gives the parameters that the bench fitted at each corner
in the runs of section 14.5 (``signoff sim signoff/godrate.toml model
--corner CORNER`` on 2026-12-25, extracted rate filter, other cells
schematic).

.. list-table::
   :header-rows: 1

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
   * - detect_comparator vos, mV
     - 5.174
     - 3.086
     - 7.369
   * - detect_comparator gain, 1/V
     - 9.03e4
     - 1.69e5
     - 4.34e4
   * - detect_comparator tau, us
     - 1.085
     - 1.051
     - 1.126
   * - pulse_former width, ms
     - 1.0092
     - 1.1104
     - 0.8865
   * - pulse_former amplitude, mV
     - 39.842
     - 39.832
     - 39.784
   * - pulse_former idle, uV
     - -0.47
     - -1.28
     - -0.86
   * - pulse area, uVs
     - 40.21
     - 44.23
     - 35.27
   * - rate_filter gm_c, 1/s
     - 55.31
     - 56.66
     - 52.98
   * - rate_filter gain_dc
     - 1.0015
     - 1.0009
     - 1.0052
   * - rate_filter vos, mV
     - 0.861
     - 1.194
     - 0.162
   * - rate_filter vlin, mV
     - 80.9
     - 84.5
     - 108.6
   * - pulse charge gain
     - 0.9327
     - 0.9382
     - 0.9648
   * - rate_comparator trip, uV
     - -93
     - -89
     - -65
   * - rate_comparator tau, us
     - 712.9
     - 983.5
     - 372.7
   * - step trajectory vlin (not used), mV
     - 10000 (bound)
     - 306
     - 157

Both comparators swing within 0.04% of the rails at every corner.

14.5 Agreement
--------------

The table below gives the model against the transistors at each corner,
with the bench's CPU time (block fits, both transistor runs and both model
runs, the sum of the bench's fit_cpu_s, transistor_cpu_s and model_cpu_s).
Every row of the table is met within the specification's 5%. The model's
figures come from the model, the transistors' from the schematic cells
with the extracted rate filter and replica. These runs of 2026-12-25 hold
the filter before section 8.4 and the gated template; section 3 gives the
present agreement (2.07, 1.04 and 3.13%) and the fits that moved with the
template.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors above zero rate, uV
     - Model above zero rate, uV
     - error_pct
     - CPU, min
   * - typical
     - 3817.4
     - 3808.5
     - 0.233
     - 8.0
   * - slow_cold
     - 4165.6
     - 4213.7
     - 1.153
     - 10.0
   * - fast_hot
     - 3384.0
     - 3431.1
     - 1.395
     - 7.2

The transistor runs take almost all of the time (377 CPU s at typical for
both, 0.65 s of channel), the block fits 101 s and the model runs 1.4 s.
The bench adds about 27 CPU minutes to a CI run at the three corners.

14.6 Design failures
--------------------

14.6.1 Pulse filter loss not in the step response
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first fit took vlin from the 40 mV step's trajectory, which is linear,
so the model passed the pulse's whole area: 4006 uV above zero rate at
typical against 3817 uV on transistors, 4.9% high (5.6% once the pulse
width was corrected, section 14.6.2). The cause is the filter's response in
the first millisecond after a large input step (section 14.2.2), which a
first-order model cannot hold. The fix takes vlin from the filter's
integral response to one transistor pulse, which brought the typical
error to 0.23%. A second-order filter model with a slewing inner node
would carry the loss for any pulse shape and is the better form for the
search bench.

14.6.2 Model pulse 0.55% short
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the latch and trip steps 1% of their swing wide, the latch cleared
before the ramp reached 1, and the model's pulse was 1.0037 ms against a
fitted width of 1.0092 ms. Narrowing the steps to 0.1% brought it to
1.0097 ms (0.05% long).

14.6.3 Ramp stalled by the latch's soft states
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the latch's own output driving the ramp, the latch's high state of
0.98 (sharpness 4) left 2% of the reset term active, and the ramp would
have settled near 0.05 without reaching its trip. The ramp and the output
now take clean steps of the latch state (held at 1/2, reset below 1/4), so
the reset is off while the latch is high and the trip cannot vanish before
the latch has decided.

14.6.4 Pulse at power-up
~~~~~~~~~~~~~~~~~~~~~~~~

With vdd and det both at 0 V, det sat at half the supply, so the edge
detector saw half an edge at time zero. The det threshold is half the
supply with a floor of 0.25 V, and the comparators' outputs are shares of
the supply, so det starts low.

14.6.5 Detection lag measured from the wrong trip
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detection comparator trips 5.2 mV above vth at typical, so det rose
before vin crossed vth and the lag read no crossing. The lag is measured
from vin at vth + vos.

14.6.6 Repeated time points in wrdata
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first transistor run at 100/s wrote two rows with the same time at
the ten digits of the configuration's numdgt, and the level reader
rejected the record after 7 minutes of simulation. Every deck of the model
bench sets numdgt to 15, as the linearity bench does.

14.7 Open items
---------------

* The search and last_step benches do not use the model yet.
* The model has no fault of its own (fault_model in signoff/pending).
* The rate comparator's trip is the rising one of a regenerative
  comparator, and its lag is read for a rising output only; the search
  bench may need the falling trip and delay from a block run.
* The filter's loss is carried as a static compression fitted at 40 mV
  and 1 ms pulses (section 14.6.1).
