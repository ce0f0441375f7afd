"""Figures of trim_sar's run through the stock OpenROAD flow.

    python3 -m leyra.flow [FOLDER]

Runs flow/run.sh with its work folder in FOLDER (default $SIGNOFF_DIR) and prints the violations left
after detailed routing and the worst setup and hold slack of the slow and fast corners, each timed alone
with the SDC's 5% derate. A failed flow, a missing report or an unparsed line ends the run with exit code 1.
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
FLOW_MINUTES = 20


class FlowError(Exception):
    pass


def route_violations(work):
    metrics = work / "logs/ihp-sg13g2/trim_sar/base/5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"{metrics} is missing")
    found = json.loads(metrics.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in found:
        raise FlowError(f"{metrics} has no {key}")
    return int(found[key])


def slack(work, corner):
    log = work / f"slack_{corner}.log"
    if not log.is_file():
        raise FlowError(f"{log} is missing")
    text = log.read_text()
    found = {}
    for kind in ("setup", "hold"):
        match = re.search(rf"^{kind}_slack_ns (-?[0-9.]+(?:e[-+]?[0-9]+)?)$", text, re.MULTILINE)
        if not match:
            raise FlowError(f"{log} has no {kind} slack")
        found[kind] = float(match.group(1))
    return found


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("error: no run folder (give one or set SIGNOFF_DIR)")
        return 1
    work = (folder / "flow").resolve()
    with open(folder / "flow.log", "w") as log:
        try:
            subprocess.run([str(ROOT / "flow/run.sh"), str(work)], stdout=log, stderr=subprocess.STDOUT,
                           check=True, timeout=FLOW_MINUTES * 60)
        except subprocess.CalledProcessError as failure:
            print(f"error: flow/run.sh stopped with exit code {failure.returncode}; see {folder / 'flow.log'}")
            return 1
        except subprocess.TimeoutExpired:
            print(f"error: flow/run.sh did not finish within {FLOW_MINUTES} minutes")
            return 1

    try:
        violations = route_violations(work)
        slacks = {corner: slack(work, corner) for corner in CORNERS}
    except FlowError as error:
        print(f"error: {error}")
        return 1

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")
    print(f"setup_slack_ns = {min(slacks[corner]['setup'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slacks[corner]['hold'] for corner in CORNERS):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
