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
cut; their rows give the runs that cover them, each named with its source
(schematic or extracted filter).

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
     - Replica filter on vtarget; a 0.15u/1u follower (MFO) keeps the large
       gates off vc; the comparator's gates are the same on vrate and vtref.
     - Mirror bench (DC sweep, schematic filter), current into vc that
       passes no cascode channel: 0.044, 0.026 and 1.12 pA at typical,
       slow_cold and fast_hot (open at fast_hot, budget 1 pA); channel_rate
       and rate_offset rows.
   * - R11
     - The 1:1 NMOS turn at the divided current is not saturated at
       fast_hot.
     - serious
     - Turn on a raised source (sn, follower from vpulse) with its gates
       driven by the follower MF3; PMOS divisions as plain diodes.
     - Mirror bench: turn ratio 0.978, 0.962 and 1.013, error -0.94,
       -1.35 and +0.76 pA at typical, slow_cold and fast_hot (schematic;
       slow_cold 3.8% low against 2%, open); division ratios 0.932 to 0.962
       (open). See design notes, section 4.2.
   * - R12
     - Output drains on the capacitor leak and load Gm.
     - serious
     - Narrow long output units (4u/280u PMOS, 6u/700u NMOS) cascoded by
       MP1C, MP2C (0.3u/0.15u) and MN3C (0.15u/20u).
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
     - The drawn filter core is 728.0 um x 165.2 um, 0.120 mm2 for one
       filter with its capacitor, against the plan's 0.05 to 0.09 mm2 for
       both filters and the comparator: the estimate is still low, by
       more than a factor of two.
     - rate_filter configuration (DRC, LVS, area); design notes, section 7.
   * - R18
     - The channel is too slow for the last-step bench in CI.
     - serious
     - Not met. The channel runs at about 1200 CPU seconds per simulated
       second at typical on the schematic filter, and the extracted filter
       adds about 90%; the threshold DAC's resistor string takes about half
       (design notes, sections 6.5 and 6.6). The last-step bench has 90
       minutes, and each run takes 37 to 48 CPU minutes.
     - last_step row in CI at every corner (0, 2 and 0 codes, CI run of
       2026-12-24); README (CI time and CPU: 73 minutes, 456 CPU minutes).
