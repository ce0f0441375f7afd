"""Figures of trim_sar's own Icarus benches.

    python3 -m leyra.logic [FOLDER]

Builds rtl/trim_sar.sv with the self-checking bench and with the reset test of tests/logic in FOLDER
(default $SIGNOFF_DIR), runs each in vvp and prints failures and reset_x_outputs. A failed build, a
crash, a time-out or a missing result line ends the run with exit code 1 and prints neither figure.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/trim_sar.sv"]
BENCH_SECONDS = 120
BUILD_SECONDS = 60
SHOWN_FAILURES = 20

# top module, its sources besides the rtl, and the result lines it must print
BENCHES = {
    "trim_sar_tb": (["tests/logic/sense_model.sv", "tests/logic/trim_sar_tb.sv"], ("checks", "failures")),
    "trim_sar_reset_tb": (["tests/logic/trim_sar_reset_tb.sv"], ("reset_samples", "reset_x_outputs")),
}


class BenchError(Exception):
    pass


def run(command, log, seconds, what):
    try:
        done = subprocess.run([str(part) for part in command], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} did not finish within {seconds} s")
    except OSError as failure:
        raise BenchError(f"{what} could not start: {failure}")
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{what} stopped with exit code {done.returncode}; see {log}")
    return done.stdout


def result(text, name, log):
    found = re.findall(rf"^{name} = ([0-9]+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{log} has {len(found)} lines '{name} = N', not one")
    return int(found[0])


def bench(folder, top):
    sources, names = BENCHES[top]
    image = folder / f"{top}.vvp"
    files = [ROOT / path for path in RTL + sources]
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", image, *files],
        folder / f"{top}.build.log", BUILD_SECONDS, f"iverilog for {top}")
    log = folder / f"{top}.log"
    text = run(["vvp", "-n", image], log, BENCH_SECONDS, f"vvp of {top}")
    for line in [line for line in text.splitlines() if line.startswith("FAIL")][:SHOWN_FAILURES]:
        print(line, file=sys.stderr)
    return {name: result(text, name, log) for name in names}


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("error: no run folder (give one or set SIGNOFF_DIR)")
        return 1

    found = {}
    try:
        for top in BENCHES:
            found.update(bench(folder.resolve(), top))
    except BenchError as error:
        print(f"error: {error}")
        return 1

    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
