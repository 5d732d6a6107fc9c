import numpy as np
import pytest

from tolvex import MeasurementError, NoValue, stimulus
from tolvex.testmux import UNIT_CURRENT, WINDOW, segment_errors, slot_mean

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


def test_slot_mean_is_a_time_average_of_a_drifting_current():
    # a ramp over the window, with nine points crowded into its first tenth and one at its end
    end = stimulus.slot_start(3)
    start, stop = end - WINDOW[0], end - WINDOW[1]
    time = np.concatenate(([0.0], np.linspace(start, start + 0.45e-9, 9), [stop, end]))
    ramp = 1e-6 * (time - start) / (stop - start)
    assert slot_mean(time, ramp, 2) == pytest.approx(0.5e-6, rel=1e-9)
    assert slot_mean(time, -ramp, 2) == pytest.approx(-0.5e-6, rel=1e-9)
    assert slot_mean(time, 1e-6 - ramp, 2) == pytest.approx(0.5e-6, rel=1e-9)


def test_slot_mean_needs_the_whole_window():
    end = stimulus.slot_start(3)
    time = np.linspace(0, end - WINDOW[0] + 1e-9, 100)
    with pytest.raises(MeasurementError):
        slot_mean(time, np.ones_like(time), 2)


def array_netlist(array_body):
    """A two-segment top around a dac_array body, with the ports the bench's instance gives."""
    return f"""
.subckt dac_array outp outn tpad gn0 gn1 vss
{array_body}
.ends
.subckt tolvex_top outp outn tpad vss
xarray outp outn tpad gn0 gn1 vss dac_array
.ends
xdut outp outn tpad 0 tolvex_top
"""


def test_tn_found_in_a_schematic_unit():
    from tolvex.stress import hv_devices
    from tolvex.testmux import tn_probes

    text = array_netlist("xu0 bn0 outn gn0 vss unit m=32\nxu1 bn1 outn gn1 vss unit m=16") + """
.subckt unit bn outn gn vss m=1
xtn outn gn bn vss sg13_hv_nmos w=1u l=0.45u m={m}
xtt tpad gn bn vss sg13_hv_nmos w=1u l=0.45u
.ends
"""
    probes = tn_probes(hv_devices(text), segments=2)
    assert probes == [["@n.xdut.xarray.xu0.xtn.nsg13_hv_nmos[ids]"], ["@n.xdut.xarray.xu1.xtn.nsg13_hv_nmos[ids]"]]


def test_extracted_tn_fingers_add_in_either_terminal_order():
    from tolvex.stress import hv_devices
    from tolvex.testmux import deck, tn_probes

    body = "\n".join([
        "xm0 bn0 gn0 outn vss sg13_hv_nmos w=1u l=0.45u m=32",
        "xm1 outn gn1 bn1 vss sg13_hv_nmos w=1u l=0.45u",
        "xm2 bn1 gn1 outn vss sg13_hv_nmos w=1u l=0.45u",
        "xm3 bn1 gn1 tpad vss sg13_hv_nmos w=1u l=0.45u",
    ])
    probes = tn_probes(hv_devices(array_netlist(body)), segments=2)
    assert probes[0] == ["@n.xdut.xarray.xm0.nsg13_hv_nmos[ids]"]
    assert sorted(probes[1]) == ["@n.xdut.xarray.xm1.nsg13_hv_nmos[ids]", "@n.xdut.xarray.xm2.nsg13_hv_nmos[ids]"]
    text = deck(probes, {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"})
    assert "let itn0 = @n.xdut.xarray.xm0.nsg13_hv_nmos[ids]\n" in text
    assert "let itn1 = @n.xdut.xarray.xm1.nsg13_hv_nmos[ids] + @n.xdut.xarray.xm2.nsg13_hv_nmos[ids]\n" in text


def test_missing_tn_fails():
    from tolvex.stress import hv_devices
    from tolvex.testmux import tn_probes

    body = "xm0 bn0 gn0 outn vss sg13_hv_nmos w=1u l=0.45u m=32\nxm1 bn1 gn1 tpad vss sg13_hv_nmos w=1u l=0.45u"
    with pytest.raises(MeasurementError, match="segment 1"):
        tn_probes(hv_devices(array_netlist(body)), segments=2)

def test_tn_on_an_extracted_branch_net_is_found():
    from tolvex.stress import hv_devices
    from tolvex.testmux import tn_probes

    body = "\n".join([
        "xm0 net_43_62 gn0 outn vss sg13_hv_nmos w=1u l=0.45u m=32",
        "xm1 outn gn1 net_5_7 vss sg13_hv_nmos w=1u l=0.45u m=16",
        "xm2 net_5_7 gt1 tpad vss sg13_hv_nmos w=1u l=0.45u",
    ])
    probes = tn_probes(hv_devices(array_netlist(body)), segments=2)
    assert probes == [["@n.xdut.xarray.xm0.nsg13_hv_nmos[ids]"], ["@n.xdut.xarray.xm1.nsg13_hv_nmos[ids]"]]


SEQUENCER_DECK = """* the sequencer's tsel in the test-mode sources
.param dvdd=1.2
vdvdd dvdd 0 {{dvdd}}
{sources}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 100p 500n 0 1n
wrdata tsel.dat {nodes}
quit
.endc
.end
"""


def test_sequencer_selects_each_segment_in_its_slot(tmp_path):
    from pathlib import Path

    from tolvex.spice import simulate
    from tolvex.stress import compile_sequencer
    from tolvex.waves import read_table

    compile_sequencer(tmp_path, Path(__file__).resolve().parent.parent)
    nodes = [f"v(tsel{segment})" for segment in range(stimulus.SEGMENTS)]
    simulate(SEQUENCER_DECK.format(sources=stimulus.test_sources(), nodes=" ".join(nodes)), tmp_path, "sequencer")
    table = read_table(tmp_path / "tsel.dat")
    for slot in range(2 * stimulus.SEGMENTS):
        # 1 ns after the slot's tclk edge, and where the testmux window opens
        for instant in (stimulus.slot_start(slot) + 1e-9, stimulus.slot_start(slot + 1) - WINDOW[0]):
            high = [segment for segment, node in enumerate(nodes) if np.interp(instant, table["time"], table[node]) > 0.6]
            assert high == ([slot // 2] if slot % 2 else []), f"slot {slot} at {instant * 1e9:.1f} ns"
    assert max(np.max(table[node][table["time"] < stimulus.slot_start(1)]) for node in nodes) < 1e-6
