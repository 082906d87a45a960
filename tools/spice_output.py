# ==============================================================================
# spice_output.py  Readers for ngspice wrdata files and printed figures
# ==============================================================================
import re
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.()\[\]@:-]*)\s*=\s*(\S+)(.*)$")


class SpiceOutputError(Exception):
    pass


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceOutputError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise SpiceOutputError(f"{path}: file is empty")
    return path, text.splitlines()


def _number(token):
    try:
        return float(token)
    except ValueError:
        return None


# ------------------------------------------------------------------------------
# Column files
# ------------------------------------------------------------------------------
def read_columns(path):
    """Numbers of a wrdata file as (names or None, rows x columns array)."""
    path, lines = _lines(path)
    names = None
    rows = []
    width = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        values = [_number(field) for field in fields]
        if names is None and not rows and all(v is None for v in values):
            names = fields
            continue
        bad = [field for field, value in zip(fields, values) if value is None]
        if bad:
            raise SpiceOutputError(
                f"{path}: line {number}: non-numeric field '{bad[0]}'")
        if width is None:
            width = len(values)
        elif len(values) != width:
            raise SpiceOutputError(
                f"{path}: line {number}: {len(values)} fields where earlier "
                f"lines have {width} (ragged or truncated record)")
        rows.append(values)
    if not rows:
        raise SpiceOutputError(f"{path}: no data rows")
    if names is not None and len(names) != width:
        raise SpiceOutputError(
            f"{path}: line 1: {len(names)} names for {width} columns")
    return names, np.array(rows, dtype=float)


def read_waveform(path, index=0):
    """Scale and values of vector INDEX of a wrdata file of real vectors.

    wrdata writes a scale and value pair for each vector unless
    wr_singlescale is set, in which case one scale column comes first.
    """
    names, data = read_columns(path)
    columns = data.shape[1]
    if columns < 2:
        raise SpiceOutputError(f"{path}: one column, expected scale and value")
    paired = columns % 2 == 0 and all(
        np.array_equal(data[:, 0], data[:, k]) for k in range(2, columns, 2))
    if paired:
        count = columns // 2
        column = 2 * index + 1
    else:
        count = columns - 1
        column = index + 1
    if not 0 <= index < count:
        raise SpiceOutputError(f"{path}: no vector {index}, file holds {count}")
    return data[:, 0], data[:, column]


def read_response(path, index=0):
    """Frequencies and complex values of an .ac wrdata file.

    ngspice writes each complex vector as frequency, real part, imaginary
    part.
    """
    names, data = read_columns(path)
    columns = data.shape[1]
    if columns % 3:
        raise SpiceOutputError(
            f"{path}: {columns} columns, expected frequency, real and "
            f"imaginary parts for each vector")
    if not 0 <= index < columns // 3:
        raise SpiceOutputError(
            f"{path}: no vector {index}, file holds {columns // 3}")
    base = 3 * index
    return data[:, base], data[:, base + 1] + 1j * data[:, base + 2]


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------
def read_figures(path):
    """Figures printed as 'name = number' (print, meas, echo) in a log."""
    path, lines = _lines(path)
    figures = {}
    for number, line in enumerate(lines, 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, token, _ = match.groups()
        value = _number(token.rstrip(","))
        if value is None:
            raise SpiceOutputError(
                f"{path}: line {number}: value '{token}' of {name} "
                f"is not a number")
        figures[name] = value
    return figures


def read_named(path):
    """Scale and named vectors of a wrdata file written with wr_vecnames set."""
    names, data = read_columns(path)
    if names is None:
        raise SpiceOutputError(f"{path}: no header of vector names (set wr_vecnames)")
    columns = data.shape[1]
    if columns % 2 or any(not np.array_equal(data[:, 0], data[:, k])
                          for k in range(2, columns, 2)):
        raise SpiceOutputError(f"{path}: expected a scale column before each vector")
    vectors = {}
    for k in range(1, columns, 2):
        if names[k] in vectors:
            raise SpiceOutputError(f"{path}: vector {names[k]} written twice")
        vectors[names[k]] = data[:, k]
    return data[:, 0], vectors
