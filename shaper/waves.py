"""Reading ngspice wrdata files."""

import math

import numpy as np


def read_wrdata(path, names):
    """Read a wrdata file of len(names) vectors against one scale.

    ngspice writes the scale before every vector, so a row holds 2 * len(names)
    numbers. Returns the scale and a dict of the vectors. Anything short, empty
    or not a number raises ValueError.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: a value is not finite")
            rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    data = np.array(rows)
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise ValueError(f"{path}: the scale is not monotonic")
    vectors = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
    return scale, vectors
