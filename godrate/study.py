# ============================================================================
# study.py  Search study on ideal blocks over Poisson recordings
# ============================================================================

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from godrate import recording as rec
from godrate.search import LOCKOUT_CLOCKS, RateSearch, search_clocks

CLOCK_PERIOD = 0.01
CODE_COUNT = 64
DAC_STEP = 0.004
REFRACTORY = 1e-3
PULSE_WIDTH = 1e-3
PULSE_HEIGHT = 0.040
FILTER_TAU = 0.020
TARGET = 0.004
TARGET_RATE = 100.0

# Pulse area factor per corner.  The area follows cap_cmim, so the short
# pulse, and the high calibrated rate, is at fast_hot.
CORNERS = {"slow_cold": 1.10, "typical": 1.00, "fast_hot": 0.90}
REFINEMENT_SWEEP = (0, 8, 16, 32, 64)
CALIBRATED_STEPS = 32

# Timeline.  Reset is released before edge 1 and start is held high, so the
# search begins on the first edge after the lockout.
SEARCH_EDGE = LOCKOUT_CLOCKS + 1
SETTLE_EDGES = 20
KEY_SPAN = 1e4

# Calibration recordings that set the trip-point shift
CALIBRATION_PREFIX = "shift"
CALIBRATION_DURATION = 20.0


# ----------------------------------------------------------------------------
# Ideal channel
# ----------------------------------------------------------------------------

def code_crossings(signal, step):
    """Downward crossings of every DAC threshold, as code and time arrays.

    Returns them sorted by code and then by time.  Threshold c lies at
    -4 mV x c, and a crossing is a fall from at or above it to below it.
    """
    pair = np.nonzero(signal[1:] < signal[:-1])[0]
    low = np.maximum(np.ceil(-signal[pair] / DAC_STEP), 0)
    high = np.minimum(np.ceil(-signal[pair + 1] / DAC_STEP) - 1, CODE_COUNT - 1)
    count = (high - low + 1).astype(np.int64)
    crossing = count > 0
    pair, low, count = pair[crossing], low[crossing], count[crossing]

    # expand pairs to codes
    group_start = np.repeat(np.cumsum(count) - count, count)
    code = (np.repeat(low, count).astype(np.int64)
            + np.arange(group_start.size) - group_start)
    index = np.repeat(pair, count)
    threshold = -DAC_STEP * code
    fraction = (signal[index] - threshold) / (signal[index] - signal[index + 1])
    times = (index + fraction) * step

    order = np.lexsort((times, code))
    return code[order], times[order]


def counted_pulses(code, times, refractory=REFRACTORY):
    """Crossings that fire the one-shot, for every code at once.

    Each crossing points to the first later crossing of its code at least
    one refractory after it.  The counted crossings are the chain from the
    first one, which pointer doubling lists in log steps.  Codes are kept
    apart by a key offset, so the chain enters each code at its first
    crossing.
    """
    if code.size == 0:
        return code, times
    key = code * KEY_SPAN + times
    following = np.searchsorted(key, key + refractory, side="left")
    jump = np.append(following, key.size)
    chain = np.array([0])
    while True:
        ahead = jump[chain]
        ahead = ahead[ahead < key.size]
        if ahead.size == 0:
            break
        chain = np.concatenate([chain, ahead])
        jump = jump[jump]
    chain = np.sort(chain)
    return code[chain], times[chain]


def rate_table(code, times, edges):
    """Filter output at every clock edge for every code held throughout.

    The pulse train is a sum of steps of +height at the pulse start and
    -height at its end.  The first-order output is the input less an
    exponential tail z, which decays by exp(-T/tau) per clock and gains each
    step within the clock, decayed to the edge.
    """
    decay = np.exp(-CLOCK_PERIOD / FILTER_TAU)
    step_code = np.concatenate([code, code])
    step_time = np.concatenate([times, times + PULSE_WIDTH])
    step_height = np.concatenate([np.full(times.size, PULSE_HEIGHT),
                                  np.full(times.size, -PULSE_HEIGHT)])
    edge = np.ceil(step_time / CLOCK_PERIOD - 1e-12).astype(np.int64)
    keep = edge < edges
    step_code, step_time, step_height, edge = (
        step_code[keep], step_time[keep], step_height[keep], edge[keep])

    flat = step_code * edges + edge
    size = CODE_COUNT * edges
    level = np.bincount(flat, step_height, size).reshape(CODE_COUNT, edges)
    gain = step_height * np.exp(-(edge * CLOCK_PERIOD - step_time) / FILTER_TAU)
    gain = np.bincount(flat, gain, size).reshape(CODE_COUNT, edges)

    level = np.cumsum(level, axis=1)
    tail = np.empty_like(gain)
    state = np.zeros(CODE_COUNT)
    for index in range(edges):
        state = state * decay + gain[:, index]
        tail[:, index] = state
    return level - tail


