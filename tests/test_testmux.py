import numpy as np
import pytest

from tolvex import MeasurementError, NoValue, stimulus
from tolvex.testmux import UNIT_CURRENT, segment_errors

TIME = np.linspace(0, stimulus.slot_start(2 * stimulus.SEGMENTS), 200001)


def record(pad_scale=None, leak=None, offset=0.0):
    """TN currents at nominal in every all-off slot, and the pad carrying a segment's current in its slot."""
    pad_scale = pad_scale or {}
    leak = leak or {}
    slot = np.floor((TIME - stimulus.FIRST_SLOT) / stimulus.SLOT).astype(int)
    pad = np.full_like(TIME, offset)
    normal = []
    for segment, weight in enumerate(stimulus.WEIGHTS):
        current = weight * UNIT_CURRENT
        mine = slot == 2 * segment + 1
        pad[mine] += current * pad_scale.get(segment, 1.0)
        normal.append(np.where(mine, current * leak.get(segment, 0.0), current))
    return pad, normal


def test_exact_copy_has_no_error():
    pad, normal = record()
    assert max(map(abs, segment_errors(TIME, pad, normal))) == pytest.approx(0.0, abs=1e-9)


def test_tn_left_on_shows_against_the_normal_current():
    # TN keeps 10 % of b0's current in its slot, so only 90 % reaches the pad
    pad, normal = record(pad_scale={11: 0.9}, leak={11: 0.1})
    errors = segment_errors(TIME, pad, normal)
    assert errors[11] == pytest.approx(-10.0, rel=1e-6)
    assert max(map(abs, errors[:11])) == pytest.approx(0.0, abs=1e-9)


def test_leakage_of_the_off_cascodes_is_taken_off():
    pad, normal = record(offset=67e-9)
    assert max(map(abs, segment_errors(TIME, pad, normal))) == pytest.approx(0.0, abs=1e-9)
    pad, normal = record(offset=67e-9, pad_scale={11: 0.99})
    assert segment_errors(TIME, pad, normal)[11] == pytest.approx(-1.0, rel=1e-6)


def test_sign_and_segment_of_either_order():
    pad, normal = record(pad_scale={0: 1.004, 7: 0.993})
    errors = segment_errors(TIME, pad, normal)
    assert errors[0] == pytest.approx(0.4, rel=1e-6)
    assert errors[7] == pytest.approx(-0.7, rel=1e-6)
    pad, normal = record(pad_scale={0: 0.993, 7: 1.004})
    errors = segment_errors(TIME, pad, normal)
    assert errors[0] == pytest.approx(-0.7, rel=1e-6)
    assert errors[7] == pytest.approx(0.4, rel=1e-6)


def test_implausible_pad_current_has_no_value():
    pad, normal = record(pad_scale={3: 1.25})
    with pytest.raises(NoValue):
        segment_errors(TIME, pad, normal)


def test_short_record_or_missing_segment_fails():
    pad, normal = record()
    with pytest.raises(MeasurementError):
        segment_errors(TIME[:1000], pad[:1000], [current[:1000] for current in normal])
    with pytest.raises(MeasurementError):
        segment_errors(TIME, pad, normal[:11])
