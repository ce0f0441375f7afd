"""Parameters of the Verilog-A model from block runs, and the two-tone figures of the model."""

import numpy as np

from .readers import MeasurementError

TWO_TONE_HZ = (6.0e9, 6.1e9)
PRODUCTS_HZ = (5.9e9, 6.2e9)


def lag(transconductance, frequency):
    """(gm0, tau) of gm0/(1 + j w tau) that equals the complex transconductance at this frequency."""
    inverse = 1 / complex(transconductance)
    if inverse.real <= 0:
        raise MeasurementError(f"the transconductance {transconductance:.4g} does not carry current into the collector")
    if inverse.imag < 0:
        raise MeasurementError(f"the transconductance {transconductance:.4g} leads its drive, which a lag can't model")
    gm0 = 1 / inverse.real
    return gm0, inverse.imag * gm0 / (2 * np.pi * frequency)


def cubic(amplitudes, fundamentals):
    """(gm, g3, worst residual as a share of gm A) of i1 = gm A - (3/4) g3 A^3, by least squares.

    The fundamental's magnitude is fitted, so g3 is the part of the compression that is in phase
    with the small-signal current.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    fundamentals = np.abs(np.asarray(fundamentals))
    if amplitudes.shape != fundamentals.shape or len(amplitudes) < 2:
        raise MeasurementError("the cubic fit needs a fundamental for each of two or more amplitudes")
    if len(set(amplitudes)) < 2 or np.any(amplitudes <= 0):
        raise MeasurementError("the cubic fit needs two or more different positive amplitudes")
    basis = np.column_stack([amplitudes, -0.75 * amplitudes ** 3])
    (gm, g3), *_ = np.linalg.lstsq(basis, fundamentals, rcond=None)
    if gm <= 0:
        raise MeasurementError("the fitted small-signal transconductance is not positive")
    residual = np.max(np.abs(basis @ [gm, g3] - fundamentals) / (gm * amplitudes))
    return float(gm), float(g3), float(residual)


def input_ip3_volts(gm, g3):
    """Peak drive at which the fitted cubic's third-order term would equal the linear one."""
    if g3 <= 0:
        raise MeasurementError(f"g3 = {g3:.4g} does not compress, so there is no intercept")
    return float(np.sqrt(4 * gm / (3 * g3)))


def series_element(admittance, frequency):
    """(R, C) of a resistor in series with a capacitor with this admittance; C is inf for a pure resistor."""
    impedance = 1 / complex(admittance)
    omega = 2 * np.pi * frequency
    if impedance.imag >= 0:
        return impedance.real, np.inf
    return impedance.real, -1 / (omega * impedance.imag)


def shunt(admittance, frequency):
    """(G, C) of a conductance beside a capacitance."""
    admittance = complex(admittance)
    return admittance.real, admittance.imag / (2 * np.pi * frequency)


def decompose(ports, matrix, cells):
    """Node shunts, cell transconductances and cell feedback from a port admittance matrix.

    ports names the rows and columns. Every port other than these is held at ground, so a row sum
    is the node's admittance to ground, and a branch between two ports cancels out of it. cells
    lists (base, collector) pairs. The collector's row sum also holds the cell's transconductance,
    which is taken out of it.
    """
    matrix = np.asarray(matrix, dtype=complex)
    if matrix.shape != (len(ports), len(ports)):
        raise MeasurementError("the admittance matrix does not match its ports")
    index = {port: number for number, port in enumerate(ports)}
    shunts = {port: complex(matrix[index[port]].sum()) for port in ports}
    found = []
    for base, collector in cells:
        b, c = index[base], index[collector]
        feedback = -matrix[b, c]
        transconductance = matrix[c, b] - matrix[b, c]
        shunts[collector] -= transconductance
        found.append({"base": base, "collector": collector, "gm": complex(transconductance), "feedback": complex(feedback)})
    return shunts, found


def strongest_coupling(ports, matrix, kept):
    """(pair, admittance) of the largest branch between two ports that is not in kept."""
    matrix = np.asarray(matrix, dtype=complex)
    kept = {frozenset(pair) for pair in kept}
    best, where = 0j, None
    for row, first in enumerate(ports):
        for column, second in enumerate(ports[row + 1:], row + 1):
            if frozenset((first, second)) in kept:
                continue
            branch = -matrix[row, column]
            if abs(branch) > abs(best):
                best, where = branch, (first, second)
    return where, complex(best)


def tones(time, values, frequencies, start, stop):
    """Complex peak amplitudes of several tones over [start, stop], by a DFT on a uniform grid.

    The window must hold a whole number of periods of every tone, so that none leaks into another.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    span = stop - start
    for frequency in frequencies:
        periods = span * frequency
        if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
            raise MeasurementError(f"the window of {span:.4g} s holds {periods:.6g} periods of {frequency:.4g} Hz, not a whole number")
    if time[0] > start or time[-1] < stop * (1 - 1e-12):
        raise MeasurementError(f"the record {time[0]:.4g} to {time[-1]:.4g} s does not hold the window")
    points = int(np.ceil(span * max(frequencies) * 64))
    grid = start + np.arange(points) * span / points
    sampled = np.interp(grid, time, values)
    return [complex(2 * np.mean(sampled * np.exp(-2j * np.pi * frequency * (grid - start)))) for frequency in frequencies]


def dbm(peak_volts, ohms=50.0):
    if peak_volts <= 0:
        raise MeasurementError("a tone of zero amplitude has no power in dBm")
    return float(10 * np.log10(peak_volts ** 2 / (2 * ohms) / 1e-3))


def iip3_dbm(input_dbm, fundamental_dbm, product_dbm):
    """Input intercept from one tone's output and its neighbouring third-order product."""
    return float(input_dbm + (fundamental_dbm - product_dbm) / 2)


def two_tone_powers(time, output, start, stop):
    """Output powers in dBm of the two tones and of their third-order products over [start, stop]."""
    amplitudes = tones(time, output, [*TWO_TONE_HZ, *PRODUCTS_HZ], start, stop)
    low, high, low_product, high_product = (dbm(abs(value)) for value in amplitudes)
    return {"fundamental": (low, high), "products": (low_product, high_product)}


def two_tone(input_dbm, low_dbm, high_dbm, low_product_dbm, high_product_dbm):
    """The worse IIP3 of the two sides: 2 f1 - f2 beside f1, and 2 f2 - f1 beside f2."""
    return min(iip3_dbm(input_dbm, low_dbm, low_product_dbm), iip3_dbm(input_dbm, high_dbm, high_product_dbm))


def slope(lower_input_dbm, upper_input_dbm, lower_output_dbm, upper_output_dbm):
    """dB of output per dB of input between two levels."""
    if upper_input_dbm == lower_input_dbm:
        raise MeasurementError("a slope needs two different input levels")
    return float((upper_output_dbm - lower_output_dbm) / (upper_input_dbm - lower_input_dbm))
