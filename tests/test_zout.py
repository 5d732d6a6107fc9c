import numpy as np
import pytest

from tolvex import MeasurementError
from tolvex.zout import read, variation_pct


def test_spread_of_the_worse_output():
    table = np.column_stack([np.full(256, 20e3), np.full(256, 20e3)])
    table[10, 0] = 23e3
    table[200, 1] = 18e3
    worst, spreads = variation_pct(table)
    assert spreads == pytest.approx([15.0, 100 * 2 / 18])
    assert worst == pytest.approx(15.0)


def test_order_of_outputs_does_not_matter():
    table = np.column_stack([np.full(4, 10e3), [10e3, 12e3, 10e3, 10e3]])
    assert variation_pct(table)[0] == pytest.approx(20.0)
    assert variation_pct(table[:, ::-1])[0] == pytest.approx(20.0)


def test_spread_is_against_the_minimum():
    table = np.column_stack([[10e3, 20e3], [10e3, 10e3]])
    assert variation_pct(table)[0] == pytest.approx(100.0)


@pytest.mark.parametrize("table", [np.ones((1, 2)), np.ones((5, 3)), [[1.0, 2.0], [np.nan, 1.0]], [[1.0, 0.0], [1.0, 1.0]]])
def test_bad_tables_fail(table):
    with pytest.raises(MeasurementError):
        variation_pct(table)


def test_file_must_hold_every_code(tmp_path):
    path = tmp_path / "zout.txt"
    path.write_text("".join(f"{code} 1e4 1e4\n" for code in range(255)))
    with pytest.raises(MeasurementError):
        read(str(path))
    path.write_text("".join(f"{code} 1e4 1e4\n" for code in range(256)))
    assert read(str(path)).shape == (256, 3)
    path.write_text("0 1e4 x\n")
    with pytest.raises(MeasurementError):
        read(str(path))
    with pytest.raises(MeasurementError):
        read(str(tmp_path / "absent.txt"))
