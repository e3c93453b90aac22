# ============================================================================
# pulse_sensitivity.py  Pulse-area share of each device's mismatch
# ============================================================================
"""Design aid, run by hand on a typical pulse run of signoff sim.

    signoff sim signoff/godrate.toml pulse --corner typical --out build/work/pulse_typ
    python3 benches/pulse_sensitivity.py build/work/pulse_typ/spec/pulse/typical

Each MOS of the pulse former, and each bias-cell MOS whose name matches
--bias, is moved by one sigma of the kit's mismatch coefficients, one at a
time, on the nominal models: its threshold by a source in series with its
gate, its current factor (width, length and factuo draws) by a scaled width.
The deck and post script are the pulse bench's own. The table gives each
device's pulse-area change and its share of the summed variance.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Kit mismatch coefficients (sg13g2_moslv_mismatch.lib, um units)
AVT = {"sg13_lv_nmos": 3.9e-3, "sg13_lv_pmos": 2.2e-3}
ABETA = {"sg13_lv_nmos": 0.005, "sg13_lv_pmos": 0.0033}
SIGMA_W = 0.004
SIGMA_L = 0.002

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+"
                 r"(sg13_lv_[np]mos)\s+(.*)$", re.IGNORECASE)


def size(params, key):
    """A w= or l= value in um."""
    match = re.search(rf"\b{key}=([0-9.eE+-]+)(u|m)?", params)
    value = float(match.group(1))
    return value * {"u": 1.0, "m": 1e3, None: 1e6}[match.group(2)]


def devices(lines, cell, keep):
    """(line index, name, model, w, l) of the MOS lines inside a subckt."""
    found, inside = [], False
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside:
            match = MOS.match(line)
            if match and keep(match.group(1)):
                params = match.group(7)
                found.append((index, match.group(1), match.group(6).lower(),
                              size(params, "w"), size(params, "l")))
    return found


def perturbed(lines, index, kind, model, w, l):
    """The cells with one device moved by one sigma."""
    out = list(lines)
    match = MOS.match(lines[index])
    name, d, g, s, b, _, params = match.groups()
    if kind == "vt":
        dv = AVT[model] / math.sqrt(w * l)
        node = f"sens_{name.lower()}"
        out[index] = f"{name} {d} {node} {s} {b} {model} {params}"
        out.insert(index + 1, f"vsens_{name.lower()} {node} {g} {dv:.6e}")
    else:
        beta = math.sqrt((SIGMA_W / w) ** 2 + (SIGMA_L / l) ** 2
                         + (ABETA[model] / math.sqrt(w * l)) ** 2)
        wide = re.sub(r"\bw=[0-9.eE+-]+(u|m)?", f"w={w * (1 + beta):.6f}u",
                      params, count=1)
        out[index] = f"{name} {d} {g} {s} {b} {model} {wide}"
    return out


def area(folder):
    """Run the deck and the bench's post script; the printed area."""
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                         capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}")
    post = subprocess.run([sys.executable, str(ROOT / "benches/pulse_post.py")],
                          cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    if post.returncode != 0:
        raise RuntimeError(f"post failed in {folder}: {post.stderr}")
    (folder / "post.log").write_text(post.stdout)
    figures = dict(line.split(" = ") for line in post.stdout.splitlines()
                   if " = " in line)
    return float(figures["area_uvs"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="typical pulse run folder")
    parser.add_argument("--bias", default=r"^XM(CI|DI|CA|DA)",
                        help="bias-cell devices to include (regex)")
    parser.add_argument("--only", default=".", help="device filter (regex)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build/work/sens")
    args = parser.parse_args()

    deck = (args.run / "run.sp").read_text()
    lines = (args.run / "cells.spice").read_text().splitlines()
    only = re.compile(args.only, re.IGNORECASE)
    bias = re.compile(args.bias, re.IGNORECASE)
    chosen = (devices(lines, "pulse_former", lambda n: only.search(n))
              + devices(lines, "bias",
                        lambda n: bias.search(n) and only.search(n)))

    shutil.rmtree(args.out, ignore_errors=True)
    jobs = [("nominal", None, lines)]
    for index, name, model, w, l in chosen:
        for kind in ("vt", "beta"):
            jobs.append((f"{name}_{kind}", kind,
                         perturbed(lines, index, kind, model, w, l)))
    for label, _, cells in jobs:
        folder = args.out / label
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(deck)
        (folder / "cells.spice").write_text("\n".join(cells) + "\n")
        for extra in args.run.iterdir():
            if extra.suffix == ".spice" and extra.name != "cells.spice":
                shutil.copy(extra, folder)
    spiceinit = args.run.parent.parent.parent / "spice/.spiceinit"
    for label, _, _ in jobs:
        shutil.copy(spiceinit, args.out / label / ".spiceinit")

    with ThreadPoolExecutor(args.jobs) as pool:
        areas = dict(zip([j[0] for j in jobs],
                         pool.map(lambda j: area(args.out / j[0]), jobs)))

    # Table: each device's change and share of the summed variance
    nominal = areas["nominal"]
    rows = []
    for _, name, model, w, l in chosen:
        dvt = areas[f"{name}_vt"] / nominal - 1
        dbeta = areas[f"{name}_beta"] / nominal - 1
        rows.append((name, w, l, dvt, dbeta, dvt ** 2 + dbeta ** 2))
    total = sum(r[5] for r in rows)
    print(f"nominal_area_uvs = {nominal:.4f}")
    print(f"sigma_pct = {100 * math.sqrt(total):.3f}")
    print(f"{'device':10s} {'w_um':>8s} {'l_um':>8s} {'vt_pct':>8s} "
          f"{'beta_pct':>9s} {'share_pct':>9s}")
    for name, w, l, dvt, dbeta, var in sorted(rows, key=lambda r: -r[5]):
        print(f"{name:10s} {w:8.3f} {l:8.3f} {100 * dvt:8.3f} "
              f"{100 * dbeta:9.3f} {100 * var / total:9.2f}")


if __name__ == "__main__":
    main()
