# ngspice output readers

import math
import re
from pathlib import Path

import numpy as np

from balpix.errors import MeasurementError

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


def _read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file (did the simulation run?)")
    text = path.read_text()
    if not text.strip():
        raise MeasurementError(f"{path}: file is empty")
    return path, text


def _number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise MeasurementError(f"{where}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: value is {token}")
    return value


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names, scale="x"):
    """Read the file of `wrdata path name1 name2 ...` into {scale: x, name1: y1, ...}.

    ngspice writes an x column before every vector ("x a x b x c"), or a
    single x column with `set wr_singlescale`. A `set wr_vecnames` header
    is accepted and must list the same names.
    """
    names = list(names)
    if not names or len(set(names)) != len(names) or scale in names:
        raise ValueError(f"vector names must be unique and differ from '{scale}': {names}")
    path, text = _read_text(path)
    lines = text.splitlines()

    # Drop trailing blank lines
    while not lines[-1].strip():
        lines.pop()

    # Check the header against the names
    header = lines[0].split()
    start = 1
    if not _is_number(header[0]):
        listed = [token for token in header if token != header[0]]
        if [name.lower() for name in listed] != [name.lower() for name in names]:
            raise MeasurementError(f"{path}: header lists {listed}, expected {names}")
        lines = lines[1:]
        start = 2
        if not lines:
            raise MeasurementError(f"{path}: header but no data")
        if len(header) != len(lines[0].split()):
            raise MeasurementError(f"{path}: header has {len(header)} columns, data {len(lines[0].split())}")

    # Parse every row at one width
    width = len(lines[0].split())
    if width == 2 * len(names):
        paired = True
    elif width == len(names) + 1:
        paired = False
    else:
        raise MeasurementError(
            f"{path}:{start}: {width} columns do not fit the {len(names)} vectors {names}")
    rows = []
    for number, line in enumerate(lines, start):
        tokens = line.split()
        if len(tokens) != width:
            raise MeasurementError(f"{path}:{number}: {len(tokens)} columns, expected {width}")
        rows.append([_number(token, f"{path}:{number}") for token in tokens])
    table = np.array(rows)

    # Split into scale and vectors
    x = table[:, 0]
    if paired:
        for column in range(2, width, 2):
            if not np.array_equal(table[:, column], x):
                raise MeasurementError(f"{path}: scale column {column + 1} differs from column 1")
        vectors = table[:, 1::2]
    else:
        vectors = table[:, 1:]
    return {scale: x, **dict(zip(names, vectors.T))}


def read_figures(path, names):
    """Read `name = number` lines from a log into {name: value}.

    Every name must be present. A name printed more than once must carry
    the same value each time (within print precision).
    """
    names = list(names)
    path, text = _read_text(path)
    found = {name: [] for name in names}

    # Collect every value of each requested name
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in found:
            found[match.group(1)].append(_number(match.group(2), f"{path}:{number}"))

    # Demand one value per name
    figures = {}
    for name, values in found.items():
        if not values:
            raise MeasurementError(f"{path}: no '{name} = ...' line")
        if not np.allclose(values, values[0], rtol=1e-5, atol=0.0):
            raise MeasurementError(f"{path}: '{name}' has different values {values}")
        figures[name] = values[0]
    return figures
