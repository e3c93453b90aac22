# ============================================================================
# centroids.py  Gate-area centroids of the rate filter's matched groups
# ============================================================================
"""Centroid check of the drawn rate filter: centroids.py GDS [NETLIST].

Extracts the top cell's MOS devices flat with KLayout, names nets from the
top cell's labels, and prints for each matched group the distance between
its two sides' gate-area centroids, then the largest as centroid_um. With
the extracted SPICE netlist of the same drawing, each side's gate area must
also equal the area of the devices on the same nets there. Exits non-zero,
with one line on stderr, when a group cannot be measured.
"""

import math
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit(f"centroids: no klayout module in {sys.executable}; run it with $PYTHON_EXE")

# SG13G2 layers (layer, datatype), from the kit's KLayout LVS deck,
# libs.tech/klayout/tech/lvs/rule_decks/layers_definitions.lvs
DRAWING = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "nwell": (31, 0), "thickgateox": (44, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
TEXT = 25
STACK = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4",
         "via4", "metal5", "topvia1", "topmetal1"]

# Matched groups: name, device type, and each side's gate net and one of
# its drain or source nets (extraction does not tell drain from source)
GROUPS = [
    ("pair",      "nmos", ("vpulse", "d1"), ("vrate", "d2")),
    ("bump",      "nmos", ("vpulse", "xb"), ("vrate", "xb")),
    ("turn",      "nmos", ("g3", "t2"),     ("g3", "y3")),
    ("division1", "pmos", ("d1", "d1"),     ("d1", "x1")),
    ("division2", "pmos", ("d2", "d2"),     ("d2", "x2")),
    ("tail",      "pmos", ("ib", "ib"),     ("ib", "nt")),
]
MODEL = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


class CheckError(Exception):
    pass


def read_top(gds):
    layout = db.Layout()
    layout.read(gds)
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise CheckError(f"{gds}: {len(tops)} top cells, expected one")
    top = layout.cell(tops[0])
    # Keep the top cell's labels only: generated cells carry their own
    # pin names (the MIM capacitor's C1 and C2)
    for layer, _ in DRAWING.values():
        index = layout.find_layer(layer, TEXT)
        if index is None:
            continue
        for cell in layout.each_cell():
            if cell.cell_index() != top.cell_index():
                cell.shapes(index).clear()
    # Flatten, so that every device and net lands in the top circuit
    top.flatten(-1, True)
    return layout, top


