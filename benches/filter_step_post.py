# ============================================================================
# filter_step_post.py  Time constant from the filter step record
# ============================================================================

import os
import sys
from pathlib import Path

# Put the project root on the path; python3 puts only benches/ there
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from godrate.measure import time_constant
from godrate.waveform import read_wrdata, require

STEP_TIME = 300e-3
SETTLE_CHECK = 50e-3
SETTLE_SHARE = 0.005
STEP = 8e-3


def main():
    record = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "filter_step.txt")
    time, vrate = require(record, "time", "v(vrate)")

    # the start must be settled, or the initial value is wrong
    drift = np.interp(STEP_TIME, time, vrate) - np.interp(STEP_TIME - SETTLE_CHECK, time, vrate)
    if abs(drift) > SETTLE_SHARE * STEP:
        raise ValueError(f"vrate drifts {drift * 1e6:.1f} uV in the "
                         f"{SETTLE_CHECK * 1e3:g} ms before the step")

    tau = time_constant(time, vrate, STEP_TIME)
    print(f"tau_ms = {tau * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as failure:
        sys.stderr.write(f"{failure}\n")
        sys.exit(1)
