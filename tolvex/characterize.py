"""Block simulations that give the real-number model its parameters at one corner."""

import math
import re
from pathlib import Path

import numpy as np

from . import MeasurementError, stimulus
from .settling import crossing
from .spice import simulate, whole_converter
from .waves import read_table

SEGMENTS = stimulus.SEGMENTS
WEIGHTS = stimulus.WEIGHTS
# b4, whose branch nodes keep their schematic names in the drawing
PROBED = 7
PROBED_CODE = 16
NEXT_STAGE = 0.5e-12
AC_BRANCH = 1e9
AC_OUTPUT = 50e6
# the injection takes over up to almost all of the branch current
ALMOST_ALL_MAIN = 0.998
SWEEP_STEPS = 200
ALMOST_ALL = 0.99
LEAKAGE = 1e-6
FIT_SLOPES = np.linspace(0.02, 0.2, 91)

# normal mode: every TN gate on vbt and every test cascode's gate on vlo
ARRAY_PORTS = ("outp outn tpad " + " ".join(f"s{k}" for k in range(SEGMENTS)) + " "
               + " ".join(f"sb{k}" for k in range(SEGMENTS)) + " " + " ".join(["vbt"] * SEGMENTS) + " "
               + " ".join(["vlo"] * SEGMENTS) + " vbn vbc vbt vlo")


def basis_codes():
    """Code 0, each binary bit alone, then each thermometer segment on top of the ones below it."""
    return [0] + [1 << bit for bit in range(5)] + [32 * (k + 1) for k in range(7)]


def segments_on(code):
    """The segments that a code turns on, t0 to t6 then b4 to b0."""
    return [k < code >> 5 for k in range(7)] + [bool(code >> (4 - b) & 1) for b in range(5)]


def probe_subckt(netlist, cell, nodes):
    """A copy of cell, named cell_probe, with the given internal nodes brought out as extra ports."""
    text = Path(netlist).read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*$", text)
    if not match:
        raise MeasurementError(f"{netlist} has no subcircuit {cell}")
    body = match.group(2)
    for node in nodes:
        if not re.search(rf"(?m)\s{node}(\s|$)", body):
            raise MeasurementError(f"{cell} in {netlist} has no node {node}")
    return f".subckt {cell}_probe {match.group(1).strip()} {' '.join(nodes)}\n{body}.ends {cell}_probe\n"


def switch_sources():
    """Each segment's gates at the rails of the real bias: s on vsh and sb on vsl for a segment that is on."""
    lines = ["vcode code 0 0"]
    for k, on in enumerate(_on_expressions()):
        lines += [f"bon{k} on{k} 0 v = {on}",
                  f"bs{k} s{k} 0 v = v(vsl) + v(on{k}) * (v(vsh) - v(vsl))",
                  f"bsb{k} sb{k} 0 v = v(vsh) - v(on{k}) * (v(vsh) - v(vsl))"]
    return "\n".join(lines) + "\n"


def _on_expressions():
    # the code is read 0.001 high so that floor never sits on an integer
    code = "(v(code) + 0.001)"
    thermometer = [f"u(floor({code} / 32) - {k} - 0.5)" for k in range(7)]
    binary = [f"floor({code} / {1 << b}) - 2 * floor({code} / {2 << b})" for b in (4, 3, 2, 1, 0)]
    return thermometer + binary


BIAS_DECK = """* model parameters at {corner}: bias levels
.include {header}
.include {netlist}
vavdd avdd 0 {{vdd}}
iref avdd iref 100u
xbias iref vbn vbc vbt vlo vsh vls vsl avdd 0 bias

.control
op
echo "$&v(vbn) $&v(vbc) $&v(vbt) $&v(vlo) $&v(vsh) $&v(vsl)" > bias.txt
rusage all
quit
.endc
.end
"""

