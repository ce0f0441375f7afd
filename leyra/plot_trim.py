"""Trim statistics: each mismatch sample's figures from the trim bench's run folders, and their histogram.

    python3 -m leyra.plot_trim collect BENCH_FOLDER CORNER SAMPLES OUTPUT.txt HEADING
    python3 -m leyra.plot_trim draw SAMPLES.txt OUTPUT.png TITLE

BENCH_FOLDER is spec/trim of a run of `signoff sim ... trim --samples N`, which holds one folder
CORNER_sample_K for each sample. Every sample must be there and must have printed every column.
"""

import re
import sys
from pathlib import Path

import numpy as np

from .readers import MeasurementError

COLUMNS = ("trim_code", "untrimmed_pct", "trimmed_pct",
           "cell1_from_3ma_pct", "cell2_from_3ma_pct", "cell3_from_3ma_pct", "cell4_from_3ma_pct")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(log):
    """The last value printed under each column's name in an ngspice log."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})(\s|$)", line)
        if match and match[1] in COLUMNS:
            found[match[1]] = float(match[2])
    if missing := [name for name in COLUMNS if name not in found]:
        raise MeasurementError(f"{log} printed no {', '.join(missing)}")
    return found


def collect(bench_folder, corner, samples):
    rows = []
    for sample in range(1, samples + 1):
        log = Path(bench_folder) / f"{corner}_sample_{sample}" / "run.log"
        if not log.is_file():
            raise MeasurementError(f"{log} is missing")
        rows.append((sample, printed(log)))
    extra = [path.name for path in Path(bench_folder).glob(f"{corner}_sample_*")
             if not re.fullmatch(rf"{re.escape(corner)}_sample_([1-9]\d*)", path.name) or int(path.name.rsplit("_", 1)[1]) > samples]
    if extra:
        raise MeasurementError(f"{bench_folder} holds more samples than {samples}: {', '.join(sorted(extra))}")
    return rows


def write(rows, output, heading):
    lines = [f"# {line}" for line in heading.splitlines()]
    lines.append("sample " + " ".join(COLUMNS))
    for sample, values in rows:
        lines.append(f"{sample} {int(round(values['trim_code']))} " + " ".join(f"{values[name]:.4f}" for name in COLUMNS[1:]))
    Path(output).write_text("\n".join(lines) + "\n")


def read(path):
    """{column: array} from a file that collect wrote."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    header, rows = None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if header is None:
            header = words
            if header != ["sample", *COLUMNS]:
                raise MeasurementError(f"{path}:{number}: the header is not 'sample {' '.join(COLUMNS)}'")
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(header) or not np.all(np.isfinite(values)):
            raise MeasurementError(f"{path}:{number}: expected {len(header)} finite numbers")
        rows.append(values)
    if header is None or len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two samples")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(header)}


def draw(samples_file, output, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    table = read(samples_file)
    trimmed, untrimmed = table["trimmed_pct"], table["untrimmed_pct"]
    edges = np.arange(np.floor(min(trimmed.min(), untrimmed.min()) * 4) / 4 - 0.25,
                      np.ceil(max(trimmed.max(), untrimmed.max()) * 4) / 4 + 0.5, 0.25)
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.hist(untrimmed, bins=edges, color="tab:grey", alpha=0.5,
              label=f"reset code 13: mean {untrimmed.mean():.2f} %, sigma {untrimmed.std(ddof=1):.2f} %")
    axes.hist(trimmed, bins=edges, color="tab:blue", alpha=0.7,
              label=f"after trim: mean {trimmed.mean():.2f} %, sigma {trimmed.std(ddof=1):.2f} %")
    axes.set_xlabel("replica current error against 100 uA, %")
    axes.set_ylabel(f"samples of {len(trimmed)}")
    axes.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(alpha=0.3)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main(arguments):
    try:
        if arguments[:1] == ["collect"] and len(arguments) == 6:
            bench_folder, corner, samples, output, heading = arguments[1:]
            if not samples.isdigit() or int(samples) < 2:
                raise MeasurementError(f"'{samples}' is not a sample count of 2 or more")
            write(collect(bench_folder, corner, int(samples)), output, heading)
        elif arguments[:1] == ["draw"] and len(arguments) == 4:
            draw(*arguments[1:])
        else:
            print("error: usage: python3 -m leyra.plot_trim collect BENCH_FOLDER CORNER SAMPLES OUTPUT.txt HEADING "
                  "| draw SAMPLES.txt OUTPUT.png TITLE")
            return 2
    except MeasurementError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
