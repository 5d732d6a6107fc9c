import numpy as np
import pytest

from tolvex import MeasurementError
from tolvex.characterize import basis_codes, segments_on
from tolvex.zout_bench import CHECK_CODES, extreme_codes, read_impedances, segment_admittances, summed, superposition_pct

BASE = np.array([1 / complex(200, -16e3), 1 / complex(210, -15e3)])


def steps(scale=1.0):
    """Per-segment admittances, unequal so that every code has its own impedance."""
    rng = np.random.default_rng(3)
    return [scale * np.array([complex(1e-8, 2e-8) * (1 + rng.random()), complex(-1e-8, 3e-8) * (1 + rng.random())])
            for _ in range(12)]


def table(codes, segment_steps):
    return {code: tuple(1 / (BASE + sum(step for step, on in zip(segment_steps, segments_on(code)) if on)))
            for code in codes}


def test_sum_reproduces_every_code():
    known = steps()
    base, found = segment_admittances(table(basis_codes(), known))
    assert base == pytest.approx(BASE)
    for code in (0, 31, 127, 170, 255):
        assert summed(code, base, found) == pytest.approx(table([code], known)[code], rel=1e-12)


def test_error_at_a_check_code_is_read_in_percent():
    known = steps()
    impedances = table(basis_codes() + CHECK_CODES, known)
    base, found = segment_admittances(impedances)
    assert superposition_pct(impedances, base, found, CHECK_CODES) == pytest.approx(0, abs=1e-9)
    outp, outn = impedances[170]
    impedances[170] = (outp, outn * 1.02)
    assert superposition_pct(impedances, base, found, CHECK_CODES) == pytest.approx(100 * 0.02 / 1.02, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_extremes_follow_the_admittance_in_both_directions(sign):
    # every segment lowers (or raises) both outputs' impedance, so codes 0 and 255 are the extremes
    uniform = [sign * np.array([complex(0, 1e-7), complex(0, 1e-7)]) * weight for weight in [32] * 7 + [16, 8, 4, 2, 1]]
    assert extreme_codes(BASE, uniform) == [0, 255]


def test_missing_basis_code_fails():
    impedances = table(basis_codes(), steps())
    del impedances[64]
    with pytest.raises(MeasurementError):
        segment_admittances(impedances)


def test_table_reading(tmp_path):
    path = tmp_path / "z.txt"
    path.write_text("0 200 -16000 210 -15000\n255 201 -16001 211 -15001\n")
    found = read_impedances(path)
    assert found[255] == (complex(201, -16001), complex(211, -15001))
    for text in ["0 200 -16000 210\n", "0 200 -16000 210 x\n", "0 1 1 1 1\n0 1 1 1 1\n", "256 1 1 1 1\n"]:
        path.write_text(text)
        with pytest.raises(MeasurementError):
            read_impedances(path)
    with pytest.raises(MeasurementError):
        read_impedances(tmp_path / "absent.txt")
