# ============================================================================
# waveform.py  Read ngspice wrdata output
# ============================================================================

import math
from pathlib import Path

import numpy as np


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    The first line holds the vector names, the scale first.  Every further
    line holds one number per name.  Returns a dict of name -> array.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such wrdata file")

    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty wrdata file")

    names = lines[0]
    if any(_is_number(name) for name in names):
        raise ValueError(f"{path}: first line is not a header of vector names")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in header")
    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: header but no data rows")

    # parse rows
    table = np.empty((len(rows), len(names)))
    for index, fields in enumerate(rows):
        line_number = index + 2
        if len(fields) != len(names):
            raise ValueError(f"{path}:{line_number}: {len(fields)} entries, "
                             f"header has {len(names)}")
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise ValueError(f"{path}:{line_number}: non-numeric entry "
                                 f"{field!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{line_number}: non-finite entry "
                                 f"{field!r}")
            table[index, column] = value

    return {name: table[:, column].copy() for column, name in enumerate(names)}


def require(data, *names):
    """Return the named vectors of a read_wrdata dict, in order."""
    if not names:
        raise ValueError("no vector names requested")
    missing = [name for name in names if name not in data]
    if missing:
        raise ValueError(f"vectors missing from wrdata: {', '.join(missing)} "
                         f"(present: {', '.join(sorted(data))})")
    vectors = tuple(data[name] for name in names)
    return vectors[0] if len(vectors) == 1 else vectors


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
