# ============================================================================
# rate_path.py  Run rate_path.sp on the schematic rate filter
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

from filter_loop_post import CELL, logical_lines

ROOT = Path(__file__).resolve().parent.parent
# The specification holds the rate-path offset from schematic mismatch, so
# the filter and replica come from the schematic netlist that make netlists
# writes; $SIGNOFF_NETLIST, which holds the extraction, serves the bias cell
# and the comparator
SCHEMATIC = ROOT / "build" / "netlist" / f"{CELL}.spice"
SOURCE = ROOT / "cells" / f"{CELL}.sch"
SCHEMATIC_CELL = "rate_filter_schematic"
FIGURES = ("gain", "resid_uv", "follow_mv", "follow_ref_mv", "hold_mv",
           "comparator_spread_uv", "filters_mv", "comparator_mv", "offset_mv")


def schematic_copy(netlist_text):
    """The schematic rate_filter under its own name."""
    lines = logical_lines(netlist_text)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{CELL}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise ValueError(f"no .subckt {CELL} in the netlist")
    stop = next(index for index in range(start, len(lines))
                if re.match(r"\.ends\b", lines[index], re.IGNORECASE))
    body = [lines[start].replace(CELL, SCHEMATIC_CELL, 1)] + lines[start + 1:stop] + [".ends"]
    return "\n".join(body) + "\n"


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if not netlist.is_file():
        raise OSError(f"no {netlist}")
    if not SCHEMATIC.is_file():
        raise OSError(f"no {SCHEMATIC}: run make netlists")
    if SOURCE.stat().st_mtime > SCHEMATIC.stat().st_mtime:
        raise RuntimeError(f"{SCHEMATIC} is older than {SOURCE}: run make netlists")
    (run_dir / f"{SCHEMATIC_CELL}.spice").write_text(schematic_copy(SCHEMATIC.read_text()))

    title, _, rest = (ROOT / "benches" / "rate_path.sp").read_text().partition("\n")
    rest = re.sub(rf"\b{CELL}\s*$", SCHEMATIC_CELL, rest, flags=re.MULTILINE)
    deck = run_dir / "rate_path.sp"
    deck.write_text("\n".join([title, f".include {header}", f".include {netlist}",
                               f".include {SCHEMATIC_CELL}.spice", rest]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / "rate_path.log").write_text(log)
    failures = [line.strip() for line in log.splitlines()
                if re.search(r"\berror\b|\bnan\b|aborted|transient op|not printed", line, re.IGNORECASE)]
    if result.returncode != 0 or failures:
        raise RuntimeError(f"rate_path.sp: {'; '.join(failures[:3]) or result.returncode}")

    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*(?:\w+\.)?(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            found[match.group(1)] = match.group(2)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RuntimeError(f"rate_path.sp: no {', '.join(missing)} in the log")
    for name in FIGURES:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError) as failure:
        sys.stderr.write(f"{failure}\n")
        sys.exit(1)
