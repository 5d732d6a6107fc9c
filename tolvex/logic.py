"""Icarus benches of the sequencer: the self-checking run around the model, and the reset test."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import MeasurementError, run, stimulus

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "tolvex_sequencer.sv"
MODEL = ROOT / "model" / "tolvex_model.sv"
BENCHES = ROOT / "benches" / "logic"
UNIT_MAIN = 7.843e-6
UNIT_COMP = 1.569e-6

# The model's reader takes no comment lines, so the design values live here and the bench writes
# the parameter file into its run folder, in the order of the model's load task. The bench reads
# only the pad current, which settles to imain whatever the output and branch values are.
GLOBALS = {
    "avdd": 3.3,
    "rload": 200.0,
    "cnext": 0.5e-12,
    "vmid": 3.3 - 0.24,
    "cfix": 0.2e-12,
    # output conductance and code-dependent admittance left out
    "gfix": 0.0,
    "cmain": 0.0,
    "gmain": 0.0,
    # top cascode of a unit, 2 um by 0.45 um in strong inversion at the main current
    "ispec": 1.5e-6,
    "v0": 1.6,
    "slope": 0.067,
    # a 130 ps branch pole at complementary current
    "cbranch": 3.8e-15,
    "cbranch_off": 3.8e-15,
    "comp": 1.0,
}
PER_SEGMENT = {
    "units": [float(weight) for weight in stimulus.WEIGHTS],
    "imain": [weight * UNIT_MAIN for weight in stimulus.WEIGHTS],
    "icomp": [weight * UNIT_COMP for weight in stimulus.WEIGHTS],
    # clock to switch crossing, and the crossing itself
    "delay_on": [1e-9] * stimulus.SEGMENTS,
    "delay_off": [1e-9] * stimulus.SEGMENTS,
    "transition": [0.1e-9] * stimulus.SEGMENTS,
}

TESTBENCHES = {
    "sequencer_tb": ([BENCHES / "sequencer_tb.sv", SEQUENCER, MODEL], "failures"),
    "reset_tb": ([BENCHES / "reset_tb.sv", SEQUENCER], "unknowns"),
}


def parameter_names(model_text):
    """The names that the model's load task reads, in its order."""
    task = re.search(r"task\s+automatic\s+load\b(.*?)\bendtask", model_text, re.S)
    if not task:
        raise MeasurementError("the model has no load task")
    names = re.findall(r'read_parameter\(\s*\w+\s*,\s*"(\w+)"\s*\)', task[1])
    if not names:
        raise MeasurementError("the model's load task reads no parameter")
    return names


def parameter_text(names, globals_=GLOBALS, per_segment=PER_SEGMENT):
    """One "name value" line a parameter: the globals once, then each segment's own in turn."""
    unknown = [name for name in names if name not in globals_ and name not in per_segment]
    if unknown:
        raise MeasurementError(f"the model reads {', '.join(unknown)}, for which the logic bench has no design value")
    count = sum(name in globals_ for name in names)
    if any(name in per_segment for name in names[:count]) or any(name in globals_ for name in names[count:]):
        raise MeasurementError("the model reads a global parameter among the segment ones")
    lines = [f"{name} {globals_[name]:.9g}" for name in names[:count]]
    for segment in range(stimulus.SEGMENTS):
        lines += [f"{name} {per_segment[name][segment]:.9g}" for name in names[count:]]
    return "\n".join(lines) + "\n"


def tool(name):
    path = shutil.which(name)
    if not path:
        raise MeasurementError(f"{name} is not installed, so the Icarus benches cannot run")
    return path


def compile_verilog(sources, top, output, folder):
    """Compile SystemVerilog sources with Icarus into folder/output, top module top."""
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", output, *map(str, sources)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = Path(folder) / f"{Path(output).stem}.compile.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise MeasurementError(f"iverilog failed (exit {done.returncode}) on {top}; see {log}")


def simulate(program, folder, arguments=()):
    """Run a compiled bench with vvp and return its output."""
    done = subprocess.run([tool("vvp"), "-n", program, *arguments], cwd=folder, capture_output=True, text=True)
    log = Path(folder) / f"{Path(program).stem}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise MeasurementError(f"vvp failed (exit {done.returncode}) on {program}; see {log}")
    return done.stdout


def read_count(text, name):
    """The count that a bench prints as its last line, NAME = N."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    found = [line for line in lines if re.match(rf"{name}\s*=", line)]
    if not found:
        raise MeasurementError(f"the bench printed no {name} line")
    if len(found) > 1 or lines[-1] != found[0]:
        raise MeasurementError(f"the bench's {name} line is repeated or not its last")
    value = re.fullmatch(rf"{name}\s*=\s*(\d+)", found[0])
    if not value:
        raise MeasurementError(f"garbled count: {found[0]}")
    return int(value[1])


def bench(folder):
    folder = Path(folder)
    parameters = folder / "nominal.params"
    parameters.write_text(parameter_text(parameter_names(MODEL.read_text())))
    counts = {}
    for top, (sources, figure) in TESTBENCHES.items():
        compile_verilog(sources, top, f"{top}.vvp", folder)
        output = simulate(f"{top}.vvp", folder, [f"+params={parameters.name}"])
        counts[figure] = read_count(output, figure)
        for line in output.splitlines()[:-1]:
            print(f"{top}: {line}", file=sys.stderr)
    return counts


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        counts = bench(folder)
    else:
        with tempfile.TemporaryDirectory(prefix="tolvex_logic_") as scratch:
            counts = bench(scratch)
    for figure, count in counts.items():
        print(f"{figure} = {count}")


if __name__ == "__main__":
    run(main, "logic", ["failures", "unknowns"])
