"""Noise figure from ngspice's .noise, with the source and load resistors silent."""

import numpy as np

from .readers import MeasurementError

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_figure_db(input_noise, source_ohms=50.0):
    """IEEE noise figure against a 290 K source.

    input_noise is the circuit's own noise referred to the source's EMF, in V/sqrt(Hz). The source
    resistor itself is silent in the run, so its 4 k T0 R is added here: F = 1 + vn^2 / (4 k T0 R).
    """
    input_noise = np.asarray(input_noise, dtype=float)
    if np.any(input_noise < 0) or not np.all(np.isfinite(input_noise)):
        raise MeasurementError("input-referred noise must be finite and not negative")
    if source_ohms <= 0:
        raise MeasurementError("the source resistance must be positive")
    return 10 * np.log10(1 + input_noise ** 2 / (4 * BOLTZMANN * T0 * source_ohms))
