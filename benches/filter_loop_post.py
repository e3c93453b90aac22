# ============================================================================
# filter_loop_post.py  Open the filter loop, settle, run the deck
# ============================================================================
#
# Newton, gmin and source stepping do not find the operating point of a rate
# filter loaded by the rate comparator at reltol 1e-4, even from a .nodeset
# of every node, and ngspice then falls back to a 10 us transient that leaves
# vrate near 0 V. The runner therefore settles the deck's circuit in a
# transient from its .ic lines, without the elements named vpin and lpin, and
# runs the deck with .param vrate_settled set to the last vrate, so that vpin
# can pin vrate through the choke lpin for the operating point alone. The
# capacitor node xfilt.vc is pinned the same way (vpinc, lpinc, vc_settled),
# since with vrate alone held Newton still does not converge; every other
# named node starts from its settled voltage (settled_nodes), or, where
# Newton from there fails, none. The deck writes the loop gain, and the
# figures come from loop_gain.py only if the loop crosses 0 dB once.

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from loop_gain import margin, read_loop  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELL = "rate_filter"
OPEN_CELL = "rate_filter_open"
OUTPUT_PORT = "vrate"
GATE_PORT = "vfb"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SETTLE_TIME = 1.0
# 1 pA into a Gm near 1 nS puts the pinned point within 1 mV of the settled
# one, well inside the pair's small-signal range; at 0.1 pA the settling
# run's own residue failed runs at two range crossings
PIN_LIMIT = 1e-12
FALLBACKS = ("source stepping failed", "transient op started")
# gmin stepping may fail where source stepping then converges, and in the
# settling run both may fail where the transient operating point then
# serves; the pinned deck is checked for that fallback separately, and the
# pin current shows that the point found is the settled one
STEPPING = re.compile(r"warning: ((dynamic|true) gmin|source) stepping failed",
                      re.IGNORECASE)


def logical_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def cell_copy(netlist_text, cell, new_cell, gates, expose=()):
    """A copy of one subckt with its MOS gates on some nets moved to ports.

    gates maps a net to the new port that takes every MOS gate on it;
    expose lists inner nets that the copy puts on ports as they are. The
    copy's ports are the cell's own, then the exposed and moved nets (an
    inner net whose gates move is exposed too), then the new gate ports,
    each in the order given. Returns the copy and, for each moved net, the
    devices whose gates moved.
    """
    lines = logical_lines(netlist_text)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{cell}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise ValueError(f"no .subckt {cell} in the netlist")
    stop = next((index for index in range(start, len(lines))
                 if re.match(r"\.ends\b", lines[index], re.IGNORECASE)), None)
    if stop is None:
        raise ValueError(f"no .ends after .subckt {cell}")

    ports = lines[start].split()[2:]
    nets = {field for line in lines[start + 1:stop] for field in line.split()[1:]}
    added = []
    for net in [*expose, *gates]:
        if net not in ports and net not in added:
            if net not in nets:
                raise ValueError(f"{cell} has no net {net}")
            added.append(net)
    body = [f".subckt {new_cell} {' '.join(ports + added + list(gates.values()))}"]

    # instance X d g s b model, or M d g s b model
    moved = {net: [] for net in gates}
    for line in lines[start + 1:stop]:
        fields = line.split()
        if (len(fields) >= 6 and fields[0][0] in "XxMm"
                and fields[5].lower() in MOS_MODELS and fields[2] in gates):
            moved[fields[2]].append(fields[0])
            fields[2] = gates[fields[2]]
            line = " ".join(fields)
        body.append(line)
    body.append(".ends")
    empty = [net for net, devices in moved.items() if not devices]
    if empty:
        raise ValueError(f"no MOS gate of {cell} sits on {', '.join(empty)}")
    return "\n".join(body) + "\n", moved


def open_loop_copy(netlist_text):
    """rate_filter with every MOS gate on its output moved to a new port."""
    copy, moved = cell_copy(netlist_text, CELL, OPEN_CELL, {OUTPUT_PORT: GATE_PORT})
    return copy, moved[OUTPUT_PORT]


def split_deck(text):
    """Title, circuit lines and .control block of a deck."""
    title, _, rest = text.partition("\n")
    match = re.search(r"^\.control\b.*?^\.endc\b.*?$", rest, re.MULTILINE | re.DOTALL)
    if match is None:
        raise ValueError("deck has no .control block")
    circuit = rest[:match.start()] + rest[match.end():]
    circuit = re.sub(r"^\.end\s*$", "", circuit, flags=re.MULTILINE)
    return title, circuit, match.group(0)


def last_value(path, name):
    """Last sample of one vector in a wrdata file."""
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2 or name not in rows[0]:
        raise ValueError(f"{path}: no {name} record")
    value = float(rows[-1][rows[0].index(name)])
    if value != value:
        raise ValueError(f"{path}: {name} is not a number")
    return value


def settled_nodes(path):
    """The settling run's node voltages (wrnodev) as .nodeset lines.

    Newton alone does not find the pinned point at every corner; started
    from the settled node voltages it does more often. Device-internal
    nodes, whose names hold '#', are left to the solver.
    """
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)", line)
        if match and "#" not in match.group(1):
            lines.append(f".nodeset v({match.group(1)})={match.group(2)}")
    if not lines:
        raise ValueError(f"{path}: no node voltages")
    return "\n".join(lines) + "\n"


