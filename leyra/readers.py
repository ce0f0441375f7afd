"""Reading the tables that ngspice's wrdata writes."""

from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A figure can't be computed from what the bench wrote."""


def wrdata(path, vectors, complex_values=False):
    """Return (x, [vector, ...]) from a wrdata file.

    wrdata repeats the scale before every vector, so each vector takes two columns (x, value),
    or three for complex data (x, real, imaginary). Every repeated scale must agree.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    width = 3 if complex_values else 2
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != width * vectors:
            raise MeasurementError(f"{path}:{number}: {len(row)} columns, expected {width * vectors}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    x = table[:, 0]
    columns = []
    for index in range(vectors):
        block = table[:, index * width:(index + 1) * width]
        if not np.allclose(block[:, 0], x, rtol=1e-9, atol=0):
            raise MeasurementError(f"{path}: vector {index + 1} has another scale")
        columns.append(block[:, 1] + 1j * block[:, 2] if complex_values else block[:, 1])
    return x, columns
