"""Matching of the drawn core's four gain cells, read from the GDS of da_core.

    python3 -m leyra.matching build/gds/da_core.gds

The gain cells are the instances of the top cell that hold an npn13G2. They must be translated copies
of one cell in one orientation at equal pitch, with the line nodes bk and ck labelled at the same
places in each. Every device whose centre lies inside a cell's outline (the cell's own, and the line
capacitor drawn beside it in the top cell) is then compared with cell 1's, by kind, size and place
relative to the cell's base line label.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

TOP = "da_core"
CELLS = 4
TOLERANCE = 0.001  # um, the database unit

MIM, TRANS, EMITTER, POLY_RESISTOR, RSIL_MARK, NSD = (36, 0), (26, 0), (33, 0), (128, 0), (24, 0), (7, 0)
METAL_NUMBERS = {8, 10, 30, 50, 67, 126}


class MatchingError(Exception):
    """The layout cannot be read, or its cells do not match."""


@dataclass(frozen=True)
class Device:
    kind: str
    size: tuple  # um, or (Nx, emitter width, emitter length) for an npn13G2
    x: float
    y: float

    def moved(self, dx, dy):
        return Device(self.kind, self.size, self.x + dx, self.y + dy)

    def same(self, other):
        return (self.kind == other.kind and len(self.size) == len(other.size)
                and all(abs(a - b) <= TOLERANCE for a, b in zip(self.size, other.size))
                and abs(self.x - other.x) <= TOLERANCE and abs(self.y - other.y) <= TOLERANCE)

    def __str__(self):
        if self.kind == "npn13G2":
            size = f"Nx={self.size[0]:g}, emitter {self.size[1]:g} x {self.size[2]:g} um"
        else:
            size = f"{self.size[0]:g} x {self.size[1]:g} um"
        return f"{self.kind} ({size}) at ({self.x:.3f}, {self.y:.3f})"


def read(path, top=TOP):
    path = Path(path)
    if not path.is_file():
        raise MatchingError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MatchingError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    if not layout.has_cell(top):
        raise MatchingError(f"{path} has no cell {top}")
    return layout, layout.cell(top)


def region(cell, layer, box=None):
    layout = cell.layout()
    found = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return found & db.Region(box.to_itype(layout.dbu)) if box else found


def devices(cell):
    """Every cmim, npn13G2 and poly resistor under cell, flattened, by its marker layers."""
    dbu = cell.layout().dbu
    found = []

    def centre(polygon):
        point = polygon.bbox().center()
        return point.x * dbu, point.y * dbu

    for plate in region(cell, MIM).each():
        box = plate.bbox()
        found.append(Device("cmim", (box.width() * dbu, box.height() * dbu), *centre(plate)))
    emitters = region(cell, EMITTER)
    for outline in region(cell, TRANS).each():
        inside = emitters.interacting(db.Region(outline))
        if inside.is_empty():
            continue
        first = next(inside.each()).bbox()
        found.append(Device("npn13G2", (inside.count(), first.width() * dbu, first.height() * dbu), *centre(outline)))
    marks, implant = region(cell, RSIL_MARK), region(cell, NSD)
    for body in region(cell, POLY_RESISTOR).each():
        alone = db.Region(body)
        kind = "rsil" if alone.interacting(marks).count() else "rhigh" if alone.interacting(implant).count() else "rppd"
        box = body.bbox()
        found.append(Device(kind, (box.width() * dbu, box.height() * dbu), *centre(body)))
    return found


def labels(cell):
    """{text: [(x, y)]} of the top cell's own labels on metal."""
    layout, found = cell.layout(), {}
    for index in layout.layer_indexes():
        if layout.get_info(index).layer not in METAL_NUMBERS:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            point = shape.text.trans.disp
            found.setdefault(shape.text.string.lower(), []).append((point.x * layout.dbu, point.y * layout.dbu))
    return found


def gain_cells(top):
    """The top cell's instances that hold an npn13G2, from left to right."""
    found = []
    for instance in top.each_inst():
        if instance.is_regular_array() and instance.size() > 1:
            raise MatchingError(f"{instance.cell.name} is placed as an array; place each gain cell once")
        if region(instance.cell, EMITTER).count():
            found.append(instance)
    return sorted(found, key=lambda instance: (instance.dbbox().center().x, instance.dbbox().center().y))


