"""Figures of the benches that a deck can't print by itself, from the tables it wrote in its run folder.

    python3 -m leyra.figures sp|noise|p1db|system|two_tone|mode [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Each figure is printed as 'name = number'. Anything missing or
unreadable ends the run with exit code 1 and a line that starts with 'error:'.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import compression, model_fit, noise, settling, twoport
from .readers import MeasurementError, wrdata

TONE_HZ = 6.5e9
SETTLE_PERIODS = 6
READ_PERIODS = 12
SYSTEM_PERIODS = 16
TWO_TONE_WINDOW = (5e-9, 15e-9)
TWO_TONE_DBM = (-30.0, -20.0)
SETTLED_WINDOW_S = 20e-9
SETTLED_MARGIN_S = 2e-9


def sp(folder):
    freq, (s11, s21, s12, s22) = wrdata(folder / "sp.dat", 4, complex_values=True)
    found = twoport.band_figures(freq, s11, s21, s12, s22)
    gain = twoport.db(s21)
    for label, where in (("3g1", 3.1e9), ("6g5", 6.5e9), ("10g6", 10.6e9)):
        found[f"s21_{label}_db"] = twoport.at(freq, gain, where)
    return found


def noise_figures(folder):
    freq, (input_noise,) = wrdata(folder / "noise.dat", 1)
    figure = noise.noise_figure_db(input_noise)
    inband = (freq >= twoport.BAND_HZ[0] * (1 - 1e-9)) & (freq <= twoport.BAND_HZ[1] * (1 + 1e-9))
    if freq[0] > twoport.BAND_HZ[0] * (1 + 1e-6) or freq[-1] < twoport.BAND_HZ[1] * (1 - 1e-6) or inband.sum() < 2:
        raise MeasurementError("the noise sweep does not cover 3.1 to 10.6 GHz")
    found = {"nf_max_db": float(figure[inband].max())}
    for label, where in (("3g1", 3.1e9), ("6g5", 6.5e9), ("10g6", 10.6e9)):
        found[f"nf_{label}_db"] = twoport.at(freq, figure, where)
    return found


def steps(time, envelope):
    """(start, stop, level) of each stretch where the source's envelope holds still."""
    level = np.round(envelope, 9)
    edges = np.flatnonzero(np.abs(np.diff(level)) > 1e-9 * max(1.0, np.abs(level).max()))
    bounds = np.concatenate(([0], edges + 1, [len(time)]))
    found = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        if last - first >= 2 and level[first] > 0:
            found.append((time[first], time[last - 1], float(level[first])))
    return found


def p1db(folder):
    """Input P1dB from a staircase of tone powers, each step read over its last periods.

    The bias network lags the rectified current of a large step, so the tone is read where the
    step ends rather than where it begins.
    """
    time, (envelope, output) = wrdata(folder / "p1db.dat", 2)
    input_dbm, output_dbm = [], []
    for start, stop, emf in steps(time, envelope):
        if stop - start < (SETTLE_PERIODS + READ_PERIODS) / TONE_HZ:
            raise MeasurementError(f"the step at {start:.4g} s is too short to settle and measure")
        read_from = stop - READ_PERIODS / TONE_HZ
        input_dbm.append(compression.dbm(emf / 2))
        output_dbm.append(compression.dbm(compression.tone(time, output, TONE_HZ, read_from, stop)))
    if len(input_dbm) < 5:
        raise MeasurementError(f"only {len(input_dbm)} power steps were found in p1db.dat")
    order = np.argsort(input_dbm)
    found = {"ip1db_dbm": compression.input_p1db(np.array(input_dbm)[order], np.array(output_dbm)[order])}
    found["gain_small_db"] = float(output_dbm[order[0]] - input_dbm[order[0]])
    return found


def system(folder):
    """Gain over the last whole periods of the record, where the tone has settled."""
    time, (source, output) = wrdata(folder / "system.dat", 2)
    start = time[-1] - SYSTEM_PERIODS / TONE_HZ
    emf = compression.tone(time, source, TONE_HZ, start, time[-1])
    out = compression.tone(time, output, TONE_HZ, start, time[-1])
    return {"gain_db": float(20 * np.log10(out / (emf / 2))), "pin_dbm": compression.dbm(emf / 2), "pout_dbm": compression.dbm(out)}


