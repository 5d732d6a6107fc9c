"""Running the real-number model in Icarus on a record of clock edges, codes and sample instants."""

import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "tolvex_model.sv", ROOT / "model" / "replay.sv"]


def build(folder):
    """Compile the model with its replay harness into folder and return the compiled file."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not installed")
    compiled = Path(folder) / "replay.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(compiled)] + [str(path) for path in SOURCES],
                          capture_output=True, text=True)
    if done.returncode:
        raise MeasurementError(f"iverilog failed: {(done.stdout + done.stderr).strip()}")
    return compiled


def write_record(path, edges, codes, instants):
    """One line a period: the clk edge, the code it latches and the instant its output is sampled, in seconds."""
    edges, codes, instants = np.asarray(edges, dtype=float), np.asarray(codes), np.asarray(instants, dtype=float)
    if not (edges.shape == codes.shape == instants.shape) or edges.ndim != 1 or len(edges) == 0:
        raise MeasurementError("edges, codes and instants must be equal one-dimensional arrays")
    if np.any(np.diff(edges) <= 0) or np.any(instants <= edges):
        raise MeasurementError("edges must rise and each sample must follow its edge")
    if np.any((codes < 0) | (codes > 255)):
        raise MeasurementError("a code lies outside 0 to 255")
    Path(path).write_text("".join(f"{edge:.15e} {int(code)} {instant:.15e}\n" for edge, code, instant in zip(edges, codes, instants)))


def replay(compiled, parameters, edges, codes, instants, folder, name):
    """The model's differential output (outn - outp) at each instant, and the codes that it played."""
    folder = Path(folder)
    record, output = folder / f"{name}.record", folder / f"{name}.out"
    write_record(record, edges, codes, instants)
    output.unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(compiled), f"+params={parameters}", f"+record={record}", f"+out={output}"],
                          capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or "FATAL" in log.upper() or not output.is_file():
        raise MeasurementError(f"the model failed on {name}: {log.strip()[-300:]}")
    rows = [line.split() for line in output.read_text().splitlines() if line.strip()]
    if len(rows) != len(codes) or any(len(row) != 3 for row in rows):
        raise MeasurementError(f"{output} holds {len(rows)} samples where {len(codes)} were played")
    try:
        played = np.array([int(row[1]) for row in rows])
        values = np.array([float(row[2]) for row in rows])
    except ValueError as error:
        raise MeasurementError(f"{output}: {error}") from None
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{output} holds a value that is not finite")
    return values, played
