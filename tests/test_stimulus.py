import re

import pytest

from tolvex import stimulus


def pwl_points(line):
    values = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [(float(time), value) for time, value in zip(values[::2], values[1::2])]


def level_at(points, time):
    """The source's level at a plateau's end, where every ramp has finished."""
    level = points[0][1]
    for point_time, value in points:
        if point_time <= time:
            level = value
    return 1 if level == "{dvdd}" else 0


def linearity_codes():
    sources = [line for line in stimulus.linearity_sources().splitlines() if line.startswith("vd")]
    points = [pwl_points(line) for line in sources]
    ends = [(index + 2) * stimulus.LINEARITY_PLATEAU - 1e-12 for index in range(256)]
    return [sum(level_at(points[bit], end) << bit for bit in range(8)) for end in ends], points


def test_sweep_visits_every_code_once():
    codes, _ = linearity_codes()
    assert sorted(codes) == list(range(256))
    assert codes[:4] == [0, 1, 3, 2]


def test_each_step_changes_one_bit():
    codes, _ = linearity_codes()
    for before, after in zip(codes, codes[1:]):
        assert bin(before ^ after).count("1") == 1


def test_ramps_and_marks_follow_each_edge():
    _, points = linearity_codes()
    plateau, ramp = stimulus.LINEARITY_PLATEAU, stimulus.LINEARITY_RAMP
    # bit 0 leaves code 0 at the end of the lead-in, bit 7 once, halfway through the sweep
    assert [round((time - 2 * plateau) * 1e12) for time, _ in points[0][1:4]] == [0, round(ramp * 1e12), 1000]
    edge = 129 * plateau
    assert [round((time - edge) * 1e12) for time, _ in points[7][1:]] == [0, 500, 1000, 1500, 2000, 2500]
    assert [value for _, value in points[7][1:]] == ["0"] + ["{dvdd}"] * 5


def source_line(name):
    return next(line for line in stimulus.test_sources().splitlines() if line.startswith(name + " "))


def test_tclk_rises_at_each_slot_start():
    words = re.search(r"pulse\((.*)\)", source_line("vtclk")).group(1).split()
    low, high, delay, rise, fall, width, period = words
    assert (low, high) == ("0", "{dvdd}")
    first = float(delay) + float(rise) / 2
    assert first == pytest.approx(stimulus.slot_start(0), abs=1e-15)
    assert float(period) == pytest.approx(stimulus.SLOT, abs=1e-15)
    assert first + 23 * float(period) == pytest.approx(stimulus.slot_start(23), abs=1e-15)


def test_reset_is_released_before_ten_rises_and_ten_before_tclk():
    points = pwl_points(source_line("vtrst"))
    assert points[0][1] == "{dvdd}" and points[-1][1] == "{dvdd}"
    released = points[-1][0]
    assert 0 < points[2][0] < released < stimulus.TEST_ENABLE < stimulus.slot_start(0)
    assert [value for _, value in points] == ["{dvdd}", "{dvdd}", "0", "0", "{dvdd}"]


def test_sequencer_drives_each_tsel_through_the_source_resistance():
    lines = stimulus.test_sources().splitlines()
    assert not [line for line in lines if line.startswith("vtsel")]
    cosim = source_line("asequencer")
    outputs = re.findall(r"\[([^]]*)\]", cosim)[1].split()
    # the cosimulation's output vector starts at its most significant bit
    assert outputs == [f"tsel{segment}_digital" for segment in range(11, -1, -1)]
    bridge = re.findall(r"\[([^]]*)\]", source_line("asequencer_drive"))
    assert [name.replace("_digital", "_drive") for name in bridge[0].split()] == bridge[1].split()
    for segment in range(stimulus.SEGMENTS):
        assert f"rtsel{segment} tsel{segment}_drive tsel{segment} {stimulus.SOURCE_OHMS}" in lines
    assert f'sim_args=["{stimulus.SEQUENCER_PROGRAM}"]' in stimulus.test_sources()
