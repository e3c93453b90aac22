# ============================================================================
# rate_path.py  Run rate_path.sp on the schematic rate filter
# ============================================================================

import os
import re
import sys
from pathlib import Path

from filter_loop_post import CELL
from mirror import cell_lines, run_deck, schematic_netlist

# The specification holds the rate-path offset from schematic mismatch, so
# the filter and replica come from the schematic netlist that make netlists
# writes; $SIGNOFF_NETLIST, which holds the extraction, serves the bias cell
# and the comparator
SCHEMATIC_CELL = "rate_filter_schematic"
FIGURES = ("gain", "resid_uv", "follow_mv", "follow_ref_mv", "hold_mv",
           "comparator_spread_uv", "filters_mv", "comparator_mv", "offset_mv")


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    head, body = cell_lines(schematic_netlist(), SCHEMATIC_CELL)
    (run_dir / f"{SCHEMATIC_CELL}.spice").write_text("\n".join([head] + body + [".ends"]) + "\n")
    found = run_deck("rate_path", run_dir, [f"{SCHEMATIC_CELL}.spice"], FIGURES,
                     edit=lambda rest: re.sub(rf"\b{CELL}\s*$", SCHEMATIC_CELL, rest,
                                              flags=re.MULTILINE),
                     refuse="not printed")
    for name in FIGURES:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError) as failure:
        sys.stderr.write(f"{failure}\n")
        sys.exit(1)
