"""SFDR at 124.0 MHz from the real-number model, with segment currents from the unmerged array and its mismatch."""

import os

import numpy as np

from . import characterize, model, run, stimulus
from .function import SAMPLE_DELAY
from .sfdr import IDEAL_TARGET, WARM_UP, check_ideal_record, model_samples, tone_record
from .spectrum import best_phase, sfdr_dbc
from .spice import bench_folder

CYCLES = 127
LENGTH = 256


def main():
    environment = os.environ
    folder = bench_folder(environment)
    phase, ideal = best_phase(CYCLES, LENGTH, IDEAL_TARGET)
    codes = tone_record(phase, CYCLES, LENGTH)

    # every unit of the unmerged array carries its own mismatch, so its segment currents do too
    parameters = characterize.characterize(environment, folder, weights_cell="dac_array_mc")
    characterize.write_parameters(parameters, folder / "model.params")
    check_ideal_record(codes[WARM_UP:], CYCLES, ideal)

    # the bench's clock, with no transistor transient to take the edges from
    edges = np.array([stimulus.rising_edge(index) for index in range(len(codes))])
    compiled = model.build(folder)
    values = model_samples(compiled, folder / "model.params", edges, codes, edges + SAMPLE_DELAY, folder, "model")
    print(f"sfdr124_dbc = {sfdr_dbc(values, CYCLES):.6g}")
    print(f"ideal124_dbc = {ideal:.6g}")


if __name__ == "__main__":
    run(main, "model", ["sfdr124_dbc"])
