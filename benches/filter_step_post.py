# ============================================================================
# filter_step_post.py  Time constant from the filter step record
# ============================================================================

import os
import sys
from pathlib import Path

# Put the project root on the path; python3 puts only benches/ there
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from godrate.measure import DRIFT_BOUND, settled, time_constant, window_drift
from godrate.waveform import read_wrdata, require

STEP_TIME = 300e-3
# Pre-step window: its two halves must agree within the drift bound, or the
# initial value of the step is not a settled level
WINDOW = (250e-3, 300e-3)


def main():
    record = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "filter_step.txt")
    time, vrate = require(record, "time", "v(vrate)")

    start, stop = WINDOW
    _, drift = window_drift(time, vrate, start, stop)
    print(f"pre_drift_uv = {drift * 1e6:.4g}")
    if not settled(drift):
        raise ValueError(f"no tau: vrate is not settled before the step, the halves of "
                         f"{start * 1e3:g} to {stop * 1e3:g} ms differ by {drift * 1e6:.1f} uV "
                         f"against {DRIFT_BOUND * 1e6:g}")

    tau = time_constant(time, vrate, STEP_TIME)
    print(f"tau_ms = {tau * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as failure:
        sys.stderr.write(f"{failure}\n")
        sys.exit(1)
