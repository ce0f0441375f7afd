"""Plots of the README and the datasheet, from the run folders of the sp, noise and p1db benches.

    python3 -m leyra.plots readme SP_FOLDER NOISE_FOLDER OUTPUT.png TITLE
    python3 -m leyra.plots sparameters OUTPUT.png TITLE CORNER=FOLDER ...
    python3 -m leyra.plots noise OUTPUT.png TITLE CORNER=FOLDER ...
    python3 -m leyra.plots compression OUTPUT.png TITLE CORNER=FOLDER ...

Each FOLDER is one run of its bench, the one that holds sp.dat, noise.dat or p1db.dat.
"""

import sys
from pathlib import Path

import numpy as np

from . import compression, figures, noise, twoport
from .readers import MeasurementError, wrdata

DPI = 80
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
NF_LIMIT_DB = 5.5
IP1DB_LIMIT_DBM = -18


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def colour(corner):
    return COLOURS.get(corner, "tab:grey")


def band_edges(axes):
    for edge in twoport.BAND_HZ:
        axes.axvline(edge / 1e9, color="grey", linewidth=0.6)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    pyplot().close(figure)


def gain_staircase(folder):
    """(input dBm, gain dB) of every step of a p1db run, read as the p1db figure reads them."""
    time, (envelope, output) = wrdata(Path(folder) / "p1db.dat", 2)
    points = []
    for start, stop, emf in figures.steps(time, envelope):
        if stop - start < (figures.SETTLE_PERIODS + figures.READ_PERIODS) / figures.TONE_HZ:
            raise MeasurementError(f"the step at {start:.4g} s is too short to settle and measure")
        read_from = stop - figures.READ_PERIODS / figures.TONE_HZ
        power_in = compression.dbm(emf / 2)
        power_out = compression.dbm(compression.tone(time, output, figures.TONE_HZ, read_from, stop))
        points.append((power_in, power_out - power_in))
    if len(points) < 5:
        raise MeasurementError(f"only {len(points)} power steps were found in {folder}/p1db.dat")
    points.sort()
    return np.array([power for power, _ in points]), np.array([gain for _, gain in points])


def readme(sp_folder, noise_folder, output, title):
    plt = pyplot()
    freq, (s11, s21, s12, s22) = wrdata(Path(sp_folder) / "sp.dat", 4, complex_values=True)
    noise_freq, (input_noise,) = wrdata(Path(noise_folder) / "noise.dat", 1)

    figure, (gain_axes, noise_axes) = plt.subplots(2, 1, figsize=(6.4, 6.0))
    gigahertz = freq / 1e9
    gain_axes.plot(gigahertz, twoport.db(s21), label="S21")
    gain_axes.plot(gigahertz, twoport.db(s11), label="S11")
    gain_axes.plot(gigahertz, twoport.db(s22), label="S22")
    gain_axes.plot(gigahertz, twoport.db(s12), label="S12")
    band_edges(gain_axes)
    gain_axes.set_ylim(-80, 20)
    gain_axes.set_ylabel("dB")
    gain_axes.set_xlabel("frequency, GHz")
    gain_axes.legend(loc="lower left", ncol=4, fontsize=8)
    gain_axes.grid(alpha=0.3)
    gain_axes.set_title(title, fontsize=9)

    noise_axes.plot(noise_freq / 1e9, noise.noise_figure_db(input_noise), color="tab:red", label="NF")
    noise_axes.set_ylabel("noise figure, dB")
    noise_axes.set_xlabel("frequency, GHz")
    noise_axes.set_xlim(3, 11)
    noise_axes.set_ylim(0, 8)
    noise_axes.grid(alpha=0.3)
    save(figure, output)


def sparameters(output, title, runs):
    plt = pyplot()
    figure, (gain_axes, match_axes) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for corner, folder in runs:
        freq, (s11, s21, s12, s22) = wrdata(Path(folder) / "sp.dat", 4, complex_values=True)
        gigahertz = freq / 1e9
        gain_axes.plot(gigahertz, twoport.db(s21), color=colour(corner), label=corner)
        match_axes.plot(gigahertz, twoport.db(s11), color=colour(corner), label=f"S11 {corner}")
        match_axes.plot(gigahertz, twoport.db(s22), color=colour(corner), linestyle="--", label=f"S22 {corner}")

    for axes in (gain_axes, match_axes):
        band_edges(axes)
        axes.grid(alpha=0.3)
        axes.set_xlim(0, 20)
    gain_axes.set_ylim(0, 16)
    gain_axes.set_ylabel("S21, dB")
    gain_axes.legend(loc="lower center", ncol=4, fontsize=8)
    gain_axes.set_title(title, fontsize=9)
    match_axes.set_ylim(-35, 0)
    match_axes.axhline(-7, color="black", linewidth=0.6, linestyle=":")
    match_axes.set_ylabel("S11 (solid), S22 (dashed), dB")
    match_axes.set_xlabel("frequency, GHz")
    save(figure, output)


def noise_figures(output, title, runs):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, folder in runs:
        freq, (input_noise,) = wrdata(Path(folder) / "noise.dat", 1)
        axes.plot(freq / 1e9, noise.noise_figure_db(input_noise), color=colour(corner), label=corner)
    axes.axhline(NF_LIMIT_DB, color="black", linewidth=0.6, linestyle=":")
    axes.set_xlim(3, 11)
    axes.set_ylim(0, 7)
    axes.set_ylabel("noise figure, dB")
    axes.set_xlabel("frequency, GHz")
    axes.legend(loc="lower right", ncol=4, fontsize=8)
    axes.grid(alpha=0.3)
    axes.set_title(title, fontsize=9)
    save(figure, output)


def compression_curves(output, title, runs):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, folder in runs:
        power, gain = gain_staircase(folder)
        point = compression.input_p1db(power, power + gain)
        axes.plot(power, gain, color=colour(corner), marker=".", label=f"{corner}, P1dB {point:.1f} dBm")
        axes.plot([point], [np.interp(point, power, gain)], color=colour(corner), marker="o", markerfacecolor="none")
    axes.axvline(IP1DB_LIMIT_DBM, color="black", linewidth=0.6, linestyle=":")
    axes.set_xlabel("available input power, dBm")
    axes.set_ylabel("gain at 6.5 GHz, dB")
    axes.legend(loc="lower left", fontsize=8)
    axes.grid(alpha=0.3)
    axes.set_title(title, fontsize=9)
    save(figure, output)


def corner_runs(words):
    runs = []
    for word in words:
        corner, separator, folder = word.partition("=")
        if not separator or not corner or not folder:
            raise MeasurementError(f"'{word}' is not CORNER=FOLDER")
        runs.append((corner, folder))
    if not runs:
        raise MeasurementError("no run was given")
    return runs


DRAWINGS = {"sparameters": sparameters, "noise": noise_figures, "compression": compression_curves}


def main(arguments):
    try:
        if arguments[:1] == ["readme"] and len(arguments) == 5:
            readme(*arguments[1:])
        elif arguments[:1] and arguments[0] in DRAWINGS and len(arguments) >= 4:
            DRAWINGS[arguments[0]](arguments[1], arguments[2], corner_runs(arguments[3:]))
        else:
            print(f"error: usage: python3 -m leyra.plots readme|{'|'.join(DRAWINGS)} ... (see the module's docstring)")
            return 2
    except MeasurementError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
