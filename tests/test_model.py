import math

import numpy as np
import pytest

from tolvex import MeasurementError, characterize, model, stimulus
from tolvex.sfdr import IDEAL_AGREEMENT, check_ideal_record, model_samples
from tolvex.spectrum import best_phase, tone_codes

UNIT_MAIN = 7.843e-6
UNIT_COMP = 1.569e-6
RLOAD = 200.0
CNEXT = 0.5e-12
CFIX = 0.3e-12
DELAY = 0.6e-9
RAMP = 20e-12


def parameters(comp=True, cmain=0.0, main=None):
    """Design values, with branch nodes so small that each cascode follows its current at once."""
    main = main or [weight * UNIT_MAIN for weight in stimulus.WEIGHTS]
    rows = [("avdd", 3.3), ("rload", RLOAD), ("cnext", CNEXT), ("vmid", 3.06), ("cfix", CFIX), ("gfix", 0.0),
            ("cmain", cmain), ("gmain", 0.0), ("ispec", 1.2e-6), ("v0", 1.6), ("slope", 0.05),
            ("cbranch", 1e-19), ("cbranch_off", 1e-19), ("comp", 1.0)]
    for k, weight in enumerate(stimulus.WEIGHTS):
        rows += [("units", weight), ("imain", main[k]), ("icomp", main[k] * UNIT_COMP / UNIT_MAIN),
                 ("delay_on", DELAY), ("delay_off", DELAY), ("transition", RAMP)]
    return rows


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def play(compiled, folder, rows, codes, offsets, comp=True):
    path = folder / "test.params"
    characterize.write_parameters(rows, path, comp=comp)
    edges = np.array([stimulus.rising_edge(index) for index in range(len(codes))])
    values, played = model.replay(compiled, path, edges, codes, edges + np.array(offsets), folder, "test")
    assert list(played) == list(codes)
    return values


def test_current_step_into_r_and_c(compiled, tmp_path):
    # b0 turns on: main minus complementary current moves from outn to outp, through 200 ohm and its capacitance
    tau = RLOAD * (CNEXT + CFIX)
    switched = DELAY + RAMP / 2
    offsets = [3.5e-9, switched + tau, 3.5e-9]
    values = play(compiled, tmp_path, parameters(), [0, 1, 1], offsets)
    step = 2 * (UNIT_MAIN - UNIT_COMP) * RLOAD
    assert values[1] - values[0] == pytest.approx(step * (1 - math.exp(-1)), rel=0.01)
    assert values[2] - values[0] == pytest.approx(step, rel=1e-3)


def test_step_without_complementary_current(compiled, tmp_path):
    values = play(compiled, tmp_path, parameters(), [0, 1], [3.5e-9, 3.5e-9], comp=False)
    assert values[1] - values[0] == pytest.approx(2 * UNIT_MAIN * RLOAD, rel=1e-3)


def test_conducting_units_slow_the_output(compiled, tmp_path):
    # at code 255 every main current is on outp, which then carries 255 more units of capacitance
    tau = RLOAD * (CNEXT + CFIX)
    quick = play(compiled, tmp_path, parameters(), [0, 255], [3.5e-9, DELAY + RAMP / 2 + tau])
    slow = play(compiled, tmp_path, parameters(cmain=2e-15), [0, 255], [3.5e-9, DELAY + RAMP / 2 + tau])
    assert abs(slow[1] - slow[0]) < abs(quick[1] - quick[0])


@pytest.mark.parametrize("heavy", [3, 9])
def test_segment_weight_follows_its_current(compiled, tmp_path, heavy):
    main = [weight * UNIT_MAIN for weight in stimulus.WEIGHTS]
    main[heavy] *= 1.5
    codes = [0, 32 * (heavy + 1) if heavy < 7 else 1 << (11 - heavy), 32 * heavy if heavy < 7 else 0]
    values = play(compiled, tmp_path, parameters(main=main), codes, [3.5e-9] * 3)
    expected = 2 * (main[heavy] - main[heavy] * UNIT_COMP / UNIT_MAIN) * RLOAD
    assert values[1] - values[2] == pytest.approx(expected, rel=1e-3)


def test_missing_parameter_file_fails(compiled, tmp_path):
    edges = np.array([stimulus.rising_edge(0)])
    with pytest.raises(MeasurementError):
        model.replay(compiled, tmp_path / "absent.params", edges, [0], edges + 3.5e-9, tmp_path, "absent")


def test_garbled_parameter_file_fails(compiled, tmp_path):
    path = tmp_path / "garbled.params"
    path.write_text("avdd 3.3\nrload two hundred\n")
    edges = np.array([stimulus.rising_edge(0)])
    with pytest.raises(MeasurementError):
        model.replay(compiled, path, edges, [0], edges + 3.5e-9, tmp_path, "garbled")


def test_record_must_rise_and_sample_after_its_edge(tmp_path):
    with pytest.raises(MeasurementError):
        model.write_record(tmp_path / "r", [4e-9, 3e-9], [0, 1], [8e-9, 9e-9])
    with pytest.raises(MeasurementError):
        model.write_record(tmp_path / "r", [3e-9, 7e-9], [0, 1], [6e-9, 6e-9])
    with pytest.raises(MeasurementError):
        model.write_record(tmp_path / "r", [3e-9], [256], [6e-9])


