"""Crossing and settling times of sampled waveforms."""

import os

import numpy as np

from . import MeasurementError, NoValue, run, stimulus
from .waves import read_table, read_values


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasurementError("time and value must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise monotonically")
    return time, value


def crossing(time, value, level, start, rising):
    """The first time at or after start when value crosses level in the given direction."""
    time, value = _checked(time, value)
    above = value >= level if rising else value <= level
    for index in range(max(1, int(np.searchsorted(time, start))), len(time)):
        if above[index] and not above[index - 1]:
            fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    direction = "rising" if rising else "falling"
    raise NoValue(f"no {direction} crossing of {level:.6g} after {start:.6g} s")


def settle_time(time, value, final, tolerance, start, stop=None):
    """Time from start until value stays within tolerance of final up to stop (default: the record's end)."""
    time, value = _checked(time, value)
    stop = time[-1] if stop is None else stop
    if tolerance <= 0:
        raise MeasurementError("the tolerance must be positive")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the window {start:.6g} s to {stop:.6g} s lies outside the record")
    error = np.abs(value - final)
    window = (time >= start) & (time <= stop)
    outside = np.nonzero((error > tolerance) & window)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == np.nonzero(window)[0][-1]:
        raise NoValue("the waveform is still outside the tolerance at the end of its window")
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_table(os.path.join(folder, "step.dat"))
    for name in ("time", "clk", "vdiff", "s0", "sb0", "vsh"):
        if name not in table:
            raise MeasurementError(f"step.dat has no column {name}")
    levels = read_values(os.path.join(folder, "run.log"), ["final_high", "final_low"])
    lsb = abs(levels["final_high"] - levels["final_low"]) / 255
    if lsb == 0:
        raise NoValue("the full-scale step has no span")
    time, half = table["time"], float(os.environ.get("SIGNOFF_DVDD", "1.2")) / 2
    results = []
    for index, final, rising in ((stimulus.STEP_UP, levels["final_high"], True), (stimulus.STEP_DOWN, levels["final_low"], False)):
        nominal = stimulus.rising_edge(index)
        clock = crossing(time, table["clk"], half, nominal - 0.5e-9, True)
        stop = stimulus.rising_edge(index + stimulus.STEP_HOLD)
        gates = crossing(time, table["s0"] - table["sb0"], 0.0, clock, rising)
        settled = settle_time(time, table["vdiff"], final, lsb / 2, clock, stop)
        before = table["vsh"][(time > clock - 1e-9) & (time <= clock)].mean()
        droop = before - table["vsh"][(time >= clock) & (time <= stop)].min()
        results.append((settled, gates - clock, clock + settled - gates, droop))
    settled, to_crossing, after_crossing, _ = max(results)
    print(f"settle_ns = {settled * 1e9:.6g}")
    print(f"clock_to_crossing_ns = {to_crossing * 1e9:.6g}")
    print(f"crossing_to_settled_ns = {after_crossing * 1e9:.6g}")
    print(f"vsh_droop_mv = {max(result[3] for result in results) * 1e3:.6g}")
    print(f"settle_up_ns = {results[0][0] * 1e9:.6g}")
    print(f"settle_down_ns = {results[1][0] * 1e9:.6g}")


if __name__ == "__main__":
    run(main, "settling", ["settle_ns"])
