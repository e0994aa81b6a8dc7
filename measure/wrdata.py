# ngspice wrdata reader

import math
from pathlib import Path

import numpy as np

from .errors import MeasureError


def read_wrdata(path, names=None):
    """Read a file written by ngspice wrdata with wr_vecnames and wr_singlescale set.

    The first line holds the vector names and the first column is the scale
    (time, frequency or v-sweep). A complex vector takes two adjacent columns
    under the same name, real part first, and is returned as a complex array.
    Any other repeated name is an error, which also catches a file written
    without wr_singlescale.

    names selects vectors (matched without regard to case, returned under the
    caller's spelling). The scale is always returned under its own name.
    Blank lines between data rows, as ngspice writes them between sweep
    segments, are skipped.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    header_line, header = lines[0]
    if _is_number(header[0]):
        raise MeasureError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    columns = _group_columns(path, header)

    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: header but no data rows")
    table = np.empty((len(rows), len(header)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} values under a header of {len(header)} columns"
            )
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {header[column]} is {field}")
            table[index, column] = value

    vectors = {}
    for name, first, is_complex in columns:
        if is_complex:
            vectors[name] = table[:, first] + 1j * table[:, first + 1]
        else:
            vectors[name] = table[:, first].copy()

    if names is None:
        return vectors
    if isinstance(names, str):
        names = [names]
    scale = columns[0][0]
    lookup = {name.lower(): name for name in vectors}
    selected = {scale: vectors[scale]}
    for name in names:
        key = lookup.get(str(name).lower())
        if key is None:
            available = ", ".join(vectors)
            raise MeasureError(f"{path}: no vector '{name}' (file holds {available})")
        selected[name] = vectors[key]
    return selected


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _group_columns(path, header):
    # pair adjacent equal names as real and imaginary parts
    columns = []
    index = 0
    while index < len(header):
        name = header[index]
        is_complex = index + 1 < len(header) and header[index + 1] == name
        columns.append((name, index, is_complex))
        index += 2 if is_complex else 1

    seen = set()
    for name, index, _ in columns:
        if name in seen:
            if name == header[0]:
                raise MeasureError(
                    f"{path}: scale '{name}' repeats in the header (set wr_singlescale)"
                )
            raise MeasureError(f"{path}: vector '{name}' appears twice in the header")
        seen.add(name)
    if columns[0][2]:
        raise MeasureError(f"{path}: scale '{header[0]}' cannot be complex")
    return columns


def read_named_row(path, names):
    """The single row of numbers under a header line of names, as floats.

    The file holds exactly the header (the given names, in order) and one
    row of as many numbers, as a bench writes with echo.
    """
    path = Path(path)
    rows = [row.split() for row in path.read_text().split("\n") if row.strip()]
    names = list(names)
    if len(rows) != 2 or rows[0] != names or len(rows[1]) != len(names):
        raise MeasureError(f"{path}: expected the header {' '.join(names)} and one row of {len(names)} numbers")
    try:
        return [float(value) for value in rows[1]]
    except ValueError:
        raise MeasureError(f"{path}: not a number in {rows[1]}") from None
