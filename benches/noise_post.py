# ============================================================================
# noise_post.py  Settle the filter, run .noise, check the sources
# ============================================================================

import math
import os
import sys
from pathlib import Path

from filter_loop_post import ROOT, settled_run

TOTAL = "onoise_total"
DEVICE = "onoise_total_"


def device_totals(path):
    """Integrated output noise of each device, V rms, from the noise2 plot."""
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise ValueError(f"{path}: expected one header and one row")
    totals = {name: float(value) for name, value in zip(*rows)}
    bad = [name for name, value in totals.items() if not math.isfinite(value)]
    if bad:
        raise ValueError(f"{path}: non-finite noise from {', '.join(bad[:3])}")
    return totals


def dummy_devices(netlist):
    """Instances of rate_filter whose drain, gate and source share one net.

    The drawn filter's end dummies are such devices; they carry no current
    and make no noise.
    """
    dummies = set()
    inside = False
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == "rate_filter"
        elif fields[0].lower().startswith(".ends"):
            inside = False
        elif inside and fields[0][0] in "Xx" and len(fields) >= 6:
            if fields[1] == fields[2] == fields[3]:
                dummies.add(fields[0].lower())
    return dummies


def main():
    settled_run(ROOT / "benches" / "noise.sp", ["output_uv"])
    totals = device_totals(Path(os.environ["SIGNOFF_DIR"]) / "noise_totals.txt")

    # every MOS of the filter must make noise; a silent model reads low
    devices = {name[len(DEVICE):]: value for name, value in totals.items()
               if name.startswith(DEVICE + "n.xfilt.")
               and name.endswith(("_nmos", "_pmos"))}
    if not devices:
        raise ValueError("no noise from the filter's MOS devices")
    dummies = dummy_devices(Path(os.environ["SIGNOFF_NETLIST"]))
    silent = [name for name, value in devices.items()
              if value <= 0 and name.split(".")[2] not in dummies]
    if silent:
        raise ValueError(f"filter MOS without noise: {', '.join(silent)}")
    if totals.get(TOTAL, 0) <= 0:
        raise ValueError("output noise is not positive")

    largest = sorted(devices.items(), key=lambda item: -item[1])[:3]
    print("largest filter sources (uV rms): "
          + ", ".join(f"{name.split('.')[2]} {value * 1e6:.3g}" for name, value in largest))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError) as failure:
        sys.stderr.write(f"{failure}\n")
        sys.exit(1)
