"""Reading what the benches write: ngspice wrdata tables and 'name = value' lines."""

import math
import re
from pathlib import Path

import numpy as np

from . import MeasurementError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_table(path):
    """{column: array} from a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path} holds no data")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows do not match the header {names}")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if "time" in names:
        rows = _single_time_points(rows, names.index("time"), path)
    return {name: rows[:, column] for column, name in enumerate(names)}


def _single_time_points(rows, column, path):
    """Rows with a time printed twice keep the later one; a time that runs backwards is refused."""
    step = np.diff(rows[:, column])
    if np.any(step < 0):
        raise MeasurementError(f"{path}: time runs backwards after {rows[np.argmax(step < 0), column]:.15g} s")
    keep = np.append(step > 0, True)
    return rows[keep]


def read_values(path, names):
    """The last value of each 'name = number' line of a log, for the names asked."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = {}
    for name, word in re.findall(rf"(?m)^\s*(\w+)\s*=\s*(\S+)", path.read_text(errors="replace")):
        if name.lower() in names:
            found[name.lower()] = float(word) if re.fullmatch(NUMBER, word) else math.nan
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasurementError(f"{path} gives no value for {', '.join(missing)}")
    return found