# ----------------------------------------------------------------------------
# Search on one recording
# ----------------------------------------------------------------------------

def run_search(vrate, factor, trip, refinement_steps):
    """Final code of a full search with rate_hi = factor x vrate > trip.

    Edge k samples the comparator at the code put out on edge k - 1.
    """
    model = RateSearch(0, refinement_steps)
    code = model.code
    last = SEARCH_EDGE + search_clocks(refinement_steps)
    for edge in range(1, last + 1):
        rate_hi = factor * vrate[code, edge] > trip
        code, busy, done = model.clock(rate_hi, start=1)
        if done:
            return code
    raise RuntimeError("search did not finish in its clock count")


def median_shift(vrate, first, last):
    """Mean less median of vrate where its mean crosses the target, V."""
    samples = vrate[:, first:last]
    mean = samples.mean(axis=1)
    shift = mean - np.median(samples, axis=1)
    above = np.nonzero(mean >= TARGET)[0]
    if above.size == 0 or above[-1] + 1 >= CODE_COUNT:
        raise ValueError("filter mean does not cross the target between codes")
    low = above[-1]
    fraction = (mean[low] - TARGET) / (mean[low] - mean[low + 1])
    return shift[low] + fraction * (shift[low + 1] - shift[low])


def recording_table(seed_name, duration):
    """Counted pulses and the rate table of one recording."""
    edges = int(round(duration / CLOCK_PERIOD))
    recording = rec.poisson_recording(seed_name, duration)
    code, times = code_crossings(recording.signal, rec.SAMPLE_STEP)
    code, times = counted_pulses(code, times)
    return code, times, rate_table(code, times, edges + 1)


def calibration_shift(count, duration=CALIBRATION_DURATION, log=None):
    """Median over the calibration recordings of each one's median shift."""
    shifts = []
    for seed in rec.seed_names(count, CALIBRATION_PREFIX):
        _, _, vrate = recording_table(seed, duration)
        shifts.append(median_shift(vrate, SETTLE_EDGES, vrate.shape[1]))
        if log:
            log(f"shift {seed}: {shifts[-1] * 1e3:.3f} mV")
    return float(np.median(shifts)), np.array(shifts)


def run_study(count, stretch, calibration_count, log=None):
    """Every search of the study over count recordings.

    The trip point is shifted by the median shift of a separate set of
    calibration recordings, so the recordings that judge the search do not
    set its trip point.  Each recording is searched up to the longest sweep
    and then judged over a fresh stretch that no search has seen.
    """
    trip_shift, calibration = calibration_shift(calibration_count, log=log)

    longest = SEARCH_EDGE + search_clocks(max(REFINEMENT_SWEEP))
    fresh_start = float(np.ceil((longest + 1) * CLOCK_PERIOD))
    duration = fresh_start + stretch

    runs = [("typical", steps, trip_shift) for steps in REFINEMENT_SWEEP]
    runs += [(corner, CALIBRATED_STEPS, trip_shift)
             for corner in CORNERS if corner != "typical"]
    runs += [("typical", CALIBRATED_STEPS, 0.0)]

    rows = []
    shifts = []
    for seed in rec.seed_names(count):
        code, times, vrate = recording_table(seed, duration)
        fresh = (times >= fresh_start) & (times < duration)
        fresh_rate = np.bincount(code[fresh], minlength=CODE_COUNT) / stretch
        shifts.append(median_shift(vrate, SETTLE_EDGES,
                                   int(round(fresh_start / CLOCK_PERIOD))))
        for corner, steps, shift in runs:
            final = run_search(vrate, CORNERS[corner], TARGET - shift, steps)
            rows.append((seed, corner, steps, shift, final, fresh_rate[final]))
        if log:
            log(f"search {seed}: "
                + " ".join(str(row[4]) for row in rows[-len(runs):]))
    return trip_shift, calibration, np.array(shifts), rows


