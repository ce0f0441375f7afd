"""Plots for the README from the tables that the sp and noise benches wrote.

    python3 -m leyra.plots SP_FOLDER NOISE_FOLDER OUTPUT.png TITLE
"""

import sys
from pathlib import Path

from . import noise, twoport
from .readers import wrdata


def main(arguments):
    if len(arguments) != 4:
        print("error: usage: python3 -m leyra.plots SP_FOLDER NOISE_FOLDER OUTPUT.png TITLE")
        return 2
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sp_folder, noise_folder, output, title = Path(arguments[0]), Path(arguments[1]), Path(arguments[2]), arguments[3]
    freq, (s11, s21, s12, s22) = wrdata(sp_folder / "sp.dat", 4, complex_values=True)
    noise_freq, (input_noise,) = wrdata(noise_folder / "noise.dat", 1)

    figure, (gain_axes, noise_axes) = plt.subplots(2, 1, figsize=(6.4, 6.0))
    gigahertz = freq / 1e9
    gain_axes.plot(gigahertz, twoport.db(s21), label="S21")
    gain_axes.plot(gigahertz, twoport.db(s11), label="S11")
    gain_axes.plot(gigahertz, twoport.db(s22), label="S22")
    gain_axes.plot(gigahertz, twoport.db(s12), label="S12")
    for edge in twoport.BAND_HZ:
        gain_axes.axvline(edge / 1e9, color="grey", linewidth=0.6)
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
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
