"""A bench run again with the drawn wiring's series resistance put into the extracted core.

    python3 -m leyra.wired RUN OUT WIRING [typical|high]

RUN is one run of the sp bench by `signoff sim` (its spec/sp/CORNER folder), whose cells.spice holds
the capacitance-only extraction of da_core. WIRING holds the lines that layout/da_core.py printed.
Each route becomes one resistor at the device terminal where its current enters, in a copy of RUN
made at OUT, and ngspice runs the same deck there. The figures of both runs are printed.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import figures, wiring
from .readers import MeasurementError

# route: (instance name, model, terminal that the route feeds, patterns of the first two nodes, count)
PLACES = {
    "base_feed": (r"xg\d_xq1", "npn13g2", 1, None, 4),
    "emitter": (r"xg\d_xq1", "npn13g2", 2, None, 4),
    "collector_feed": (r"xg\d_xq2", "npn13g2", 0, None, 4),
    "cascode_base": (r"xg\d_xq2", "npn13g2", 1, None, 4),
    "cd_link": (r".*", "cap_cmim", 0, (r"c\d", "vss"), 4),
    "line_cap": (r".*", "cap_cmim", 0, (r"b\d", "vss"), 4),
    "collector_termination": (r".*", "rsil", 0, ("pc0", "tc"), 1),
    "base_termination": (r".*", "rsil", 0, ("pb5", "vb1"), 1),
    "rfin_block": (r".*", "cap_cmim", 0, ("pb0", "rfin"), 1),
    "rfout_block": (r".*", "cap_cmim", 0, ("pc5", "rfout"), 1),
}


def place_of(route):
    """The place of a printed route; the line capacitors' routes are numbered by cell."""
    name = re.sub(r"^line_cap\d$", "line_cap", route)
    if name not in PLACES:
        raise MeasurementError(f"no place in the extracted core is known for the route {route}")
    return PLACES[name]


def wired(netlist, routes, corner):
    """The extracted da_core with one resistor a route, and the resistors added."""
    lines = netlist.split("\n")
    start = next((k for k, line in enumerate(lines) if line.lower().startswith(".subckt da_core ")), None)
    end = next((k for k, line in enumerate(lines) if line.lower().startswith(".ends da_core")), None)
    if start is None or end is None:
        raise MeasurementError("the netlist holds no subcircuit da_core")
    added = []
    done = set()
    for route, values in routes.items():
        pattern, model, terminal, node_patterns, count = place_of(route)
        ohms = values[0 if corner == "typical" else 1]
        if route.startswith("line_cap"):
            node_patterns, count = (f"b{route[-1]}", "vss"), 1
        found = 0
        for k in range(start + 1, end):
            words = lines[k].split()
            if not words or not words[0].lower().startswith("x") or (k, terminal) in done:
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes[-1].lower() != model or not re.fullmatch(pattern, words[0].lower()):
                continue
            if node_patterns and not all(re.fullmatch(want, node.lower()) for want, node in zip(node_patterns, nodes)):
                continue
            found += 1
            done.add((k, terminal))
            inner = f"{nodes[terminal]}_wired_{len(added)}"
            words[1 + terminal] = inner
            lines[k] = " ".join(words)
            added.append(f"Rwired{len(added)} {nodes[terminal]} {inner} {ohms:.6g}")
        if found != count:
            raise MeasurementError(f"the route {route} fits {found} devices of the extracted core, not {count}")
    return "\n".join(lines[:end] + added + lines[end:]), added


def rerun(run, out, routes, corner):
    run, out = Path(run), Path(out)
    if not (run / "cells.spice").is_file() or not (run / "run.sp").is_file():
        raise MeasurementError(f"{run} is not a run folder of a deck")
    if out.exists():
        shutil.rmtree(out)
    shutil.copytree(run, out, symlinks=True)
    text, added = wired((run / "cells.spice").read_text(), routes, corner)
    (out / "cells.spice").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run.resolve().parents[2] / "spice"), PDK="ihp-sg13g2")
    with open(out / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0 or "error" in (out / "run.log").read_text().lower():
        raise MeasurementError(f"ngspice failed in {out}; see its run.log")
    return added


def main(arguments):
    if len(arguments) not in (3, 4) or (len(arguments) == 4 and arguments[3] not in wiring.CORNERS):
        print("error: usage: python3 -m leyra.wired RUN OUT WIRING [typical|high]")
        return 2
    run, out, lines = Path(arguments[0]), Path(arguments[1]), Path(arguments[2])
    corner = arguments[3] if len(arguments) == 4 else "high"
    try:
        routes = wiring.read_lines(lines.read_text())
        if not routes:
            raise MeasurementError(f"{lines} holds no wiring lines")
        before = figures.sp(run)
        added = rerun(run, out, routes, corner)
        after = figures.sp(out)
    except (OSError, MeasurementError, wiring.WiringError) as error:
        print(f"error: {error}")
        return 1
    print(f"resistors added to the extracted core at the {corner} corner of the extraction rules:")
    print("\n".join(added))
    print(f"{'figure':16s} {'extracted':>10s} {'with wiring':>12s}")
    for name in before:
        print(f"{name:16s} {before[name]:10.4g} {after[name]:12.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
