# ============================================================================
# follower_loop_post.py  Reset follower loop gain in each of its states
# ============================================================================
#
# The follower's feedback gate, the ramp and the switch gates are found by
# net name (rs, ramp, pulse_b). The loop is run with the switches off and the
# ramp held at the reset level, mid-swing and the trip level, and with the
# switches on and the ramp free; the smallest margin is the figure.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from filter_loop_post import (FALLBACKS, cell_copy, run_ngspice,  # noqa: E402
                              split_deck)
from loop_gain import margin, read_loop  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELL = "pulse_former"
COPY = "pulse_former_follower"
GATES = {"rs": "rsg", "pulse_b": "swb"}
EXPOSE = ["ramp"]

# (label, ramp source line or none, switch gate, loop may stay below 0 dB):
# vrs is vref/9, the trip 4/9 of vref. With the switches on, the ramp ties
# the follower's other input to rs, and the loop gain can stay below 0 dB at
# every frequency, which is stable whatever its phase; a crossing there is
# judged as in the other states.
STATES = [
    ("reset_level", "vramp ramp 0 dc {vref / 9}", "0", False),
    ("mid_swing", "vramp ramp 0 dc {vref * 5 / 18}", "0", False),
    ("trip_level", "vramp ramp 0 dc {vref * 4 / 9}", "0", False),
    ("switches_on", "", "{vdd}", True),
]


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    copy, moved = cell_copy(netlist.read_text(), CELL, COPY, GATES, expose=EXPOSE)
    (run_dir / f"{COPY}.spice").write_text(copy)
    print(f"gates on rsg: {' '.join(moved['rs'])}; on swb: {' '.join(moved['pulse_b'])}")

    title, circuit, control = split_deck((ROOT / "benches/follower_loop.sp").read_text())
    worst = None
    for label, hold, gate, may_stay_below in STATES:
        folder = run_dir / label
        folder.mkdir(exist_ok=True)
        body = circuit.replace("HOLD", hold).replace("{switch_gate}", gate)
        deck = folder / "follower_loop.sp"
        deck.write_text("\n".join([title, f".include {header}", f".include {netlist}",
                                   f".include {run_dir / COPY}.spice", body,
                                   control, ".end", ""]))
        log = run_ngspice(deck, folder)
        fallback = [line for line in log.splitlines()
                    if any(text in line.lower() for text in FALLBACKS)]
        if fallback:
            raise RuntimeError(f"{label}: operating point lost ({fallback[0].strip()})")
        freq, db, deg = read_loop(folder / "follower_loop_gain.txt")
        if may_stay_below and db.max() < 0:
            print(f"{label}_peak_gain_db = {db.max():.6g}")
            continue
        crossover, phase_margin, dc_gain = margin(freq, db, deg)
        print(f"{label}_crossover_hz = {crossover:.6g}")
        print(f"{label}_dc_gain_db = {dc_gain:.6g}")
        print(f"{label}_phase_margin_deg = {phase_margin:.6g}")
        if worst is None or phase_margin < worst:
            worst = phase_margin
    print(f"phase_margin_deg = {worst:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError) as failure:
        sys.stderr.write(f"{failure}\n")
        sys.exit(1)
