# ============================================================================
# centroid_gds.py  Small GDS cases for the centroid check
# ============================================================================
"""Known-answer GDS for layout/centroids.py: centroid_gds.py OUT CASE.

Writes the GDS OUT and, beside it with the suffix .spice, the netlist of the
clean drawing.

Runs on KLayout's Python ($PYTHON_EXE). Every group of the rate filter gets
plain rectangular gates of L = 1 um centred on x = 0, one net a vertical
Metal2 bus with its label, and Metal1 strips from each terminal to its bus.
The pair's sides sit 12.5 um apart by gate area (15 um by unit count); the
other groups' sides 5 um apart. CASE damages the clean drawing:
  clean       as described
  no_label    no nt label
  no_side     no MPT
  thick_gate  ThickGateOx over one bump unit
  short       an x2 label on the x1 bus
"""

import sys

import klayout.db as db

ACTIV, GATPOLY, CONT, PSD, NWELL, THICK = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL1, VIA1, METAL2, METAL2_TEXT = (8, 0), (19, 0), (10, 0), (10, 25)

# type, W, gate-bottom y, S, G, D (um); one line a unit
UNITS = [
    ("n", 2, 0,   "cs", "vpulse", "d1"),      # pair M1
    ("n", 6, 10,  "cs", "vpulse", "d1"),
    ("n", 4, 20,  "cs", "vrate",  "d2"),      # pair M2
    ("n", 2, 30,  "cs", "vpulse", "xb"),      # bump MB1
    ("n", 2, 35,  "xb", "vrate",  "vdd"),     # bump MB2
    ("n", 3, 45,  "sn", "g3",     "t2"),      # turn MN3D
    ("n", 3, 50,  "sn", "g3",     "y3"),      # turn MN3O
    ("p", 4, 60,  "vdd", "d1",    "d1"),      # division 1 MP1D
    ("p", 4, 65,  "vdd", "d1",    "x1"),      # division 1 MP1O
    ("p", 4, 75,  "vdd", "d2",    "d2"),      # division 2 MP2D
    ("p", 4, 80,  "vdd", "d2",    "x2"),      # division 2 MP2O
    ("p", 1, 90,  "vdd", "ib",    "ib"),      # tail MPB
    ("p", 1, 95,  "vdd", "ib",    "nt"),      # tail MPT
]
NETS = ["cs", "vpulse", "d1", "vrate", "d2", "xb", "vdd", "sn", "g3", "t2",
        "y3", "x1", "x2", "ib", "nt"]
LABELS = [n for n in NETS if n not in ("cs", "sn", "vdd")]
BUS_X0, BUS_PITCH, BUS_W = 10.0, 2.0, 0.5


def box(cell, layout, ld, x1, y1, x2, y2):
    cell.shapes(layout.layer(*ld)).insert(db.DBox(x1, y1, x2, y2))


def unit(cell, layout, kind, w, y, nets):
    """Gate from y + 1 to y + 2; S strip below it, gate pad right, D above."""
    x0 = -w / 2.0
    box(cell, layout, ACTIV, x0, y, x0 + w, y + 3)
    box(cell, layout, GATPOLY, x0 - 0.5, y + 1, x0 + w + 2.0, y + 2)
    if kind == "p":
        box(cell, layout, PSD, x0 - 0.3, y - 0.3, x0 + w + 0.3, y + 3.3)
        box(cell, layout, NWELL, x0 - 0.6, y - 0.6, x0 + w + 0.6, y + 3.6)
    # terminal strips: S, G, D at y + 0.5, y + 1.5, y + 2.5
    for k, (net, xc) in enumerate(zip(nets, (x0 + 0.3, x0 + w + 1.5, x0 + 0.3))):
        ym = y + 0.5 + k
        box(cell, layout, CONT, xc - 0.08, ym - 0.08, xc + 0.08, ym + 0.08)
        xb = BUS_X0 + NETS.index(net) * BUS_PITCH
        box(cell, layout, METAL1, xc - 0.15, ym - 0.2, xb + BUS_W, ym + 0.2)
        box(cell, layout, VIA1, xb + 0.16, ym - 0.1, xb + 0.36, ym + 0.1)


def main(out, case):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("centroid_case")
    for kind, w, y, s, g, d in UNITS:
        if case == "no_side" and (g, d) == ("ib", "nt"):
            continue
        unit(top, layout, kind, w, y, (s, g, d))
        if case == "thick_gate" and (g, d) == ("vrate", "vdd"):
            box(top, layout, THICK, -w / 2.0 - 0.5, y + 0.5, w / 2.0 + 0.5, y + 2.5)
    for i, net in enumerate(NETS):
        xb = BUS_X0 + i * BUS_PITCH
        box(top, layout, METAL2, xb, -1, xb + BUS_W, 100)
    texts = top.shapes(layout.layer(*METAL2_TEXT))
    for net in LABELS:
        if case == "no_label" and net == "nt":
            continue
        xb = BUS_X0 + NETS.index(net) * BUS_PITCH
        texts.insert(db.DText(net, db.DTrans(db.DVector(xb + BUS_W / 2.0, 99.0))))
    if case == "short":
        xb = BUS_X0 + NETS.index("x1") * BUS_PITCH
        texts.insert(db.DText("x2", db.DTrans(db.DVector(xb + BUS_W / 2.0, 98.0))))
    layout.write(out)
    with open(out.rsplit(".", 1)[0] + ".spice", "w") as f:
        f.write("* centroid_case, clean\n.subckt centroid_case\n")
        for i, (kind, w, _, s, g, d) in enumerate(UNITS):
            bulk = "vdd" if kind == "p" else "vss"
            f.write(f"X{i} {d} {g} {s} {bulk} sg13_lv_{kind}mos w={w}u l=1u\n")
        f.write(".ends\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
