"""Gain and baseband level of a tone record through a mode change."""

import numpy as np

from .readers import MeasurementError

POINTS_PER_PERIOD = 64


def periods(time, values, frequency):
    """(start of each whole period, complex amplitude of the tone in it, mean of the period).

    The record is resampled on a uniform grid, so each period's DFT reads the tone exactly and its mean
    holds only what moves slower than the tone.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("a record needs rising times and one value for each")
    count = int(np.floor((time[-1] - time[0]) * frequency + 1e-9))
    if count < 1:
        raise MeasurementError("the record holds no whole period of the tone")
    grid = time[0] + np.arange(count * POINTS_PER_PERIOD) / (POINTS_PER_PERIOD * frequency)
    sampled = np.interp(grid, time, values).reshape(count, POINTS_PER_PERIOD)
    phase = np.exp(-2j * np.pi * np.arange(POINTS_PER_PERIOD) / POINTS_PER_PERIOD)
    starts = time[0] + np.arange(count) / frequency
    return starts, 2 * (sampled * phase).mean(axis=1), sampled.mean(axis=1)


def gain_track(time, emf, output, frequency, window=6):
    """(centre of each window, gain in dB) of the output tone over the available input.

    The window slides one period at a time. The source's EMF is twice the available input amplitude
    into 50 ohm, so the gain is the output amplitude over half the EMF.
    """
    starts, amplitude, _ = periods(time, output, frequency)
    _, _, level = periods(time, emf, frequency)
    if len(starts) < window:
        raise MeasurementError(f"the record holds fewer than {window} periods")
    kernel = np.ones(window) / window
    output_amplitude = np.abs(np.convolve(amplitude, kernel, mode="valid"))
    input_amplitude = np.convolve(level, kernel, mode="valid") / 2
    if np.any(input_amplitude <= 0) or np.any(output_amplitude <= 0):
        raise MeasurementError("the tone vanishes somewhere in the record")
    centres = starts[: len(output_amplitude)] + window / (2 * frequency)
    return centres, 20 * np.log10(output_amplitude / input_amplitude)


def mean_over(centres, values, start, stop):
    inside = (centres >= start) & (centres <= stop)
    if inside.sum() < 2:
        raise MeasurementError(f"no record between {start:.4g} and {stop:.4g} s")
    return float(np.mean(values[inside]))


def settling_time(centres, gain_db, edge, stop, settled_db, band_db=1.0):
    """Time from the edge until the gain stays within the band about its settled value up to stop."""
    inside = (centres >= edge) & (centres <= stop)
    if inside.sum() < 2:
        raise MeasurementError(f"no gain record between {edge:.4g} and {stop:.4g} s")
    outside = np.flatnonzero(inside & (np.abs(gain_db - settled_db) > band_db))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if centres[last] >= centres[inside][-1]:
        raise MeasurementError(f"the gain has not settled within {band_db:g} dB by {stop:.4g} s")
    return float(centres[last + 1] - edge)


def baseband(time, values, frequency):
    """(start of each period, mean over the period): the record with the tone and its harmonics removed."""
    starts, _, level = periods(time, values, frequency)
    return starts, level


def largest_step(starts, level, edge, stop, before=10e-9):
    """Largest excursion of the baseband level between edge and stop from its mean just before the edge."""
    reference = mean_over(starts, level, edge - before, edge)
    inside = (starts >= edge) & (starts <= stop)
    if inside.sum() < 2:
        raise MeasurementError(f"no record between {edge:.4g} and {stop:.4g} s")
    return float(np.max(np.abs(level[inside] - reference)))


def crossings(time, values, threshold):
    """(rising, falling) times where the values cross the threshold, interpolated."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(values, dtype=float) > threshold
    found = {True: [], False: []}
    for index in np.flatnonzero(above[1:] != above[:-1]):
        low, high = values[index], values[index + 1]
        share = (threshold - low) / (high - low)
        found[bool(above[index + 1])].append(float(time[index] + share * (time[index + 1] - time[index])))
    return found[True], found[False]
