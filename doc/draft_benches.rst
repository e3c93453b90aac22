.. ===========================================================================
.. draft_benches.rst  Settled readings in the level benches
.. ===========================================================================

=============================
godrate benches: level reads
=============================

1. Scope
========

This note covers the benches that read a rate-filter level (channel,
last_step, rate_offset, startup and linearity) and the measurement
functions behind the Python benches. Every figure names the run that made
it; every run simulates the extracted rate filter and replica, with the
other cells from their schematics, unless the run says otherwise.

2. Settled readings
===================

2.1 Rule
--------

A level read while the filter still moves carries the drift into the
figure. Every bench that reads a filter level now follows one rule.

* The bench servo that pre-charges the capacitor nodes lets go at least
  100 ms before the first window that reads a level.
* Each level is the mean over a window whose two halves each hold whole
  spike periods. The drift is the second half's mean less the first's, and
  it must lie within 40 uV, 1/s of rate at 40 uVs a spike.
* The bench prints the drift beside the level. Where a drift is over the
  bound, it prints no value for the row, so the row fails.

2.2 Timelines
-------------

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

2.3 rate_offset
---------------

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

``make rate-offset-slow-cold`` runs the 30 samples at slow_cold (`signoff
sim signoff/godrate.toml rate_offset --corner slow_cold --samples 30 -j 2
--out build/rate_offset_slow_cold`) and copies signoff's rate_offset row
from that run's table into build/rate_offset_slow_cold.txt, which it
prints.

3. Start without an operating point
===================================

The channel, linearity and rate_offset benches reached their operating
point only through ngspice's transient fallback, which can leave a node
floating or a latch undecided (section 1.18 of the design notes). Each now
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

4. Measurement functions
========================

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

5. Failures met
===============

5.1 Control vectors lost across runs
------------------------------------

The first retrying rate_offset deck stopped at its fine run with '&wfrom:
no such variable'. A vector made with let after a run lives in that run's
plot, and the next tran makes a new current plot without it. Fix: every
vector that a later run reads is declared before the first run, in the
const plot, where let then changes it in place.

5.2 Fine run unsettled after a settled coarse run
-------------------------------------------------

In the 30-sample run of section 6.2 samples 10 and 24 passed the coarse
check and failed the same check in the fine run, 0.4 mV of input away.
Cause: the filter's slow settling under mismatch (design notes, section
1.16) does not repeat from another input, so a coarse window that passed
promises nothing for the fine run. Fix: the fine run retries its triangle
50 ms later, three tries at most (section 2.3).

5.3 signoff's table names a row by its description
--------------------------------------------------

The first slow_cold make target looked for the row name rate_offset in
signoff's spec/table.md, which names each row by its description
('Rate-path offset (filter and rate comparator) untrimmed, schematic
mismatch'). Fix: the target copies the line that holds 'Rate-path offset'.

6. Runs
=======

6.1 Bench runs
--------------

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

6.2 rate_offset over 30 samples
-------------------------------

The 30-sample run at typical used the bench with one fine run a sample
(`signoff sim signoff/godrate.toml rate_offset --corner typical --samples
30 -j 1 --out build/work/ro30_typ`, extracted filter). Twenty samples gave
a value, from -1.065 to +0.519 mV, mean -0.108 mV, standard deviation
0.43 mV over those 20. In eight samples (6, 7, 11, 13, 15, 18, 19 and 22)
no 100 ms window passed by 0.56 s: one filter still moved by 0.20 to
1.33 mV between the halves of the last window, 0.46 to 0.56 s. These are
the samples with a slow tail current under mismatch (design review,
section R19), and the bench's failure there is the check working, not a
bench fault. In two
samples the coarse window passed and the fine run's check failed: sample
10 (vtref 34.9 uV in the coarse run, 46.9 uV in the fine run) and sample
24 (vrate 0.6 uV, then 43.4 uV). The retry of section 2.3 came from these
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

6.3 Probes
----------

Short copies of the decks, run with `signoff sim` on a scratch
configuration that includes signoff/godrate.toml, checked the new starts
and the last-step timing before the full runs:

* channel deck to 5 ms at slow_cold and fast_hot, uic: no stop; code
  bits 3 and 2 high (preset 12); vrate and vtref on 500.0 and 504.0 mV under the servo;
* linearity deck to 5 ms at typical, slow_cold and fast_hot, uic: largest
  pulse output 0.070, 0.163 and 0.050 V from time zero;
* last-step deck from preset 26 to 0.62 s at slow_cold: quiet drift -0.4 uV
  on vrate and -0.3 uV on vtref over 0.40 to 0.60 s, in 1.75 CPU minutes.

7. Not run
==========

The following were not run, and wait for the rerun on the rebuilt filter:

* the last-step bench at slow_cold and fast_hot;
* the linearity bench at fast_hot;
* the rate_offset bench over 30 samples with the retrying fine run, and
  over 30 samples at slow_cold (``make rate-offset-slow-cold``);
* any bench on the schematic filter.