def extract(layout, top):
    """Flat extraction of the sg13_lv MOS devices; returns l2n, gate area, GatPoly."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1
    drawn = {name: l2n.make_polygon_layer(layout.layer(*ld), name)
             for name, ld in DRAWING.items()}

    # Devices as the kit's deck derives them (lv gates only)
    activ, poly, well = drawn["activ"], drawn["gatpoly"], drawn["nwell"]
    nactiv = activ - drawn["psd"]
    pactiv = activ & drawn["psd"]
    gate = activ & poly
    ngate = (nactiv & poly) - well - drawn["thickgateox"]
    pgate = (pactiv & poly & well) - drawn["thickgateox"]
    nsd = (nactiv - well) - poly
    psd = (pactiv & well) - poly
    for name, region in (("gate", gate), ("ngate", ngate), ("pgate", pgate),
                         ("nsd", nsd), ("psd_fet", psd)):
        l2n.register(region, name)

    l2n.extract_devices(db.DeviceExtractorMOS3Transistor(MODEL["nmos"]),
                        {"SD": nsd, "G": ngate, "tG": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor(MODEL["pmos"]),
                        {"SD": psd, "G": pgate, "tG": poly})

    # Connectivity, diffusion and GatPoly to TopMetal1, labels on their
    # metal; taps and wells are left out
    l2n.connect(poly)
    l2n.connect(nsd)
    l2n.connect(psd)
    l2n.connect(poly, drawn["cont"])
    l2n.connect(nsd, drawn["cont"])
    l2n.connect(psd, drawn["cont"])
    l2n.connect(drawn["cont"], drawn["metal1"])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(drawn[lower])
        l2n.connect(drawn[lower], drawn[upper])
    l2n.connect(drawn[STACK[-1]])
    for name in STACK[::2]:
        layer = DRAWING[name][0]
        if layout.find_layer(layer, TEXT) is None:
            continue
        text = l2n.make_text_layer(layout.layer(layer, TEXT), name + "_text")
        l2n.connect(drawn[name], text)

    l2n.extract_netlist()
    l2n.check_extraction_errors()
    return l2n, gate, poly


def gate_shapes(l2n, poly, device):
    """Gate polygons of one device in top-cell database units."""
    ilayout = l2n.internal_layout()
    dbu = ilayout.dbu
    trans = db.CplxTrans(dbu).inverted() * device.trans * db.CplxTrans(dbu)
    cell = ilayout.cell(device.device_abstract.cell_index())
    region = db.Region(cell.begin_shapes_rec(l2n.layer_of(poly)))
    return region.transformed(trans)


def centroid(region):
    """Area and area-weighted centroid (dbu) of the merged region."""
    area = 0.0
    sx = sy = 0.0
    for polygon in region.merged().each():
        points = list(polygon.each_point_hull())
        a = cx = cy = 0.0
        for p, q in zip(points, points[1:] + points[:1]):
            cross = p.x * q.y - q.x * p.y
            a += cross
            cx += (p.x + q.x) * cross
            cy += (p.y + q.y) * cross
        if polygon.holes():
            raise CheckError("a gate region with holes is not measured")
        # hull points run clockwise: negate the signed sums
        area -= a / 2.0
        sx -= cx / 6.0
        sy -= cy / 6.0
    if area <= 0.0:
        raise CheckError("a side with no gate area")
    return area, sx / area, sy / area


def net_names(circuit):
    names = {}
    for net in circuit.each_net():
        for name in net.name.split(",") if net.name else []:
            names.setdefault(name, []).append(net)
    return names


def spice_value(text):
    """A SPICE number with its scale suffix (0.42m, 70u, 1e-6)."""
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15}
    text = text.lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * scale[suffix]
    return float(text)


def netlist_devices(path, cell):
    """sg13_lv MOS of CELL in a SPICE netlist: (type, terminal nets, W L in um2)."""
    with open(path) as f:
        lines = []
        for line in f:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    devices = []
    inside = found = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = words[1] == cell
            found = found or inside
        elif key == ".ends":
            inside = False
        elif inside and key[0] in "xm":
            models = [w for w in words if w in MODEL.values()]
            if not models:
                continue
            d, g, s_ = words[1:4]
            params = dict(w.lower().split("=", 1) for w in words if "=" in w)
            area = (spice_value(params["w"]) * spice_value(params["l"]) * 1e12
                    * spice_value(params.get("m", "1")))
            kind = "nmos" if models[0] == MODEL["nmos"] else "pmos"
            devices.append((kind, {"S": s_, "G": g, "D": d}, area))
    if not found:
        raise CheckError(f"no subcircuit {cell} in {path}")
    return devices


def side(devices, kind, gate_net, sd_net):
    return [d for d in devices
            if d[0] == kind and d[1]["G"] == gate_net and sd_net in (d[1]["S"], d[1]["D"])]


def main(gds, netlist=None):
    layout, top = read_top(gds)
    dbu = layout.dbu
    l2n, gate, poly = extract(layout, top)
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise CheckError(f"no circuit for the top cell {top.name}")

    # Labels: one net each, with no other label on it
    names = net_names(circuit)
    for label in sorted({n for g in GROUPS for side_nets in g[2:] for n in side_nets}):
        nets = names.get(label, [])
        if not nets:
            raise CheckError(f"no label {label} in the top cell of {gds}")
        if len(nets) > 1:
            raise CheckError(f"label {label} names {len(nets)} nets")
        others = [n for n in nets[0].name.split(",") if n != label]
        if others:
            raise CheckError(f"label {label} shares its net with {', '.join(others)}")

    # Devices with their gate geometry
    devices = []
    extracted = db.Region()
    for device in circuit.each_device():
        shapes = gate_shapes(l2n, poly, device)
        if shapes.is_empty():
            raise CheckError(f"device {device.expanded_name()} has no gate geometry")
        extracted += shapes
        kind = "nmos" if device.device_class().name == MODEL["nmos"] else "pmos"
        net = {t: device.net_for_terminal(t) for t in ("S", "G", "D")}
        named = {t: (n.name if n is not None else None) for t, n in net.items()}
        devices.append((kind, named, shapes))
    missed = (gate - extracted).area() * dbu * dbu
    if missed > 1e-6:
        raise CheckError(f"{missed:.3f} um2 of gate is not an extracted sg13_lv device")
    listed = netlist_devices(netlist, top.name) if netlist else None

    # Centroid of each side, distance of each group
    lines = []
    distances = {}
    for name, kind, *sides in GROUPS:
        found = []
        for gate_net, sd_net in sides:
            members = side(devices, kind, gate_net, sd_net)
            if not members:
                raise CheckError(f"{name}: no {kind} with gate {gate_net} on {sd_net}")
            found.append(members)
        shared = set(map(id, found[0])) & set(map(id, found[1]))
        if shared:
            raise CheckError(f"{name}: {len(shared)} devices fit both sides")
        points = []
        for (gate_net, sd_net), members in zip(sides, found):
            region = db.Region()
            for member in members:
                region += member[2]
            area, x, y = centroid(region)
            area *= dbu * dbu
            # Same side in the extracted netlist: labels on the nets that
            # the netlist names so, no unit lost or added
            if listed is not None:
                other = sum(d[2] for d in side(listed, kind, gate_net, sd_net))
                if abs(other - area) > 1e-3 * area:
                    raise CheckError(f"{name}: gate {gate_net} on {sd_net} holds {area:.2f} um2 "
                                     f"in {gds} and {other:.2f} um2 in {netlist}")
            points.append((len(members), area, x, y))
        (na, aa, xa, ya), (nb, ab, xb, yb) = points
        dx, dy = (xb - xa) * dbu, (yb - ya) * dbu
        distances[name] = math.hypot(dx, dy)
        lines.append(f"{name}: {na} + {nb} gates, {aa:.1f} + {ab:.1f} um2, "
                     f"dx {dx:+.3f} um, dy {dy:+.3f} um")
        lines.append(f"{name}_um = {distances[name]:.4f}")

    # Figures only once every group is measured
    print("\n".join(lines))
    print(f"centroid_um = {max(distances.values()):.4f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.stderr.write("usage: centroids.py GDS [NETLIST]\n")
        sys.exit(2)
    try:
        sys.exit(main(*sys.argv[1:]))
    except (OSError, RuntimeError, ValueError, KeyError, CheckError) as failure:
        sys.stderr.write(f"centroids: {failure}\n")
        sys.exit(1)
