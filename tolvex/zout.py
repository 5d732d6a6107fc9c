"""Output impedance across codes: the spread of the worse output."""

import os

import numpy as np

from . import MeasurementError, run


def variation_pct(impedances):
    """(max - min) / min in percent for each output, and the larger of the two."""
    table = np.asarray(impedances, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2:
        raise MeasurementError("the table needs two impedance columns and two codes or more")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasurementError("an impedance is not a positive finite number")
    spreads = 100 * (table.max(axis=0) - table.min(axis=0)) / table.min(axis=0)
    return float(spreads.max()), spreads


def read(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path} is missing")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in open(path) if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != 3:
        raise MeasurementError(f"{path} needs rows of code, outp impedance and outn impedance")
    if list(np.round(rows[:, 0]).astype(int)) != list(range(256)):
        raise MeasurementError(f"{path} does not hold each code from 0 to 255 once, in order")
    return rows


def main():
    rows = read(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "zout.txt"))
    worst, spreads = variation_pct(rows[:, 1:])
    print(f"variation_pct = {worst:.6g}")
    print(f"outp_variation_pct = {spreads[0]:.6g}")
    print(f"outn_variation_pct = {spreads[1]:.6g}")
    print(f"zout_min_kohm = {rows[:, 1:].min() / 1e3:.6g}")


if __name__ == "__main__":
    run(main, "zout", ["variation_pct"])
