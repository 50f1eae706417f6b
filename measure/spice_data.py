"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import os
from pathlib import Path

import numpy as np


class DataError(ValueError):
    pass


def read_wrdata(path):
    """Return {name: array}; a vector with two columns of one name is complex."""
    path = Path(path)
    if not path.exists():
        raise DataError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data")
    names = lines[0].split()
    try:
        rows = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise DataError(f"{path}: unparsed line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise DataError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise DataError(f"{path}: non-finite value")

    vectors = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            vectors[name] = rows[:, column]
            column += 1
    return vectors


def vector(vectors, name, path=""):
    if name not in vectors:
        raise DataError(f"{path}: no vector {name}")
    return vectors[name]


def bench_vectors(filename, names):
    """(vdd, {name: array}) of a post-processed deck, from SIGNOFF_DIR and SIGNOFF_VDD."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        raise DataError("SIGNOFF_VDD is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = folder / filename
    raw = read_wrdata(path)
    return vdd, {name: vector(raw, name, path) for name in ("time",) + tuple(names)}
