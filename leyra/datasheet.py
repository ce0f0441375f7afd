"""Generated sections of the datasheet, from a signoff run folder and the maximum-input record.

    python3 -m leyra.datasheet SPEC_FOLDER RATINGS_RECORD DATASHEET.md RUN [--config FILE] [--pending FILE]

SPEC_FOLDER is the spec/ folder of a signoff run (values.csv and one folder a bench). RUN names the
run that made it, as it will read in the datasheet. Every row of the configuration must have a value
at each of its corners, or be listed in the pending file; anything else stops the generator before it
writes, so the datasheet never shows a blank or a made-up zero.
"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from .readers import MeasurementError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TYPICAL = "tt"
RATING_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
RATING_FREQUENCIES_GHZ = (3.1, 6.5, 10.6)
RATING_LEVELS = (("m30", "-30 dBm"), ("m18", "-18 dBm"), ("m10", "-10 dBm"), ("rating", "at the rating"))
VERIFICATION_BENCHES = ("logic", "flow")
BYPASS_BENCHES = ("bypass_sp", "bypass_p1db", "mode", "bypass_power")
MODEL_FIGURES = (("s21_model_db", "S21 of the model at 6.5 GHz", "dB"), ("gm_ms", "cell transconductance at 6.5 GHz, mean of the four cells", "mS"))

PARAMETERS = {
    "s21_min": "S21, lowest from 3.1 to 10.6 GHz",
    "s21_min_stretch": "S21, lowest from 3.1 to 10.6 GHz",
    "flatness": "S21 flatness, plus or minus",
    "s11_max": "S11, highest from 3.1 to 10.6 GHz",
    "s22_max": "S22, highest from 3.1 to 10.6 GHz",
    "stability_k": "Rollett K, lowest from 0.1 to 30 GHz",
    "stability_delta": "abs(Delta), highest from 0.1 to 30 GHz",
    "nf_max": "noise figure, highest from 3.1 to 10.6 GHz",
    "ip1db": "input 1 dB compression point at 6.5 GHz",
    "vce_max": "peak Vce of any HBT, -18 dBm at 6.5 GHz",
    "trim_error": "trimmed replica current error, absolute",
    "power": "supply power after trim, no signal",
    "main_tt": "gain of the whole circuit at -30 dBm, 6.5 GHz",
    "main": "gain of the whole circuit at -30 dBm, 6.5 GHz, with mismatch",
    "model_s21": "S21 of the Verilog-A model against the transistors, 6.5 GHz",
    "iip3": "IIP3 of the model, two tones at 6.0 and 6.1 GHz",
    "logic_bench": "failed checks of the logic testbench",
    "logic_reset": "outputs unknown after reset",
    "flow_violations": "violations after detailed routing",
    "flow_setup": "worst setup slack",
    "flow_hold": "worst hold slack",
    "bypass_s21_min": "S21 in bypass, lowest from 3.1 to 10.6 GHz",
    "bypass_s21_max": "S21 in bypass, highest from 3.1 to 10.6 GHz",
    "bypass_flatness": "S21 flatness in bypass, plus or minus",
    "bypass_s11_max": "S11 in bypass, highest from 3.1 to 10.6 GHz",
    "bypass_s22_max": "S22 in bypass, highest from 3.1 to 10.6 GHz",
    "bypass_k": "Rollett K in bypass, lowest from 0.1 to 30 GHz",
    "bypass_ip1db": "input 1 dB compression point in bypass at 6.5 GHz",
    "mode_vce_max": "peak Vce of any HBT through a mode change, -18 dBm, +5 dBm in bypass",
    "mode_time": "time from a BYPASS edge to within 1 dB of the settled gain",
    "mode_bias_return": "cell current after a bypass against before",
    "bypass_power": "supply power in bypass, both rails",
    "mode_gain_step_goal": "gain step from amplify mode to bypass at 6.5 GHz",
}
GROUPS = ("electrical", "verification", "bypass")
SOURCES = {"model": "model", "logic": "RTL in Icarus", "flow": "OpenROAD flow"}
CONDITIONS = {"logic": "no process corner", "flow": "worst of the slow and fast corners, 5% derate"}


class Row:
    def __init__(self, entry):
        self.name = entry["name"]
        self.figure = entry["figure"]
        self.bench = self.figure.split(".", 1)[0]
        self.minimum = entry.get("min")
        self.maximum = entry.get("max")
        self.unit = entry.get("unit", "")
        self.about = entry.get("about", "")
        self.corners = entry.get("corners")
        self.samples = entry.get("samples", 0)
        self.stretch = entry.get("stretch", False)
        self.at = entry.get("at", {})


def load_config(path, seen=()):
    """Corner names and rows of a configuration and the files it includes, in order."""
    path = Path(path)
    if path in seen:
        raise MeasurementError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"can't read {path}: {error}") from None
    corners, rows = [], []
    if "include" in data:
        corners, rows = load_config(data["include"], (*seen, path))
    corners += [corner["name"] for corner in data.get("corner", [])]
    rows += [Row(entry) for entry in data.get("spec", [])]
    return corners, rows


def load_pending(path):
    """{row name: reason} of the spec rows in a pending file."""
    pending = {}
    if path is None:
        return pending
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*[\w*-]+:spec:(\w+)\s+(.*)", line)
        if match:
            pending[match[1]] = match[2].strip()
    return pending


def load_values(spec_folder):
    """{row: [(corner, sample or None, value, netlist)]} from values.csv, every line checked."""
    path = Path(spec_folder) / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise MeasurementError(f"{path}:1: the header is not row,where,value,unit,netlist")
    for number, line in enumerate(lines[1:], 2):
        if len(line) != 5:
            raise MeasurementError(f"{path}:{number}: {len(line)} fields, expected 5")
        row, where, value, _, netlist = line
        match = re.fullmatch(r"(\w+)((?: \w+=\S+)*)(?: sample (\d+))?", where)
        if not match or not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)) or netlist not in ("schematic", "configured", "layout"):
            raise MeasurementError(f"{path}:{number}: can't read '{','.join(line)}'")
        sample = int(match[3]) if match[3] else None
        found.setdefault(row, []).append((match[1], sample, float(value), netlist))
    return found


def source(row, netlists, spec_folder):
    """What the figure was simulated on, from the run's netlists and the row's own words."""
    if row.bench in SOURCES:
        return SOURCES[row.bench]
    if netlists <= {"configured", "layout"}:
        return "extracted"
    cells = list((Path(spec_folder) / row.bench).glob("*/cells.spice"))
    if cells:
        extracted = all(re.search(r"(?m)^\* \w+, extracted by", path.read_text(errors="replace")) for path in cells)
        return "extracted core" if extracted else "schematic"
    return "extracted core" if "extracted core" in row.about else "schematic"


def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def limit(row):
    words = []
    if row.minimum is not None:
        words.append(f"at least {number(row.minimum)}")
    if row.maximum is not None:
        words.append(f"at most {number(row.maximum)}")
    return ", ".join(words) + (" (stretch)" if row.stretch else "")


def conditions(row, corners):
    if row.bench in CONDITIONS:
        return CONDITIONS[row.bench]
    words = []
    if row.corners and set(row.corners) != set(corners):
        words.append(", ".join(row.corners) + " only")
    for name, value in row.at.items():
        words.append(f"VCC = {value} V" if name == "vdd" else f"{name} = {value}")
    if row.samples:
        words.append(f"{row.samples} mismatch samples a corner, typ is their mean at {TYPICAL}")
    return "; ".join(words)


def summarise(row, measured, corners):
    """(min, typ, max) over the row's corners and samples, after checking that none is missing."""
    expected = row.corners or corners
    values = {}
    for corner, sample, value, _ in measured:
        if corner not in corners:
            raise MeasurementError(f"row {row.name} has a value at {corner}, which is no corner of the configuration")
        values.setdefault(corner, {})[sample] = value
    for corner in expected:
        taken = values.get(corner, {})
        wanted = set(range(1, row.samples + 1)) if row.samples else {None}
        if set(taken) != wanted:
            raise MeasurementError(f"row {row.name} has {len(taken)} of {len(wanted)} values at {corner}")
    everything = [value for corner in expected for value in values[corner].values()]
    if TYPICAL not in expected:
        raise MeasurementError(f"row {row.name} is not run at {TYPICAL}, so it has no typical value")
    typical = float(np.mean(list(values[TYPICAL].values())))
    return min(everything), typical, max(everything)


