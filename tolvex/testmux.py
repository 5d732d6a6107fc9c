"""Test-mode current: each segment's pad current against its normal-mode TN current."""

import os
from pathlib import Path

import numpy as np

from . import MeasurementError, NoValue, run, stimulus
from .spice import bench_folder, simulate
from .stress import TEST_SOURCES, TSEL_PINS, compile_sequencer, hv_devices, top_text
from .waves import read_table

UNIT_CURRENT = 7.843e-6
PLAUSIBLE = 0.2
# the last part of a slot, once the mux and the cascodes have settled
WINDOW = (5e-9, 0.5e-9)


DECK = """* test mode at {corner}, a slot for each segment after an all-off slot
.include {header}
.include {netlist}
.include {root}/cells/tolvex_top.spice
{sources}
xdut d0 d1 d2 d3 d4 d5 d6 d7 clk ten {tsel_pins} iref outp outn tpad avdd dvdd 0 tolvex_top
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* The slots are read as time averages, so the sign-off tolerances and a step of up to 1 ns
* serve. Against reltol 1e-6 and 100 ps they move no segment's error by more than 0.006 %
* at tt and slow_hot, in a third of the iterations.

* The sequencer's bridges are XSPICE devices, for which ngspice drops trtol to 1 unless xtrtol
* says otherwise, so xtrtol keeps the default of 7 that the slot readings were settled with.

.control
set wr_vecnames
set wr_singlescale
set numdgt=15
set xtrtol=7
save i(vtpad) {saves}
tran 100p 500n 0 1n
let ipad = -i(vtpad)
{lets}
wrdata testmux.dat ipad {columns}
rusage all
quit
.endc
.end
"""


def tn_probes(devices, segments=stimulus.SEGMENTS):
    """For each segment, the drain-current vectors of its TN devices.

    A drawn array is extracted finger by finger or merged, with drain and source in either order and
    with its branch nodes named by the extractor, so the devices are found by their gate and outn.
    PSP's ids is the channel current from whichever terminal acts as drain, so the order needs no sign.
    """
    probes = []
    for segment in range(segments):
        gate = f"xdut.gn{segment}"
        found = [device for device in devices
                 if device.kind == "nmos" and device.gate == gate and "outn" in (device.drain, device.source)
                 and device.drain != device.source]
        if not found:
            raise MeasurementError(f"no TN of segment {segment} on outn with its gate on {gate}")
        probes.append([f"@n.{device.name}.nsg13_hv_nmos[ids]" for device in found])
    return probes


def deck(probes, environment):
    saves = " ".join(vector for vectors in probes for vector in vectors)
    lets = "\n".join(f"let itn{segment} = " + " + ".join(vectors) for segment, vectors in enumerate(probes))
    columns = " ".join(f"itn{segment}" for segment in range(len(probes)))
    return DECK.format(corner=environment.get("SIGNOFF_CORNER", "tt"), header=environment["SIGNOFF_HEADER"],
                       netlist=environment["SIGNOFF_NETLIST"], root=Path.cwd(), sources=TEST_SOURCES.format(root=Path.cwd()),
                       tsel_pins=TSEL_PINS, saves=saves, lets=lets, columns=columns)


def slot_mean(time, value, slot):
    """Time average over the end of a slot.

    The pad current still drifts there, so a plain mean of the time points would follow where the
    simulator happened to put them.
    """
    end = stimulus.slot_start(slot + 1)
    start, stop = end - WINDOW[0], end - WINDOW[1]
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the record does not cover the end of slot {slot}")
    inside = (time > start) & (time < stop)
    instants = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(values, instants) / (stop - start))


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
    environment = os.environ
    folder = bench_folder(environment)
    compile_sequencer(folder)
    simulate(deck(tn_probes(hv_devices(top_text(environment))), environment), folder, "testmux")
    table = read_table(folder / "testmux.dat")
    names = ["time", "ipad"] + [f"itn{segment}" for segment in range(stimulus.SEGMENTS)]
    if missing := [name for name in names if name not in table]:
        raise MeasurementError(f"testmux.dat has no column {', '.join(missing)}")
    errors = segment_errors(table["time"], table["ipad"], [table[f"itn{segment}"] for segment in range(stimulus.SEGMENTS)])
    worst = int(np.argmax(np.abs(errors)))
    print(f"error_pct = {abs(errors[worst]):.6g}")
    print(f"worst_segment = {worst}")


if __name__ == "__main__":
    run(main, "testmux", ["error_pct"])
