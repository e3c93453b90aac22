.. ==========================================================================
.. search_study.rst  Search study on ideal blocks
.. ==========================================================================

============
Search study
============

1 Design
========

The search study runs the channel's calibration loop on ideal blocks over
several hundred fixed-seed Poisson recordings. It sets the trip-point shift
of the rate comparator and checks the spread of the calibrated rate before
the logic and the transistors are judged. It is a design aid and holds no
row of the specification. Every figure in this document comes from the
ideal-block Python model (godrate.study) and was made by the command

.. code-block:: sh

   make study      # python3 -m godrate.study --recordings 300 --out build/study

which took 151 s of CPU time on one core (run of 2026-12-24, after the
logic's rate_hi register was added) and wrote ``build/study/study.txt``
and the per-recording results in ``build/study/results.csv``.

Each detection of a downward crossing of vth = vmid - 4 mV x code fires an
ideal one-shot with a 1 ms refractory. The one-shot's pulse drives a linear
first-order filter, and an ideal comparator compares the filter output
vrate with a trip point below vtarget. The 100 Hz clock samples the
comparator into the clock-accurate search model (godrate.search), which is
the same model that makes the golden vectors of the logic.

2 Ideal-block channel
=====================

The blocks of the model take the values in the table below.

.. list-table:: Ideal-block parameters
   :header-rows: 1

   * - Block
     - Parameter
     - Value
   * - Threshold DAC
     - vth below vmid
     - 4 mV x code, codes 0 to 63
   * - Detection
     - Crossing
     - vin falls from at or above vth to below it
   * - Pulse former
     - Pulse and refractory
     - 40 mV x area factor for 1 ms, further crossings ignored for 1 ms
   * - Pulse area factor
     - slow_cold, typical, fast_hot
     - 1.10, 1.00, 0.90
   * - Rate filter
     - Linear first order
     - tau 20 ms
   * - Rate comparator
     - Trip point above vmid
     - vtarget (4 mV) less the trip-point shift
   * - Search logic
     - Clock, step
     - 100 Hz, 64 samples through the rate_hi register after 9 clocks of
       wait, high above 32

The area factors follow cap_cmim at each corner. A smaller capacitor
shortens the pulse at fast_hot, so fast_hot calibrates high and slow_cold
calibrates low. The filter output is computed exactly at every clock edge
for every code, as if that code had been held since the recording began.
The search then reads the table at the code that it holds. This ignores the
filter's memory of the previous code, which has decayed by exp(-4.5), or
to 1.1% of the step, when the first sample is taken 9 clocks after a code
change.

3 Recordings and timeline
=========================

Each recording is a Poisson train of biphasic spikes at 200/s with
amplitudes uniform over 60 to 150 mV, over 15 mV rms Gaussian background
band-limited to 300 Hz to 5 kHz, sampled every 20 us. Seeds are named
``poisson_000`` to ``poisson_299`` for the recordings that judge the search
and ``shift_000`` to ``shift_099`` for the calibration set that fixes the
trip-point shift, so the recordings that judge the search do not set its
trip point. The timeline of one study recording is given in the table below.

.. list-table:: Timeline of one study recording
   :header-rows: 1

   * - Interval
     - Clock edges
     - Time
   * - Lockout after reset, start held high
     - 1 to 64
     - 0 to 0.64 s
   * - Full search with 64 refinement steps, the longest run
     - 65 to 5245
     - 0.65 to 52.45 s
   * - Fresh stretch that measures every result
     - none
     - 53 to 73 s

The result of a search is the crossing rate at its final code, counted with
the 1 ms refractory over the fresh stretch, which no search has seen.
Counting 2000 crossings in 20 s adds a sigma of 2.2% to every spread below.

4 Results
=========

4.1 Median shift
----------------

At 100/s the filter output is skewed, so its median lies below its mean
and a majority of samples settles the median. The shift below is the mean
less the median of vrate over every clock edge, interpolated to the code at
which the mean equals vtarget, and taken as the median over the recordings.

.. list-table:: Median shift of vrate at 100/s (ideal-block Python model, ``make study``)
   :header-rows: 1

   * - Set
     - Recordings
     - Median shift
     - Share of vtarget
     - Range over recordings
   * - Calibration, 20 s each
     - 100
     - 0.146 mV
     - 3.7%
     - 0.057 to 0.222 mV
   * - Study, 73 s each
     - 300
     - 0.143 mV
     - 3.6%
     - 0.092 to 0.196 mV

The trip point is therefore set 0.146 mV below vtarget, at 3.854 mV above
vmid, for every result in sections 4.2 and 4.3.

4.2 Spread against refinement steps
-----------------------------------

The table below gives the settled crossing rate at the typical area against
the number of refinement steps after the binary part. Zero steps is the
plain six-step binary search. The last column is the chance that at least
one of 20 recordings lands outside 25%, computed from the share outside 25%.

.. list-table:: Settled rate against refinement steps, typical (ideal-block Python model, ``make study``)
   :header-rows: 1

   * - Steps
     - Mean
     - Sigma
     - Outside 15%
     - Outside 25%
     - One of 20 outside 25%
     - Range
   * - 0
     - 105.1/s
     - 10.29%
     - 26.7%
     - 2.3%
     - 37.6%
     - 69.0 to 133.9/s
   * - 8
     - 100.4/s
     - 5.89%
     - 1.3%
     - 0
     - 0
     - 84.8 to 116.2/s
   * - 16
     - 100.6/s
     - 5.02%
     - 0.3%
     - 0
     - 0
     - 86.5 to 117.3/s
   * - 32
     - 100.6/s
     - 4.26%
     - 0
     - 0
     - 0
     - 91.5 to 110.3/s
   * - 64
     - 100.6/s
     - 4.32%
     - 0
     - 0
     - 0
     - 90.2 to 110.3/s

With 32 steps the sigma is 4.26%, of which 2.2% is the counting of the
fresh stretch. The remainder in quadrature, about 3.6%, comes from the
search and from the final code being an integer. With 64 steps the sigma
is 4.32%, no lower, and the study does not separate the remaining terms.

4.3 Corners
-----------

The table below gives the settled rate with 32 refinement steps at each
corner's pulse area, with the trip point shifted by the median shift. The
last row repeats the typical corner without the shift.

.. list-table:: Settled rate at each corner, 32 steps (ideal-block Python model, ``make study``)
   :header-rows: 1

   * - Corner
     - Trip point
     - Mean
     - Sigma
     - Outside 15%
     - Outside 25%
     - Range
   * - slow_cold
     - 3.854 mV
     - 92.1/s
     - 4.69%
     - 3.0%
     - 0
     - 80.8 to 103.5/s
   * - typical
     - 3.854 mV
     - 100.6/s
     - 4.26%
     - 0
     - 0
     - 91.5 to 110.3/s
   * - fast_hot
     - 3.854 mV
     - 111.4/s
     - 3.74%
     - 15.7%
     - 0
     - 100.2 to 123.8/s
   * - typical, no shift
     - 4.000 mV
     - 104.5/s
     - 3.80%
     - 1.0%
     - 0
     - 92.9 to 117.3/s

No recording of 300 lands outside 25% at any corner of the study, and its
highest rate is 123.8/s at fast_hot. The fast_hot area factor of 0.90 is
above what the transistor channel gives there, which reads 84.81/s for a
periodic 100/s (channel_rate, CI rehearsal of commit 0c0134f, extracted
filter), so the study's fast_hot result does not show the search row met.
The specification's stretch band of 85 to 115/s is
missed by 15.7% of the recordings at fast_hot and 3.0% at slow_cold, which
is the pulse-area term. Without the shift, typical settles at 104.5/s,
3.9% above the shifted result.

5 Limits of the study
=====================

The study does not model the compression of the pulse by the filter's
input pair, the rate-path offset, the comparator's noise or hysteresis,
DAC errors, the pulse former's delay or the source impedance of the bench.
The area factors are the cap_cmim corners alone, and at fast_hot the
transistor channel reads below its factor (section 4.3). The runs use one core and
no mismatch. The study was run once at 300 recordings with the seeds
above; no other recording count or stretch was run for this document.
