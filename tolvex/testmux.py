"""Test-mode current: each segment's pad current against its normal-mode TN current."""

import os

import numpy as np

from . import MeasurementError, NoValue, run, stimulus
from .waves import read_table

UNIT_CURRENT = 7.843e-6
PLAUSIBLE = 0.2
# the last part of a slot, once the mux and the cascodes have settled
WINDOW = (5e-9, 0.5e-9)


def slot_mean(time, value, slot):
    end = stimulus.slot_start(slot + 1)
    window = (time >= end - WINDOW[0]) & (time <= end - WINDOW[1])
    if not np.any(window):
        raise MeasurementError(f"slot {slot} holds no sample")
    return float(value[window].mean())


def segment_errors(time, pad, normal, weights=stimulus.WEIGHTS):
    """Percent error of each segment: pad current in its slot against its TN current in the all-off slot before.

    The pad reading of the all-off slot (leakage of the off test cascodes) is taken off, as a tester does.
    """
    time = np.asarray(time, dtype=float)
    if len(normal) != len(weights):
        raise MeasurementError(f"{len(normal)} TN currents for {len(weights)} segments")
    if time[-1] < stimulus.slot_start(2 * len(weights)) - WINDOW[1]:
        raise MeasurementError("the transient ends before the last slot")
    errors = []
    for segment, weight in enumerate(weights):
        reference = slot_mean(time, normal[segment], 2 * segment)
        measured = slot_mean(time, pad, 2 * segment + 1) - slot_mean(time, pad, 2 * segment)
        nominal = weight * UNIT_CURRENT
        if abs(measured / nominal - 1) > PLAUSIBLE:
            raise NoValue(f"segment {segment} gives {measured * 1e6:.4g} uA at the pad against {nominal * 1e6:.4g} uA nominal")
        if abs(reference / nominal - 1) > PLAUSIBLE:
            raise NoValue(f"segment {segment} carries {reference * 1e6:.4g} uA in normal mode against {nominal * 1e6:.4g} uA nominal")
        errors.append(100 * (measured - reference) / reference)
    return errors


def main():
    table = read_table(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "testmux.dat"))
    names = ["time", "ipad"] + [f"itn{segment}" for segment in range(stimulus.SEGMENTS)]
    if missing := [name for name in names if name not in table]:
        raise MeasurementError(f"testmux.dat has no column {', '.join(missing)}")
    errors = segment_errors(table["time"], table["ipad"], [table[f"itn{segment}"] for segment in range(stimulus.SEGMENTS)])
    worst = int(np.argmax(np.abs(errors)))
    print(f"error_pct = {abs(errors[worst]):.6g}")
    print(f"worst_segment = {worst}")


if __name__ == "__main__":
    run(main, "testmux", ["error_pct"])
