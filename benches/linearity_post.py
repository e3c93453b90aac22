# ============================================================================
# linearity_post.py  Filter mean against spike rate, line deviation
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

# Put the project root on the path; python3 puts only benches/ there
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from godrate.measure import filter_mean
from godrate.waveform import read_wrdata, require

ZERO_WINDOW = (0.3, 0.4)

# Rate, 1/s, and its settled window, s: a whole number of periods
WINDOWS = {
    20:  (0.20, 0.30),
    50:  (0.16, 0.20),
    100: (0.16, 0.20),
    150: (0.16, 0.20),
    200: (0.16, 0.20),
}

# No pulse may start before the spikes are gated on at 40 ms
QUIET_START = 39e-3


def record(name):
    return read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / f"linearity_{name}.txt")


def pulse_starts(time, pulse, level):
    rising = np.nonzero((pulse[:-1] < level) & (pulse[1:] >= level))[0]
    return time[rising + 1]


def main():
    level = 0.5 * float(os.environ["SIGNOFF_VDD"])
    time, vrate = require(record(0), "time", "v(vrate)")
    zero = filter_mean(time, vrate, *ZERO_WINDOW)

    rates = np.array(sorted(WINDOWS), dtype=float)
    output = []
    for rate in sorted(WINDOWS):
        time, vrate, pulse = require(record(rate), "time", "v(vrate)", "v(pulse)")
        start, stop = WINDOWS[rate]
        if np.max(pulse[time <= QUIET_START]) >= level:
            raise ValueError(f"{rate}/s: a pulse starts before the first spike")

        # One pulse for every spike in the window
        starts = pulse_starts(time, pulse, level)
        count = np.count_nonzero((starts >= start) & (starts < stop))
        if count != round(rate * (stop - start)):
            raise ValueError(f"{rate}/s: {count} pulses in the window, "
                             f"{round(rate * (stop - start))} spikes")
        output.append(filter_mean(time, vrate, start, stop) - zero)
    output = np.array(output)
    if output[-1] <= 0:
        raise ValueError("no filter output above the zero-rate level at 200/s")

    # Least-squares line over the five rates
    slope, offset = np.polyfit(rates, output, 1)
    deviation = output - (offset + slope * rates)
    error_pct = 100.0 * np.max(np.abs(deviation)) / output[-1]

    for rate, value, off in zip(rates, output, deviation):
        print(f"rate {rate:.0f}/s: {value * 1e3:.4f} mV above zero, "
              f"{off * 1e6:+.1f} uV from the line")
    print(f"zero_mv = {zero * 1e3:.4f}")
    print(f"slope_uvs = {slope * 1e6:.4f}")
    print(f"error_pct = {error_pct:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