# The array draws no dc current from its bias and gate nets, so the levels of the real bias block,
# solved on their own, hold it exactly at dc. The array and the bias in one deck need several
# thousand gmin steps at each operating point.
HEAD = """* model parameters at {corner}: {what}
.include {header}
.include {netlist}
.include probe.spice
vavdd avdd 0 {{vdd}}
vvbn vbn 0 {levels[0]:.9g}
vvbc vbc 0 {levels[1]:.9g}
vvbt vbt 0 {levels[2]:.9g}
vvlo vlo 0 {levels[3]:.9g}
vvsh vsh 0 {levels[4]:.9g}
vvsl vsl 0 {levels[5]:.9g}
{switches}
xarray {ports} 0 bp{probed} bn{probed} {cell}_probe
vtpad tpad 0 {{vdd - 0.24}}
{nodesets}
"""


def array_nodes(probed=PROBED):
    """The array's internal nodes by their names in the deck, with each node's kind."""
    nodes = []
    for k in range(SEGMENTS):
        for suffix in (["a", "b"] if k < 7 else [""]):
            for kind in ("na", "nc", "nca", "ncc", "bp", "bn"):
                name = f"{kind}{k}" if kind in ("bp", "bn") and k == probed else f"xarray.{kind}{k}{suffix}"
                nodes.append((name, kind))
    return nodes


def nodesets(levels, start=None):
    """Every internal node of the array near its level, so that each operating point starts close: the solution at
    code 0 where there is one, else guesses from the bias levels of the corner."""
    if start is None:
        vbn, vbc, vbt, vlo, vsh, vsl = levels
        guess = {"na": vbc - vbn, "nc": vsh - vbn, "nca": vbc - vbn, "ncc": vsh - vbn, "bp": vbt - vbn, "bn": vbt - vbn}
        start = {name: guess[kind] for name, kind in array_nodes()}
    names = [name for name, _ in array_nodes()]
    return "\n".join(".nodeset " + " ".join(f"v({name})={start[name]:.6g}" for name in names[i:i + 6])
                     for i in range(0, len(names), 6))


# loads through ammeters, so the array's current into each output is read directly
LOADS = """vmp loadp outp 0
vmn loadn outn 0
xloadp avdd loadp 0 rppd w=10u l=7.43u
xloadn avdd loadn 0 rppd w=10u l=7.43u"""

WEIGHTS_DECK = """{head}
""" + LOADS + """
iinject avdd bp{probed} dc 0 ac 0

.control
shell rm -f weights.txt
{weights}
rusage all
quit
.endc
.end
"""

START_DECK = """{head}
""" + LOADS + """

.control
op
{prints}
rusage all
quit
.endc
.end
"""

# An operating point solved from the nodesets alone fails to converge at fast_cold once the injection
# takes most of the branch current, so the injection is swept from none, each point from the last.
BRANCH_DECK = """{head}
""" + LOADS + """
iinject avdd bp{probed} dc 0

.control
set wr_singlescale
alter vcode dc = {probed_code}
dc iinject 0 {stop:.6g} {step:.6g}
wrdata branch.txt v(bp{probed}) v(vbt) i(vmp)
rusage all
quit
.endc
.end
"""

ADMITTANCE_DECK = """{head}
* outputs held at mid-scale without their loads, one of them carrying the ac drive at a time
vmp outp 0 dc {{vdd - 0.24}} ac 0
vmn outn 0 dc {{vdd - 0.24}} ac 0
iinject avdd bp{probed} dc 0 ac 0

.control
shell {remove}
{cases}
rusage all
quit
.endc
.end
"""

TRANSIENT_DECK = """* model parameters at {corner}: switching instants of every segment
{converter}
* as in the sfdr bench, trtol 100 and chgtol 3e-14 C take longer steps where nothing switches; they
* move the delays by 3 ps at fast_cold and take 18 % fewer iterations
.option chgtol=3e-14 trtol=100

.control
set wr_vecnames
set wr_singlescale
set numdgt=15
save v(clk) {saves}
tran 20p {stop:.6g} 0 50p
{lets}
wrdata switching.dat clk {columns}
rusage all
quit
.endc
.end
"""

