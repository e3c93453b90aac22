.. ===========================================================================
.. design_review.rst  Review findings of the godrate plan and their status
.. ===========================================================================

=============================
godrate design review record
=============================

1. Scope
========

The plan was reviewed against the specification and the locked limits by
reading and hand calculation, with concrete cases worked through it. No
circuit was simulated for the review itself. The findings below keep the
review's numbers R1 to R9. Findings B1 and B2 come from a second reading of
the plan, and H2 and H3 are hazards of the plan that the first cut measured.
Findings R10 to R18 come from the review of the revised plan after the first
cut, and R19 to R29 from the review of the revision that drew the rate
filter; their rows give the runs that cover them, each named with its source
(schematic or extracted filter). R25 to R27 concern the drawn filter's trim
and the CI budget, R30 the rate-path offset at the process corners, R31
the search study at fast_hot, R32 the CI time of the channel decks, and
R33 the rate-path offset over many samples.

2. Findings
===========

The table below gives each failing case, its severity, the fix in the design
and the bench or run that covers it. A row whose bench is not built yet says
so and stays open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Compression, median against mean, binary-search bias, dead time and
       the pulse area push the settled rate to 115 to 145/s.
     - serious
     - Bump-linearised pair (centre ratio 2), trip point 0.15 mV below the
       reference (the search study gives 0.146 mV), rounded mean of 32
       refinement codes, crossing rate with the 1 ms refractory.
     - Search study (doc/search_study.rst); search_rate row (open, the
       model is not built).
   * - R2
     - One 64-sample decision has a sigma of about 1.8 codes, so a plain
       search scatters one recording by about 12%.
     - serious
     - 32 refinement steps and the rounded mean of their codes.
     - Search study, spread against steps; search_rate and calibration rows
       (open).
   * - R3
     - A transistor step on a Poisson recording is decided by counting
       noise.
     - serious
     - Fixed template with a shuffled 1 mV amplitude ladder; resume runs one
       refinement step from preset.
     - last_step bench, in CI at every corner (open: its centre code comes
       from the ideal-block search until the model exists, and the step at
       fast_hot ends 2 codes away while the pulse area is off there).
   * - R4
     - The channel bench never leaves code 0, where vth equals the input's
       rest level.
     - serious
     - Reset loads preset; the channel bench runs at preset 12 with periodic
       100 mV spikes.
     - channel bench; logic bench case reset_code.
   * - R5
     - The long benches take about 250 core-minutes.
     - serious
     - The channel speed was measured first and the benches were budgeted
       from it; benches start from ramped supplies with the slow nodes set.
       A detected spike was later measured at about 3000 time steps, and
       looser charge and current tolerances halve its CPU time (design
       notes, section 1.10), which brings the last-step bench into CI.
     - README (measured speed and CI time).
   * - R6
     - The nominal pulse is 1.005 ms before delays.
     - minor
     - 6.6 pF ramp capacitor (0.99 ms) and a fast clear path.
     - pulse_area_typical row.
   * - R7
     - Vmid carries DC current against an absolute target.
     - minor
     - The pulse former's rppd string returns the DAC string's 100 nA into
       vmid; every reference has 1 kOhm source impedance.
     - channel bench prints the net vmid current (vmid_na).
   * - R8
     - Folding both OTA halves costs area and pole margin.
     - minor
     - One half divides in its own mirror, only the other is turned.
     - filter_stability row.
   * - R9
     - The offset margin is inside the spread of a 30-sample sigma.
     - minor
     - The rate path is to be sized for 0.30 mV in the offset closure step.
     - rate_offset row.
   * - B1
     - Diode degeneration multiplies the mirrors' offset by about 2.9 at the
       input.
     - serious
     - The bump pair is built instead, with a tail near 1.5 nA.
     - rate_offset row (offset closure open).
   * - B2
     - The filter's systematic offset has no budget, and most rows subtract
       it.
     - serious
     - The replica filter on vtarget puts the same systematic offset on both
       comparator inputs; the channel bench prints the zero-rate level at
       every corner. The model's zero-rate level and trip point parameters
       come with the model.
     - channel bench (zero_v); model rows (open).
   * - H2
     - Gate current of the large thin-oxide gates on vrate against the 30 fA
       budget.
     - serious
     - Measured at fast_hot: 8 to 185 pA at 2 nA bias for 900 to 1000 um2
       PMOS gates. The replica filter carries the same current on vtref.
     - doc/design_notes.rst; rate_offset and channel rows.
   * - H3
     - Off-state leakage of long lv NMOS devices at nanoamp nodes.
     - serious
     - Measured: a 4u/20u NMOS conducts 178 pA at Vgs = 0 at typical. The
       OTA divides the NMOS half with series stacks of short devices.
     - filter_step and filter_stability rows at every corner.
   * - R10
     - Large thin-oxide gates on the capacitor node carry 8 to 185 pA at
       fast_hot against a 4 mV signal, and the comparator's gate loaded
       vrate.
     - serious
     - Replica filter on vtarget; a 0.5u/10u follower (MFO) keeps the large
       gates off vc; the comparator's gates are the same on vrate and vtref.
     - Mirror bench (DC sweep, schematic filter), current into vc that
       passes no cascode channel: 0.145, 0.089 and 0.434 pA at typical,
       slow_cold and fast_hot (budget 1 pA); channel_rate and rate_offset
       rows.
   * - R11
     - The 1:1 NMOS turn at the divided current is not saturated at
       fast_hot.
     - serious
     - Turn on a raised source (sn, follower from vpulse) with its gates
       driven by the follower MF3; PMOS divisions as plain diodes.
     - Mirror bench: turn ratio 0.971, 0.960 and 1.000, error -1.37,
       -1.91 and +0.01 pA at typical, slow_cold and fast_hot (schematic;
       typical and slow_cold low against 2%, open); division ratios 0.957
       to 0.974 (open). See design notes, section 4.2.
   * - R12
     - Output drains on the capacitor leak and load Gm.
     - serious
     - Narrow long output units (4u/280u PMOS, 6u/700u NMOS) cascoded by
       MP1C, MP2C (0.15u/4u) and MN3C (0.15u/20u); DC loop gain of 50 dB
       or more at every corner (filter_loop, schematic).
     - Mirror bench (vc current, above); filter_tau on the extraction at
       every corner.
   * - R13
     - The four-pair offset table could not be wired.
     - serious
     - NMOS pair into two PMOS divisions and one NMOS turn, four pairs;
       the budget is written in the design notes (section 4.3): 0.434 mV at
       a comparator-load weight of one, 0.33 mV at the load's measured
       weight of 0.52, with the 300 um2 load that gate leakage forced.
     - rate_offset, 30 samples at typical (open; design notes, section 8).
   * - R14
     - The short reset switch leaks seven times its budget at fast_hot.
     - serious
     - T-switch with its middle node held at the ramp voltage, resetting
       the ramp to vref/9 above the follower's floor; ramp current from one
       bias unit divided 10:1 in parallel units.
     - pulse bench leak_pa and leak_peak_pa at every corner: peak 0.005,
       0.001 and 0.271 pA, 0.275 pA at the ff_hot_low crossing (signoff
       sim, schematic; design notes, section 5.2.4); pulse_area at every
       corner.
   * - R15
     - rate_hi feeds the window count unregistered.
     - minor
     - rate_hi_q register before the count; the search model takes the same
       register.
     - logic bench case rate_hi_across_edge (logic_bench row); pytest
       window tests of the search model.
   * - R16
     - The turn's diode pole sits near the crossover.
     - minor
     - MF3 drives the turn's gates; CC3 (2 pF) on t2 makes t2 the buffer
       loop's dominant pole.
     - filter_stability at every corner (extracted filter).
   * - R17
     - The area estimate was low.
     - minor
     - The drawn filter core is 706.6 um x 128.4 um, 90,731 um2 for one
       filter with its capacitor (120,235 um2 with end dummies and the
       capacitor beside the rows), against the plan's 0.05 to 0.09 mm2 for
       both filters and the comparator: the estimate is still low, by
       about a factor of two for the two filters.
     - rate_filter configuration (DRC, LVS, area); design notes, section 7.
   * - R18
     - The channel is too slow for the last-step bench in CI.
     - serious
     - Not met. The channel runs at about 1200 CPU seconds per simulated
       second at typical on the schematic filter, and the extracted filter
       adds about 90%; the threshold DAC's resistor string takes about half
       (design notes, sections 6.5 and 6.6). The last-step bench has 90
       minutes, and each run takes 37 to 48 CPU minutes.
     - last_step row in CI at every corner (0, 2, 0 codes at typical, slow_cold and fast_hot, CI rehearsal of
       1fa7121);
       README (CI time and CPU, printed by .ci/run: 76.3 minutes, 528.3
       CPU minutes).

   * - R19
     - The filter's tail comes from two minimum-size devices: over 30
       samples it spans 0.08 to 14.3 nA, slow filters settle in 0.3 s and
       sit 3 to 12 mV off.
     - serious
     - The tail diode, the tail sink, every other sink on nt and the turn's
       gate buffer are stacks of ten short NMOS in series (1.5u to 6u over
       0.13u a stage, about 2.8 mV of threshold sigma); tail 2.21, 2.10 and
       2.55 nA at the corners and 1.80 to 2.59 nA over 30 samples at
       typical (mirror bench, schematic; design notes, section 10).
     - filter_tau_samples (rate_filter configuration): filter_step over 30
       samples at typical, 15.28 to 22.59 ms on the extracted filter, every
       sample settled before its step; rate_offset, every sample gives a
       value (section 8.3, attempt 4).
   * - R20
     - Levels are read before the filter has settled: the servo lets go at
       40 ms and the zero level is read at 130 to 150 ms.
     - serious
     - Every bench that reads a filter level lets its servo go at least
       100 ms before its window, reads each level as the mean of two halves
       of whole spike periods, prints the drift beside it and no value when
       the halves differ by more than 40 uV (design notes, section 12).
     - channel_rate at every corner and rate_offset, each with its drift
       printed.
   * - R21
     - Start-up is judged against its own late mean, on vrate alone.
     - moderate
     - The start-up bench runs to 1.5 s and judges vrate less vtref against
       a final value over 1.3 to 1.5 s that passes the drift check.
     - startup at every corner.
   * - R22
     - The filter's inner loops have no stability shown, and the outer loop
       bench reads only the first 0 dB crossing.
     - serious
     - Loop benches broken at g3 (turn gate buffer) and at the reset
       follower's feedback gate, Middlebrook injection; every loop bench
       prints no value unless its loop starts above 0 dB and crosses it
       once (design notes, section 11.4).
     - turn_buffer_stability and reset_follower_stability (project rows,
       at least 60 deg) and filter_stability, at every corner.
   * - R23
     - The division cascodes leave the outputs 68 mV at slow_cold, where a
       10 mV cascode error moves the offset by 0.5 mV.
     - moderate
     - The cascodes (0.15u/4u) take their gate from a diode of their own
       (MPCB, 0.15u/60u) on MSF's current: 180 mV on the division outputs
       at slow_cold, 166 mV in the worst of 30 samples; the current into
       vc at fast_hot is 0.43 pA (mirror bench, schematic).
     - rate_offset_corners over 30 samples at slow_cold and fast_hot in
       every CI run (design notes, section 8.4).
   * - R24
     - The offset budget misses the systematic error times the Gm mismatch
       of filter and replica, and the cascodes.
     - moderate
     - Both terms are written into the budget (design notes, section 4.3).
     - rate_offset (open; section 8.3 records the fourth attempt).
   * - R25
     - The drawn filter is large and its dummies cost a quarter: 0.120
       mm2, the pair's centroids 0.30 um apart in y, d1 and d2 with unequal
       neighbours, t2 with 528 fF of Metal4.
     - moderate
     - End dummies replaced by 1 um gate-poly stripes tied to the row's
       tap (103 MOS in the extraction against 125); capacitors over the
       rows (90,731 um2); the three zones between pair rows two tracks
       each, so the rows stand at one pitch; d1 and d2 mirrored (439.0 and
       438.2 fF); the turn's drains joined at the turn (t2 41.8 fF). Each
       Newton iteration of the filter bench costs 20% less; the iteration
       count moves with the comparator's trip (design notes, sections 7.3
       to 7.5).
     - rate_filter configuration: DRC, LVS, filter_tau at the corners and
       over 30 samples, pair_centroid (0.000 um) and the row-swap fault
       (caught by pair_centroid, 10.64 um).
   * - R26
     - The layout script had grown into a placer and router.
     - moderate
     - layout/rate_filter.tcl places each row's units and routes each net
       by name on named zone slots; no size table, floorplan table or
       track and riser allocation remains (design notes, section 7.2).
     - Reading of the script (555 lines).
   * - R27
     - CI is twice its budget.
     - serious
     - Not met. The levers tried are in design notes, section 6.7: tied
       stripes for the dummies, the rate_offset coarse run stopped at its
       first settled window, a 1 ms maximum step in linearity; a digital
       clock (8% of the quiet stretch), looser tolerances (fail), itl4 and
       KLU (no gain or slower) were measured and not kept. A spike costs
       about 20 CPU seconds on transistors, most of it in the pulse
       former's flip-flop edges, and the CI run simulates about 900
       spikes. The CI rehearsal of commit 1fa7121, which also runs the
       Verilog-A model bench and the logic's OpenROAD flow, took 528.3 CPU
       minutes and 76.3 minutes of wall time on 8 cores, as .ci/run
       printed them; the miss stands in signoff/pending (ci_core_minutes).
     - The time that .ci/run prints (README, section 2).
   * - R28
     - Measurement code in bench scripts has no known answers.
     - moderate
     - The linearity error, the pulse edge pairing, the last-step code
       reading and the window drift check are functions of
       godrate/measure.py; the loop crossing reader is benches/loop_gain.py.
     - pytest: tests/test_measure.py and tests/test_loop_gain.py.
   * - R29
     - The pulse width spreads 7% over mismatch at typical, from one
       1u/4u bias unit and one 1u/20u PMOS unit.
     - serious
     - ib_ramp is 25 parallel bias units (500 nA), divided 250:1 in the
       pulse former by a 25-finger diode and a ten-finger series output;
       ramp comparator at four times the area: sigma 1.71% at typical,
       1.87% at slow_cold and 1.51% at fast_hot over 30 samples (design
       notes, section 11.2).
     - pulse_area_samples (project row): 30 samples at typical, every
       sample within 34.4 to 45.5 uVs.
   * - R30
     - Rate-path offset 0.539 mV at fast_hot; 32 dB of loop gain lets
       devices inside the filter loop add offset.
     - serious
     - Turn cascode room and in-loop matching restored (design notes,
       section 8.4).
     - rate_offset_corners (project row), 30 samples at slow_cold and
       fast_hot.
   * - R31
     - The study's 0.90 fast_hot area factor is above the transistor
       channel's 84.81/s for 100/s, so its 123.8/s does not show the
       search row met.
     - moderate
     - None yet; the study and the pending row say so.
     - search_rate (open).
   * - R32
     - The run list could not end within CI's 120 minutes: the DAC's
       138-device pass tree and the kit flip-flop took 53% of a channel
       deck's CPU time.
     - serious
     - 3-bit tree with a binary string shift, and a NAND set-reset latch
       (design notes, sections 1.20 and 6.9).
     - dac rows (30 samples); pulse rows; CI time in signoff/pending.
   * - R33
     - The rate path spreads 0.4026 mV at fast_hot over 1300 schematic
       samples; 30-sample rows cannot resolve it.
     - moderate
     - None kept: three comparator loads failed (design notes, section
       1.21).
     - rate_path_offset_fast_hot (project row, open).
