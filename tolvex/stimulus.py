"""Code records and the data sources that play them, for the transient benches.

Run as a script, it writes the generated files under benches/stimulus/.
"""

import random
from pathlib import Path

PERIOD = 4e-9
FIRST_FALL = 1e-9
EDGE = 60e-12
BITS = 8
SOURCE_OHMS = 100

# step: two periods at 0, full scale for STEP_HOLD periods, then back to 0
STEP_HOLD = 4
STEP_UP = 2
STEP_DOWN = STEP_UP + STEP_HOLD
STEP_CODES = [0] * STEP_UP + [255] * STEP_HOLD + [0] * (STEP_HOLD + 1)

FUNCTION_LENGTH = 64

# test mode: a nonzero code with the clock running, the clock stopped low, ten raised, then
# an all-off slot ahead of each segment's slot
SEGMENTS = 12
WEIGHTS = [32] * 7 + [16, 8, 4, 2, 1]
TEST_CODE = 200
TEST_CLOCKS = 3
TEST_ENABLE = 16e-9
FIRST_SLOT = 20e-9
SLOT = 20e-9
# the sequencer's RTL in the deck: trst_n pulsed low before ten rises, tclk rising at each slot's start
TEST_RESET = (2e-9, 8e-9)
SEQUENCER_PROGRAM = "sequencer.vvp"
# an input buffer on each pin, and clock to q of the kit's dfrbp_1 (about 0.25 ns at typical) with the ten gate
PIN_DELAY = 50e-12
SEQUENCER_DELAY = 0.3e-9

# linearity: codes in Gray order, one plateau each after a lead-in of two at code 0
LINEARITY_PLATEAU = 50e-9
LINEARITY_RAMP = 0.5e-9
# repeated points after each edge restart small steps where the flip reaches the switches; the bits that
# switch 16 units or more get them up to 2.5 ns, because their flips disturb the bias longest
LINEARITY_MARKS = {bit: [1e-9] if bit < 4 else [1e-9, 1.5e-9, 2e-9, 2.5e-9] for bit in range(BITS)}


def rising_edge(index):
    """The 50 % point of the clock edge that latches code index."""
    return FIRST_FALL + PERIOD / 2 + index * PERIOD


def falling_edge(index):
    """The 50 % point of the falling edge at which code index is launched (index 1 on)."""
    return FIRST_FALL + index * PERIOD


def function_codes():
    """Codes 0 and 255, every segment switched both ways at its own boundary, then a fixed pseudo-random tail."""
    codes = [0, 255, 0, 255]
    for boundary in (32, 64, 96, 128, 160, 192, 224):
        codes += [boundary - 1, boundary, boundary - 1]
    for weight in (16, 8, 4, 2, 1):
        codes += [weight, 255 - weight]
    generator = random.Random(1)
    while len(codes) < FUNCTION_LENGTH:
        codes.append(generator.randrange(256))
    return codes


def clock_source():
    low = PERIOD / 2 - EDGE
    return (f"vclk clk_drive 0 pulse({{dvdd}} 0 {FIRST_FALL - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g} {low:.6g} {PERIOD:.6g})\n"
            f"rclk clk_drive clk {SOURCE_OHMS}\n")


def bit_sources(codes, edge):
    """One PWL source a bit, each through the source resistance. edge(index, bit) gives the times of the points that
    take the bit from code index - 1 to code index, the first at the old level and the others at the new one."""
    lines = []
    for bit in range(BITS):
        level = lambda code: "{dvdd}" if code >> bit & 1 else "0"
        points = [f"0 {level(codes[0])}"]
        for index in range(1, len(codes)):
            if (codes[index] ^ codes[index - 1]) >> bit & 1:
                first, *rest = edge(index, bit)
                points.append(f"{first} {level(codes[index - 1])}")
                points += [f"{time} {level(codes[index])}" for time in rest]
        lines.append(f"vd{bit} d{bit}_drive 0 dc {level(codes[0])} pwl({' '.join(points)})")
        lines.append(f"rd{bit} d{bit}_drive d{bit} {SOURCE_OHMS}")
    return "\n".join(lines) + "\n"


def data_sources(codes):
    """The bits changing at the clock's falling edges."""
    def edge(index, bit):
        middle = falling_edge(index)
        return [f"{middle - EDGE / 2:.6g}", f"{middle + EDGE / 2:.6g}"]
    return bit_sources(codes, edge)


def slot_start(slot):
    return FIRST_SLOT + slot * SLOT


