"""Running ngspice from a command bench."""

import re
import subprocess
from pathlib import Path

from . import MeasurementError, stimulus

ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector"
                    r"|vector \S+ is not available")


def bench_folder(environment):
    """The run folder of a command bench, once the variables that signoff sets are all there."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not environment.get(name):
            raise MeasurementError(f"{name} is not set")
    return Path(environment["SIGNOFF_DIR"])


def simulate(text, folder, name):
    """Run the deck text as NAME.sp in folder and return its log; any ngspice error fails."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    if done.returncode or ERRORS.search(log):
        first = ERRORS.search(log)
        raise MeasurementError(f"ngspice failed ({first[0] if first else f'exit {done.returncode}'}); see {path.with_suffix('.log')}")
    return log


TOP = """.include {header}
.include {netlist}
.include {root}/cells/tolvex_top.spice
.include {root}/benches/normal_mode.inc
{sources}
xdut d0 d1 d2 d3 d4 d5 d6 d7 clk ten {tsel_pins} iref outp outn tpad avdd dvdd 0 tolvex_top
cloadp outp 0 0.5p
cloadn outn 0 0.5p"""


def whole_converter(environment, sources):
    """The converter in normal mode with its next-stage loads, driven by the given clock and data sources."""
    pins = " ".join(f"tsel{segment}" for segment in range(stimulus.SEGMENTS))
    return TOP.format(header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"], root=Path.cwd(),
                      sources=sources, tsel_pins=pins)
