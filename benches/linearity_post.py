# ============================================================================
# linearity_post.py  Filter mean against spike rate, line deviation
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

# Put the project root on the path; python3 puts only benches/ there
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from godrate.measure import (DRIFT_BOUND, level_crossings, linearity_error,
                             settled, window_drift)
from godrate.waveform import read_wrdata, require

# Zero-rate window, s: 100 ms after the servo lets go
ZERO_WINDOW = (0.2, 0.3)

# Rate, 1/s, and its settled window, s: the last whole periods of its
# stretch, an even number, so that each half holds whole periods
WINDOWS = {
    20:  (0.50, 0.60),
    50:  (0.72, 0.76),
    100: (0.88, 0.92),
    150: (1.04, 1.08),
    200: (1.20, 1.24),
}

# No pulse may start from the servo's release at 0.1 s until the first
# template is gated on at 0.3 s. Earlier pulses are left to the servo: at
# fast_hot the pulse latch comes up set with the supply, and the ramp ends
# that pulse at 1.3 ms.
SERVO_RELEASE = 0.1
QUIET_START = 0.299


def record():
    return read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "linearity.txt")


def main():
    level = 0.5 * float(os.environ["SIGNOFF_VDD"])
    time, vrate, pulse = require(record(), "time", "v(vrate)", "v(pulse)")
    quiet = (time >= SERVO_RELEASE) & (time <= QUIET_START)
    if np.max(pulse[quiet]) >= level:
        raise ValueError("a pulse starts between the servo's release and "
                         "the first spike")
    starts, _ = level_crossings(time, pulse, level)

    # Levels and their drift, each printed before any is judged
    zero, drift = window_drift(time, vrate, *ZERO_WINDOW)
    print(f"zero level {zero * 1e3:.4f} mV, drift {drift * 1e6:+.1f} uV")
    print(f"drift_zero_uv = {drift * 1e6:.2f}")
    unsettled = [] if settled(drift) else ["zero"]
    rates = np.array(sorted(WINDOWS), dtype=float)
    output = []
    for rate in sorted(WINDOWS):
        start, stop = WINDOWS[rate]

        # One pulse for every spike in the window
        count = np.count_nonzero((starts >= start) & (starts < stop))
        if count != round(rate * (stop - start)):
            raise ValueError(f"{rate}/s: {count} pulses in the window, "
                             f"{round(rate * (stop - start))} spikes")
        mean, drift = window_drift(time, vrate, start, stop)
        print(f"rate {rate}/s level {mean * 1e3:.4f} mV, drift {drift * 1e6:+.1f} uV")
        print(f"drift_{rate}_uv = {drift * 1e6:.2f}")
        if not settled(drift):
            unsettled.append(f"{rate}/s")
        output.append(mean - zero)
    if unsettled:
        raise ValueError(f"levels drift beyond {DRIFT_BOUND * 1e6:.0f} uV "
                         f"between window halves: {', '.join(unsettled)}")

    result = linearity_error(rates, output)
    for rate, value, off in zip(rates, output, result["deviation"]):
        print(f"rate {rate:.0f}/s: {value * 1e3:.4f} mV above zero, "
              f"{off * 1e6:+.1f} uV from the line")
    print(f"zero_mv = {zero * 1e3:.4f}")
    print(f"slope_uvs = {result['slope'] * 1e6:.4f}")
    print(f"error_pct = {result['error_pct']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
