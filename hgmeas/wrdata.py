"""Reader for the text files written by ngspice's wrdata command."""

import numpy as np


class MeasurementError(ValueError):
    """A waveform or a figure that can't be measured."""


def read_lines(path):
    """The lines of an ASCII text file, or MeasurementError."""
    try:
        with open(path, encoding="ascii") as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path} is not a text file") from None


def read_wrdata(path, vectors=1, complex_values=False):
    """Return (scale, values) from a wrdata file holding `vectors` vectors of one plot.

    By default ngspice writes every vector as its own copy of the scale followed by
    the value, or by the real and imaginary parts for a complex vector. With
    `set wr_singlescale` the scale comes once, in the first column, and with
    `set wr_vecnames` the first line names the columns. Both layouts are read, and
    lines starting with '#' are comments. `values` is a list with one array per vector.

    Note that ngspice pads a vector that is shorter than the plot's scale with zeros,
    which no reader can tell from data, so a testbench writes vectors of one plot only.
    """
    width = 2 if complex_values else 1
    repeated_columns = vectors * (1 + width)
    single_columns = 1 + vectors * width

    lines = read_lines(path)

    # rows of numbers, after an optional line of names
    header = None
    rows = []
    line_numbers = []
    for number, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("#"):
            continue
        try:
            rows.append([float(token) for token in tokens])
            line_numbers.append(number)
        except ValueError:
            if rows or header is not None or any(_is_number(token) for token in tokens):
                raise MeasurementError(f"{path}:{number}: not a row of numbers") from None
            header = tokens

    if not rows:
        raise MeasurementError(f"{path} holds no data")
    columns = len(rows[0])
    for row, number in zip(rows, line_numbers):
        if len(row) != columns:
            raise MeasurementError(
                f"{path}:{number}: {len(row)} columns where the first row has {columns}")
    if header is not None and len(header) != columns:
        raise MeasurementError(f"{path}: {len(header)} names over {columns} columns")
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds a single row")

    data = np.array(rows)
    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        number = line_numbers[int(np.argmin(finite))]
        raise MeasurementError(f"{path}:{number}: value is not finite")

    # split the columns into scale and vectors
    kind = "complex" if complex_values else "real"
    if columns == repeated_columns:
        scale_columns = [k * (1 + width) for k in range(vectors)]
    elif columns == single_columns:
        # Fewer vectors, each with its own scale, can give the same column count.
        if any(np.array_equal(data[:, column], data[:, 0]) for column in range(1, columns)):
            raise MeasurementError(f"{path}: a value column repeats the scale, so this is"
                                   f" not {vectors} {kind} vector(s) with one scale")
        scale_columns = [0] + [None] * (vectors - 1)
    else:
        expected = f"{repeated_columns}"
        if single_columns != repeated_columns:
            expected += f", or {single_columns} with one scale"
        raise MeasurementError(
            f"{path}: {columns} columns do not hold {vectors} {kind} vector(s) (expected {expected})")

    scale = data[:, 0]
    values = []
    position = 1
    for column in scale_columns:
        if column is not None:
            if not np.array_equal(data[:, column], scale):
                raise MeasurementError(f"{path}: scale in column {column + 1} differs from column 1")
            position = column + 1
        vector = data[:, position]
        if complex_values:
            vector = vector + 1j * data[:, position + 1]
        values.append(vector)
        position += width

    steps = np.diff(scale)
    if not (steps > 0).all():
        number = line_numbers[int(np.argmax(steps <= 0)) + 1]
        raise MeasurementError(f"{path}:{number}: scale does not increase")

    return scale, values


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True
