"""Tone amplitudes from transient records, gain into 50 ohm, and the 1-dB compression point."""

import numpy as np

from .readers import MeasurementError


def tone(time, values, frequency, start, stop):
    """Peak amplitude of one frequency over [start, stop], by a DFT on a uniform grid.

    The window is cut to a whole number of periods, so a tone of that frequency reads exactly and
    its harmonics fall out.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if periods < 1:
        raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s holds no whole period")
    if time[0] > start or time[-1] < start + periods / frequency * (1 - 1e-9):
        raise MeasurementError(f"the record {time[0]:.4g} to {time[-1]:.4g} s does not hold the window")
    points = periods * 64
    grid = start + np.arange(points) * (periods / frequency) / points
    sampled = np.interp(grid, time, values)
    phase = np.exp(-2j * np.pi * frequency * (grid - start))
    return float(2 * np.abs(np.mean(sampled * phase)))


def dbm(peak_volts, ohms=50.0):
    """Power of a sine of this peak voltage in a resistor, in dBm."""
    if peak_volts <= 0:
        raise MeasurementError("a tone of zero amplitude has no power in dBm")
    return 10 * np.log10(peak_volts ** 2 / (2 * ohms) / 1e-3)


def emf_for_dbm(power_dbm, ohms=50.0):
    """Peak EMF of a source of this resistance that makes the given available power."""
    return 2 * np.sqrt(2 * ohms * 1e-3 * 10 ** (power_dbm / 10))


def input_p1db(input_dbm, output_dbm, small_signal_points=3):
    """Input power at which the gain has fallen 1 dB below its small-signal value.

    The small-signal gain is the mean over the lowest input powers. The crossing is interpolated
    linearly in dB between the two sweep points that bracket it.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    output_dbm = np.asarray(output_dbm, dtype=float)
    if input_dbm.shape != output_dbm.shape or input_dbm.ndim != 1:
        raise MeasurementError("the sweep needs one output power for every input power")
    if len(input_dbm) < small_signal_points + 2 or np.any(np.diff(input_dbm) <= 0):
        raise MeasurementError("the input powers must rise strictly over enough points")
    gain = output_dbm - input_dbm
    reference = gain[:small_signal_points].mean()
    if np.ptp(gain[:small_signal_points]) > 0.1:
        raise MeasurementError("the gain at the lowest powers is not flat, so they are not small-signal")
    drop = reference - gain
    for index in range(small_signal_points, len(drop)):
        if drop[index] >= 1:
            low, high = drop[index - 1], drop[index]
            share = (1 - low) / (high - low)
            return float(input_dbm[index - 1] + share * (input_dbm[index] - input_dbm[index - 1]))
    raise MeasurementError(f"the gain fell only {drop.max():.2f} dB by {input_dbm[-1]:g} dBm, so the sweep ends short of compression")
