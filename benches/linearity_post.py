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

ZERO_WINDOW = (0.2, 0.3)

# Rate, 1/s, and its settled window, s: the last whole periods of its stretch
WINDOWS = {
    20:  (0.50, 0.60),
    50:  (0.76, 0.80),
    100: (0.96, 1.00),
    150: (1.16, 1.20),
    200: (1.36, 1.40),
}

# No pulse may start before the first template is gated on at 0.3 s
QUIET_START = 0.299


def record():
    return read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "linearity.txt")


def pulse_starts(time, pulse, level):
    rising = np.nonzero((pulse[:-1] < level) & (pulse[1:] >= level))[0]
    return time[rising + 1]


def main():
    level = 0.5 * float(os.environ["SIGNOFF_VDD"])
    time, vrate, pulse = require(record(), "time", "v(vrate)", "v(pulse)")
    zero = filter_mean(time, vrate, *ZERO_WINDOW)
    if np.max(pulse[time <= QUIET_START]) >= level:
        raise ValueError("a pulse starts before the first spike")
    starts = pulse_starts(time, pulse, level)

    rates = np.array(sorted(WINDOWS), dtype=float)
    output = []
    for rate in sorted(WINDOWS):
        start, stop = WINDOWS[rate]

        # One pulse for every spike in the window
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
