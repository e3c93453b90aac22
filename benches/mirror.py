# ============================================================================
# mirror.py  Put ammeters on the rate filter's mirrors, run mirror.sp
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

from filter_loop_post import CELL, logical_lines

ROOT = Path(__file__).resolve().parent.parent
# Probe the schematic filter: the extraction in $SIGNOFF_NETLIST, which
# serves the bias cell here, has no schematic instance names
SCHEMATIC = ROOT / "build" / "netlist" / f"{CELL}.spice"
SOURCE = ROOT / "cells" / f"{CELL}.sch"
PROBE_CELL = "rate_filter_probe"
FIGURES = ("div1_ratio", "div2_ratio", "div1_error_pa", "div2_error_pa",
           "turn_ratio", "turn_error_pa", "turn_in_pa",
           "leak_mfo_pa", "leak_mp1c_pa", "leak_mn3c_pa", "vc_leak_pa",
           "offset_mv", "vc_v", "tail_na", "vds_mp1o_mv", "vds_mp2o_mv", "vds_mp1c_mv",
           "vds_mtl_mv", "vds_ms3_mv", "vds_mss_mv", "vds_mn3d_mv", "vds_mn3o_mv",
           "nt_mv")
# The last sweep point is read only if it is the settled state: the bias
# sweep ended at ibias, and vrate follows vpulse (a transient-op fallback
# leaves vrate at 0.28 V at fast_hot and near 0 V at slow_cold)
OFFSET_LIMIT_MV = 10

# Terminal ammeters: (instance, terminal 0 drain 1 gate 2 source, name). Each
# reads the current that flows from the node into the device, except those in
# SIGN, which read the current that the device delivers into the node.
PROBES = (("XM1", 0, "vp_m1"), ("XM2", 0, "vp_m2"),
          ("XMP1C", 0, "vp_mp1c"), ("XMP1C", 2, "vs_mp1c"),
          ("XMP2C", 0, "vp_mp2c"),
          ("XMN3C", 0, "vp_mn3c"), ("XMN3C", 2, "vs_mn3c"),
          ("XMFO", 1, "vp_mfo"), ("XMTL0", 0, "vp_mtl"))
SIGN = {"vp_mp1c": -1, "vp_mp2c": -1, "vs_mn3c": -1}


def cell_lines(netlist_text, new_cell):
    """The .subckt line of rate_filter renamed to new_cell, and its body."""
    lines = logical_lines(netlist_text)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{CELL}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise ValueError(f"no .subckt {CELL} in the netlist")
    stop = next(index for index in range(start, len(lines))
                if re.match(r"\.ends\b", lines[index], re.IGNORECASE))
    return lines[start].replace(CELL, new_cell, 1), lines[start + 1:stop]


def schematic_netlist():
    """The schematic netlist of rate_filter, checked against its source."""
    if not SCHEMATIC.is_file():
        raise OSError(f"no {SCHEMATIC}: run make netlists")
    if SOURCE.stat().st_mtime > SCHEMATIC.stat().st_mtime:
        raise RuntimeError(f"{SCHEMATIC} is older than {SOURCE}: run make netlists")
    return SCHEMATIC.read_text()


def run_deck(name, run_dir, includes, figures, edit=None, refuse=""):
    """Run benches/NAME.sp after the sign-off header, netlist and includes.

    Returns the figures that the log prints; a log line that matches an
    error, a NaN, an abort, a transient-op fallback or refuse stops it.
    """
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if not netlist.is_file():
        raise OSError(f"no {netlist}")
    title, _, rest = (ROOT / "benches" / f"{name}.sp").read_text().partition("\n")
    if edit:
        rest = edit(rest)
    deck = run_dir / f"{name}.sp"
    deck.write_text("\n".join([title, f".include {header}", f".include {netlist}"]
                              + [f".include {include}" for include in includes] + [rest]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    pattern = r"\berror\b|\bnan\b|aborted|transient op" + (f"|{refuse}" if refuse else "")
    failures = [line.strip() for line in log.splitlines()
                if re.search(pattern, line, re.IGNORECASE)]
    if result.returncode != 0 or failures:
        raise RuntimeError(f"{name}.sp: {'; '.join(failures[:3]) or result.returncode}")

    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            found[match.group(1)] = match.group(2)
    missing = [name for name in figures if name not in found]
    if missing:
        raise RuntimeError(f"{name}.sp: no {', '.join(missing)} in the log")
    return found


def probe_copy(netlist_text):
    """rate_filter with a 0 V source in series with each probed terminal."""
    head, lines = cell_lines(netlist_text, PROBE_CELL)
    body = [head]
    found = set()
    for line in lines:
        fields = line.split()
        for instance, terminal, name in PROBES:
            if fields and fields[0].upper() == instance:
                node = fields[1 + terminal]
                fields[1 + terminal] = f"{name}_n"
                if SIGN.get(name, 1) > 0:
                    body.append(f"{name} {node} {name}_n 0")
                else:
                    body.append(f"{name} {name}_n {node} 0")
                found.add(name)
        body.append(" ".join(fields))
    missing = [name for _, _, name in PROBES if name not in found]
    if missing:
        raise ValueError(f"{CELL} has no device for {', '.join(missing)}")
    body.append(".ends")
    return "\n".join(body) + "\n"


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    (run_dir / f"{PROBE_CELL}.spice").write_text(probe_copy(schematic_netlist()))
    found = run_deck("mirror", run_dir, [f"{PROBE_CELL}.spice"], FIGURES)
    if float(found.get("bias_k", "nan")) != 0:
        raise RuntimeError(f"mirror.sp: the bias sweep ended at vk = {found.get('bias_k')}, not 0")
    if not abs(float(found["offset_mv"])) < OFFSET_LIMIT_MV:
        raise RuntimeError(f"mirror.sp: vrate - vpulse = {found['offset_mv']} mV: not the settled state")
    for name in FIGURES:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError) as failure:
        sys.stderr.write(f"{failure}\n")
        sys.exit(1)
