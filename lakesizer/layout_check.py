import argparse
import collections
import os
import sys

import klayout.db as db

GRID = 0.005  # Magic sky130 grid, um
CLOSING = 1.0  # closes ring gaps up to 2 um

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44),
}
METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]
DEVICES = ["diff", "poly", "capm", "nwell"]


class Failed(Exception):
    pass


def load(path, name):
    if not os.path.isfile(path):
        raise Failed(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0].removesuffix(" in Layout.read")
        raise Failed(f"KLayout cannot read {path}: {reason}")
    cell = layout.cell(name)
    if cell is None:
        raise Failed(f"no cell {name} in {path}")

    # Labels with their depth, taken before the cell is flattened
    texts = []
    for metal in METALS:
        for datatype in (5, 16):
            shapes = cell.begin_shapes_rec(layout.layer(LAYERS[metal][0], datatype))
            shapes.shape_flags = db.Shapes.STexts
            for item in shapes.each():
                texts.append((metal, len(item.path()), item.shape().dtext.transformed(item.dtrans())))
    cell.flatten(True)
    return layout, cell, texts


def merged(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def um(box, dbu):
    return str(box.to_dtype(dbu))


class Nets:
    """Connectivity of a flattened cell, each net named by its labels nearest the top"""

    def __init__(self, layout, cell, texts, failures):
        self.failures = failures
        self.reported = set()
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = layers = {name: self.l2n.make_polygon_layer(layout.layer(*spec), name)
                                for name, spec in LAYERS.items()}

        # The capm contact is drawn on via3 and reaches the top plate, not met3
        layers["via3_capm"] = layers["via3"] & layers["capm"]
        layers["via3_metal"] = layers["via3"] - layers["capm"]
        pins = {metal: self.l2n.make_polygon_layer(layout.layer(LAYERS[metal][0], 16), metal + "_pin")
                for metal in METALS}
        for name in ("via3_capm", "via3_metal"):
            self.l2n.register(layers[name], name)
        chain = ["tap", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3_metal", "met4",
                 "via4", "met5"]
        joints = list(zip(chain, chain[1:])) + [("capm", "via3_capm"), ("via3_capm", "met4")]
        for name in chain + ["capm", "via3_capm"]:
            self.l2n.connect(layers[name])
        for lower, upper in joints:
            self.l2n.connect(layers[lower], layers[upper])
        for metal, pin in pins.items():
            self.l2n.connect(pin)
            self.l2n.connect(layers[metal], pin)
        self.l2n.extract_netlist()

        self.labels = collections.defaultdict(lambda: collections.defaultdict(set))
        for metal, depth, text in texts:
            point = text.position()
            net = self.l2n.probe_net(layers[metal], point) or self.l2n.probe_net(pins[metal], point)
            if net is not None:
                self.labels[net.cluster_id][depth].add(text.string)

    def name(self, layer, point, what):
        """Label of the net on a layer at a point, or None with a failure"""
        net = self.l2n.probe_net(self.layers[layer], point)
        if net is None:
            self.failures.append(f"no {layer} at the {what}")
            return None
        levels = self.labels.get(net.cluster_id, {})
        names = sorted(levels[min(levels)]) if levels else []
        if len(names) == 1:
            return names[0]
        if net.cluster_id not in self.reported:
            self.reported.add(net.cluster_id)
            kind = f"net with several labels {', '.join(names)}" if names else f"unlabelled net {net.expanded_name()}"
            self.failures.append(f"{kind}: {what}")
        return None


# CENTROID

# Takes the most common spacing rather than the least, so that one displaced
# unit cannot set the pitch of the whole array.
def pitch(centres, axis):
    other = 1 - axis
    spacings = collections.Counter()
    for centre in centres:
        ahead = [point[axis] - centre[axis] for point in centres
                 if abs(point[other] - centre[other]) <= GRID / 2 and point[axis] - centre[axis] > GRID / 2]
        if ahead:
            spacings[round(min(ahead), 4)] += 1
    if not spacings:
        return None
    return max(spacings.items(), key=lambda item: (item[1], -item[0]))[0]


def centroid(args, failures):
    layout, cell, texts = load(args.gds, args.cell)
    dbu = layout.dbu
    nets = Nets(layout, cell, texts, failures)
    classes = {(args.top, args.driven): "C1", (args.top, args.ground): "C2", (args.ground, args.ground): "dummy"}

    capacitors = []
    for polygon in merged(layout, cell, "capm").each():
        box = polygon.bbox().to_dtype(dbu)
        point = box.center()
        where = f"{point.x:.3f} {point.y:.3f}"
        top = nets.name("capm", point, f"top of the capacitor at {where}")
        bottom = nets.name("met3", point, f"bottom of the capacitor at {where}")
        kind = classes.get((top, bottom))
        if kind is None and None not in (top, bottom):
            failures.append(f"capacitor at {where} has top {top} and bottom {bottom}, neither C1, C2 nor dummy")
        capacitors.append((kind, (round(box.width(), 4), round(box.height(), 4)), (point.x, point.y)))
    if not capacitors:
        raise Failed(f"no capacitors (capm) in cell {args.cell}")

    # Units of the most common size
    size = collections.Counter(item[1] for item in capacitors).most_common(1)[0][0]
    units = [item for item in capacitors if item[1] == size]

    # Table and trims
    centres = {}
    print(f"{'class':<6} {'count':>5} {'x um':>10} {'y um':>10}")
    for kind in ("C1", "C2", "dummy"):
        points = [item[2] for item in units if item[0] == kind]
        if points:
            centres[kind] = [sum(point[axis] for point in points) / len(points) for axis in (0, 1)]
            print(f"{kind:<6} {len(points):>5} {centres[kind][0]:>10.3f} {centres[kind][1]:>10.3f}")
        elif kind != "dummy":
            failures.append(f"no {kind} units ({size[0]:.3f} x {size[1]:.3f} um capm)")
    for kind, other, (x, y) in capacitors:
        if other != size:
            print(f"trim {kind or '?'} capacitor {other[0]:.3f} x {other[1]:.3f} um at {x:.3f} {y:.3f},"
                  " kept out of the centroid")

    if "C1" in centres and "C2" in centres:
        dx, dy = (abs(centres["C1"][axis] - centres["C2"][axis]) for axis in (0, 1))
        if max(dx, dy) > GRID + 1e-9:
            failures.append(f"C1 and C2 centroids differ by {dx:.3f} {dy:.3f} um, more than one grid step ({GRID} um)")

    # Neighbours at the array pitch
    points = [item[2] for item in units]
    steps = [pitch(points, axis) for axis in (0, 1)]
    sides = [("on the left", -1, 0), ("on the right", 1, 0), ("below", 0, -1), ("above", 0, 1)]
    for kind, _, (x, y) in units:
        if kind not in ("C1", "C2"):
            continue
        for side, across, along in sides:
            step = steps[0] if across else steps[1]
            if step is None:
                failures.append(f"{kind} unit at {x:.3f} {y:.3f} has no unit {side}: the units form no array that way")
                continue
            expected = (x + across * step, y + along * step)
            if not any(abs(point[0] - expected[0]) <= GRID / 2 and abs(point[1] - expected[1]) <= GRID / 2
                       for point in points):
                failures.append(f"{kind} unit at {x:.3f} {y:.3f} has no unit {side}"
                                f" at {expected[0]:.3f} {expected[1]:.3f}")


# RING

def inner_point(polygon):
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


def ring(args, failures):
    layout, cell, texts = load(args.gds, args.cell)
    dbu = layout.dbu
    nets = Nets(layout, cell, texts, failures)
    taps = list(merged(layout, cell, "tap").each())
    if not taps:
        raise Failed(f"no tap shapes in cell {args.cell}, so no guard ring")

    # The largest tap shape is the ring, so that an open outer ring is named
    # as open instead of an inner ring being taken for it.
    outer = max(taps, key=lambda polygon: polygon.bbox().area())
    guard = outer
    if outer.holes() == 0:
        closing = round(CLOSING / dbu)
        closed = db.Region(outer).sized(closing).sized(-closing)
        holed = [polygon for polygon in closed.each() if polygon.holes()]
        if not holed:
            raise Failed(f"no guard ring: the outermost tap shape {um(outer.bbox(), dbu)}"
                         " has no hole nor a gap under 2 um")
        failures.append(f"guard ring is not closed: gap at {um((closed - db.Region(outer)).bbox(), dbu)}")
        guard = holed[0]

    name = nets.name("tap", inner_point(outer), "guard ring")
    if name is not None and name != args.net:
        failures.append(f"guard ring is on net {name}, not {args.net}")

    # Device shapes inside the hole
    hole = db.Region([db.Polygon(list(guard.each_point_hole(index))) for index in range(guard.holes())])
    shapes = [(layer, merged(layout, cell, layer)) for layer in DEVICES]
    shapes.append(("tap", db.Region([polygon for polygon in taps if polygon != outer])))
    count = 0
    for layer, region in shapes:
        count += region.count()
        for polygon in region.not_inside(hole).each():
            failures.append(f"{layer} shape {um(polygon.bbox(), dbu)} is not inside the guard ring")
    print(f"guard ring {um(guard.bbox(), dbu)} on net {name or '?'} around {count} device shapes")


def main():
    parser = argparse.ArgumentParser(prog="layout_check.py", description="Own layout checks of a GDS cell")
    checks = parser.add_subparsers(dest="check", required=True)
    matched = checks.add_parser("centroid", help="common centroid of a MIM capacitor array")
    matched.add_argument("--top", required=True, help="net of the capm top plates")
    matched.add_argument("--driven", required=True, help="bottom net of C1")
    matched.add_argument("--ground", required=True, help="bottom net of C2 and the dummies")
    guarded = checks.add_parser("ring", help="closed tap guard ring around every device")
    guarded.add_argument("--net", required=True, help="net of the guard ring")
    for check in (matched, guarded):
        check.add_argument("--gds", required=True)
        check.add_argument("--cell", required=True)
    args = parser.parse_args()

    failures = []
    try:
        {"centroid": centroid, "ring": ring}[args.check](args, failures)
    except Failed as error:
        failures.append(str(error))
    for failure in failures:
        print(f"FAIL {failure}")
    verdict = f"{len(failures)} failure{'s' if len(failures) > 1 else ''}" if failures else "pass"
    print(f"{args.check} check of {args.cell}: {verdict}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
