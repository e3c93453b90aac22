# ============================================================================
# turn_loop_post.py  Break the turn buffer at g3, settle, run the deck
# ============================================================================
#
# The turn's gates are found by net name (every MOS gate on g3), so the bench
# holds for any number of devices in the buffer and its bias. The operating
# point is reached as in filter_loop_post.py.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from filter_loop_post import cell_copy, print_margin, settled_run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELL = "rate_filter"
COPY = "rate_filter_g3"
BREAK_NET = "g3"
GATE_PORT = "g3g"


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    copy, moved = cell_copy(netlist.read_text(), CELL, COPY, {BREAK_NET: GATE_PORT})
    (run_dir / f"{COPY}.spice").write_text(copy)
    print(f"gates on {GATE_PORT}: {' '.join(moved[BREAK_NET])}")
    settled_run(ROOT / "benches" / "turn_loop.sp", [], includes=[f"{COPY}.spice"])
    print_margin(run_dir / "turn_loop_gain.txt")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError) as failure:
        sys.stderr.write(f"{failure}\n")
        sys.exit(1)
