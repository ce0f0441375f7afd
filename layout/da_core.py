"""Layout of da_core from the kit's PCells, with every size read from cells/gain_cell.sp and cells/da_core.sp.

    $PYTHON_EXE layout/da_core.py build/gds/da_core.gds doc/da_core_layout.png

Run from the project's root. The lumped line inductors and the choke are not drawn. Their nodes are
ports of da_core: the line nodes are labelled on TopMetal1, where an inductor would land, and the
arms' lower nodes on the Metal5 plates of their capacitors.
"""

import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)
from picture import picture  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from leyra import wiring  # noqa: E402
from leyra.netlist_reader import logical_lines  # noqa: E402
from leyra.netlist_reader import spice_number as number  # noqa: E402
from leyra.wiring import LEVELS, Route  # noqa: E402

GRID = 0.005

METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
LABEL = 25

# via layer, size, space, enclosure by the metal below and above
VIAS = {
    METAL1: ((19, 0), 0.19, 0.29, 0.05, 0.05),
    METAL2: ((29, 0), 0.19, 0.29, 0.05, 0.05),
    METAL3: ((49, 0), 0.19, 0.29, 0.05, 0.05),
    METAL4: ((66, 0), 0.19, 0.29, 0.05, 0.05),
    METAL5: ((125, 0), 0.42, 0.42, 0.1, 0.42),
}

GAP = 1.0        # between device outlines
TIGHT = 0.6      # between the two transistors
SPACE = 0.3      # between separate pieces of one metal
RAIL = 2.0       # height of a vss rail
LINK = 0.5       # Metal1 from a resistor head to its stack

# wide paths: every RF and emitter path is a short, wide strap and a full via array on every level
BASE_PAD = 7.0          # side of the stack on each base line node
BASE_BAR = 4.0          # Metal1 under the input device's base strip, strip included
EMITTER_PAD = 2.0       # Metal1 grown above the degeneration's head to hold its via array
CASCODE_BAR = 3.0       # Metal1 under the cascode's base strip
CASCODE_PAD = 6.0       # side of the stack on the cascode base
COLLECTOR_PAD = 4.0     # height of the stack on each collector line node
TERMINATION_PAD = 8.0   # side of the stacks at both heads of each termination

# series resistance allowed in the drawn wiring
BASE_LIMIT = 1.0         # rb of the input device is about 15 ohm
EMITTER_LIMIT = 0.5      # 5% of the degeneration
TERMINATION_LIMIT = 1.0  # 2% of the termination

LEVEL_NAMES = dict(zip(METALS, LEVELS))
VIA_NAMES = dict(zip(METALS[:-1], wiring.VIAS))


# netlists

def subcircuits(*paths):
    """{subcircuit: {instance: (nodes, model, {parameter: value})}}, names in lower case."""
    found = {}
    for path in paths:
        lines = [line.strip() for line in logical_lines(Path(path).read_text())]
        lines = [line for line in lines if line and not line.startswith("*")]
        inside = None
        for line in lines:
            words = re.sub(r"\s*=\s*", "=", line).lower().split()
            if words[0] == ".subckt":
                inside = found.setdefault(words[1], {})
            elif words[0] == ".ends":
                inside = None
            elif inside is not None and words[0][0] == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                if "m" in values:
                    raise ValueError(f"{path}: {words[0]} has m=, which the layout does not draw; repeat the instance")
                inside[words[0]] = (nodes[:-1], nodes[-1], values)
    return found


def microns(text):
    return f"{number(text) * 1e6:.6g}u"


def pcell_of(device):
    """The kit's PCell and its parameters for a netlisted device."""
    nodes, model, values = device
    if model == "npn13g2":
        return "npn13G2", {"Nx": int(number(values.get("nx", "1")))}
    if model == "cap_cmim":
        return "cmim", {"w": microns(values["w"]), "l": microns(values["l"])}
    if model in ("rppd", "rsil"):
        if number(values.get("b", "0")):
            raise ValueError(f"a bent {model} is not drawn here, because the kit's LVS reads each bend as more length")
        return model, {"w": microns(values["w"]), "l": microns(values["l"])} | ({"b": 0} if model == "rppd" else {})
    raise ValueError(f"the kit has no PCell drawn here for the model {model}")


