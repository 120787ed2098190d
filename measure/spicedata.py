from pathlib import Path

import numpy as np

from .errors import SpiceDataError


def read_wrdata(path: str | Path, required: tuple[str, ...] = ()) -> dict[str, np.ndarray]:
    """Read a file written by ngspice `wrdata` with wr_vecnames and wr_singlescale set.

    Returns the scale (first column) and every vector by name. A name given to two
    adjacent columns is a complex vector (real, imaginary), any other name is real.
    Every name in required must be there.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SpiceDataError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as reason:
        raise SpiceDataError(f"{path}: cannot read ({reason})") from reason

    # HEADER
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise SpiceDataError(f"{path}: file is empty")
    names = numbered[0][1]
    if all(_is_number(name) for name in names):
        raise SpiceDataError(f"{path}: no header line, the deck must `set wr_vecnames`")
    columns = _group_columns(path, names)
    missing = [name for name in required if name not in columns]
    if missing:
        raise SpiceDataError(f"{path}: no column {', '.join(missing)}")

    # DATA ROWS
    rows = numbered[1:]
    if not rows:
        raise SpiceDataError(f"{path}: header but no data rows")
    table = np.empty((len(rows), len(names)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise SpiceDataError(
                f"{path}, line {number}: {len(fields)} columns, the header has {len(names)}"
            )
        try:
            table[index] = [float(field) for field in fields]
        except ValueError:
            raise SpiceDataError(f"{path}, line {number}: non-numeric field in {fields}") from None
    bad_rows, _ = np.nonzero(~np.isfinite(table))
    if bad_rows.size:
        raise SpiceDataError(f"{path}, line {rows[bad_rows[0]][0]}: NaN or infinite value")

    # VECTORS
    data = {}
    for name, (first, count) in columns.items():
        if count == 2:
            data[name] = table[:, first] + 1j * table[:, first + 1]
        else:
            data[name] = table[:, first].copy()
    return data


def _group_columns(path, names):
    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        count = 2 if index > 0 and index + 1 < len(names) and names[index + 1] == name else 1
        if name in columns:
            raise SpiceDataError(f"{path}: column {name!r} appears twice, is wr_singlescale set?")
        columns[name] = (index, count)
        index += count
    return columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True

