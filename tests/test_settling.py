import math

import numpy as np
import pytest

from tolvex import MeasurementError, NoValue
from tolvex.settling import crossing, settle_time

TAU = 200e-12


def step(start=1e-9, rising=True, points=20001):
    time = np.linspace(0, 6e-9, points)
    shape = np.where(time > start, 1 - np.exp(-(time - start) / TAU), 0.0)
    return time, (shape if rising else 1 - shape)


def test_exponential_settles_in_tau_log():
    time, value = step()
    assert settle_time(time, value, 1.0, 1e-3, 1e-9) == pytest.approx(TAU * math.log(1000), rel=1e-3)


def test_falling_step_settles_alike():
    time, value = step(rising=False)
    assert settle_time(time, value, 0.0, 1e-3, 1e-9) == pytest.approx(TAU * math.log(1000), rel=1e-3)


def test_twice_the_tolerance_saves_tau_log_two():
    time, value = step()
    tight = settle_time(time, value, 1.0, 1e-3, 1e-9)
    loose = settle_time(time, value, 1.0, 2e-3, 1e-9)
    assert tight - loose == pytest.approx(TAU * math.log(2), rel=1e-3)


def test_time_counts_from_the_given_edge():
    time, value = step(start=2e-9)
    assert settle_time(time, value, 1.0, 1e-3, 1.5e-9) == pytest.approx(0.5e-9 + TAU * math.log(1000), rel=1e-3)


def test_late_excursion_is_caught():
    time, value = step()
    value = value.copy()
    value[(time > 4e-9) & (time < 4.1e-9)] += 0.01
    assert settle_time(time, value, 1.0, 1e-3, 1e-9) == pytest.approx(3.1e-9, rel=1e-3)
    assert settle_time(time, value, 1.0, 1e-3, 1e-9, stop=3.9e-9) == pytest.approx(TAU * math.log(1000), rel=1e-3)


def test_never_settled_has_no_value():
    time, value = step()
    with pytest.raises(NoValue):
        settle_time(time, value, 1.1, 1e-3, 1e-9)


def test_crossing_direction_matters():
    time = np.linspace(0, 4e-9, 401)
    clock = np.where((time > 1e-9) & (time < 3e-9), 1.2, 0.0)
    assert crossing(time, clock, 0.6, 0.0, True) == pytest.approx(1.005e-9, abs=1e-12)
    assert crossing(time, clock, 0.6, 0.0, False) == pytest.approx(2.995e-9, abs=1e-12)
    with pytest.raises(NoValue):
        crossing(time, clock, 0.6, 3.5e-9, True)


@pytest.mark.parametrize("time, value", [
    ([0.0], [0.0]),
    ([0.0, 1e-9, 0.5e-9], [0.0, 1.0, 1.0]),
    ([0.0, 1e-9, 2e-9], [0.0, np.nan, 1.0]),
    ([0.0, 1e-9], [0.0, 1.0, 2.0]),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(MeasurementError):
        settle_time(time, value, 1.0, 1e-3, 0.0)


def test_start_outside_the_record_fails():
    time, value = step()
    with pytest.raises(MeasurementError):
        settle_time(time, value, 1.0, 1e-3, 7e-9)
