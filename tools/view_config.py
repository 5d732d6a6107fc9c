"""Writes the configurations for runs on extracted views of dac_array_mc outside CI.

`extraction OUT` writes one that extracts dac_array_mc with resistance. `simulation EXTRACTED OUT` writes a copy of
signoff/tolvex.toml that simulates the given extraction of dac_array_mc and has the array's own code sweep.
"""

import argparse
import pathlib

RC_EXTRACTION = """include = "signoff/dac_array.limits.toml"

[library]
cells = ["dac_array_mc"]
layout = "build/layout/{cell}.gds"
schematic = "cells/{cell}.spice"

[[cell]]
name = "dac_array_mc"
parasitics = "rc"
"""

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
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    extraction = commands.add_parser("extraction", help="the resistance extraction of dac_array_mc")
    extraction.add_argument("out", help="the configuration to write")
    simulation = commands.add_parser("simulation", help="signoff/tolvex.toml on an extraction of dac_array_mc")
    simulation.add_argument("extracted", help="the extracted netlist of dac_array_mc")
    simulation.add_argument("out", help="the configuration to write")
    args = parser.parse_args()

    if args.command == "extraction":
        text = RC_EXTRACTION
    else:
        text = pathlib.Path("signoff/tolvex.toml").read_text() + ARRAY_LINEARITY + CELL.format(extracted=args.extracted)
    pathlib.Path(args.out).write_text(text)


if __name__ == "__main__":
    main()