# drawing

def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.variants = {}

    def pcell(self, device):
        return self.kit_cell(*pcell_of(device))

    def kit_cell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        return Part(self.layout, self.variants[key])

    def put(self, target, part, left=None, bottom=None, centre_x=None, right=None, top=None):
        """Place part by its outline: one of left, right or centre_x, and one of bottom or top."""
        box = part.outline
        x = left - box.left if left is not None else right - box.right if right is not None else centre_x - box.center().x
        y = bottom - box.bottom if bottom is not None else top - box.top
        return self.at(target, part, x, y)

    def at(self, target, part, x, y):
        """Place part with its own origin at (x, y)."""
        x, y = snap(x), snap(y)
        target.insert(db.DCellInstArray(part.cell.cell_index(), db.DTrans(x, y)))
        return part.moved(x, y)

    def row(self, target, parts, edge, top, leftwards=False):
        """Place parts side by side from edge, hanging from top."""
        placed = []
        for part in parts:
            if leftwards:
                placed.append(self.put(target, part, right=edge, top=top))
                edge = placed[-1].outline.left - GAP
            else:
                placed.append(self.put(target, part, left=edge, top=top))
                edge = placed[-1].outline.right + GAP
        return placed

    def box(self, target, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        target.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
        return db.DBox(x1, y1, x2, y2)

    def vias(self, target, lower, box):
        """An array of vias from lower to the metal above, as many as fit in box with both enclosures."""
        layer, side, space, below, above = VIAS[lower]
        margin = max(below, above)
        counts = [int((extent - 2 * margin + space) // (side + space)) for extent in (box.width(), box.height())]
        if min(counts) < 1:
            raise ValueError(f"no via above {lower} fits in {box}")
        left = snap(box.center().x - (counts[0] * (side + space) - space) / 2)
        bottom = snap(box.center().y - (counts[1] * (side + space) - space) / 2)
        for i in range(counts[0]):
            for j in range(counts[1]):
                x, y = left + i * (side + space), bottom + j * (side + space)
                self.box(target, layer, x, y, x + side, y + side)
        return counts[0] * counts[1]

    def stack(self, target, box, bottom, top, route=None):
        """Metal on every level from bottom to top over box, joined by via arrays, each added to route."""
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for level in levels:
            self.box(target, level, box.left, box.bottom, box.right, box.top)
            if level != top:
                count = self.vias(target, level, box)
                if route is not None:
                    route.vias(VIA_NAMES[level], count)
        return box

    def label(self, target, layer, text, box):
        point = box.center()
        target.shapes(self.layout.layer(layer[0], LABEL)).insert(db.DText(text, db.DTrans(snap(point.x), snap(point.y))))


class Part:
    """A PCell variant, or one placed at (x, y), with its terminal shapes in the placed frame."""

    def __init__(self, layout, cell, x=0.0, y=0.0):
        self.layout, self.cell, self.x, self.y = layout, cell, x, y

    def moved(self, x, y):
        return Part(self.layout, self.cell, x, y)

    @property
    def outline(self):
        return self.cell.dbbox().moved(db.DVector(self.x, self.y))

    def shapes(self, layer):
        region = db.Region(self.cell.begin_shapes_rec(self.layout.layer(*layer))).merged()
        boxes = [polygon.bbox().to_dtype(self.layout.dbu).moved(db.DVector(self.x, self.y)) for polygon in region.each()]
        return sorted(boxes, key=lambda box: (box.center().y, box.center().x))

    # npn13G2: base and collector are its lowest and highest Metal1 strips
    @property
    def base(self):
        return [box for box in self.shapes(METAL1) if box.width() > 2 * box.height()][0]

    @property
    def collector(self):
        return [box for box in self.shapes(METAL1) if box.width() > 2 * box.height()][-1]

    @property
    def emitter(self):
        return self.shapes(METAL2)[0]

    # a straight resistor's contact heads
    @property
    def low(self):
        return self.shapes(METAL1)[0]

    @property
    def high(self):
        return self.shapes(METAL1)[-1]

    # cmim
    @property
    def plate(self):
        return self.shapes(TOPMETAL1)[0]

    @property
    def bottom_plate(self):
        return self.shapes(METAL5)[0]


def rail(canvas, target, x1, x2, y):
    """A vss rail from Metal1 to Metal5 over a substrate tie."""
    tap = canvas.kit_cell("ptap1", {"w": f"{snap(x2 - x1 - 1.0):.6g}u", "l": "0.5u"})
    canvas.put(target, tap, centre_x=(x1 + x2) / 2, bottom=y + RAIL / 2 - tap.outline.height() / 2)
    box = db.DBox(x1, y, x2, y + RAIL)
    for level in METALS[:METALS.index(METAL5) + 1]:
        canvas.box(target, level, box.left, box.bottom, box.right, box.top)
        if level != METAL5:
            # vias kept off the ends, because the rails of neighbouring cells abut
            canvas.vias(target, level, box.enlarged(-0.2, 0))
    return box


def link(canvas, target, layer, first, second, route=None):
    """A straight strap between two boxes, as wide as their overlap across it, added to route."""
    if first.right < second.left or second.right < first.left:
        left, right = sorted((first, second), key=lambda box: box.left)
        low, high = max(first.bottom, second.bottom), min(first.top, second.top)
        strap = canvas.box(target, layer, left.right, low, right.left, high)
        length, width = strap.width(), strap.height()
    else:
        lower, upper = sorted((first, second), key=lambda box: box.bottom)
        low, high = max(first.left, second.left), min(first.right, second.right)
        strap = canvas.box(target, layer, low, lower.top, high, upper.bottom)
        length, width = strap.height(), strap.width()
    if width < 1.0:
        raise ValueError(f"the boxes {first} and {second} overlap by only {width:g} um across their link")
    if route is not None:
        route.strap(LEVEL_NAMES[layer], length, width)
    return strap


# the gain cell

def gain_cell(canvas, devices, line_cap):
    """One gain cell with its pieces of the vss and vcas rails, and the routes of its base feed and emitter.
    Its left column holds Cd under the upper rail and leaves room for a base line capacitor of line_cap's
    outline on the lower rail."""
    names = ("xq1", "xre", "xq2", "xrstop", "xcbp", "xcd")
    if sorted(devices) != sorted(names):
        raise ValueError(f"gain_cell holds {', '.join(devices)}, where the layout draws {', '.join(names)}")
    cell = canvas.layout.create_cell("gain_cell")
    q1, re_, q2, stop, bypass, cd = (canvas.pcell(devices[name]) for name in names)
    base_route = Route("base_feed", BASE_LIMIT)
    emitter_route = Route("emitter", EMITTER_LIMIT)
    collector_route = Route("collector_feed")
    cascode_route = Route("cascode_base")
    cd_route = Route("cd_link")

    # transistor column, bottom up
    # the input device stands high enough over its degeneration for the emitter's via pad and the base bar
    column = max(cd.outline.width(), line_cap.width())
    b_x = column + GAP
    middle = b_x + BASE_PAD + GAP + max(part.outline.width() for part in (q1, re_, q2)) / 2
    re_ = canvas.put(cell, re_, centre_x=middle, bottom=RAIL + GAP)
    head = re_.high
    bar_bottom = head.top + EMITTER_PAD + SPACE
    q1 = canvas.at(cell, q1, middle - q1.emitter.center().x, bar_bottom + BASE_BAR - q1.base.top)
    q2_y = q1.outline.top + TIGHT - q2.outline.bottom
    q2 = canvas.at(cell, q2, middle - q2.emitter.center().x, q2_y)

    # degeneration to the lower rail
    low = re_.low
    foot = canvas.box(cell, METAL1, low.left, RAIL - 0.1, low.right, low.top)
    emitter_route.strap("Metal1", low.bottom - RAIL, foot.width())

    # emitter over a via pad on the degeneration's head
    lead_left, lead_right = max(q1.emitter.left, head.left), min(q1.emitter.right, head.right)
    pad = canvas.box(cell, METAL1, head.left, head.bottom, head.right, head.top + EMITTER_PAD)
    vias = db.DBox(lead_left, pad.bottom, lead_right, pad.top)
    emitter_route.vias("Via1", canvas.vias(cell, METAL1, vias))
    canvas.box(cell, METAL2, lead_left, pad.bottom, lead_right, q1.emitter.bottom + 0.3)
    emitter_route.strap("Metal2", q1.emitter.bottom - pad.top, lead_right - lead_left)

    # base line node, its stack beside the input device and a wide bar under the base strip
    b_pad = canvas.stack(cell, db.DBox(b_x, bar_bottom, b_x + BASE_PAD, bar_bottom + BASE_PAD), METAL1, TOPMETAL1, base_route)
    bar = canvas.box(cell, METAL1, b_pad.right - 0.1, bar_bottom, q1.base.right, q1.base.top)
    base_route.strap("Metal1", q1.base.center().x - b_pad.right, bar.height())

    # mid node on Metal2
    strip = db.DBox(q2.emitter.left, q1.collector.bottom, q2.emitter.right, q1.collector.top)
    canvas.box(cell, METAL2, strip.left, strip.bottom, strip.right, q2.emitter.bottom + 0.3)
    canvas.vias(cell, METAL1, strip)

    # collector line node
    c_pad = db.DBox(q2.collector.left, q2.outline.top + SPACE, q2.collector.right, q2.outline.top + SPACE + COLLECTOR_PAD)
    canvas.box(cell, METAL1, c_pad.left, q2.collector.bottom, c_pad.right, c_pad.bottom)
    collector_route.strap("Metal1", c_pad.bottom - q2.collector.top, c_pad.width())
    canvas.stack(cell, c_pad, METAL1, TOPMETAL1, collector_route)

    # vcas rail on Metal3, under the cascode's base bar
    cascode_bottom = q2.base.top - CASCODE_BAR
    vcas_y = cascode_bottom - SPACE - 0.5
    right = max(part.outline.right for part in (q1, q2))

    # cascode base, its bar, stack and stopper
    base_pad = db.DBox(right + GAP, cascode_bottom, right + GAP + CASCODE_PAD, cascode_bottom + CASCODE_PAD)
    canvas.box(cell, METAL1, q2.base.left, cascode_bottom, base_pad.left + 0.1, q2.base.top)
    cascode_route.strap("Metal1", base_pad.left - q2.base.center().x, q2.base.top - cascode_bottom)
    canvas.stack(cell, base_pad, METAL1, TOPMETAL1, cascode_route)
    stop = canvas.at(cell, stop, base_pad.right + GAP - stop.outline.left, vcas_y - stop.low.center().y)
    canvas.box(cell, METAL1, base_pad.right - 0.1, stop.high.bottom, stop.high.right, stop.high.top)
    canvas.stack(cell, db.DBox(stop.low.left, vcas_y - 0.5, stop.low.right, vcas_y + 0.5), METAL1, METAL3)

    # cascode base bypass
    bypass = canvas.put(cell, bypass, left=stop.outline.right + GAP, bottom=RAIL)
    link(canvas, cell, TOPMETAL1, base_pad, bypass.plate, cascode_route)

    # Cd under the upper rail
    # the base line capacitor stands level with the base stack, so their link is as wide as the smaller
    line_bottom = max(RAIL, b_pad.center().y - line_cap.height() / 2)
    upper = max(c_pad.top + GAP, bypass.outline.top, line_bottom + line_cap.height() + GAP + cd.outline.height())
    cd = canvas.put(cell, cd, right=column, top=upper)

    # the bypass's bottom plate reaches the upper rail too, so no narrow gap of Metal5 is left below it
    if bypass.bottom_plate.top < upper:
        canvas.box(cell, METAL5, bypass.bottom_plate.left, bypass.bottom_plate.top - 0.1, bypass.bottom_plate.right, upper + 0.1)
    link(canvas, cell, TOPMETAL1, c_pad, cd.plate, cd_route)

    width = bypass.outline.right + GAP
    rail(canvas, cell, 0, width, 0)
    rail(canvas, cell, 0, width, upper)
    vcas = canvas.stack(cell, db.DBox(0, vcas_y - 0.5, width, vcas_y + 0.5), METAL3, METAL3)
    routes = {"base": base_route, "emitter": emitter_route, "collector": collector_route, "cd": cd_route, "cascode": cascode_route}
    return cell, {"b": b_pad, "c": c_pad, "vcas": vcas, "width": width, "height": upper + RAIL, "routes": routes,
                  "line_centre": b_pad.center().y}


def draw(gain_netlist="cells/gain_cell.sp", core_netlist="cells/da_core.sp"):
    """The drawn core and the routes of its wide paths."""
    circuits = subcircuits(gain_netlist, core_netlist)
    devices, core = circuits["gain_cell"], dict(circuits["da_core"])
    canvas = Canvas()
    top = canvas.layout.create_cell("da_core")

    def take(nodes, model="cap_cmim"):
        """The core's devices on these nodes, in the netlist's order, each drawn by one PCell."""
        found = [name for name, (on, kind, _) in core.items() if kind == model and on[:len(nodes)] == list(nodes)]
        if not found:
            raise ValueError(f"{core_netlist} has no {model} on {' '.join(nodes)}")
        return [core.pop(name) for name in found]

    def parts(nodes, model="cap_cmim"):
        return [canvas.pcell(device) for device in take(nodes, model)]

    cells = [name for name, (_, kind, _) in core.items() if kind == "gain_cell"]
    if len(cells) != 4:
        raise ValueError(f"{core_netlist} has {len(cells)} gain cells, not four")
    line_caps = [take([f"b{k}", "vss"])[0] for k in range(1, 5)]
    line_caps = [canvas.pcell(device) for device in line_caps]
    widest = db.DBox(0, 0, max(cap.outline.width() for cap in line_caps), max(cap.outline.height() for cap in line_caps))
    gain, places = gain_cell(canvas, devices, widest)
    pitch = places["width"]
    routes = dict(places["routes"])

    # four cells at one pitch
    for k, name in enumerate(cells):
        nodes = core.pop(name)[0]
        if nodes != [f"b{k + 1}", f"c{k + 1}", "vcas", "vss"]:
            raise ValueError(f"{name} joins {' '.join(nodes)}; the layout draws gain cell k on bk and ck")
        x = k * pitch
        top.insert(db.DCellInstArray(gain.cell_index(), db.DTrans(x, 0)))
        b_pad, c_pad = (places[node].moved(db.DVector(x, 0)) for node in "bc")
        height = line_caps[k].outline.height()
        cap = canvas.put(top, line_caps[k], left=x + widest.width() - line_caps[k].outline.width(),
                         bottom=max(RAIL, places["line_centre"] - height / 2))
        plate = cap.bottom_plate
        canvas.box(top, METAL5, plate.left, RAIL - 0.1, plate.right, plate.bottom + 0.1)
        line_route = Route(f"line_cap{k + 1}")
        link(canvas, top, TOPMETAL1, cap.plate, b_pad, line_route)
        routes[f"line_cap{k + 1}"] = line_route
        canvas.label(top, TOPMETAL1, f"b{k + 1}", b_pad)
        canvas.label(top, TOPMETAL1, f"c{k + 1}", c_pad)
    strip = db.DBox(0, 0, 4 * pitch, places["height"])
    canvas.label(top, METAL3, "vcas", places["vcas"])
    canvas.label(top, METAL1, "vss", db.DBox(0, 0, pitch, RAIL))

    # terminations and their bypasses
    left = canvas.row(top, parts(["tc", "vss"]), 0, 0)
    right = canvas.row(top, parts(["vb1", "vss"]), strip.right, 0, leftwards=True)
    routes["collector_termination"] = ends(canvas, top, "collector", parts(["pc0", "tc"], "rsil")[0], "pc0", "tc", left,
                                           parts(["pc0", "ac0"])[0], "ac0", False)
    routes["base_termination"] = ends(canvas, top, "base", parts(["pb5", "vb1"], "rsil")[0], "pb5", "vb1", right,
                                      parts(["pb5", "ab5"])[0], "ab5", True)

    # DC blocks and end arms
    block_in = canvas.put(top, parts(["pb0", "rfin"])[0], right=strip.left - GAP, top=strip.top)
    block_out = canvas.put(top, parts(["pc5", "rfout"])[0], left=strip.right + GAP, top=strip.top)
    for block, arm_nodes, port in ((block_in, ["pb0", "ab0"], "rfin"), (block_out, ["pc5", "ac5"], "rfout")):
        arm = canvas.put(top, parts(arm_nodes)[0], centre_x=block.outline.center().x, top=block.outline.bottom - GAP)
        block_route = Route(f"{port}_block")
        link(canvas, top, TOPMETAL1, arm.plate, block.plate, block_route)
        routes[f"{port}_block"] = block_route
        canvas.label(top, TOPMETAL1, arm_nodes[0], arm.plate)
        canvas.label(top, METAL5, arm_nodes[1], arm.bottom_plate)
        canvas.label(top, METAL5, port, block.bottom_plate)

    if core:
        raise ValueError(f"{core_netlist} holds {', '.join(core)}, which the layout does not place")
    return canvas, top, routes


def ends(canvas, top, name, resistor, outer, inner, bypasses, arm, arm_node, leftwards):
    """A termination standing below the lower rail beside its bypasses, with a stack over each head: the
    outer one joined to the arm and the line end, the inner one to the bypasses' plates. Returns the route
    from the line end through both stacks to the farther bypass plate."""
    route = Route(f"{name}_termination", TERMINATION_LIMIT)
    edge = bypasses[-1].outline
    column = edge.left - GAP - TERMINATION_PAD if leftwards else edge.right + GAP
    outer_pad = db.DBox(column, -GAP - TERMINATION_PAD, column + TERMINATION_PAD, -GAP)
    placed = canvas.put(top, resistor, centre_x=outer_pad.center().x, top=outer_pad.bottom - LINK)
    inner_top = placed.low.bottom - LINK
    inner_pad = db.DBox(column, inner_top - TERMINATION_PAD, column + TERMINATION_PAD, inner_top)

    # line end to the outer head
    canvas.stack(top, outer_pad, METAL1, TOPMETAL1, route)
    link(canvas, top, METAL1, placed.high, outer_pad, route)

    # inner head to the bypasses
    link(canvas, top, METAL1, placed.low, inner_pad, route)
    canvas.stack(top, inner_pad, METAL1, TOPMETAL1, route)
    near = bypasses[-1]
    link(canvas, top, TOPMETAL1, inner_pad, near.plate, route)
    for first, second in zip(bypasses[::-1], bypasses[-2::-1]):
        route.strap("TopMetal1", first.plate.width(), first.plate.height())
        link(canvas, top, TOPMETAL1, first.plate, second.plate, route)

    # arm beside the outer stack
    arm_x = column - GAP - arm.outline.width() if leftwards else column + TERMINATION_PAD + GAP
    arm = canvas.put(top, arm, left=arm_x, top=outer_pad.top)
    link(canvas, top, TOPMETAL1, outer_pad, arm.plate)
    canvas.label(top, TOPMETAL1, outer, outer_pad)
    canvas.label(top, TOPMETAL1, inner, inner_pad)
    canvas.label(top, METAL5, arm_node, arm.bottom_plate)
    return route


def resistances(routes, rules):
    """One line a route, with its series resistance at both corners of the extraction rules."""
    return [route.line(rules) for route in routes.values()]


if __name__ == "__main__":
    gds, png = Path(sys.argv[1]), Path(sys.argv[2]) if len(sys.argv) > 2 else None
    canvas, top, routes = draw()
    gds.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(gds))
    print("\n".join(resistances(routes, wiring.read_rules())))
    if png:
        picture(gds, png, "generated by layout/da_core.py (make layout) from cells/gain_cell.sp and cells/da_core.sp")
