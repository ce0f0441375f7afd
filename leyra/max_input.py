"""Maximum RF input from the staircase that benches/max_input.sp wrote.

    python3 -m leyra.max_input [FOLDER]

The rating is the available input power at which the largest peak Vce of any HBT reaches 1.5 V,
interpolated in dBm between the two steps that bracket it. Each step is read over its last whole
periods, where the rectified current and the bias have settled.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import compression
from .figures import steps
from .readers import MeasurementError, wrdata

LIMIT_V = 1.5
READ_SECONDS = 1.3e-9
DEVICES = ("input1", "cascode1", "input2", "cascode2", "input3", "cascode3", "input4", "cascode4", "bias1", "bias2")
CURRENTS_AT_DBM = (-30, -18, -10)


def window_mean(time, values, start, stop):
    """Time average over [start, stop], trapezoidal on the simulator's own points."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start))


def read_steps(folder):
    """One row a step: input power, peak Vce of each device, mean VCC and VDDL current."""
    time, columns = wrdata(Path(folder) / "max_input.dat", 4 + len(DEVICES))
    envelope, tone_hz, vcc_ma, vddl_na = columns[:4]
    frequency = float(tone_hz[0])
    if frequency <= 0 or np.ptp(tone_hz) > 1e-6 * frequency:
        raise MeasurementError("the tone frequency in max_input.dat is not one positive value")
    periods = int(np.floor(READ_SECONDS * frequency + 1e-9))
    if periods < 3:
        raise MeasurementError(f"a read window of {READ_SECONDS * 1e9:g} ns holds only {periods} periods at {frequency / 1e9:g} GHz")
    read = periods / frequency

    rows = []
    for start, stop, emf in steps(time, envelope):
        if stop - start < 2 * read:
            raise MeasurementError(f"the step at {start * 1e9:.3g} ns is too short to settle and read")
        inside = (time >= stop - read) & (time <= stop)
        peaks = {name: float(columns[4 + index][inside].max()) for index, name in enumerate(DEVICES)}
        rows.append({
            "dbm": round(compression.dbm(emf / 2), 2) + 0.0,
            "vce": peaks,
            "vcc_ma": window_mean(time, vcc_ma, stop - read, stop),
            "vddl_na": window_mean(time, vddl_na, stop - read, stop),
        })
    rows.sort(key=lambda row: row["dbm"])
    if len(rows) < 5:
        raise MeasurementError(f"only {len(rows)} power steps were found in max_input.dat")
    return frequency, rows


def crossing(rows, device):
    """Input power where this device's peak Vce first reaches the limit, or None."""
    for low, high in zip(rows[:-1], rows[1:]):
        if high["vce"][device] >= LIMIT_V:
            share = (LIMIT_V - low["vce"][device]) / (high["vce"][device] - low["vce"][device])
            return low["dbm"] + share * (high["dbm"] - low["dbm"])
    return None


def rating(rows):
    """(input power, limiting device) of the first HBT to reach the limit."""
    first = rows[0]
    if max(first["vce"].values()) >= LIMIT_V:
        device = max(first["vce"], key=first["vce"].get)
        raise MeasurementError(f"{device} is already at {first['vce'][device]:.3f} V at {first['dbm']:g} dBm, the lowest step")
    found = {device: crossing(rows, device) for device in DEVICES}
    found = {device: power for device, power in found.items() if power is not None}
    if not found:
        last = rows[-1]
        device = max(last["vce"], key=last["vce"].get)
        raise MeasurementError(f"the sweep never reached {LIMIT_V} V: the largest Vce was {last['vce'][device]:.3f} V "
                               f"({device}) at {last['dbm']:g} dBm, so the sweep must go higher")
    device = min(found, key=found.get)
    return found[device], device


def at_power(rows, key, power):
    powers = np.array([row["dbm"] for row in rows])
    if power < powers[0] or power > powers[-1]:
        raise MeasurementError(f"{power:g} dBm lies outside the sweep")
    return float(np.interp(power, powers, [row[key] for row in rows]))


def label(power):
    return f"m{-power:g}" if power < 0 else f"p{power:g}"


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("error: no run folder: give one or set SIGNOFF_DIR")
        return 2
    try:
        frequency, rows = read_steps(folder)
        for power in CURRENTS_AT_DBM:
            if not any(abs(row["dbm"] - power) < 0.01 for row in rows):
                raise MeasurementError(f"the sweep has no step at {power} dBm")
        limit_dbm, device = rating(rows)
        currents = {label(power): power for power in CURRENTS_AT_DBM} | {"rating": limit_dbm}
        found = {name: (at_power(rows, "vcc_ma", power), at_power(rows, "vddl_na", power)) for name, power in currents.items()}
    except MeasurementError as error:
        print(f"error: {error}")
        return 1

    print(f"{'step dBm':>9} {'peak Vce V':>11} {'device':>9} {'VCC mA':>8} {'VDDL nA':>8}")
    for row in rows:
        top = max(row["vce"], key=row["vce"].get)
        print(f"{row['dbm']:9.2f} {row['vce'][top]:11.4f} {top:>9} {row['vcc_ma']:8.3f} {row['vddl_na']:8.2f}")
    print(f"limiting device: {device}")
    print(f"rf_freq_ghz = {frequency / 1e9:.6g}")
    print(f"max_input_dbm = {limit_dbm:.6g}")
    for name, (vcc, vddl) in found.items():
        print(f"vcc_ma_{name} = {vcc:.6g}")
        print(f"vddl_na_{name} = {vddl:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
