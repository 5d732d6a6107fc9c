"""Gate-oxide stress of every hv device over the function and test-mode runs."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MeasurementError, run, stimulus
from .logic import compile_verilog
from .spice import bench_folder, simulate as run_deck

HV_DEVICES = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
# kit devices without an hv gate; any other subcircuit must be defined in the netlist read,
# so that no hv device hides in a block that was not found
KIT_LEAVES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "cparasitic",
              "dantenna", "dpantenna", "npn13g2", "npn13g2l", "npn13g2v"}
GROUND = {"0", "gnd"}
TSEL_PINS = " ".join(f"tsel{segment}" for segment in range(12))

DECK = """* stress, {run} run at {corner}
.include {header}
.include {netlist}
.include {root}/cells/tolvex_top.spice
{sources}
* At this tolerance peaks near 3 V read 5 mV low, against 0.3 V of margin, in 40 % of the
* time that the sign-off tolerance takes. trtol 50 rather than ngspice's 7 takes another 40 %
* off and moves the worst oxide voltage by 1.4 mV. The sequencer's bridges in the test-mode run
* are XSPICE devices, for which xtrtol sets trtol. At 50 it steps over the dips that each tsel
* edge leaves on the test cascode gates and reads the worst 67 mV below a run at 20 ps steps
* and reltol 1e-4, so it is 7 there, which reads 17 mV low.
.option reltol=1e-3 trtol=50
xdut d0 d1 d2 d3 d4 d5 d6 d7 clk ten {tsel_pins} iref outp outn tpad avdd dvdd 0 tolvex_top
cloadp outp 0 0.5p
cloadn outn 0 0.5p
.control
set xtrtol=7
set filetype=binary
save {nodes}
tran 1n {stop}
write {raw}
rusage all
quit
.endc
.end
"""

# normal mode: the function bench's supplies, pins and code sequence
FUNCTION_SOURCES = """.include {root}/benches/normal_mode.inc
.include {root}/benches/stimulus/function.inc
"""

# test mode: the testmux bench's supplies, pad and slots, with tsel from the sequencer's RTL
TEST_SOURCES = """vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{dvdd}}
iref avdd iref 100u
vtpad tpad_drive 0 {{vdd - 0.24}}
rtpad tpad_drive tpad 50
.include {root}/benches/stimulus/testmux.inc
"""
SEQUENCER_SOURCES = ["benches/sequencer_cosim.sv", "rtl/tolvex_sequencer.sv"]

RUNS = {"function": (FUNCTION_SOURCES, "259n"), "test": (TEST_SOURCES, "500n")}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Stress:
    device: Device
    gate_source: float
    gate_drain: float

    @property
    def worst(self):
        return max(self.gate_source, self.gate_drain)


def spice_lines(text):
    """Logical lines of a SPICE text in lower case, continuations joined and comments dropped."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s\$|\s;|^\$", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasurementError("a continuation line has nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def instance_nodes(words):
    """Nodes and the subcircuit name of an X line, parameters left off."""
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise MeasurementError(f"the instance {words[0]} names no nodes")
    return positional[:-1], positional[-1]


def read_circuit(text):
    """The subcircuits of a netlist as {name: (ports, instances)}, and the instances at the top."""
    subcircuits, top, current = {}, [], None
    for line in spice_lines(text):
        words = re.sub(r"\s*=\s*", "=", line).split()
        keyword = words[0]
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise MeasurementError(f"a subcircuit is opened inside another or has no name: {line}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif keyword.startswith("x"):
            (top if current is None else current[2]).append((keyword, *instance_nodes(words)))
    if current is not None:
        raise MeasurementError(f"the subcircuit {current[0]} is not closed")
    return subcircuits, top


def hv_devices(text):
    """Every sg13_hv device reached from the top-level instances, with its hierarchical nodes."""
    subcircuits, top = read_circuit(text)
    devices = []

    def expand(instances, path, mapping, depth):
        if depth > 20:
            raise MeasurementError(f"the hierarchy under {path} is deeper than 20 levels")
        for name, nodes, model in instances:
            full = f"{path}.{name}" if path else name
            local = [mapping.get(node, node if node in GROUND else f"{path}.{node}" if path else node) for node in nodes]
            if model in HV_DEVICES:
                if len(local) != 4:
                    raise MeasurementError(f"{full} has {len(local)} nodes, an hv device has 4")
                devices.append(Device(full, HV_DEVICES[model], local[0], local[1], local[2]))
            elif model in subcircuits:
                ports, children = subcircuits[model]
                if len(ports) != len(local):
                    raise MeasurementError(f"{full} gives {len(local)} nodes to {model}, which has {len(ports)} ports")
                expand(children, full, dict(zip(ports, local)), depth + 1)
            elif model not in KIT_LEAVES:
                raise MeasurementError(f"{full} instantiates {model}, which the netlist does not define")

    expand(top, "", {}, 0)
    return devices


def read_raw(path):
    """{node: waveform} from an ngspice binary raw file of one real transient."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", header))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path} gives no variable or point count") from None
    if "complex" in fields.get("Flags", "") or count < 2:
        raise MeasurementError(f"{path} is not a real transient with nodes")
    listing = header.split("\nVariables:", 1)[-1].strip().splitlines()
    names = [line.split()[1].lower() for line in listing if len(line.split()) >= 3]
    if len(names) != count or names[0] != "time":
        raise MeasurementError(f"{path} lists {len(names)} variables against {count}, or time is not first")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 2:
        raise MeasurementError(f"{path} holds {len(body)} bytes of data against {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {re.sub(r"^v\((.*)\)$", r"\1", name): values[:, column] for column, name in enumerate(names)}


def device_stress(devices, waves):
    """Largest |Vgs| and |Vgd| of each device over the waveforms."""
    if not devices:
        raise MeasurementError("no hv device to read")
    length = len(waves["time"])

    def wave(node):
        if node in GROUND:
            return np.zeros(length)
        if node not in waves:
            raise MeasurementError(f"the run saved no voltage of {node}")
        return waves[node]

    stresses = []
    for device in devices:
        gate = wave(device.gate)
        stresses.append(Stress(device, float(np.max(np.abs(gate - wave(device.source)))),
                               float(np.max(np.abs(gate - wave(device.drain))))))
    return stresses


def worst(stresses):
    if not stresses:
        raise MeasurementError("no device stress to compare")
    return max(stresses, key=lambda stress: stress.worst)


def simulate(name, sources, stop, devices, environment, folder):
    nodes = sorted({node for device in devices for node in (device.drain, device.gate, device.source)} - GROUND)
    root = Path.cwd()
    text = DECK.format(run=name, corner=environment.get("SIGNOFF_CORNER", "tt"), header=environment["SIGNOFF_HEADER"],
                       netlist=environment["SIGNOFF_NETLIST"], root=root, sources=sources.format(root=root),
                       tsel_pins=TSEL_PINS, nodes=" ".join(f"v({node})" for node in nodes), stop=stop,
                       raw=f"stress_{name}.raw")
    log = run_deck(text, folder, f"stress_{name}")
    seconds = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    return read_raw(folder / f"stress_{name}.raw"), float(seconds[1]) if seconds else float("nan")


def compile_sequencer(folder, root=None):
    """The sequencer for the test-mode sources, compiled into the run folder, where their d_cosim loads it."""
    root = Path(root or Path.cwd())
    compile_verilog([root / source for source in SEQUENCER_SOURCES], "sequencer_cosim", stimulus.SEQUENCER_PROGRAM, folder)


def top_text(environment):
    """The netlist as the bench sees it: the cells, the top level and the bench's own instance."""
    texts = [Path(environment["SIGNOFF_NETLIST"]).read_text(), Path("cells/tolvex_top.spice").read_text()]
    texts.append(f"xdut d0 d1 d2 d3 d4 d5 d6 d7 clk ten {TSEL_PINS} iref outp outn tpad avdd dvdd 0 tolvex_top\n")
    return "\n".join(texts)


def main():
    environment = os.environ
    folder = bench_folder(environment)
    devices = hv_devices(top_text(environment))
    if not devices:
        raise MeasurementError("the netlist holds no hv device")

    compile_sequencer(folder)
    results, seconds = {}, 0.0
    for name, (sources, stop) in RUNS.items():
        waves, analysis = simulate(name, sources, stop, devices, environment, folder)
        results[name] = device_stress(devices, waves)
        seconds += analysis

    for name, stresses in results.items():
        top = worst(stresses)
        print(f"{name}_oxide_v = {top.worst:.6g}")
        print(f"stress: {name} run, worst {top.device.name} ({top.device.kind}), "
              f"gate to source {top.gate_source:.4f} V, gate to drain {top.gate_drain:.4f} V")
    combined = [max(pair, key=lambda stress: stress.worst) for pair in zip(*results.values())]
    top = worst(combined)
    for kind in sorted(set(HV_DEVICES.values())):
        mine = [stress for stress in combined if stress.device.kind == kind]
        if mine:
            print(f"{kind}_oxide_v = {worst(mine).worst:.6g}")
            print(f"stress: worst {kind} {worst(mine).device.name}")
    print(f"devices = {len(devices)}")
    print(f"gate_source_v = {max(stress.gate_source for stress in combined):.6g}")
    print(f"gate_drain_v = {max(stress.gate_drain for stress in combined):.6g}")
    print(f"analysis_s = {seconds:.4g}")
    print(f"oxide_v = {top.worst:.6g}")


if __name__ == "__main__":
    run(main, "stress", ["oxide_v"])