# a full-scale step up and back down
SWITCHING_CODES = [0, 255, 0]


def _head(environment, cell, what, levels, start=None):
    return HEAD.format(corner=environment.get("SIGNOFF_CORNER", "tt"), what=what, header=environment["SIGNOFF_HEADER"],
                       netlist=environment["SIGNOFF_NETLIST"], switches=switch_sources(), ports=ARRAY_PORTS,
                       probed=PROBED, cell=cell, levels=levels, nodesets=nodesets(levels, start))


def starting_point(environment, cell, levels, folder):
    """The array's internal nodes at code 0, from guesses, for the nodesets of every later deck of the cell."""
    prints = "\n".join(f'echo "{name} $&v({name})" >> start_{cell}.txt' for name, _ in array_nodes())
    text = START_DECK.format(head=_head(environment, cell, "operating point at code 0", levels), prints=prints)
    (Path(folder) / f"start_{cell}.txt").unlink(missing_ok=True)
    simulate(text, folder, f"model_start_{cell}")
    found = read_rows(Path(folder) / f"start_{cell}.txt", 1)
    missing = [name for name, _ in array_nodes() if name not in found]
    if missing:
        raise MeasurementError(f"the operating point at code 0 gives no voltage for {', '.join(missing[:3])}")
    return {name: values[0] for name, values in found.items()}


def bias_levels(environment, folder):
    """vbn, vbc, vbt, vlo, vsh and vsl of the bias block at the corner."""
    simulate(BIAS_DECK.format(corner=environment.get("SIGNOFF_CORNER", "tt"), header=environment["SIGNOFF_HEADER"],
                              netlist=environment["SIGNOFF_NETLIST"]), folder, "model_bias")
    rows = list(read_rows_ordered(Path(folder) / "bias.txt", 6))
    if len(rows) != 1:
        raise MeasurementError(f"{folder}/bias.txt holds {len(rows)} rows where one was expected")
    return rows[0]


def weights_deck(environment, cell, levels, start):
    weights = "\n".join(f"alter vcode dc = {code}\nop\n"
                        f"echo \"{code} $&i(vmp) $&i(vmn) $&v(loadp) $&v(loadn)\" >> weights.txt" for code in basis_codes())
    return WEIGHTS_DECK.format(head=_head(environment, cell, "segment currents", levels, start), probed=PROBED, weights=weights)


def branch_deck(environment, cell, levels, start, main):
    """Injection into the probed branch node at the main current, from none up to almost all of it."""
    return BRANCH_DECK.format(head=_head(environment, cell, "branch characteristic", levels, start), probed=PROBED,
                              probed_code=PROBED_CODE, stop=ALMOST_ALL_MAIN * main, step=ALMOST_ALL_MAIN * main / SWEEP_STEPS)


def ac_branch(name, code, injected):
    return [f"alter vcode dc = {code}", f"alter iinject dc = {injected:.6g}", "alter iinject ac = 1",
            f"ac lin 1 {AC_BRANCH:g} {AC_BRANCH:g}",
            f"let y = 1 / v(bp{PROBED})", "let yr = real(y)", "let yi = imag(y)",
            f"echo \"branch_{name} $&yr $&yi\" >> admittance.txt", "destroy all",
            "alter iinject ac = 0", "alter iinject dc = 0"]


