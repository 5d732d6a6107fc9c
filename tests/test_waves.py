import numpy as np
import pytest

from tolvex import MeasurementError
from tolvex.settling import crossing
from tolvex.waves import read_table


def write(path, rows):
    path.write_text(" time v(a)\n" + "".join(f" {time} {value}\n" for time, value in rows))
    return path


def test_table_reads_columns(tmp_path):
    table = read_table(write(tmp_path / "a.dat", [(0.0, 0.0), (1e-9, 0.5), (2e-9, 1.0)]))
    assert list(table) == ["time", "v(a)"]
    assert table["v(a)"][1] == 0.5


def test_time_printed_twice_keeps_the_later_row(tmp_path):
    # two steps closer than the printed digits, as eight-digit wrdata gave at 2.3903e-07
    rows = [(2.3902e-7, 0.0), (2.3903e-7, 0.2), (2.3903e-7, 0.4), (2.3904e-7, 1.0)]
    table = read_table(write(tmp_path / "a.dat", rows))
    assert np.array_equal(table["time"], [2.3902e-7, 2.3903e-7, 2.3904e-7])
    assert np.array_equal(table["v(a)"], [0.0, 0.4, 1.0])
    assert crossing(table["time"], table["v(a)"], 0.7, 0.0, True) == pytest.approx(2.39035e-7, rel=1e-9)


def test_time_running_backwards_fails(tmp_path):
    rows = [(0.0, 0.0), (2e-9, 0.5), (1e-9, 1.0)]
    with pytest.raises(MeasurementError, match="backwards"):
        read_table(write(tmp_path / "a.dat", rows))


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_table(tmp_path / "none.dat")
    (tmp_path / "bad.dat").write_text(" time v(a)\n 0 0\n 1e-9 x\n")
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "bad.dat")
