# ============================================================================
# filter_loop_post.py  Open the filter loop and run its deck
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "filter_loop.sp"
CELL = "rate_filter"
OPEN_CELL = "rate_filter_open"
OUTPUT_PORT = "vrate"
GATE_PORT = "vfb"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def logical_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def open_loop_copy(netlist_text):
    """rate_filter with every MOS gate on its output moved to a new port."""
    lines = logical_lines(netlist_text)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{CELL}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise ValueError(f"no .subckt {CELL} in the netlist")
    stop = next((index for index in range(start, len(lines))
                 if re.match(r"\.ends\b", lines[index], re.IGNORECASE)), None)
    if stop is None:
        raise ValueError(f"no .ends after .subckt {CELL}")

    header = lines[start].split()
    if OUTPUT_PORT not in header[2:]:
        raise ValueError(f"{CELL} has no port {OUTPUT_PORT}")
    body = [f".subckt {OPEN_CELL} {' '.join(header[2:])} {GATE_PORT}"]

    # instance X d g s b model, or M d g s b model
    moved = []
    for line in lines[start + 1:stop]:
        fields = line.split()
        if (len(fields) >= 6 and fields[0][0] in "XxMm"
                and fields[5].lower() in MOS_MODELS and fields[2] == OUTPUT_PORT):
            fields[2] = GATE_PORT
            moved.append(fields[0])
            line = " ".join(fields)
        body.append(line)
    body.append(".ends")
    if not moved:
        raise ValueError(f"no MOS gate of {CELL} sits on {OUTPUT_PORT}")
    return "\n".join(body) + "\n", moved


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    copy, moved = open_loop_copy(netlist.read_text())
    (run_dir / f"{OPEN_CELL}.spice").write_text(copy)
    print(f"gates opened: {' '.join(moved)}")

    # title line, then the corner's header and cells, then the deck body
    title, _, body = DECK.read_text().partition("\n")
    deck = run_dir / "filter_loop.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / "filter_loop.log").write_text(log)

    # ngspice exits 0 on a failed meas, so read its log as well
    failures = [line for line in log.splitlines()
                if re.search(r"\berror\b|\bfailed\b", line, re.IGNORECASE)]
    figures = [line for line in log.splitlines()
               if re.match(r"\s*phase_margin_deg\s*=", line)]
    if result.returncode != 0 or failures or len(figures) != 1:
        sys.stderr.write("\n".join(failures) or log[-2000:])
        sys.stderr.write(f"\nngspice exited {result.returncode}; see {run_dir}/filter_loop.log\n")
        return 1

    for line in log.splitlines():
        if re.match(r"\s*(crossover_hz|dc_gain_db|phase_margin_deg)\s*=", line):
            print(line.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
