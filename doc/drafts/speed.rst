.. ===========================================================================
.. speed.rst  Simulation speed of the whole channel, measured
.. ===========================================================================

=========================
Channel simulation speed
=========================

1. Summary
==========

The plan asks for the whole channel at no more than 300 CPU seconds per
simulated second while it detects 100/s at typical. This is not met. The
final cells run at about 1195 CPU seconds per simulated second in the speed
deck, against about 1150 for the first cut: no gain. An intermediate cell
whose clear was a NAND of the trip and the pulse ran at 985 (14% faster),
but it stopped the linearity bench at slow_cold (pulse drafts, section
2.3) and was not kept. The
README paragraph below states the measured speed; sections 2 to 4 give the
measurements behind it.

README paragraph (draft):

    The whole channel on transistors simulates at about 1200 CPU seconds
    per simulated second while it detects 100 spikes/s at typical
    (schematic, ngspice 45 on one thread): the channel bench, 0.5 s of which 0.35 s at 100/s, took 382 s at
    typical. Each detected spike
    costs about 1200 accepted and 550 rejected time steps, nearly all of
    them at the rise and fall of det and at the end of the pulse, where the
    kit flip-flop and the comparators' inverters switch. The last-step
    bench therefore takes 712 to 968 CPU seconds a run, two runs at each
    corner.

2. Measurement
==============

2.1 Deck
--------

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

2.2 Where the time steps go
---------------------------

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

3. What changed
===============

3.1 Devices
-----------

The bias cell's ib_ramp branch lost its ten-device series stack (41 to 32
MOS devices). The pulse former gained the T-switch's second device and a
five-device follower (20 to 25). The channel holds about 340 MOS devices, of
which the DAC holds 138; its decoder is unchanged.

3.2 Solver options
------------------

The configuration's options gained trtol=1 (reltol 1e-4, abstol 1e-14,
chgtol 1e-15, gear unchanged). Decks that hold the logic's d_cosim already
ran with trtol 1, which ngspice imposes on any deck with an XSPICE
instance, so the channel's speed does not change with it. No option was
loosened: at trtol 7, chgtol 1e-14 or reltol 3e-4 the kit flip-flop can
flip in one accepted step at slow_cold (the pulse drafts, section 2).

3.3 Edges
---------

A minimum-length first inverter in the detection comparator (0.13u in place
of 1u) left the counts unchanged: 4643 against 4632 accepted points in the
0.03 s deck, 207 points at each det rise in both. The cost of an edge is
the flip-flop's and the inverters' own switching, which the truncation
test follows down to picosecond steps, and it does not shrink with a
faster driving edge.

3.4 Breakpoints
---------------

No breakpoint was removed. The quiet channel costs about 170 CPU seconds
per simulated second, of which the 100 us maximum step and the logic clock
(about 80 points at each rising clk edge, 20 at each falling one) take
most.

4. What remains
===============

The 300 CPU-second target needs about four times fewer steps per spike or
a much cheaper step. The steps sit in the digital switching of the kit
flip-flop and the comparator buffers, which the tolerances that keep the
flip-flop's state (trtol 1, chgtol 1e-15) resolve in picoseconds. A lighter
DAC decoder (138 of about 340 devices) would cut the cost of every step,
and a pulse former whose flip-flop switches once per spike, with the clear
and the clock edges merged, would cut the edges; neither was done.
