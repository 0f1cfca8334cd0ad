# ==============================================================================
# spicedata.py
# Readers for ngspice wrdata tables
# ==============================================================================
"""Readers for tables written by the ngspice ``wrdata`` command.

With the default options (ngspice 45) every row holds one scale point, and
the scale is repeated in front of every vector. A real vector takes two
columns (scale, value) and a complex vector takes three (scale, real,
imaginary). For example, ``wrdata s.txt s_1_1 s_2_1 s_1_2 s_2_2`` after an
``sp`` analysis gives twelve columns::

    f  re(s_1_1) im(s_1_1)  f  re(s_2_1) im(s_2_1)  f  re(s_1_2) ...

Numbers are printed in ``%.8e`` format and separated by blanks. A header
line of column names is written only when ``wr_vecnames`` is set, and it is
accepted and skipped. The ``wr_singlescale`` option must stay unset because
it drops the repeated scale columns.
"""

from pathlib import Path

import numpy as np

from taigate.errors import MeasurementError

REAL_WIDTH    = 2
COMPLEX_WIDTH = 3


# ------------------------------------------------------------------------------
# Raw table
# ------------------------------------------------------------------------------

def _read_text(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read file ({error.strerror})") from None

    if not text.strip():
        raise MeasurementError(f"{path}: file is empty")
    return text


def _parse_numbers(fields):
    try:
        return [float(field) for field in fields]
    except ValueError:
        return None


def read_wrdata(path, columns=None):
    """Return the numbers of a wrdata file as a 2-D array, one row per line.

    Every row must have the same number of columns (``columns`` if given)
    and every value must be finite.
    """
    path = Path(path)
    text = _read_text(path)

    rows = []
    header = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue

        values = _parse_numbers(fields)
        if values is None:
            named = all(_parse_numbers([field]) is None for field in fields)
            if rows or header is not None or not named:
                raise MeasurementError(f"{path}:{number}: cannot parse line {line.strip()!r}")
            header = (number, fields)
            continue

        expected = columns if columns is not None else (len(rows[0]) if rows else len(values))
        if len(values) != expected:
            raise MeasurementError(
                f"{path}:{number}: {len(values)} columns where {expected} are expected")
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)

    if not rows:
        raise MeasurementError(f"{path}: no data rows")

    if header is not None and len(header[1]) != len(rows[0]):
        raise MeasurementError(
            f"{path}:{header[0]}: header names {len(header[1])} columns "
            f"but the data has {len(rows[0])}")

    return np.array(rows, dtype=float)


# ------------------------------------------------------------------------------
# Vector tables
# ------------------------------------------------------------------------------

def _split_vectors(path, count, width):
    if count < 1:
        raise ValueError(f"vector count must be at least 1, got {count}")

    path = Path(path)
    table = read_wrdata(path, columns=count * width)
    scale = table[:, 0]

    for index in range(1, count):
        if not np.array_equal(table[:, index * width], scale):
            raise MeasurementError(
                f"{path}: scale column of vector {index + 1} differs from vector 1")

    steps = np.diff(scale)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise MeasurementError(f"{path}: scale is not strictly increasing at data row {row}")

    blocks = [table[:, index * width + 1:(index + 1) * width] for index in range(count)]
    return scale, blocks


def read_complex(path, count):
    """Read ``count`` complex vectors and return (freq, [complex arrays])."""
    freq, blocks = _split_vectors(path, count, COMPLEX_WIDTH)
    return freq, [block[:, 0] + 1j * block[:, 1] for block in blocks]


def read_real(path, count):
    """Read ``count`` real vectors and return (scale, [arrays])."""
    scale, blocks = _split_vectors(path, count, REAL_WIDTH)
    return scale, [block[:, 0] for block in blocks]
