"""Static linearity of a DC code sweep, against the line through the end points."""

import os

import numpy as np

from . import MeasurementError, NoValue, run
from .waves import read_table


def dnl_inl(levels):
    """DNL and INL in LSB for every code, with the LSB taken from the end points."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 3:
        raise MeasurementError("a sweep needs at least three codes")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("the sweep holds a value that is not finite")
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb == 0:
        raise NoValue("the end points are equal, so there is no LSB")
    codes = np.arange(len(levels))
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - levels[0]) / lsb - codes
    return dnl, inl


def in_code_order(codes, values, count=256):
    """The values sorted by code, when the sweep visited each code from 0 to count - 1 once, in any order."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.shape != values.shape or codes.ndim != 1:
        raise MeasurementError("the sweep needs one value for each code")
    if not np.all(np.isfinite(codes)):
        raise MeasurementError("the sweep holds a code that is not finite")
    rounded = np.round(codes)
    if np.any(np.abs(codes - rounded) > 1e-3):
        raise MeasurementError("the sweep holds a code that is not an integer")
    order = np.argsort(rounded, kind="stable")
    if list(rounded[order].astype(int)) != list(range(count)):
        raise MeasurementError(f"the sweep does not hold each code from 0 to {count - 1} once")
    return values[order]


def worst(values):
    """The entry of largest magnitude, with its index."""
    values = np.asarray(values, dtype=float)
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def main():
    table = read_table(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "linearity.dat"))
    if "code" not in table or "vdiff" not in table:
        raise MeasurementError("linearity.dat needs the columns code and vdiff")
    levels = in_code_order(table["code"], table["vdiff"])
    dnl, inl = dnl_inl(levels)
    dnl_value, dnl_code = worst(dnl)
    inl_value, inl_code = worst(inl)
    lsb_mv = (levels[-1] - levels[0]) / 255 * 1e3
    print(f"dnl_lsb = {abs(dnl_value):.6g}")
    print(f"dnl_code = {dnl_code + 1}")
    print(f"inl_lsb = {abs(inl_value):.6g}")
    print(f"inl_code = {inl_code}")
    print(f"lsb_mv = {lsb_mv:.6g}")


if __name__ == "__main__":
    run(main, "linearity", ["dnl_lsb", "inl_lsb"])
