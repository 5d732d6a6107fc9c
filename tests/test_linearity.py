import numpy as np
import pytest

from tolvex import MeasurementError, NoValue
from tolvex.linearity import dnl_inl, in_code_order, main, worst


def ramp(step=2.51e-3, count=256):
    return -0.32 + step * np.arange(count)


def test_ideal_ramp_is_linear():
    dnl, inl = dnl_inl(ramp())
    assert np.max(np.abs(dnl)) < 1e-9 and np.max(np.abs(inl)) < 1e-9


def test_one_wide_step():
    levels = ramp()
    levels[128:] += 2.51e-3
    dnl, inl = dnl_inl(levels)
    # the end-point LSB grows by 1/255
    assert dnl[127] == pytest.approx(2 * 255 / 256 - 1, rel=1e-9)
    assert worst(dnl) == (pytest.approx(dnl[127]), 127)
    assert worst(inl) == (pytest.approx(-127 / 256, rel=1e-6), 127)
    assert inl[128] == pytest.approx(127 / 256, rel=1e-6)


def test_falling_output_gives_the_same_figures():
    levels = ramp()
    levels[100] += 1e-3
    rising = dnl_inl(levels)
    falling = dnl_inl(-levels)
    assert np.allclose(rising[0], falling[0]) and np.allclose(rising[1], falling[1])


def test_worst_takes_magnitude_in_either_order():
    assert worst([0.3, -0.4]) == (-0.4, 1)
    assert worst([-0.4, 0.3]) == (-0.4, 0)
    assert worst([0.2, -0.1, 0.25]) == (0.25, 2)


def test_missing_code_halves_nothing_silently():
    levels = ramp()
    levels[50] = levels[49]
    dnl, _ = dnl_inl(levels)
    assert dnl[49] == pytest.approx(-1.0, abs=0.01)


@pytest.mark.parametrize("levels", [[], [1.0, 2.0], [0.0, np.nan, 1.0], [[0.0, 1.0], [2.0, 3.0]]])
def test_bad_sweeps_fail(levels):
    with pytest.raises(MeasurementError):
        dnl_inl(levels)


def test_flat_sweep_has_no_value():
    with pytest.raises(NoValue):
        dnl_inl(np.ones(256))


def gray(count=256):
    return np.array([step ^ (step >> 1) for step in range(count)])


def test_gray_order_gives_the_figures_of_code_order():
    levels = ramp()
    levels[31:] += 1e-3
    codes = gray()
    ordered = in_code_order(codes, levels[codes])
    assert np.array_equal(ordered, levels)
    assert np.allclose(dnl_inl(ordered)[0], dnl_inl(levels)[0])


def test_code_order_is_kept_either_way_round():
    assert list(in_code_order([1, 0, 2], [5.0, 4.0, 6.0], count=3)) == [4.0, 5.0, 6.0]
    assert list(in_code_order([0, 1, 2], [4.0, 5.0, 6.0], count=3)) == [4.0, 5.0, 6.0]


def test_codes_read_from_bit_levels_keep_their_order():
    codes = np.array([2 + 1e-12, 1 - 4e-15, 3e-15])
    assert list(in_code_order(codes, [6.0, 5.0, 4.0], count=3)) == [4.0, 5.0, 6.0]


@pytest.mark.parametrize("codes", [[0, 1, 1], [0, 1, 3], [0, 1], [0, 1.5, 2], [0, 1.002, 2], [0, 1, np.nan]])
def test_sweeps_that_miss_or_repeat_a_code_fail(codes):
    with pytest.raises(MeasurementError):
        in_code_order(codes, np.arange(len(codes), dtype=float), count=3)


def write_record(folder, codes, levels, header="code vdiff"):
    rows = "".join(f" {code:.15e}  {level:.15e}\n" for code, level in zip(codes, levels))
    (folder / "linearity.dat").write_text(f" {header}\n{rows}")


def test_record_of_plateau_ends_gives_the_figures(tmp_path, monkeypatch, capsys):
    levels = ramp()
    levels[128:] += 2.51e-3
    codes = np.arange(256) + 1e-13
    write_record(tmp_path, codes, levels)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_lsb"]) == pytest.approx(2 * 255 / 256 - 1, rel=1e-6)
    assert int(printed["dnl_code"]) == 128
    assert float(printed["inl_lsb"]) == pytest.approx(127 / 256, rel=1e-6)


@pytest.mark.parametrize("header", ["code level", "time vdiff"])
def test_record_without_its_columns_fails(tmp_path, monkeypatch, header):
    write_record(tmp_path, np.arange(256), ramp(), header)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        main()


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        main()
