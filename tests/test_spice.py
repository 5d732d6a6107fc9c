import pytest

from tolvex import MeasurementError
from tolvex.spice import bench_folder, simulate

DECK = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
print v(b)
quit
.endc
.end
"""


def test_deck_runs_and_its_log_is_kept(tmp_path):
    log = simulate(DECK, tmp_path, "divider")
    assert "v(b) = 7.500000e-01" in log
    assert (tmp_path / "divider.log").read_text() == log


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(MeasurementError, match="ngspice failed"):
        simulate(DECK.replace("print v(b)", "print v(nowhere)"), tmp_path, "broken")


def test_missing_variable_fails(tmp_path):
    with pytest.raises(MeasurementError, match="SIGNOFF_NETLIST"):
        bench_folder({"SIGNOFF_HEADER": "h", "SIGNOFF_DIR": str(tmp_path)})
    assert bench_folder({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path)}) == tmp_path
