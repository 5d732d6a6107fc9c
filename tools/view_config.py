"""Writes a copy of signoff/tolvex.toml that simulates a given extraction of dac_array_mc, for runs outside CI."""

import argparse
import pathlib

ARRAY_LINEARITY = """
[[bench]]
name = "array_linearity"
deck = "benches/blocks/array_linearity.sp"
minutes = 240
post = "python3 -m tolvex.linearity"
"""

CELL = """
[[cell]]
name = "dac_array_mc"
schematic = "cells/dac_array_mc.spice"
layout = "build/layout/dac_array_mc.gds"
extracted = "{extracted}"
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="the extracted netlist of dac_array_mc")
    parser.add_argument("out", help="the configuration to write")
    args = parser.parse_args()
    base = pathlib.Path("signoff/tolvex.toml").read_text()
    text = base + ARRAY_LINEARITY + CELL.format(extracted=args.extracted)
    pathlib.Path(args.out).write_text(text)


if __name__ == "__main__":
    main()
