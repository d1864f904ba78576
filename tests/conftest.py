import pathlib

import numpy as np
import pytest

CASES = pathlib.Path(__file__).parent / "cases"


def _write_wrdata(path, scale, *vectors, single_scale=False, names=None):
    """Write vectors in ngspice's wrdata layout (a complex vector takes two columns)."""
    columns = [scale] if single_scale else []
    for vector in vectors:
        if not single_scale:
            columns.append(scale)
        vector = np.asarray(vector)
        if np.iscomplexobj(vector):
            columns += [vector.real, vector.imag]
        else:
            columns.append(vector)
    lines = [] if names is None else [" ".join(names)]
    for row in np.column_stack(columns):
        lines.append("".join(f" {value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def write_wrdata():
    return _write_wrdata


@pytest.fixture
def cases():
    return CASES
