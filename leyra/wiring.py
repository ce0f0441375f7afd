"""Series resistance of drawn wiring, from the sheet and via resistances in the PDK's Magic extraction rules.

The layout scripts describe each RF and emitter path as the straps and via arrays that carry its
current, and this module sums them at the typical and the high corner of the rules.
"""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

LEVELS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")

# names in the extraction rules
RULE_LEVELS = {f"metal{k + 1}": level for k, level in enumerate(LEVELS)}
RULE_VIAS = {f"via{k + 1}": via for k, via in enumerate(VIAS)}
CORNERS = {"typical": "()", "high": "(hrhc)"}

RULES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"


class WiringError(Exception):
    """The rules can't be read, or a path is drawn with no width or no via."""


def read_rules(path=RULES):
    """{corner: {"sheet": {level: ohm per square}, "via": {via: ohm each}}} from the extraction rules.

    The rules give milliohms, under 'variants' lines that name the corners they hold for.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WiringError(f"the extraction rules can't be read: {error}") from None
    found = {corner: {"sheet": {}, "via": {}} for corner in CORNERS}
    variants = set()
    for line in text.splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "variants":
            variants = {name.strip() for name in " ".join(words[1:]).split(",")}
            continue
        sheet = words[0] == "resist" and len(words) == 3 and re.fullmatch(r"\(allm\d\)/(metal\d)", words[1])
        via = words[0] == "contact" and len(words) == 3 and words[1] in RULE_VIAS
        if not (sheet or via):
            continue
        for corner, variant in CORNERS.items():
            if variant not in variants:
                continue
            if sheet and sheet[1] in RULE_LEVELS:
                table, name = found[corner]["sheet"], RULE_LEVELS[sheet[1]]
            elif via:
                table, name = found[corner]["via"], RULE_VIAS[words[1]]
            else:
                continue
            if name in table:
                raise WiringError(f"the extraction rules give {name} twice at the {corner} corner")
            try:
                table[name] = float(words[2]) / 1000
            except ValueError:
                raise WiringError(f"'{line.strip()}' has no number") from None
    for corner, tables in found.items():
        missing = [name for name in LEVELS if name not in tables["sheet"]] + [name for name in VIAS if name not in tables["via"]]
        if missing:
            raise WiringError(f"the extraction rules give no {', '.join(missing)} at the {corner} corner")
    return found


@dataclass
class Route:
    """One path's current carriers in series: straps of metal and arrays of vias."""

    name: str
    limit: float = None
    pieces: list = field(default_factory=list)

    def strap(self, level, length, width):
        if level not in LEVELS or width <= 0 or length < 0:
            raise WiringError(f"{self.name}: a strap of {length} by {width} um on {level}")
        self.pieces.append(("strap", level, length, width))
        return self

    def vias(self, via, count):
        if via not in VIAS or count < 1:
            raise WiringError(f"{self.name}: {count} of {via}")
        self.pieces.append(("vias", via, count))
        return self

    def resistance(self, rules, corner):
        if not self.pieces:
            raise WiringError(f"{self.name} has no straps or vias")
        total = 0.0
        for piece in self.pieces:
            if piece[0] == "strap":
                _, level, length, width = piece
                total += rules[corner]["sheet"][level] * length / width
            else:
                _, via, count = piece
                total += rules[corner]["via"][via] / count
        return total

    def line(self, rules):
        typical, high = (self.resistance(rules, corner) for corner in CORNERS)
        limit = f", limit {self.limit:g} ohm" if self.limit is not None else ""
        return f"wiring {self.name} = {typical:.3f} ohm typical, {high:.3f} ohm high{limit}"


LINE = re.compile(r"wiring (\S+) = ([0-9.]+) ohm typical, ([0-9.]+) ohm high(?:, limit ([0-9.]+) ohm)?")


def read_lines(text):
    """{name: (typical, high, limit or None)} from the lines that Route.line printed; other lines are left."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("wiring "):
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise WiringError(f"'{line}' is not a wiring line")
        if match[1] in found:
            raise WiringError(f"{match[1]} is printed twice")
        found[match[1]] = (float(match[2]), float(match[3]), float(match[4]) if match[4] else None)
    return found