def admittance_deck(environment, cell, levels, start):
    """Y of the probed branch node at the main and the complementary current, and of each output."""
    lines = ac_branch("main", PROBED_CODE, 0.0) + ac_branch("comp", 0, 0.0)
    for name, code in [("code0", 0), ("code255", 255)]:
        lines += [f"alter vcode dc = {code}"]
        for port, source in (("p", "vmp"), ("n", "vmn")):
            lines += [f"alter {source} ac = 1", f"ac lin 1 {AC_OUTPUT:g} {AC_OUTPUT:g}",
                      f"let y = -i({source})", "let yr = real(y)", "let yi = imag(y)",
                      f"echo \"{name}_{port} $&yr $&yi\" >> admittance.txt",
                      "destroy all", f"alter {source} ac = 0"]
    return ADMITTANCE_DECK.format(head=_head(environment, cell, "branch and output admittance", levels, start), probed=PROBED,
                                  cases="\n".join(lines), remove="rm -f admittance.txt")


def idle_branch_deck(environment, cell, levels, start, comp, voltage):
    """Y of the probed branch node with almost no current, started from the voltage that the sweep found."""
    start = {**start, f"bp{PROBED}": voltage}
    return ADMITTANCE_DECK.format(head=_head(environment, cell, "branch admittance at almost no current", levels, start),
                                  probed=PROBED, cases="\n".join(ac_branch("none", 0, ALMOST_ALL * comp)), remove="true")


def transient_deck(environment):
    saves = " ".join(f"v(xdut.s{k}) v(xdut.sb{k})" for k in range(SEGMENTS))
    lets = "\n".join(f"let g{k} = v(xdut.s{k}) - v(xdut.sb{k})" for k in range(SEGMENTS))
    columns = " ".join(f"g{k}" for k in range(SEGMENTS))
    # the gates turn off more than 1 ns after the edge at slow_hot
    stop = stimulus.rising_edge(len(SWITCHING_CODES) - 1) + 2e-9
    sources = stimulus.include(SWITCHING_CODES, "switching codes")
    return TRANSIENT_DECK.format(corner=environment.get("SIGNOFF_CORNER", "tt"), converter=whole_converter(environment, sources),
                                 saves=saves, lets=lets, columns=columns, stop=stop)


def read_rows(path, columns):
    """{first word: the numbers after it} from rows of a name and the given number of columns."""
    rows = {}
    for words in _rows(path, columns + 1, first=1):
        rows[words[0]] = [float(word) for word in words[1:]]
    return rows


def segment_currents(rows):
    """Main and complementary current of each segment from the operating points at the basis codes.

    A segment that turns on moves main minus complementary current from outn to outp. Code 0 puts every
    complementary current on outp and every main current on outn, and their ratio, the same for every
    segment by design, splits each step.
    """
    for code in basis_codes():
        if str(code) not in rows:
            raise MeasurementError(f"no operating point at code {code}")
    current = {code: np.array(rows[str(code)][:2]) for code in basis_codes()}
    step = []
    for k in range(SEGMENTS):
        if k < 7:
            upper, lower = 32 * (k + 1), 32 * k
        else:
            upper, lower = 1 << (11 - k), 0
        change = current[upper] - current[lower]
        step.append((change[0] - change[1]) / 2)
    step = np.array(step)
    comp_total, main_total = current[0]
    # an array whose complementary currents follow the main ones leaves outp empty at code 0
    if abs(comp_total) < LEAKAGE * main_total:
        comp_total = 0.0
    if not 0 <= comp_total < main_total:
        raise MeasurementError(f"code 0 gives {comp_total:.4g} A on outp and {main_total:.4g} A on outn")
    if np.any(step <= 0):
        raise MeasurementError(f"a segment's step is not positive: {step}")
    ratio = comp_total / main_total
    main = step / (1 - ratio)
    return main, ratio * main


