# ============================================================================
# filter_step_post.py  Time constant from the filter step record
# ============================================================================

import os
import sys
from pathlib import Path

# Put the project root on the path; python3 puts only benches/ there
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from godrate.measure import time_constant
from godrate.waveform import read_wrdata, require

STEP_TIME = 10e-3


def main():
    record = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "filter_step.txt")
    time, vrate = require(record, "time", "v(vrate)")
    tau = time_constant(time, vrate, STEP_TIME)
    print(f"tau_ms = {tau * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