def summarise(rows, corner, steps, shift):
    """Statistics of the settled rates of one kind of run."""
    rates = np.array([row[5] for row in rows
                      if row[1] == corner and row[2] == steps and row[3] == shift])
    error = np.abs(rates / TARGET_RATE - 1.0)
    outside_25 = np.mean(error > 0.25)
    return {
        "count": rates.size,
        "mean": rates.mean(),
        "sigma_pct": 100.0 * rates.std(ddof=1) / rates.mean(),
        "outside_15_pct": 100.0 * np.mean(error > 0.15),
        "outside_25_pct": 100.0 * outside_25,
        "any_of_20_pct": 100.0 * (1.0 - (1.0 - outside_25) ** 20),
        "low": rates.min(),
        "high": rates.max(),
    }


def report(trip_shift, calibration, shifts, rows, stretch, count, seconds):
    lines = []
    lines.append(f"Search study, ideal-block Python model, recordings "
                 f"poisson_000 to poisson_{count - 1:03d}, trip point from "
                 f"shift_000 to shift_{calibration.size - 1:03d}")
    lines.append(f"Fresh stretch {stretch:g} s; counting alone adds "
                 f"{100.0 / np.sqrt(TARGET_RATE * stretch):.1f}% sigma at 100/s")
    lines.append("")
    lines.append("(a) Median shift of vrate, mean less median at 100/s")
    lines.append(f"    calibration set  {trip_shift * 1e3:.3f} mV "
                 f"({100.0 * trip_shift / TARGET:.1f}% of 4 mV), "
                 f"{calibration.size} recordings of {CALIBRATION_DURATION:g} s, "
                 f"span {calibration.min() * 1e3:.3f} to "
                 f"{calibration.max() * 1e3:.3f} mV")
    lines.append(f"    study set        {np.median(shifts) * 1e3:.3f} mV, "
                 f"{shifts.size} recordings, span {shifts.min() * 1e3:.3f} to "
                 f"{shifts.max() * 1e3:.3f} mV")
    lines.append("")
    header = (f"{'corner':<10} {'steps':>5} {'trip mV':>8} {'mean /s':>8} "
              f"{'sigma %':>8} {'>15% %':>7} {'>25% %':>7} {'1 of 20 >25% %':>15} "
              f"{'min /s':>7} {'max /s':>7}")

    def line(corner, steps, shift):
        s = summarise(rows, corner, steps, shift)
        return (f"{corner:<10} {steps:>5} {(TARGET - shift) * 1e3:>8.3f} "
                f"{s['mean']:>8.1f} {s['sigma_pct']:>8.2f} "
                f"{s['outside_15_pct']:>7.1f} {s['outside_25_pct']:>7.1f} "
                f"{s['any_of_20_pct']:>15.1f} {s['low']:>7.1f} {s['high']:>7.1f}")

    lines.append("(b) Settled crossing rate against refinement steps, typical, "
                 "shifted trip point")
    lines.append(header)
    lines += [line("typical", steps, trip_shift) for steps in REFINEMENT_SWEEP]
    lines.append("")
    lines.append(f"(c) Corners, {CALIBRATED_STEPS} refinement steps, "
                 "shifted trip point; last row without the shift")
    lines.append(header)
    lines += [line(corner, CALIBRATED_STEPS, trip_shift) for corner in CORNERS]
    lines.append(line("typical", CALIBRATED_STEPS, 0.0))
    lines.append("")
    lines.append(f"Run time {seconds:.0f} s")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m godrate.study",
        description="Search study on ideal blocks over Poisson recordings.")
    parser.add_argument("--recordings", type=int, default=300)
    parser.add_argument("--stretch", type=float, default=20.0,
                        help="fresh stretch that measures each result, s")
    parser.add_argument("--calibration", type=int, default=100,
                        help="calibration recordings that set the trip point")
    parser.add_argument("--out", default="build/study")
    parser.add_argument("--verbose", action="store_true")
    args = parser.parse_args(argv)
    if args.recordings < 2 or args.calibration < 1 or args.stretch <= 0:
        parser.error("need two recordings, one calibration recording "
                     "and a positive stretch")

    began = time.process_time()
    log = (lambda text: print(text, file=sys.stderr)) if args.verbose else None
    trip_shift, calibration, shifts, rows = run_study(
        args.recordings, args.stretch, args.calibration, log=log)
    text = report(trip_shift, calibration, shifts, rows, args.stretch,
                  args.recordings, time.process_time() - began)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "study.txt").write_text(text + "\n")
    with open(out / "results.csv", "w") as table:
        table.write("seed,corner,refinement_steps,trip_shift_mv,final_code,rate_hz\n")
        for seed, corner, steps, shift, final, rate in rows:
            table.write(f"{seed},{corner},{steps},{shift * 1e3:.4f},{final},{rate:.2f}\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
