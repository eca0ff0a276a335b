# ngspice wrdata tables

import math
from pathlib import Path

import numpy as np

from rfmeasure import MeasurementError


class Table:
    """Columns of one wrdata file, named by its header line."""

    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    def indices(self, name):
        wanted = name.lower()
        return [index for index, column in enumerate(self.names) if column.lower() == wanted]

    def has(self, name):
        return bool(self.indices(name))

    def real(self, name):
        # Accept repeats of identical data, because wrdata writes the scale
        # again before every vector when wr_singlescale is off.
        found = self.indices(name)
        if not found:
            raise MeasurementError(f"{self.path}: no column {name} (header: {' '.join(self.names)})")
        first = self.data[:, found[0]]
        for index in found[1:]:
            if not np.array_equal(self.data[:, index], first):
                raise MeasurementError(f"{self.path}: column {name} appears more than once with different data")
        return first.copy()

    def complex(self, name):
        # wrdata writes a complex vector as two columns under the same name,
        # the real part first.
        found = self.indices(name)
        if not found:
            raise MeasurementError(f"{self.path}: no column {name} (header: {' '.join(self.names)})")
        if len(found) != 2 or found[1] != found[0] + 1:
            raise MeasurementError(
                f"{self.path}: {name} must be one complex vector, two adjacent columns "
                f"(real, imaginary), but it has {len(found)} column(s)")
        return self.data[:, found[0]] + 1j * self.data[:, found[1]]


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    # Read the header
    header_line, names = lines[0]
    if all(_is_number(token) for token in names):
        raise MeasurementError(f"{path}: no header line (set wr_vecnames before wrdata)")
    if any(_is_number(token) for token in names):
        raise MeasurementError(f"{path}:{header_line}: header mixes names and numbers")

    # Parse the rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, but the header names {len(names)} columns")
        try:
            values = [float(token) for token in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: a field is not a number: {' '.join(fields)}") from None
        for name, value in zip(names, values):
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: column {name} is {value}")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: header only, no data rows")

    return Table(path, names, np.array(rows))