def test_sources():
    """Clock stopped low after TEST_CLOCKS periods of TEST_CODE, ten high, and the sequencer selecting one segment a slot."""
    clock_stop = FIRST_FALL + TEST_CLOCKS * PERIOD
    lines = [f"vclk clk_drive 0 pwl(0 {{dvdd}} {FIRST_FALL - EDGE / 2:.6g} {{dvdd}} {FIRST_FALL + EDGE / 2:.6g} 0"
             + "".join(f" {rising_edge(index) - EDGE / 2:.6g} 0 {rising_edge(index) + EDGE / 2:.6g} {{dvdd}}"
                       f" {falling_edge(index + 1) - EDGE / 2:.6g} {{dvdd}} {falling_edge(index + 1) + EDGE / 2:.6g} 0"
                       for index in range(TEST_CLOCKS)) + f") $ stopped low from {clock_stop:.6g}",
             f"rclk clk_drive clk {SOURCE_OHMS}"]
    for bit in range(BITS):
        level = "{dvdd}" if TEST_CODE >> bit & 1 else "0"
        lines += [f"vd{bit} d{bit}_drive 0 {level}", f"rd{bit} d{bit}_drive d{bit} {SOURCE_OHMS}"]
    lines += [f"vten ten_drive 0 pwl(0 0 {TEST_ENABLE - EDGE / 2:.6g} 0 {TEST_ENABLE + EDGE / 2:.6g} {{dvdd}})",
              f"rten ten_drive ten {SOURCE_OHMS}"]

    # trst_n starts high and pulses low, so that the reset reaches the registers as a falling edge
    # rather than through the order in which the cosimulation sets its inputs at time 0.
    low, high = TEST_RESET
    lines += [f"vtclk tclk_drive 0 pulse(0 {{dvdd}} {slot_start(0) - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g} {SLOT / 2 - EDGE:.6g} {SLOT:.6g})",
              f"rtclk tclk_drive tclk {SOURCE_OHMS}",
              f"vtrst trst_drive 0 pwl(0 {{dvdd}} {low - EDGE / 2:.6g} {{dvdd}} {low + EDGE / 2:.6g} 0"
              f" {high - EDGE / 2:.6g} 0 {high + EDGE / 2:.6g} {{dvdd}})",
              f"rtrst trst_drive trst_n {SOURCE_OHMS}"]
    outputs = [f"tsel{segment}_digital" for segment in reversed(range(SEGMENTS))]
    lines += [f".model sequencer_pin adc_bridge in_low={{0.5 * dvdd}} in_high={{0.5 * dvdd}}"
              f" rise_delay={PIN_DELAY:.6g} fall_delay={PIN_DELAY:.6g}",
              f".model sequencer_rtl d_cosim simulation=\"ivlng\" sim_args=[\"{SEQUENCER_PROGRAM}\"] delay={SEQUENCER_DELAY:.6g}",
              f".model sequencer_drive dac_bridge out_low=0 out_high={{dvdd}} out_undef={{0.5 * dvdd}}"
              f" t_rise={EDGE:.6g} t_fall={EDGE:.6g}",
              "asequencer_pins [tclk trst_n ten] [tclk_digital trst_n_digital ten_digital] sequencer_pin",
              f"asequencer [tclk_digital trst_n_digital ten_digital] [{' '.join(outputs)}] sequencer_rtl",
              f"asequencer_drive [{' '.join(outputs)}] [{' '.join(name.replace('_digital', '_drive') for name in outputs)}] sequencer_drive"]
    lines += [f"rtsel{segment} tsel{segment}_drive tsel{segment} {SOURCE_OHMS}" for segment in range(SEGMENTS)]
    return "\n".join(lines) + "\n"


def gray(index):
    return index ^ index >> 1


def linearity_sources():
    """The bits ramping at the edge that leaves each Gray-order code, with the repeated points after it."""
    def edge(index, bit):
        start = (index + 1) * LINEARITY_PLATEAU
        return [f"{start + offset:.9g}" for offset in [0, LINEARITY_RAMP] + LINEARITY_MARKS[bit]]
    return bit_sources([gray(index) for index in range(256)], edge)


def include(codes, title):
    return (f"* {title}, generated by python3 -m tolvex.stimulus; edit the generator, not this file\n"
            + clock_source() + data_sources(codes))


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes = function_codes()
    (folder / "function.codes").write_text(" ".join(map(str, codes)) + "\n")
    (folder / "function.inc").write_text(include(codes, "function bench codes"))
    (folder / "step.inc").write_text(include(STEP_CODES, "full-scale step codes"))
    (folder / "testmux.inc").write_text("* test-mode slots, generated by python3 -m tolvex.stimulus; edit the generator, not this file\n"
                                        f"* the bench compiles the sequencer into its run folder as {SEQUENCER_PROGRAM}\n"
                                        + test_sources())
    (folder / "linearity.inc").write_text("* Gray-order code sweep, generated by python3 -m tolvex.stimulus; edit the generator, not this file\n"
                                          + f".param plateau={LINEARITY_PLATEAU:.9g}\n" + linearity_sources())


if __name__ == "__main__":
    write(Path(__file__).resolve().parent.parent / "benches" / "stimulus")
