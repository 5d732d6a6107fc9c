"""Output impedance at 50 MHz across codes, found from the basis codes' admittances and taken between simulated codes."""

import os
from pathlib import Path

import numpy as np

from . import MeasurementError, run
from .characterize import basis_codes, segments_on
from .spice import bench_folder, simulate
from .zout import variation_pct

CHECK_CODES = [31, 127, 159, 223, 255, 170]
CIRCUIT = Path(__file__).resolve().parent.parent / "benches" / "zout.inc"

DECK = """* output impedance at 50 MHz at {corner}, loads removed
.include {header}
.include {netlist}
{circuit}
.control
shell rm -f {table}
foreach code {codes}
  alter vcode dc = $code
  sp lin 1 50meg 50meg
  * port impedances with the other output held, from the two-port s-parameters
  let den = (1 + s_1_1) * (1 + s_2_2) - s_1_2 * s_2_1
  let zp = den / ((1 - s_1_1) * (1 + s_2_2) + s_1_2 * s_2_1)
  let zn = den / ((1 + s_1_1) * (1 - s_2_2) + s_1_2 * s_2_1)
  let zpr = real(zp)
  let zpi = imag(zp)
  let znr = real(zn)
  let zni = imag(zn)
  echo "$code $&zpr $&zpi $&znr $&zni" >> {table}
  destroy all
end
rusage all
quit
.endc
.end
"""


def deck(codes, environment, table):
    circuit = CIRCUIT.read_text().replace("{root}", str(Path.cwd()))
    return DECK.format(corner=environment.get("SIGNOFF_CORNER", "tt"), header=environment["SIGNOFF_HEADER"],
                       netlist=environment["SIGNOFF_NETLIST"], circuit=circuit, table=table,
                       codes=" ".join(str(code) for code in codes))


def read_impedances(path):
    """{code: (outp impedance, outn impedance)}, complex, from rows of code and the two real and imaginary parts."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    table = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 5:
            raise MeasurementError(f"{path}: a row of {len(words)} words where 5 were expected")
        try:
            code, values = int(words[0]), [float(word) for word in words[1:]]
        except ValueError as error:
            raise MeasurementError(f"{path}: {error}") from None
        if not 0 <= code <= 255 or code in table or not np.all(np.isfinite(values)):
            raise MeasurementError(f"{path}: code {code} is out of range, repeated or not finite")
        table[code] = (complex(values[0], values[1]), complex(values[2], values[3]))
    return table


def segment_admittances(impedances):
    """Each output's admittance at code 0 and what each segment adds to it, from the basis codes."""
    missing = [code for code in basis_codes() if code not in impedances]
    if missing:
        raise MeasurementError(f"no impedance at the basis codes {missing}")
    admittance = {code: np.array([1 / z for z in impedances[code]]) for code in basis_codes()}
    steps = [admittance[32 * (k + 1)] - admittance[32 * k] for k in range(7)]
    steps += [admittance[1 << (11 - k)] - admittance[0] for k in range(7, 12)]
    return admittance[0], steps


def summed(code, base, steps):
    """Each output's impedance at a code, from the sum of its segments' admittances."""
    total = base + sum(step for step, on in zip(steps, segments_on(code)) if on)
    return 1 / total


def superposition_pct(impedances, base, steps, codes):
    """The largest difference between a simulated impedance and the sum, in percent of the simulated one."""
    errors = [abs(summed(code, base, steps)[side] - impedances[code][side]) / abs(impedances[code][side])
              for code in codes for side in (0, 1)]
    return 100 * max(errors)


def extreme_codes(base, steps):
    """For each output, the codes where the sum puts its impedance highest and lowest."""
    magnitude = np.array([np.abs(summed(code, base, steps)) for code in range(256)])
    return sorted({int(np.argmax(magnitude[:, side])) for side in (0, 1)} | {int(np.argmin(magnitude[:, side])) for side in (0, 1)})


def main():
    # the basis codes' admittances add up to every code's, which the check codes test and which names the
    # codes of each output's extremes for a second run
    environment = os.environ
    folder = bench_folder(environment)
    first = sorted(set(basis_codes()) | set(CHECK_CODES))
    simulate(deck(first, environment, "zout_first.txt"), folder, "zout_first")
    impedances = read_impedances(folder / "zout_first.txt")
    if sorted(impedances) != first:
        raise MeasurementError(f"zout_first.txt holds codes {sorted(impedances)} where {first} were run")
    base, steps = segment_admittances(impedances)
    error = superposition_pct(impedances, base, steps, [code for code in CHECK_CODES if code not in basis_codes()])

    extremes = [code for code in extreme_codes(base, steps) if code not in impedances]
    if extremes:
        simulate(deck(extremes, environment, "zout_extremes.txt"), folder, "zout_extremes")
        found = read_impedances(folder / "zout_extremes.txt")
        if sorted(found) != extremes:
            raise MeasurementError(f"zout_extremes.txt holds codes {sorted(found)} where {extremes} were run")
        impedances.update(found)

    codes = sorted(impedances)
    table = np.array([[abs(z) for z in impedances[code]] for code in codes])
    worst, spreads = variation_pct(table)
    print(f"variation_pct = {worst:.6g}")
    print(f"outp_variation_pct = {spreads[0]:.6g}")
    print(f"outn_variation_pct = {spreads[1]:.6g}")
    print(f"zout_min_kohm = {table.min() / 1e3:.6g}")
    print(f"superposition_pct = {error:.6g}")
    print(f"codes_simulated = {len(codes)}")


if __name__ == "__main__":
    run(main, "zout", ["variation_pct", "superposition_pct"])
