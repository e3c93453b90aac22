.. ===========================================================================
.. draft_pulse.rst  Pulse area over mismatch and the inner loops' stability
.. ===========================================================================

=======================================================
godrate pulse former: mismatch and inner-loop stability
=======================================================

1. Scope
========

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

2. Pulse area over mismatch
===========================

2.1 Starting point
------------------

The first cut's ramp current came from one 1u/4u NMOS unit of the bias cell
(MDA0, 20 nA beside the 50-unit diode MDI) and a 10:1 PMOS ratio in the
pulse former (the diode MRD, ten 1u/20u fingers, and one 1u/20u finger MRO
into the ramp). Over 30 samples at typical the pulse area ran from 34.85
to 48.70 uVs, mean 39.98 uVs, sigma 2.81 uVs (7.0%) (*signoff sim*,
``signoff sim signoff/godrate.toml pulse --corner typical --samples 30 -j 2
--out build/work/base_mc`` at commit 51564ec). Every rate figure of the
channel follows the pulse area one to one.

2.2 Sensitivity method
----------------------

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
devices (section 2.5).

2.3 Sensitivity of the first cut
--------------------------------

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

2.4 Failures met and fixes
--------------------------

2.4.1 Ramp current from one small bias unit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: in weak inversion a mirror's error is its threshold difference over
n UT, whatever its W/L, so a single 4 um2 unit copies the diode with 5.4%
of sigma, and a 20 um2 PMOS unit with 1.4%. The 7% of the first cut is
these two and the bias diode's own 0.8%.

Fix: the bias unit copies in more area at the diode's density, as parallel
units, and the PMOS divides the larger current down through a short series
stack of its own fingers (section 2.4.2 and 2.4.3 give the attempts that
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

2.4.2 A series stack of bias units drifts over corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

Fix: the parallel 25-unit copy of section 2.4.1, whose ratio to the
20 nA unit is 25.00, 25.00 and 25.00 at the three corners (503.09, 502.05
and 512.64 nA against 20.124, 20.082 and 20.507 nA, same hand run).

2.4.3 A longer PMOS output stack loses its current to gate leakage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

2.4.4 Ramp comparator offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the ramp current fixed, the comparator's first stage becomes the next
term: a 1 mV offset moves the trip by 1 mV of the 300 mV swing, 0.33% of
area. The pair MA and MB went from 4u/2u to 8u/4u (0.39 mV each, the same
W/L) and the mirror MND and MNO from 1u/10u to 2u/20u (0.62 mV each, W/L
0.1 kept); the second stage MN2 went from 2u/10u to 4u/20u, so that at
the trip it still carries 20 nA against MP2 at the gate voltage of MND at
10 nA. The four devices now take 4.8% of the variance (0.32% of area)
against 1.3% of a variance 16 times larger before.

2.4.5 Re-centring the capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The new devices moved the typical pulse to 40.48 uVs (1.0161 ms): the
ramp current is 0.55% lower, and the larger comparator is slower. At that
point slow_cold read 44.652 and fast_hot 35.512 uVs (*signoff sim*,
``--corner typical --out build/work/v2_typ`` and ``--corner
slow_cold,fast_hot -j 2 --out build/work/v2_corners``), ratios of 1.1031
and 0.8773 to typical. The typical value that leaves equal margins to
34.4 and 45.5 uVs is sqrt(34.4/0.8773 x 45.5/1.1031) = 40.22 uVs, so the
ramp capacitor went from 67.13 to 66.90 um square (6.77 to 6.72 pF), for
40.2 uVs at typical.

2.5 Sensitivity of the final devices
------------------------------------

The table below gives the final devices (*hand run* of
``benches/pulse_sensitivity.py`` on ``build/work/v2_typ``, the 67.13 um
capacitor, before the re-centring of section 2.4.5, which moves no share).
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

2.6 Pulse bench at the corners
------------------------------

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

2.7 Results over 30 samples
---------------------------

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
section 2.5; the sampled estimate carries about 13% of its own spread.
At the corners the cap_cmim corner leaves 2.4% (fast_hot) and 2.8%
(slow_cold) between the nominal pulse and the limits, so about 1.5 sigma:
2 of 30 samples fall outside at each, against 11 and 8 before. The row is
held at typical, where the spread is the only term.

The reset leakage over the samples peaks at 0.032 pA at typical, 0.001 pA
at slow_cold and 3.44 pA at fast_hot (sample mean magnitudes up to
0.54 pA), against the 20 pA budget.

2.8 Range crossings
-------------------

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
at the first two before (design notes, section 5.3.1, hand runs).

2.9 Cost
--------

The ramp branch draws 503 nA from the supply at typical in place of 20 nA
(hand run of section 2.4.2), which adds about 0.48 uA to the channel's
supply current (1.69 uA in the CI run of 2026-12-24, limit 6 uA; the
channel bench was not run again). The plan's line of 60 nA for the pulse
former, ramp and comparator becomes about 540 nA. The cells gain 9 MOS
devices (the output stack) and about 840 um2 of gate: 192 um2 in MDA and
MCA, 300 um2 in MRD, 180 um2 in the output stack and 168 um2 in the
comparator. The project row pulse_area_samples adds 30 pulse runs at
typical to a sign-off run, about 10 CPU minutes; the two loop benches add
about 4 CPU minutes over the three corners.

3. Pulse bench start
====================

The pulse bench now starts as the last-step deck does: the supplies,
references and bias current ramp from zero in 200 us, and the transient
starts there without an operating point (``tran 1u 8.5m uic``), with .ic on
the capacitor nodes (the ramp at 0 V, vrate at 0.5 V and the filter's
capacitor node at 0.68 V). Before, ngspice found the zero-supply point by
dynamic gmin stepping; no transient fallback was seen at typical. The
flip-flop now decides while its supply rises, and the ramp comparator
clears it before the first spike at 5 ms.

The start moves the figures by little (*signoff sim*, final cell, the
operating-point start ``--out build/work/v3``, the uic start
``--out build/work/v3u``): typical 40.205 against 40.214 uVs, fast_hot
35.271 against 35.239 uVs, the width the same to every printed digit.
The difference is in the window's vpulse level, through the filter's input
node, which starts from zero under uic and is still settling at 5 ms.

4. Inner loops
==============

4.1 Turn gate buffer
--------------------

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
start, without node voltages (section 4.4); at slow_cold by its first.

4.2 Reset follower
------------------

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

4.3 Outer loop: one crossing
----------------------------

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
7.14 Hz at typical in the design notes, section 4.5).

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

4.4 Loop bench operating point
------------------------------

The turn loop's pinned deck, started from the settling run's node voltages
as filter_loop's is, fell through gmin and source stepping to a transient
operating point with vrate 7.8 mV below the pin (pin current 129 pA at
typical). Without the node voltages, Newton found the pinned point with
0.38 pA in the pin. The shared runner now tries the node voltages first and
then none, and takes the first run that neither falls back to a transient
point nor carries more than 1 pA in the pin; it prints which start served.
filter_loop is served by its first start, as before.

5. Project rows
===============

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
