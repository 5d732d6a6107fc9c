import numpy as np
import pytest

from tolvex import MeasurementError
from tolvex.stress import Device, device_stress, hv_devices, read_raw, worst

NETLIST = """
.subckt pair in out vdd vss w=1u
XN out in vss vss sg13_hv_nmos w={w} l=0.45u $ pull-down
XP out in vdd
+ vdd sg13_hv_pmos w=2u l=0.45u
XL out vss sg13_lv_nmos w=1u l=0.13u
.ends pair
.subckt top a y avdd vss
X1 a mid avdd vss pair
X2 mid y avdd vss pair w=2u
.ends
* xcomment a b c top
xdut a y avdd 0 top
"""


def write_raw(path, names, columns, points=None):
    points = len(columns[0]) if points is None else points
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack(columns).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_devices_are_flattened_with_hierarchical_nodes():
    devices = hv_devices(NETLIST)
    assert [device.name for device in devices] == ["xdut.x1.xn", "xdut.x1.xp", "xdut.x2.xn", "xdut.x2.xp"]
    assert devices[0] == Device("xdut.x1.xn", "nmos", "xdut.mid", "a", "0")
    assert devices[3] == Device("xdut.x2.xp", "pmos", "y", "xdut.mid", "avdd")


def test_a_netlist_without_hv_devices_gives_none():
    assert hv_devices(".subckt inv a y vdd vss\nXN y a vss vss sg13_lv_nmos w=1u\n.ends\nx1 a y vdd 0 inv\n") == []


def test_an_undefined_block_fails():
    with pytest.raises(MeasurementError):
        hv_devices(".subckt top a y vdd vss\nX1 a y vdd vss missing_block\n.ends\nxdut a y vdd 0 top\n")


@pytest.mark.parametrize("text", [
    ".subckt pair a b\nXN a b 0 0 sg13_hv_nmos\n",
    ".ends\n",
    ".subckt pair a b\nXN a b 0 sg13_hv_nmos\n.ends\nx1 a b pair\n",
    ".subckt pair a b\nXN a b 0 0 sg13_hv_nmos\n.ends\nx1 a pair\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(MeasurementError):
        hv_devices(text)


def test_known_stress_of_each_terminal():
    time = np.linspace(0, 1e-9, 11)
    waves = {"time": time, "g": np.full(11, 3.0), "s": np.linspace(0, 0.5, 11), "d": np.linspace(1.0, -0.2, 11)}
    stress, = device_stress([Device("m1", "nmos", "d", "g", "s")], waves)
    assert stress.gate_source == pytest.approx(3.0)
    assert stress.gate_drain == pytest.approx(3.2)
    assert stress.worst == pytest.approx(3.2)


def test_negative_gate_voltage_counts_by_magnitude():
    waves = {"time": np.arange(3.0), "d": np.array([3.4, 3.5, 3.1])}
    stress, = device_stress([Device("m1", "nmos", "d", "0", "0")], waves)
    assert stress.gate_drain == pytest.approx(3.5)
    assert stress.gate_source == 0.0


def test_worst_device_is_found_in_either_order():
    waves = {"time": np.arange(2.0), "a": np.array([0.0, 2.0]), "b": np.array([0.0, 3.1]), "c": np.array([0.0, 0.1])}
    devices = [Device("low", "nmos", "c", "a", "0"), Device("high", "pmos", "0", "b", "c")]
    assert worst(device_stress(devices, waves)).device.name == "high"
    assert worst(device_stress(devices[::-1], waves)).device.name == "high"
    assert worst(device_stress(devices, waves)).worst == pytest.approx(3.1)


def test_no_device_or_missing_node_fails():
    waves = {"time": np.arange(2.0), "a": np.zeros(2)}
    with pytest.raises(MeasurementError):
        device_stress([], waves)
    with pytest.raises(MeasurementError):
        device_stress([Device("m1", "nmos", "a", "b", "0")], waves)
    with pytest.raises(MeasurementError):
        worst([])


def test_raw_file_round_trip(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(xdut.n1)", "v(out)"], [np.arange(4.0), np.arange(4.0) * 2, np.ones(4)])
    waves = read_raw(path)
    assert sorted(waves) == ["out", "time", "xdut.n1"]
    assert waves["xdut.n1"] == pytest.approx([0, 2, 4, 6])


def test_short_raw_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(a)"], [np.arange(4.0), np.zeros(4)], points=5)
    with pytest.raises(MeasurementError):
        read_raw(path)


def test_text_or_missing_raw_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text("Title: test\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\ta\tvoltage\nValues:\n0 0 1\n")
    with pytest.raises(MeasurementError):
        read_raw(path)
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "absent.raw")


def test_sequencer_is_compiled_where_the_test_sources_load_it(tmp_path):
    from pathlib import Path

    from tolvex import stimulus
    from tolvex.stress import TEST_SOURCES, compile_sequencer

    compile_sequencer(tmp_path, Path(__file__).resolve().parent.parent)
    assert (tmp_path / stimulus.SEQUENCER_PROGRAM).is_file()
    assert "benches/stimulus/testmux.inc" in TEST_SOURCES


def test_sequencer_that_does_not_compile_fails(tmp_path):
    from tolvex.stress import compile_sequencer

    (tmp_path / "benches").mkdir()
    (tmp_path / "rtl").mkdir()
    (tmp_path / "benches" / "sequencer_cosim.sv").write_text("module sequencer_cosim; endmodule\n")
    (tmp_path / "rtl" / "tolvex_sequencer.sv").write_text("module tolvex_sequencer(\n")
    with pytest.raises(MeasurementError, match="iverilog failed"):
        compile_sequencer(tmp_path, tmp_path)