def check(path, top_name=TOP):
    """Lines that say where the gain cells differ; none when they match."""
    layout, top = read(path, top_name)
    cells = gain_cells(top)
    if len(cells) != CELLS:
        return [f"{top_name} places {len(cells)} cells that hold an npn13G2, not {CELLS}"]
    problems = []

    names = {cell.cell.name for cell in cells}
    if len(names) > 1:
        problems.append(f"the gain cells are not one cell: {', '.join(sorted(names))}")
    orientations = {(cell.dcplx_trans.angle, cell.dcplx_trans.is_mirror(), cell.dcplx_trans.mag) for cell in cells}
    if len(orientations) > 1:
        problems.append("the gain cells are not all in one orientation")
    origins = [cell.dcplx_trans.disp for cell in cells]
    steps = [(b.x - a.x, b.y - a.y) for a, b in zip(origins, origins[1:])]
    if any(abs(step[0] - steps[0][0]) > TOLERANCE or abs(step[1] - steps[0][1]) > TOLERANCE for step in steps):
        problems.append("the gain cells are not at one pitch: steps of " + ", ".join(f"({x:.3f}, {y:.3f})" for x, y in steps) + " um")

    texts = labels(top)
    nodes = {}
    for k in range(1, CELLS + 1):
        for line in "bc":
            places = texts.get(f"{line}{k}", [])
            if len(places) != 1:
                problems.append(f"the line node {line}{k} has {len(places)} labels on metal in {top_name}, not one")
            else:
                nodes[f"{line}{k}"] = places[0]
    if problems:
        return problems

    # the line nodes sit at the same place in every cell
    for k in range(1, CELLS + 1):
        origin = origins[k - 1]
        for line in "bc":
            x, y = nodes[f"{line}{k}"]
            first = nodes[f"{line}1"]
            moved = (x - origin.x + origins[0].x, y - origin.y + origins[0].y)
            if abs(moved[0] - first[0]) > TOLERANCE or abs(moved[1] - first[1]) > TOLERANCE:
                problems.append(f"the label {line}{k} is at ({moved[0] - first[0]:+.3f}, {moved[1] - first[1]:+.3f}) um from where {line}1 is in cell 1")

    # devices inside each cell's outline, placed relative to the cell's base line node
    everything = devices(top)
    groups = []
    for k, cell in enumerate(cells, 1):
        outline = cell.dbbox()
        bx, by = nodes[f"b{k}"]
        inside = [device.moved(-bx, -by) for device in everything if outline.contains(db.DPoint(device.x, device.y))]
        groups.append(sorted(inside, key=lambda device: (device.kind, round(device.x, 3), round(device.y, 3))))
    reference = groups[0]
    for k, group in enumerate(groups[1:], 2):
        extra = [device for device in group if not any(device.same(other) for other in reference)]
        missing = [device for device in reference if not any(device.same(other) for other in group)]
        for device in extra:
            nearest = min((other for other in missing if other.kind == device.kind), default=None,
                          key=lambda other: (other.x - device.x) ** 2 + (other.y - device.y) ** 2)
            where = f"; cell 1 has {nearest} from b1" if nearest else "; cell 1 has none like it"
            problems.append(f"cell {k} differs from cell 1: {device} from b{k}{where}")
        for device in missing:
            if not any(device.kind == other.kind for other in extra):
                problems.append(f"cell {k} differs from cell 1: it lacks the {device} from b1")
    return problems


def summary(path, top_name=TOP):
    layout, top = read(path, top_name)
    cells = gain_cells(top)
    first = cells[0].dbbox()
    count = {}
    for device in devices(top):
        if first.contains(db.DPoint(device.x, device.y)):
            count[device.kind] = count.get(device.kind, 0) + 1
    pitch = cells[1].dcplx_trans.disp.x - cells[0].dcplx_trans.disp.x
    held = ", ".join(f"{number} {kind}" for kind, number in sorted(count.items()))
    return f"{len(cells)} gain cells of {cells[0].cell.name} at a pitch of {pitch:.3f} um, each with {held}, equal in size and place"


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m leyra.matching LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        problems = check(argv[0])
    except MatchingError as error:
        print(f"matching FAIL: {error}")
        return 1
    if problems:
        for line in problems:
            print(f"matching FAIL: {line}")
        return 1
    print(f"matching PASS: {summary(argv[0])}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