def fit_cascode(gate_source, current):
    """ispec, vth and slope of i = ispec ln(1 + exp((vgs - vth) / slope))^2, least squares in sqrt(i).

    For a given slope and ispec, vth follows from each point, so the fit searches slope and ispec on a grid
    that narrows around the best point three times.
    """
    gate_source = np.asarray(gate_source, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(current) < 4 or gate_source.shape != current.shape or np.any(current <= 0):
        raise MeasurementError("the cascode fit needs four positive currents or more")
    root = np.sqrt(current)

    def error(slope, scale):
        with np.errstate(over="ignore"):
            argument = np.expm1(root / scale)
        if not np.all(np.isfinite(argument)):
            return math.inf, math.nan
        vth = np.mean(gate_source - slope * np.log(argument))
        fitted = scale * np.log1p(np.exp((gate_source - vth) / slope))
        return float(np.sum(((fitted - root) / root) ** 2)), vth

    slopes, scales = FIT_SLOPES, np.geomspace(root.min() / 50, root.max(), 100)
    for _ in range(4):
        best = min(((error(slope, scale)[0], slope, scale) for slope in slopes for scale in scales))
        if not math.isfinite(best[0]):
            raise MeasurementError("the cascode characteristic could not be fitted")
        _, slope, scale = best
        slopes = np.linspace(slope * 0.95, slope * 1.05, 41)
        scales = np.geomspace(scale / 1.1, scale * 1.1, 41)
    return scale ** 2, error(slope, scale)[1], slope


def switching(path, segments=SEGMENTS):
    """Clock-to-crossing delay of each segment's gates, turning on and off, and the equivalent ramp time."""
    table = read_table(path)
    for name in ["clk"] + [f"g{k}" for k in range(segments)]:
        if name not in table:
            raise MeasurementError(f"{path} has no column {name}")
    time, clock = table["time"], table["clk"]
    half = clock.max() / 2
    up_edge = crossing(time, clock, half, stimulus.rising_edge(1) - 0.5e-9, True)
    down_edge = crossing(time, clock, half, stimulus.rising_edge(2) - 0.5e-9, True)
    result = []
    for k in range(segments):
        gate = table[f"g{k}"]
        swing = gate.max() - gate.min()
        on = crossing(time, gate, 0.0, up_edge, True) - up_edge
        off = crossing(time, gate, 0.0, down_edge, False) - down_edge
        early = crossing(time, gate, -swing / 4, up_edge, True)
        late = crossing(time, gate, swing / 4, up_edge, True)
        result.append((on, off, 2 * (late - early)))
    return result


def characterize(environment, folder, weights_cell="dac_array"):
    """Run the block simulations in folder and return the model's parameters as (name, value) pairs.

    The segment currents come from weights_cell, which a mismatch run names as the unmerged array. Every
    other parameter is one for all units, so the merged array gives it at a fraction of the cost.
    """
    cell = "dac_array"
    folder = Path(folder)
    probes = {name: probe_subckt(environment["SIGNOFF_NETLIST"], name, [f"bp{PROBED}", f"bn{PROBED}"])
              for name in dict.fromkeys([cell, weights_cell])}
    (folder / "probe.spice").write_text("".join(probes.values()))
    vdd = float(environment.get("SIGNOFF_VDD", "3.3"))

    # segment currents, then the branch characteristic at b4's main current
    # the unmerged array names its internal nodes as the merged one does, so one solution starts both
    levels = bias_levels(environment, folder)
    start = starting_point(environment, cell, levels, folder)
    simulate(weights_deck(environment, weights_cell, levels, start), folder, "model_weights")
    rows = read_rows(folder / "weights.txt", 4)
    main, comp = segment_currents(rows)
    if weights_cell != cell:
        simulate(weights_deck(environment, cell, levels, start), folder, "model_nominal")
        nominal = read_rows(folder / "weights.txt", 4)
    else:
        nominal = rows
    nominal_main, nominal_comp = segment_currents(nominal)
    simulate(branch_deck(environment, cell, levels, start, nominal_main[PROBED]), folder, "model_branch")
    sweep = np.array(list(read_rows_ordered(folder / "branch.txt", 4)))
    injected, branch_v, gate_v, outp_i = sweep.T
    if len(injected) < SWEEP_STEPS or injected[-1] < 0.99 * ALMOST_ALL_MAIN * nominal_main[PROBED]:
        raise MeasurementError(f"the branch sweep stops at {injected[-1]:.4g} A")
    # the cascode carries the main current less what the injection takes over, read at the output
    cascode_i = nominal_main[PROBED] + (outp_i - outp_i[0])
    units = WEIGHTS[PROBED]
    # every fourth point of the sweep serves the fit
    ispec, vth, slope = fit_cascode((gate_v - branch_v)[::4], cascode_i[::4] / units)

    # branch and output admittance
    simulate(admittance_deck(environment, cell, levels, start), folder, "model_admittance")
    # the branch voltage where the cascode carries what the complementary current leaves once almost all is injected
    left = (1 - ALMOST_ALL) * nominal_comp[PROBED]
    idle_v = float(np.interp(left, cascode_i[::-1], branch_v[::-1]))
    simulate(idle_branch_deck(environment, cell, levels, start, nominal_comp[PROBED], idle_v), folder, "model_idle")
    y = {name: complex(*values) for name, values in read_rows(folder / "admittance.txt", 2).items()}
    omega_branch, omega_out = 2 * math.pi * AC_BRANCH, 2 * math.pi * AC_OUTPUT
    cbranch = y["branch_comp"].imag / omega_branch / units
    cbranch_off = y["branch_none"].imag / omega_branch / units
    # a unit at complementary current and one at none are taken as the same low-current state, whose
    # top cascode shows the output only its drain, so the code moves the admittance by main-current units
    total = sum(WEIGHTS)
    fixed = (y["code255_n"] + y["code0_p"]) / 2
    per_main = (y["code0_n"] - y["code255_n"] + y["code255_p"] - y["code0_p"]) / 2 / total
    # both outputs at code 0, so that an array which leaves one of them empty still gives the load
    load_p, load_n, level_p, level_n = nominal["0"]
    rload = (2 * vdd - level_p - level_n) / (load_p + load_n)

    parameters = [("avdd", vdd), ("rload", rload), ("cnext", NEXT_STAGE), ("vmid", vdd - 0.24),
                  ("cfix", fixed.imag / omega_out), ("gfix", fixed.real),
                  ("cmain", per_main.imag / omega_out), ("gmain", per_main.real),
                  ("ispec", ispec), ("v0", float(np.mean(gate_v)) - vth), ("slope", slope),
                  ("cbranch", cbranch), ("cbranch_off", cbranch_off), ("comp", 1.0)]

    # switching instants through the real front end
    simulate(transient_deck(environment), folder, "model_switching")
    timing = switching(folder / "switching.dat")
    for k in range(SEGMENTS):
        on, off, ramp = timing[k]
        parameters += [("units", WEIGHTS[k]), ("imain", main[k]), ("icomp", comp[k]),
                       ("delay_on", on), ("delay_off", off), ("transition", ramp)]
    for name, value in parameters:
        if not math.isfinite(value) or (name in ("rload", "ispec", "slope", "cbranch", "cbranch_off", "imain", "transition") and value <= 0):
            raise MeasurementError(f"model parameter {name} came out as {value:.6g}")
    return parameters


def read_rows_ordered(path, columns):
    """Rows of numbers in file order, each with the given number of columns."""
    for words in _rows(path, columns):
        yield [float(word) for word in words]


def _rows(path, columns, first=0):
    """The rows of a file as words, each row the given number of them and from the first on finite numbers."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise MeasurementError(f"{path}: a row of {len(words)} words where {columns} were expected")
        try:
            values = [float(word) for word in words[first:]]
        except ValueError as error:
            raise MeasurementError(f"{path}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}: a value that is not finite")
        yield words


def write_parameters(parameters, path, comp=True):
    """The model's parameter file, with the complementary sources switched off where comp is false."""
    lines = [f"{name} {value if name != 'comp' else float(comp):.9g}" for name, value in parameters]
    Path(path).write_text("\n".join(lines) + "\n")
