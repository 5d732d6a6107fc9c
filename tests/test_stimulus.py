import re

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
