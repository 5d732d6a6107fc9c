import math

import numpy as np
import pytest

from tolvex import MeasurementError
from tolvex.spectrum import best_phase, sfdr_dbc, tone_codes

LENGTH, CYCLES = 128, 31


def tone(amplitude=1.0, harmonic=0.0, order=3):
    index = np.arange(LENGTH)
    angle = 2 * math.pi * CYCLES * index / LENGTH
    return amplitude * np.sin(angle) + harmonic * np.sin(order * angle + 0.3)


def test_harmonic_sets_the_figure():
    assert sfdr_dbc(tone(harmonic=10 ** (-50 / 20)), CYCLES) == pytest.approx(50.0, abs=0.01)


def test_a_factor_of_two_in_the_spur_moves_six_db():
    assert sfdr_dbc(tone(harmonic=2 * 10 ** (-50 / 20)), CYCLES) == pytest.approx(50.0 - 6.02, abs=0.01)


def test_aliased_harmonic_is_found():
    # 5 x 31 = 155 aliases to bin 27 of 128
    assert sfdr_dbc(tone(harmonic=10 ** (-42 / 20), order=5), CYCLES) == pytest.approx(42.0, abs=0.01)


def test_offset_and_gain_do_not_matter():
    record = tone(harmonic=10 ** (-50 / 20))
    assert sfdr_dbc(3.0 - 0.2 * record, CYCLES) == pytest.approx(50.0, abs=0.01)


def test_spur_above_the_tone_is_negative():
    index = np.arange(LENGTH)
    record = 0.1 * np.sin(2 * math.pi * CYCLES * index / LENGTH) + np.sin(2 * math.pi * 9 * index / LENGTH)
    assert sfdr_dbc(record, CYCLES) == pytest.approx(-20.0, abs=0.01)


def test_nyquist_bin_counts_at_its_own_power():
    # a tone of amplitude 1 holds 0.5, a Nyquist tone of amplitude 1e-3 holds 1e-6
    index = np.arange(LENGTH)
    record = np.sin(2 * math.pi * CYCLES * index / LENGTH) + 0.001 * np.cos(math.pi * index)
    assert sfdr_dbc(record, CYCLES) == pytest.approx(10 * math.log10(0.5 / 1e-6), abs=0.01)


def test_ideal_record_at_the_chosen_phase():
    phase, figure = best_phase(CYCLES, LENGTH, 60.0)
    assert figure >= 60.0
    assert sfdr_dbc(tone_codes(CYCLES, LENGTH, phase), CYCLES) == pytest.approx(figure)
    assert tone_codes(CYCLES, LENGTH, phase).min() >= 0 and tone_codes(CYCLES, LENGTH, phase).max() <= 255


@pytest.mark.parametrize("record, cycles", [
    (np.zeros(4), 1),
    (np.r_[tone()[:-1], np.nan], CYCLES),
    (tone(), 64),
    (tone(), 30.5),
    (np.zeros(LENGTH), CYCLES),
])
def test_bad_records_fail(record, cycles):
    with pytest.raises(MeasurementError):
        sfdr_dbc(record, cycles)