def table(lines):
    header, *body = lines
    return "\n".join(["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + ["| " + " | ".join(line) + " |" for line in body])


def group(row):
    if row.bench in VERIFICATION_BENCHES:
        return "verification"
    return "bypass" if row.bench in BYPASS_BENCHES else "electrical"


def characteristics(rows, corners, values, pending, spec_folder, run, benches):
    if benches not in GROUPS:
        raise MeasurementError(f"no group of rows is called {benches}")
    lines = [("Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source")]
    for row in rows:
        if group(row) != benches:
            continue
        parameter = PARAMETERS.get(row.name, row.about.split(";")[0])
        if row.name not in values:
            if row.name not in pending:
                raise MeasurementError(f"row {row.name} has no value in {spec_folder}/values.csv and is not pending")
            lines.append((parameter, conditions(row, corners), "pending", "pending", "pending", row.unit, limit(row), "not measured yet"))
            continue
        low, typical, high = summarise(row, values[row.name], corners)
        netlists = {netlist for *_, netlist in values[row.name]}
        lines.append((parameter, conditions(row, corners), number(low), number(typical), number(high),
                      row.unit, limit(row), source(row, netlists, spec_folder)))
    return f"Figures from {run}, over the corners {', '.join(corners)}.\n\n" + table(lines)


def model_figures(rows, corners, values, pending, spec_folder, run):
    """The model's own figures, which no row judges, from the logs of its bench."""
    model_rows = [row for row in rows if row.bench == "model"]
    if model_rows and all(row.name not in values and row.name in pending for row in model_rows):
        return "The model has not been run yet, so its figures are pending."
    lines = [("Figure", *corners, "Unit")]
    for name, words, unit in MODEL_FIGURES:
        found = []
        for corner in corners:
            logs = sorted((Path(spec_folder) / "model" / corner).glob("*.log"))
            printed = [float(match[1]) for log in logs for match in re.finditer(rf"(?m)^\s*{name}\s*=\s*({NUMBER})\s*$", log.read_text(errors="replace"))]
            if not printed:
                raise MeasurementError(f"model.{name} was not printed at {corner} in {spec_folder}/model/{corner}")
            found.append(number(printed[-1]))
        lines.append((words, *found, unit))
    return f"Figures from {run}, model at each corner, fed from block runs at that corner.\n\n" + table(lines)


BLOCK = re.compile(r"(\d{4}-\d\d-\d\d \d\d:\d\d UTC), commit (\w+), uncommitted: (.*)")


def load_ratings(path):
    """{(corner, GHz): run} from the record of make max-input; the last run of a case counts."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    runs, current, part = [], None, None
    for number_, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number_}"
        if match := BLOCK.fullmatch(line):
            current = {"date": match[1], "commit": match[2], "uncommitted": match[3], "figures": {}, "where": where}
            runs.append(current)
            part = "head"
        elif current is None:
            if line.strip() and not line.startswith("#"):
                raise MeasurementError(f"{where}: text before the first run")
        elif part == "head":
            if not line.startswith("$ signoff sim "):
                raise MeasurementError(f"{where}: expected the command of the run")
            corner, frequency = re.search(r"--corner (\w+)", line), re.search(r"--at rf_freq=(\S+)", line)
            if not corner or not frequency or not re.fullmatch(NUMBER, frequency[1]):
                raise MeasurementError(f"{where}: the command names no corner or rf_freq")
            current["case"] = (corner[1], round(float(frequency[1]) / 1e9, 3))
            part = "output"
        elif part == "output":
            if match := re.fullmatch(r"exit status (\d+)", line):
                current["status"] = int(match[1])
                part = "after"
        elif part == "after":
            if re.fullmatch(r"post\.log of \S+:", line):
                part = "post"
            elif line.strip():
                raise MeasurementError(f"{where}: can't read '{line}'")
        elif part == "post":
            if match := re.fullmatch(rf"(\w+) = ({NUMBER})", line):
                current["figures"][match[1]] = float(match[2])
            elif match := re.fullmatch(r"limiting device: (\w+)", line):
                current["device"] = match[1]
            elif re.fullmatch(rf"\s*{NUMBER}\s+{NUMBER}\s+\w+\s+{NUMBER}\s+{NUMBER}", line) or line.lstrip().startswith("step dBm"):
                continue
            elif line.startswith("error: "):
                current["error"] = line[len("error: "):]
            elif line.strip():
                raise MeasurementError(f"{where}: can't read '{line}'")
    cases = {}
    for run in runs:
        if "case" not in run or "status" not in run:
            raise MeasurementError(f"{run['where']}: the run has no command or no exit status")
        cases[run["case"]] = run
    for corner in RATING_CORNERS:
        for frequency in RATING_FREQUENCIES_GHZ:
            run = cases.get((corner, frequency))
            if run is None:
                raise MeasurementError(f"{path} holds no run at {corner} and {frequency} GHz")
            if run["status"] != 0:
                raise MeasurementError(f"{run['where']}: the last run at {corner} and {frequency} GHz failed"
                                       + (f" ({run['error']})" if "error" in run else ""))
            wanted = ["max_input_dbm", "rf_freq_ghz"] + [f"{rail}_{level}" for rail in ("vcc_ma", "vddl_na") for level, _ in RATING_LEVELS]
            if missing := [name for name in wanted if name not in run["figures"]] + ["limiting device"] * ("device" not in run):
                raise MeasurementError(f"{run['where']}: the run at {corner} and {frequency} GHz printed no {', '.join(missing)}")
            if abs(run["figures"]["rf_freq_ghz"] - frequency) > 1e-6:
                raise MeasurementError(f"{run['where']}: the run printed {run['figures']['rf_freq_ghz']} GHz for {frequency} GHz")
    return {case: run for case, run in cases.items() if case[0] in RATING_CORNERS and case[1] in RATING_FREQUENCIES_GHZ}


def provenance(cases):
    """When and from what the rating runs were made; a dirty tree is named by the hash of its diff."""
    commits = sorted({run["commit"] for run in cases.values()})
    diffs = sorted({re.search(r"diff sha256 (\w+)", run["uncommitted"])[1] if re.search(r"diff sha256 (\w+)", run["uncommitted"])
                    else "with no diff" for run in cases.values() if run["uncommitted"] != "none"})
    dates = sorted(run["date"] for run in cases.values())
    words = f"commit {', '.join(commits)}"
    if diffs:
        words += f" with uncommitted changes (diff sha256 {', '.join(diffs)})"
    return f"`make max-input`, runs of {dates[0]} to {dates[-1]} ({words}), extracted core, VCC = 2.625 V"


def rounded_down(power):
    return f"{math.floor(round(power * 10, 6)) / 10:.1f}"


def ratings_table(cases):
    lines = [("Frequency", *RATING_CORNERS, "Lowest")]
    lowest = []
    for frequency in RATING_FREQUENCIES_GHZ:
        runs = [cases[(corner, frequency)] for corner in RATING_CORNERS]
        cells = [f"{rounded_down(run['figures']['max_input_dbm'])} dBm ({run['device']})" for run in runs]
        least = min(run["figures"]["max_input_dbm"] for run in runs)
        lowest.append(least)
        lines.append((f"{frequency:g} GHz", *cells, f"{rounded_down(least)} dBm"))
    return (f"Figures from {provenance(cases)}, rounded down to 0.1 dB. The device in parentheses is the first HBT "
            f"to reach 1.5 V. The absolute maximum RF input is {rounded_down(min(lowest))} dBm.\n\n" + table(lines))


def signal_current_table(cases):
    lines = [("Corner", "Frequency", *(f"ICC {words}, mA" for _, words in RATING_LEVELS), "IDDL, nA")]
    for corner in RATING_CORNERS:
        for frequency in RATING_FREQUENCIES_GHZ:
            figures = cases[(corner, frequency)]["figures"]
            vddl = [figures[f"vddl_na_{level}"] for level, _ in RATING_LEVELS]
            lines.append((corner, f"{frequency:g} GHz", *(f"{figures[f'vcc_ma_{level}']:.2f}" for level, _ in RATING_LEVELS),
                          f"{min(vddl):.2f} to {max(vddl):.2f}"))
    return f"Figures from {provenance(cases)}, each current averaged over the last periods of its input step.\n\n" + table(lines)


def routed_logic(rows, values, pending, picture):
    """The routed block's picture once the flow has run, else a pending note."""
    flow_rows = [row for row in rows if row.bench == "flow"]
    if flow_rows and all(row.name not in values and row.name in pending for row in flow_rows):
        return "The routed trim_sar is pending, because the flow has not run yet."
    if not Path(picture).is_file():
        raise MeasurementError(f"the flow has run but {picture} is missing")
    return f"![trim_sar after the stock OpenROAD flow]({Path(picture).name})"


def missing_pictures(text, folder):
    return [link for link in re.findall(r"!\[[^\]]*\]\(([^)\s]+)\)", text) if not (Path(folder) / link).is_file()]


def fill(text, sections):
    """Replace the body between each pair of markers; every section must be there exactly once."""
    for name, body in sections.items():
        start = f"<!-- generated: {name}; made by make datasheet (python3 -m leyra.datasheet), do not edit -->"
        stop = f"<!-- end generated: {name} -->"
        if text.count(start) != 1 or text.count(stop) != 1 or text.index(start) > text.index(stop):
            raise MeasurementError(f"the datasheet needs one pair of markers for the section '{name}'")
        head, rest = text.split(start)
        _, tail = rest.split(stop)
        text = f"{head}{start}\n{body}\n{stop}{tail}"
    return text


def generate(spec_folder, ratings_record, datasheet, run, config="signoff/leyra.toml", pending_file="signoff/pending"):
    corners, rows = load_config(config)
    if TYPICAL not in corners:
        raise MeasurementError(f"{config} has no corner {TYPICAL}")
    pending = load_pending(pending_file)
    values = load_values(spec_folder)
    if unknown := sorted(set(values) - {row.name for row in rows}):
        raise MeasurementError(f"values.csv holds rows that {config} does not: {', '.join(unknown)}")
    cases = load_ratings(ratings_record)
    sections = {
        "electrical characteristics": characteristics(rows, corners, values, pending, spec_folder, run, "electrical"),
        "logic verification": characteristics(rows, corners, values, pending, spec_folder, run, "verification"),
        "bypass characteristics": characteristics(rows, corners, values, pending, spec_folder, run, "bypass"),
        "model figures": model_figures(rows, corners, values, pending, spec_folder, run),
        "maximum rf input": ratings_table(cases),
        "supply current with a signal": signal_current_table(cases),
        "routed logic": routed_logic(rows, values, pending, Path(datasheet).parent / "trim_sar_routed.png"),
    }
    path = Path(datasheet)
    text = fill(path.read_text(), sections)
    if missing := missing_pictures(text, path.parent):
        raise MeasurementError(f"the datasheet shows pictures that are not there: {', '.join(missing)}")
    path.write_text(text)


def main(arguments):
    options = {"--config": "signoff/leyra.toml", "--pending": "signoff/pending"}
    words = []
    iterator = iter(arguments)
    for word in iterator:
        if word in options:
            options[word] = next(iterator, None)
            if options[word] is None:
                print(f"error: {word} needs a file")
                return 2
        else:
            words.append(word)
    if len(words) != 4:
        print("error: usage: python3 -m leyra.datasheet SPEC_FOLDER RATINGS_RECORD DATASHEET.md RUN [--config FILE] [--pending FILE]")
        return 2
    try:
        generate(*words, config=options["--config"], pending_file=options["--pending"])
    except MeasurementError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