def operating_points(main, ratio, in_phase=False):
    """Output currents at the basis codes of an array with the given segment main currents."""
    rows = {}
    for code in characterize.basis_codes():
        on = characterize.segments_on(code)
        outp = outn = 0.0
        for k, current in enumerate(main):
            comp = ratio * current
            if in_phase:
                outp, outn = (outp + current + comp, outn) if on[k] else (outp, outn + current + comp)
            else:
                outp, outn = (outp + current, outn + comp) if on[k] else (outp + comp, outn + current)
        rows[str(code)] = [outp, outn, 3.0, 3.0]
    return rows


@pytest.mark.parametrize("order", [1, -1])
def test_segment_currents_in_both_orders(order):
    main = np.array([weight * UNIT_MAIN for weight in stimulus.WEIGHTS])
    main[2], main[8] = main[2] * (1 + 0.02 * order), main[8] * (1 - 0.03 * order)
    found_main, found_comp = characterize.segment_currents(operating_points(main, 0.2))
    assert found_main == pytest.approx(main, rel=1e-9)
    assert found_comp == pytest.approx(0.2 * main, rel=1e-9)


def test_in_phase_complementary_currents_read_as_none():
    main = np.array([weight * UNIT_MAIN for weight in stimulus.WEIGHTS])
    found_main, found_comp = characterize.segment_currents(operating_points(main, 0.2, in_phase=True))
    assert found_main == pytest.approx(1.2 * main, rel=1e-9)
    assert np.all(found_comp == 0)


def test_segment_currents_refuse_a_missing_code():
    rows = operating_points([weight * UNIT_MAIN for weight in stimulus.WEIGHTS], 0.2)
    del rows["64"]
    with pytest.raises(MeasurementError):
        characterize.segment_currents(rows)


def test_cascode_fit_recovers_its_parameters():
    gate_source = np.linspace(0.7, 1.0, 14)
    current = 1.2e-6 * np.log1p(np.exp((gate_source - 0.84) / 0.05)) ** 2
    ispec, vth, slope = characterize.fit_cascode(gate_source, current)
    assert ispec == pytest.approx(1.2e-6, rel=0.03)
    assert vth == pytest.approx(0.84, abs=2e-3)
    assert slope == pytest.approx(0.05, abs=1e-3)


def switching_table(path, on_delay, off_delay):
    time = np.linspace(0, stimulus.rising_edge(2) + 1e-9, 20001)
    clock = np.where(((time - stimulus.FIRST_FALL) % stimulus.PERIOD) < stimulus.PERIOD / 2, 0.0, 1.2)
    up, down = stimulus.rising_edge(1) + on_delay, stimulus.rising_edge(2) + off_delay
    gate = np.where(time < up, -0.3, 0.3)
    gate = np.clip(-0.3 + 0.6 * (time - up + 0.1e-9) / 0.2e-9, -0.3, 0.3) * (time < down) \
        + np.clip(0.3 - 0.6 * (time - down + 0.1e-9) / 0.2e-9, -0.3, 0.3) * (time >= down)
    columns = {"time": time, "clk": clock, "g0": gate}
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{columns[name][i]:.15e}" for name in columns)
                                                        for i in range(len(time))) + "\n")


@pytest.mark.parametrize("on_delay, off_delay", [(0.6e-9, 0.7e-9), (0.7e-9, 0.6e-9)])
def test_switching_delays_in_both_orders(tmp_path, on_delay, off_delay):
    switching_table(tmp_path / "switching.dat", on_delay, off_delay)
    (on, off, ramp), = characterize.switching(tmp_path / "switching.dat", segments=1)
    # the clock edge of the table is a step, so its 50 % point lies within one time point
    assert on == pytest.approx(on_delay, abs=2e-12)
    assert off == pytest.approx(off_delay, abs=2e-12)
    assert ramp == pytest.approx(0.2e-9, rel=0.02)


def test_switching_refuses_a_missing_column(tmp_path):
    (tmp_path / "switching.dat").write_text("time clk\n0 0\n1e-9 1.2\n")
    with pytest.raises(MeasurementError):
        characterize.switching(tmp_path / "switching.dat", segments=1)


def test_ideal_record_check():
    phase, ideal = best_phase(31, 128, 60.0)
    codes = tone_codes(31, 128, phase)
    check_ideal_record(codes, 31, ideal)
    shifted = tone_codes(31, 128, phase + 2 * math.pi / 3600)
    with pytest.raises(MeasurementError):
        check_ideal_record(shifted, 31, ideal)
    with pytest.raises(MeasurementError):
        check_ideal_record(codes, 31, ideal + 10 * IDEAL_AGREEMENT)


def test_played_codes_must_match(compiled, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "replay", lambda *args: (np.zeros(5), np.array([0, 1, 2, 3, 5])))
    with pytest.raises(MeasurementError):
        model_samples(compiled, tmp_path / "p", [], [0, 1, 2, 3, 4], [], tmp_path, "x")
