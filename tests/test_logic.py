import os
import subprocess
import sys
from pathlib import Path

import pytest

from tolvex import MeasurementError, logic

ROOT = Path(__file__).resolve().parent.parent

LOAD_TASK = """
  task automatic load(input string path);
    avdd = read_parameter(file, "avdd");
    rload = read_parameter(file, "rload");
    for (int k = 0; k < SEGMENTS; k++) begin
      units[k] = read_parameter(file, "units");
      imain[k] = read_parameter(file, "imain");
    end
  endtask
"""


def test_two_counts_read_right():
    assert logic.read_count("slot 11: tsel 000000000000, expected segment 5 alone\nfailures = 3\n", "failures") == 3
    assert logic.read_count("unknowns = 0\n\n", "unknowns") == 0


def test_missing_count_fails():
    with pytest.raises(MeasurementError, match="no failures line"):
        logic.read_count("slot 3: pad current 0 uA\n", "failures")
    with pytest.raises(MeasurementError, match="no unknowns line"):
        logic.read_count("failures = 0\n", "unknowns")


@pytest.mark.parametrize("text", ["failures = 1.5\n", "failures = x\n", "failures = -1\n", "failures =\n"])
def test_garbled_count_fails(text):
    with pytest.raises(MeasurementError, match="garbled"):
        logic.read_count(text, "failures")


def test_repeated_or_early_count_fails():
    with pytest.raises(MeasurementError):
        logic.read_count("failures = 0\nfailures = 0\n", "failures")
    with pytest.raises(MeasurementError):
        logic.read_count("failures = 0\nslot 3: pad current 0 uA\n", "failures")


def test_parameters_follow_the_load_task():
    names = logic.parameter_names(LOAD_TASK)
    assert names == ["avdd", "rload", "units", "imain"]
    lines = logic.parameter_text(names).splitlines()
    assert lines[:2] == ["avdd 3.3", "rload 200"]
    assert len(lines) == 2 + 2 * 12
    assert lines[2:4] == ["units 32", f"imain {32 * logic.UNIT_MAIN:.9g}"]
    assert lines[-2:] == ["units 1", f"imain {logic.UNIT_MAIN:.9g}"]


def test_parameter_without_design_value_fails():
    with pytest.raises(MeasurementError, match="gfancy"):
        logic.parameter_text(["avdd", "gfancy"])
    with pytest.raises(MeasurementError):
        logic.parameter_names("module m; endmodule")


def test_missing_icarus_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(MeasurementError, match="iverilog is not installed"):
        logic.compile_verilog([logic.SEQUENCER], "tolvex_sequencer", "sequencer.vvp", tmp_path)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; logic a = ; endmodule\n")
    with pytest.raises(MeasurementError, match="iverilog failed"):
        logic.compile_verilog([broken], "broken", "broken.vvp", tmp_path)


def test_bench_end_to_end(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "tolvex.logic"], cwd=ROOT, env=environment, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["failures = 0", "unknowns = 0"]
    assert (tmp_path / "sequencer_tb.log").is_file() and (tmp_path / "reset_tb.log").is_file()
