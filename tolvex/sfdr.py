"""SFDR at 60.5 MHz: a transistor transient of the whole converter, sampled 3.5 ns after each edge, then the
real-number model with its parameters from block simulations at the same corner, on the same record."""

import os
from pathlib import Path

import numpy as np

from . import MeasurementError, characterize, model, run, stimulus
from .function import SAMPLE_DELAY, sample_times
from .spectrum import best_phase, sfdr_dbc, tone_codes
from .spice import bench_folder, simulate, whole_converter
from .waves import read_table

CYCLES = 31
LENGTH = 128
WARM_UP = 4
IDEAL_TARGET = 60.0
# the model's record must give the transistor record's ideal SFDR
IDEAL_AGREEMENT = 1e-6

DECK = """* sfdr at {corner}
{converter}
* trtol 100 rather than ngspice's 7 takes half the time and moves the tone figure by less
* than 0.01 dB at tt and slow_hot. chgtol 3e-14 C rather than 1e-14 C lets the small
* devices' charges take longer steps at the clock edges, as in the function bench, with
* 18 % fewer iterations and the tone figure 0.002 dB away at tt and slow_hot.
.option trtol=100 chgtol=3e-14
.control
set wr_vecnames
set wr_singlescale
* wrdata prints 8 digits by default, too few to keep picosecond time steps apart
set numdgt=15
save v(clk) v(outp) v(outn) i(vavdd) i(vdvdd) v(avdd) v(dvdd)
tran 100p {stop:.6g}
let clk = v(clk)
let vdiff = v(outn) - v(outp)
let power = -v(avdd) * i(vavdd) - v(dvdd) * i(vdvdd)
wrdata sfdr.dat clk vdiff power
quit
.endc
.end
"""


def tone_record(phase, cycles=CYCLES, length=LENGTH):
    """WARM_UP periods of the tone's tail, then one whole record."""
    record = tone_codes(cycles, length, phase)
    return [int(record[(index - WARM_UP) % length]) for index in range(WARM_UP + length)]


def deck(codes, environment):
    stop = stimulus.rising_edge(len(codes) - 1) + SAMPLE_DELAY + 0.5e-9
    return DECK.format(corner=environment.get("SIGNOFF_CORNER", "tt"),
                       converter=whole_converter(environment, stimulus.include(codes, "tone codes")), stop=stop)


def model_samples(compiled, parameters, edges, codes, instants, folder, name):
    """The model's samples of the record after the warm-up periods, once its played codes are checked."""
    values, played = model.replay(compiled, parameters, edges, codes, instants, folder, name)
    if list(played) != list(codes):
        raise MeasurementError(f"the model played other codes than the record on {name}")
    return values[WARM_UP:]


def check_ideal_record(codes, cycles, ideal):
    """A record that the model replays must give the bench's own ideal SFDR."""
    figure = sfdr_dbc(codes, cycles)
    if abs(figure - ideal) > IDEAL_AGREEMENT:
        raise MeasurementError(f"the model's record gives {figure:.6g} dBc ideal against the bench's {ideal:.6g}")


def write_samples(path, instants, codes, columns):
    header = "instant_s code " + " ".join(columns) + "\n"
    rows = zip(instants, codes, *columns.values())
    Path(path).write_text(header + "".join(f"{instant:.15e} {code} " + " ".join(f"{value:.12e}" for value in values) + "\n"
                                           for instant, code, *values in rows))


def main():
    environment = os.environ
    folder = bench_folder(environment)
    phase, ideal = best_phase(CYCLES, LENGTH, IDEAL_TARGET)
    codes = tone_record(phase)
    simulate(deck(codes, environment), folder, "sfdr")
    table = read_table(folder / "sfdr.dat")
    half = float(environment.get("SIGNOFF_DVDD", "1.2")) / 2
    every = sample_times(table["time"], table["clk"], half, len(codes), stimulus.rising_edge(0))
    instants = every[WARM_UP:]
    if instants[-1] > table["time"][-1]:
        raise MeasurementError("the transient ends before the last sample")
    samples = np.interp(instants, table["time"], table["vdiff"])
    start, stop = instants[0] - stimulus.PERIOD, instants[-1]
    window = (table["time"] >= start) & (table["time"] <= stop)
    power = np.trapezoid(table["power"][window], table["time"][window]) / (table["time"][window][-1] - table["time"][window][0])
    transistor = sfdr_dbc(samples, CYCLES)
    print(f"transistor_dbc = {transistor:.6g}")
    print(f"ideal_dbc = {ideal:.6g}")
    print(f"power_mw = {power * 1e3:.6g}")
    print(f"tone_phase_rad = {phase:.6g}")

    # the model on the same codes and sample instants, with and without complementary sources
    parameters = characterize.characterize(environment, folder)
    characterize.write_parameters(parameters, folder / "model.params")
    characterize.write_parameters(parameters, folder / "nocomp.params", comp=False)
    check_ideal_record(codes[WARM_UP:], CYCLES, ideal)
    compiled = model.build(folder)
    edges = every - SAMPLE_DELAY
    with_comp = model_samples(compiled, folder / "model.params", edges, codes, every, folder, "model")
    without = model_samples(compiled, folder / "nocomp.params", edges, codes, every, folder, "nocomp")
    write_samples(folder / "samples.txt", instants, codes[WARM_UP:],
                  {"transistor_v": samples, "model_v": with_comp, "nocomp_v": without})
    model_dbc, nocomp_dbc = sfdr_dbc(with_comp, CYCLES), sfdr_dbc(without, CYCLES)
    print(f"model_dbc = {model_dbc:.6g}")
    print(f"model_error_db = {abs(model_dbc - transistor):.6g}")
    print(f"nocomp_dbc = {nocomp_dbc:.6g}")
    print(f"comp_gain_db = {model_dbc - nocomp_dbc:.6g}")


if __name__ == "__main__":
    run(main, "sfdr", ["transistor_dbc", "power_mw", "model_dbc", "model_error_db", "nocomp_dbc", "comp_gain_db"])
