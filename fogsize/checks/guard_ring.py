import argparse
import math
import os
import sys

import klayout.db as db

# RULES
RING_WIDTH_UM = 0.29  # licon1 0.17 with 0.06 of tap on each side
LICON_PITCH_UM = 0.34  # licon1 0.17 plus space 0.17: the longest bare stretch
MCON_PITCH_UM = 0.36  # mcon 0.17 plus space 0.19: the longest bare stretch

# LAYERS
LAYERS = {
    "tap": (65, 44),
    "psdm": (94, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
}
LABEL_DATATYPES = (5, 16)  # Magic puts the port text on 5 and its box on 16
STACK = (
    ("tap", "licon1", "li1"),
    ("li1", "mcon", "met1"),
    ("met1", "via", "met2"),
    ("met2", "via2", "met3"),
    ("met3", "via3", "met4"),
    ("met4", "via4", "met5"),
)
GDS_HEADER = b"\x00\x06\x00\x02"  # HEADER record that opens every GDSII stream
FIRST_BRIDGE_UM = 0.01  # smallest half-gap tried when locating an opening


class Shapes:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def texts(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Texts()
        return db.Texts(self.cell.begin_shapes_rec(index))

    def units(self, um):
        return round(um / self.dbu)

    def at(self, x, y):
        return f"({x * self.dbu:.2f}, {y * self.dbu:.2f})"

    def at_polygon(self, polygon):
        centre = _inner_point(polygon)
        return self.at(centre.x, centre.y)


def check(path, cell="dac_array", net="vss"):
    return _inspect(path, cell, net)[0]


def _inspect(path, cell_name, net):
    layout, problem = _read(path)
    if problem:
        return [problem], None
    cell = layout.cell(cell_name)
    if cell is None:
        return [f"cell {cell_name} not found in {path}"], None
    shapes = Shapes(layout, cell)

    capm = shapes.region("capm").merged()
    if capm.is_empty():
        return [f"no MIM device (capm 89/44) in cell {cell_name}"], None
    tap = shapes.region("tap").merged()
    if tap.is_empty():
        return [f"no tap (65/44) in cell {cell_name}"], None

    failures = []
    ring, holes = _ring(shapes, tap, capm, failures)
    if ring.is_empty():
        failures.append(f"no closed tap ring around the MIM devices of {cell_name}")
        return failures, None
    inside = capm.inside(holes)
    for polygon in capm.not_inside(holes).each():
        failures.append(f"MIM capm at {shapes.at_polygon(polygon)} is outside the guard ring")
    for polygon in (ring - shapes.region("psdm")).each():
        failures.append(f"ring tap not under psdm (not p+) near {shapes.at_polygon(polygon)}")

    failures += _narrow(shapes, ring)
    for name in ("li1", "met1"):
        failures += _cover(shapes, name, ring, inside)
    for name, pitch in (("licon1", LICON_PITCH_UM), ("mcon", MCON_PITCH_UM)):
        failures += _contacts(shapes, name, pitch, ring, inside)
    failures += _net(shapes, ring, net)

    unique = list(dict.fromkeys(failures))
    return unique, (inside.count(), _width(shapes, ring))


def _read(path):
    if not os.path.exists(path):
        return None, f"cannot read {path}: no such file"
    try:
        with open(path, "rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        return None, f"cannot read {path}: {error.strerror.lower()}"
    if head != GDS_HEADER:
        return None, f"cannot read {path}: not a GDS file"
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return None, f"cannot read {path}: {str(error).splitlines()[0]}"
    return layout, None


# GEOMETRY

def _inner_point(polygon):
    pieces = polygon.decompose_trapezoids()
    largest = max(pieces, key=lambda piece: piece.area()) if pieces else polygon
    return largest.bbox().center()


def _first(region):
    return next(region.each())


def _holes(region):
    holes = db.Region()
    for polygon in region.each_merged():
        for index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return holes


def _rings(region, targets):
    rings = db.Region()
    for polygon in region.each_merged():
        if not targets.inside(_holes(db.Region(polygon))).is_empty():
            rings.insert(polygon)
    return rings


def _enclosed(region, targets):
    return targets.inside(_holes(region)).count()


def _bridges(region, targets, start, wanted):
    # closing with a growing distance until the region encloses the targets;
    # the added pieces whose removal opens it again are the openings
    if region.is_empty():
        return None, None
    box = region.bbox()
    limit = max(box.width(), box.height())
    distance = start
    while distance <= limit:
        closed = region.sized(distance).sized(-distance)
        found = _enclosed(closed, targets)
        if found >= wanted:
            pieces = [
                piece for piece in (closed - region).each_merged()
                if _enclosed(closed - db.Region(piece), targets) < found
            ]
            return pieces, closed
        distance *= 2
    return None, None


def _opened(region, width):
    # opening on a doubled grid so that a band of exactly the width survives
    doubled = region.transformed(db.ICplxTrans(2.0, 0, False, 0, 0))
    opened = doubled.sized(-(width - 1)).sized(width - 1)
    return opened.transformed(db.ICplxTrans(0.5, 0, False, 0, 0))


# CHECKS

def _ring(shapes, tap, capm, failures):
    rings = _rings(tap, capm)
    if not rings.is_empty():
        return rings, _holes(rings)

    pieces, closed = _bridges(tap, capm, shapes.units(FIRST_BRIDGE_UM), 1)
    if pieces is None:
        return db.Region(), db.Region()
    for piece in pieces:
        faces = (db.Region(piece).edges() & tap.edges()).length()
        where = shapes.at_polygon(piece)
        if faces:
            gap = piece.area() / (faces / 2) * shapes.dbu
            failures.append(f"tap ring is open: gap of {gap:.2f} um near {where}")
        else:
            failures.append(f"tap ring is open near {where}")
    rings = _rings(closed, capm)
    return tap.interacting(rings), _holes(rings)


def _narrow(shapes, ring):
    failures = []
    for pair in ring.width_check(shapes.units(RING_WIDTH_UM)).each():
        centre = pair.bbox().center()
        width = pair.distance() * shapes.dbu
        failures.append(
            f"ring width {width:.2f} um, under {RING_WIDTH_UM:.2f} um, "
            f"near {shapes.at(centre.x, centre.y)}")
    return failures


def _width(shapes, ring):
    box = ring.bbox()
    distance = shapes.units(RING_WIDTH_UM)
    while distance <= 2 * max(box.width(), box.height()):
        pairs = ring.width_check(distance)
        if not pairs.is_empty():
            return min(pair.distance() for pair in pairs.each()) * shapes.dbu
        distance *= 2
    return None


def _cover(shapes, name, ring, inside):
    band = _opened(shapes.region(name) & ring, shapes.units(RING_WIDTH_UM))
    if _enclosed(band, inside) == inside.count():
        return []

    pieces, _ = _bridges(band, inside, shapes.units(FIRST_BRIDGE_UM), inside.count())
    if not pieces:
        bare = list((ring - band).each_merged())
        pieces = [max(bare, key=lambda piece: piece.area())] if bare else list(ring.each())
    return [
        f"{name} missing or under {RING_WIDTH_UM:.2f} um wide over the ring "
        f"near {shapes.at_polygon(piece)}"
        for piece in pieces
    ]


def _contacts(shapes, name, pitch_um, ring, inside):
    cuts = [polygon.bbox() for polygon in shapes.region(name).merged().overlapping(ring).each()]
    if not cuts:
        return [f"no {name} contacts on the ring"]

    # Each contact grown by half a pitch touches its neighbour exactly when the
    # space between them is at most a pitch. A missing contact leaves more; the
    # uneven cuts that Magic places where two rows meet at a corner do not.
    half = shapes.units(pitch_um) // 2
    squares = db.Region()
    squares.merged_semantics = False
    by_centre = {}
    for cut in cuts:
        centre = cut.center()
        by_centre[(centre.x, centre.y)] = cut
        squares.insert(cut.enlarged(half, half))
    chain = squares.merged()
    if _enclosed(chain, inside) == inside.count():
        return []

    pieces, _ = _bridges(chain, inside, shapes.units(FIRST_BRIDGE_UM), inside.count())
    if not pieces:
        bare = list((ring - chain.sized(4 * half)).each_merged())
        piece = max(bare, key=lambda piece: piece.area()) if bare else _first(ring)
        where = shapes.at_polygon(piece)
        return [f"{name} contacts do not run along the whole ring near {where}"]

    failures = []
    for piece in pieces:
        touching = [by_centre[(square.bbox().center().x, square.bbox().center().y)]
                    for square in squares.interacting(db.Region(piece)).each()]
        gaps = _gaps(touching, 2 * half)
        if not gaps:
            failures.append(f"{name} contacts break near {shapes.at_polygon(piece)}")
        for spacing, first, second in gaps:
            x = (first.center().x + second.center().x) / 2
            y = (first.center().y + second.center().y) / 2
            failures.append(f"{name} gap of {spacing * shapes.dbu:.2f} um near {shapes.at(x, y)}")
    return failures


def _gaps(cuts, pitch):
    # the shortest gaps that join the contacts around an opening, as in a
    # spanning tree, so that a corner with two gaps names both and no diagonal
    group = list(range(len(cuts)))

    def root(index):
        while group[index] != index:
            index = group[index]
        return index

    def join(first, second):
        first, second = root(first), root(second)
        group[first] = second
        return first != second

    pairs = sorted((_spacing(cuts[first], cuts[second]), first, second)
                   for first in range(len(cuts)) for second in range(first + 1, len(cuts)))
    far = []
    for spacing, first, second in pairs:
        if _space(cuts[first], cuts[second]) <= pitch:
            join(first, second)
        else:
            far.append((spacing, first, second))
    return [(spacing, cuts[first], cuts[second])
            for spacing, first, second in far if join(first, second)]


def _space(first, second):
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return max(dx, dy)


def _spacing(first, second):
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return math.hypot(dx, dy)


def _net(shapes, ring, net):
    labels = _labels(shapes, ring)
    names = {text.string for text in labels}
    if names == {net}:
        return []
    if net in names:
        others = ", ".join(sorted(names - {net}))
        return [f"ring net {net} is shorted to {others}"]
    if labels:
        names = ", ".join(sorted({text.string for text in labels}))
        return [f"ring net is labelled {names}, not {net}, "
                f"at {shapes.at(labels[0].x, labels[0].y)}"]
    return [f"no {net} label on the ring's net (ring at {shapes.at_polygon(_first(ring))})"]


def _labels(shapes, ring):
    conductors = {name: shapes.region(name).merged() for name, _, _ in STACK}
    conductors["met5"] = shapes.region("met5").merged()
    cuts = {cut: shapes.region(cut).merged() for _, cut, _ in STACK}
    # via3 over capm joins a MIM's top plate to metal4, not to its metal3 bottom plate
    cuts["via3"] = cuts["via3"] - shapes.region("capm")
    selected = {name: db.Region() for name in conductors}
    selected["tap"] = ring

    # connectivity walk
    size = -1
    while True:
        for lower, cut, upper in STACK:
            vias = (cuts[cut].overlapping(selected[lower])
                    + cuts[cut].overlapping(selected[upper]))
            for name in (lower, upper):
                selected[name] = (selected[name] + conductors[name].overlapping(vias)).merged()
        total = sum(region.count() for region in selected.values())
        if total == size:
            break
        size = total

    labels = []
    for name, region in selected.items():
        if name == "tap" or region.is_empty():
            continue
        layer = LAYERS[name][0]
        for datatype in LABEL_DATATYPES:
            labels += list(shapes.texts(layer, datatype).interacting(region).each())
    return labels


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m fogsize.checks.guard_ring",
        description="Check the ptap guard ring around the MIM capacitors of a GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="dac_array")
    parser.add_argument("--net", default="vss")
    args = parser.parse_args(argv)

    failures, summary = _inspect(args.gds, args.cell, args.net)
    for failure in failures:
        print(f"guard ring: FAIL: {failure}")
    if failures:
        return 1
    devices, width = summary
    print(f"guard ring: PASS {args.cell}: ring encloses {devices} MIM devices, "
          f"width {width:.2f} um, on {args.net}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
