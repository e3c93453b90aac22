# ============================================================================
# pulse_post.py  Pulse area above mid-level for one spike
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from godrate.measure import pulse_area, single_pulse
from godrate.waveform import read_wrdata, require

# Window: 0.5 ms before the 5 ms spike to 3.5 ms after it
T_START = 4.5e-3
T_STOP = 8.5e-3

# Leakage window inside the pulse, clear of the switch's own edges
LEAK_GUARD = 5e-6


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    t, vpulse, vmid, pulse, vdd, leak = require(
        read_wrdata(run / "pulse_wave.txt"),
        "time", "v(vpulse)", "v(vmid)", "v(pulse)", "v(vdd)", "leak")

    # One whole pulse inside the window
    rise, fall = single_pulse(t, pulse, 0.5 * vdd[-1], T_START, T_STOP)

    area = pulse_area(t, vpulse - vmid, 0.0, T_START, T_STOP)
    inside = (t > rise + LEAK_GUARD) & (t < fall - LEAK_GUARD)
    if inside.sum() < 10:
        raise ValueError("too few time points inside the pulse for the leakage")
    print(f"width_ms = {(fall - rise) * 1e3:.5f}")
    print(f"area_uvs = {area * 1e6:.4f}")

    # Mean magnitude over the pulse moves the area; the peak comes in the
    # first tens of microseconds, while the follower cannot reach 0 V
    tin, magnitude = t[inside], np.abs(leak[inside])
    mean = (np.sum(0.5 * (magnitude[1:] + magnitude[:-1]) * np.diff(tin))
            / (tin[-1] - tin[0]))
    print(f"leak_pa = {mean * 1e12:.3f}")
    print(f"leak_peak_pa = {np.max(magnitude) * 1e12:.3f}")


if __name__ == "__main__":
    main()