def run_ngspice(deck, run_dir):
    """Run one deck in batch mode; return its log, or raise on any failure."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)

    # ngspice exits 0 on a failed meas or a lost operating point
    failures = [line.strip() for line in log.splitlines()
                if re.search(r"\berror\b|\bfailed\b|\bnan\b", line, re.IGNORECASE)
                and not STEPPING.search(line)]
    if result.returncode != 0 or failures:
        detail = "; ".join(failures[:3]) or f"exit {result.returncode}"
        raise RuntimeError(f"{deck.name}: {detail}; see {deck.with_suffix('.log')}")
    return log


def pinned_run(deck, run_dir):
    """Run the pinned deck; its printed values, if it kept the settled point."""
    log = run_ngspice(deck, run_dir)
    fallback = [line for line in log.splitlines()
                if any(text in line.lower() for text in FALLBACKS)]
    if fallback:
        raise RuntimeError(f"{deck.name}: operating point lost ({fallback[0].strip()})")

    # the pin must carry no more than the settling error
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*([\w()#]+)\s*=\s*(\S+)\s*$", line)
        if match:
            found[match.group(1)] = match.group(2)
    pin = found.get("pin_current")
    if pin is None or not abs(float(pin)) < PIN_LIMIT:
        raise RuntimeError(f"{deck.name}: pin current {pin} A, limit {PIN_LIMIT:g} A")
    return found


def settled_run(deck_path, figures, includes=()):
    """Settle the deck's circuit, then run the deck from that point."""
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    title, circuit, control = split_deck(Path(deck_path).read_text())
    preamble = [f".include {header}", f".include {netlist}"]
    preamble += [f".include {name}" for name in includes]

    # settle from the deck's .ic lines, with the pin left out
    loose = re.sub(r"^[vl]pinc?\b.*$", "", circuit, flags=re.MULTILINE | re.IGNORECASE)
    settle = run_dir / "settle.sp"
    settle.write_text("\n".join([title, *preamble, loose, ".control",
                                 "set num_threads=1", "set wr_singlescale",
                                 "set wr_vecnames", "save v(vrate) v(xfilt.vc)",
                                 f"tran 1m {SETTLE_TIME} 0 1m",
                                 "wrdata settle.txt v(vrate) v(xfilt.vc)",
                                 "wrnodev settle.nodes", ".endc", ".end", ""]))
    run_ngspice(settle, run_dir)
    vrate = last_value(run_dir / "settle.txt", "v(vrate)")
    vc = last_value(run_dir / "settle.txt", "v(xfilt.vc)")

    # the deck itself, pinned at the settled point, with every named node
    # of the settling run's last point as a nodeset
    pinned = re.sub(r"^\.ic\b.*$", "", circuit, flags=re.MULTILINE | re.IGNORECASE)
    if not re.search(r"^vpin\b", pinned, re.MULTILINE | re.IGNORECASE):
        raise ValueError(f"{deck_path}: no vpin element")
    nodesets = settled_nodes(run_dir / "settle.nodes")

    # Newton from the settled node voltages first, then without them: the
    # turn loop's deck, started from them, fell through gmin and source
    # stepping to a transient point 8 mV off the pin, and found the pinned
    # point with none. The pin current shows which point is the settled one.
    deck = run_dir / Path(deck_path).name
    failures = []
    for start in (nodesets, ""):
        deck.write_text("\n".join([title, *preamble, f".param vrate_settled={vrate:.12g}",
                                   f".param vc_settled={vc:.12g}",
                                   pinned + "\n" + start, control, ".end", ""]))
        try:
            found = pinned_run(deck, run_dir)
            break
        except RuntimeError as failure:
            failures.append(str(failure))
    else:
        raise RuntimeError("; ".join(failures))
    if failures:
        print(f"started without nodesets after: {failures[0]}")

    missing = [name for name in figures if name not in found]
    if missing:
        raise RuntimeError(f"{deck.name}: no {', '.join(missing)} in the log")
    for name in figures:
        print(f"{name} = {found[name]}")
    return run_dir


def print_margin(path):
    """The loop's figures, if it crosses 0 dB exactly once."""
    crossover, phase_margin, dc_gain = margin(*read_loop(path))
    print(f"crossover_hz = {crossover:.6g}")
    print(f"dc_gain_db = {dc_gain:.6g}")
    print(f"phase_margin_deg = {phase_margin:.6g}")


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    copy, moved = open_loop_copy(netlist.read_text())
    (run_dir / f"{OPEN_CELL}.spice").write_text(copy)
    print(f"gates on {GATE_PORT}: {' '.join(moved)}")
    run_dir = settled_run(ROOT / "benches" / "filter_loop.sp", [],
                          includes=[f"{OPEN_CELL}.spice"])
    print_margin(run_dir / "filter_loop_gain.txt")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError) as failure:
        sys.stderr.write(f"{failure}\n")
        sys.exit(1)
