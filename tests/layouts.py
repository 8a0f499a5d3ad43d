import klayout.db as db

from fogsize.checks.guard_ring import LAYERS

DBU = 0.001
LABEL = (68, 5)
PIN = (68, 16)
PITCHES = {"licon1": 340, "mcon": 360}
CONTACT = 170
PSDM_ENCLOSURE = 125
MET3_ENCLOSURE = 200
PLATE = 4000
PLATE_PITCH = 6000
COLUMNS = 3
ROWS = 2
CENTRELINE = db.Box(-3700, -3700, 20780, 14660)  # sides are whole multiples of both pitches
SIDES = ("bottom", "right", "top", "left")


def units(um):
    return round(um / DBU)


class Array:
    def __init__(self, width, defects):
        self.widths = {side: units(width) for side in SIDES}
        self.cuts = {side: [] for side in SIDES}
        self.dropped = set()
        self.shifts = {}
        self.stripped = set()
        self.label = "vss"
        self.outside = False
        self.omitted = set()
        self.order = []

        for defect in defects:
            kind, *values = defect
            side = None
            if kind == "narrow":
                side, width = values
                self.widths[side] = units(width)
            elif kind == "drop":
                layer, side = values
                self.dropped.add((layer, side))
            elif kind == "shift":
                layer, side, offset = values
                self.shifts[(layer, side)] = units(offset)
            elif kind == "open":
                side, gap = values
                self.cuts[side].append(units(gap))
            elif kind == "strip":
                layer, side = values
                self.stripped.add((layer, side))
            elif kind == "label":
                self.label = values[0]
            elif kind == "outside":
                self.outside = True
            elif kind == "omit":
                self.omitted.add(values[0])
            else:
                raise ValueError(f"unknown defect {kind}")
            if side and side not in self.order:
                self.order.append(side)
        self.order += [side for side in SIDES if side not in self.order]

    # ring geometry
    def span(self, side, centre):
        half = self.widths[side] // 2
        return centre - half, centre - half + self.widths[side]

    def strip(self, side):
        low, high = self.span(side, getattr(CENTRELINE, side))
        if side in ("bottom", "top"):
            left = self.span("left", CENTRELINE.left)[0]
            right = self.span("right", CENTRELINE.right)[1]
            return db.Box(left, low, right, high)
        bottom = self.span("bottom", CENTRELINE.bottom)[0]
        top = self.span("top", CENTRELINE.top)[1]
        return db.Box(low, bottom, high, top)

    def cut_boxes(self, side):
        strip = self.strip(side)
        centre = strip.center()
        boxes = []
        for gap in self.cuts[side]:
            if side in ("bottom", "top"):
                boxes.append(db.Box(centre.x, strip.bottom, centre.x + gap, strip.top))
            else:
                boxes.append(db.Box(strip.left, centre.y, strip.right, centre.y + gap))
        return boxes

    def contacts(self, layer, side):
        pitch = PITCHES[layer]
        left, bottom = CENTRELINE.left, CENTRELINE.bottom
        right, top = CENTRELINE.right, CENTRELINE.top
        (x, y), (dx, dy), length = {
            "bottom": ((left, bottom), (1, 0), right - left),
            "right": ((right, bottom), (0, 1), top - bottom),
            "top": ((right, top), (-1, 0), right - left),
            "left": ((left, top), (0, -1), top - bottom),
        }[side]
        steps = list(range(0, length, pitch))

        middle = len(steps) // 2
        steps[middle] += self.shifts.get((layer, side), 0)
        if (layer, side) in self.dropped:
            del steps[middle]

        half = CONTACT // 2
        centres = [db.Point(x + dx * step, y + dy * step) for step in steps]
        boxes = [db.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half)
                 for centre in centres]
        cuts = self.cut_boxes(side)
        return [box for box in boxes if not any(box.overlaps(cut) for cut in cuts)]

    # drawing
    def write(self, path, cell_name):
        layout = db.Layout()
        layout.dbu = DBU
        top = layout.create_cell(cell_name)
        index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

        if "capm" not in self.omitted:
            plate = layout.create_cell("mim")
            box = db.Box(0, 0, PLATE, PLATE)
            plate.shapes(index["capm"]).insert(box)
            plate.shapes(index["met3"]).insert(box.enlarged(MET3_ENCLOSURE, MET3_ENCLOSURE))
            top.insert(db.CellInstArray(plate.cell_index(), db.Trans(),
                                        db.Vector(PLATE_PITCH, 0), db.Vector(0, PLATE_PITCH),
                                        COLUMNS, ROWS))
            if self.outside:
                beside = db.Trans(CENTRELINE.right + 2000, 0)
                top.insert(db.CellInstArray(plate.cell_index(), beside))

        for side in self.order:
            strip = db.Region(self.strip(side))
            cut = db.Region()
            for box in self.cut_boxes(side):
                cut.insert(box)
            if "psdm" not in self.omitted:
                top.shapes(index["psdm"]).insert(
                    self.strip(side).enlarged(PSDM_ENCLOSURE, PSDM_ENCLOSURE))
            for layer in ("tap", "li1", "met1"):
                if layer in self.omitted or (layer, side) in self.stripped:
                    continue
                top.shapes(index[layer]).insert(strip - cut)
            for layer in PITCHES:
                for box in self.contacts(layer, side):
                    top.shapes(index[layer]).insert(box)
            if side == "top" and self.label is not None:
                middle, line = CENTRELINE.center().x, CENTRELINE.top
                top.shapes(layout.layer(*LABEL)).insert(db.Text(self.label, db.Trans(middle, line)))
                top.shapes(layout.layer(*PIN)).insert(db.Box(middle - 150, line - 150,
                                                             middle + 150, line + 150))

        layout.write(str(path))
        return str(path)


def write_array(path, *defects, width=0.6, cell="dac_array"):
    return Array(width, defects).write(path, cell)
