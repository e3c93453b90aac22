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
