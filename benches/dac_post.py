# ============================================================================
# dac_post.py  Threshold DAC INL, DNL and reversals
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from godrate.measure import dac_linearity
from godrate.waveform import read_wrdata, require


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    code, vth = require(read_wrdata(run / "dac_levels.txt"), "code", "vth")
    if not np.array_equal(code, np.arange(len(code))):
        raise ValueError("codes are not 0 to 63 in order")
    result = dac_linearity(vth)
    print(f"lsb_mv = {result['lsb'] * 1e3:.4f}")
    print(f"inl_lsb = {result['inl_lsb']:.4f}")
    print(f"dnl_lsb = {result['dnl_lsb']:.4f}")
    print(f"reversals = {result['reversals']}")


if __name__ == "__main__":
    main()