def two_tone(folder):
    """IIP3 at each level, from the worse side's fundamental and third-order product, and the products' slope."""
    found, products = {}, []
    for level in TWO_TONE_DBM:
        time, (output,) = wrdata(folder / f"two_tone_m{abs(level):g}.dat", 1)
        powers = model_fit.two_tone_powers(time, output, *TWO_TONE_WINDOW)
        found[f"iip3_m{abs(level):g}_dbm"] = model_fit.two_tone(level, *powers["fundamental"], *powers["products"])
        products.append(powers["products"])
    slopes = [model_fit.slope(*TWO_TONE_DBM, products[0][side], products[1][side]) for side in (0, 1)]
    found["im3_slope"] = max(slopes, key=lambda value: abs(value - 3))
    return found


def mode(folder):
    """Gain settling after each BYPASS edge, the bypass gain, and the baseband step on RFOUT.

    The settled gain of each mode is its mean over 20 ns that end 2 ns before the next change (the
    tone's step to +5 dBm in bypass), or at the end of the record after it.
    """
    time, (envelope, output, bypass) = wrdata(folder / "mode.dat", 3)
    rising, falling = settling.crossings(time, bypass, bypass.max() / 2)
    if len(rising) != 1 or len(falling) != 1 or not rising[0] < falling[0]:
        raise MeasurementError(f"BYPASS should rise once and then fall once, not {len(rising)} and {len(falling)} times")
    stretches = steps(time, envelope)
    if len(stretches) != 3 or not stretches[1][2] > stretches[0][2] or stretches[2][2] != stretches[0][2]:
        raise MeasurementError("the tone should step up once and back to its first level")
    step_up, step_down = stretches[1][0], stretches[1][1]
    if not (rising[0] + SETTLED_WINDOW_S < step_up and step_down < falling[0]):
        raise MeasurementError("the tone's step should lie inside the bypass, after it has settled")
    end = time[-1]

    centres, gain = settling.gain_track(time, envelope, output, TONE_HZ)
    before = settling.mean_over(centres, gain, rising[0] - SETTLED_WINDOW_S, rising[0] - SETTLED_MARGIN_S)
    bypass_gain = settling.mean_over(centres, gain, step_up - SETTLED_WINDOW_S, step_up - SETTLED_MARGIN_S)
    after = settling.mean_over(centres, gain, end - SETTLED_WINDOW_S, end)
    time_in = settling.settling_time(centres, gain, rising[0], step_up - SETTLED_MARGIN_S, bypass_gain)
    time_out = settling.settling_time(centres, gain, falling[0], end, after)

    starts, level = settling.baseband(time, output, TONE_HZ)
    step_in = settling.largest_step(starts, level, rising[0], step_up - SETTLED_MARGIN_S)
    step_out = settling.largest_step(starts, level, falling[0], end)
    return {"gain_before_db": before, "gain_bypass_db": bypass_gain, "gain_after_db": after, "gain_step_db": before - bypass_gain,
            "time_in_ns": time_in * 1e9, "time_out_ns": time_out * 1e9, "time_ns": max(time_in, time_out) * 1e9,
            "rfout_step_in_mv": step_in * 1e3, "rfout_step_out_mv": step_out * 1e3}


BENCHES = {"sp": sp, "noise": noise_figures, "p1db": p1db, "system": system, "two_tone": two_tone, "mode": mode}


def main(arguments):
    if not arguments or arguments[0] not in BENCHES or len(arguments) > 2:
        print(f"error: usage: python3 -m leyra.figures {'|'.join(BENCHES)} [FOLDER]")
        return 2
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("error: no run folder: give one or set SIGNOFF_DIR")
        return 2
    try:
        found = BENCHES[arguments[0]](folder)
    except MeasurementError as error:
        print(f"error: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
