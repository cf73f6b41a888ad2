#!/usr/bin/env python3
# ============================================================================
# generate.py   Writes every leaf schematic in xschem/
# ============================================================================

import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(1, os.path.dirname(HERE))

import arrays      # noqa: E402
import bias        # noqa: E402
import clkgen      # noqa: E402
import opamp       # noqa: E402
import sk_network  # noqa: E402

GENERATOR = "python/schematic/generate.py"


def cells():
    yield opamp.sheet(), "python/schematic/opamp.py"
    yield bias.sheet(), "python/schematic/bias.py"
    yield clkgen.sheet(), "python/schematic/clkgen.py"
    for sheet in arrays.sheets():
        yield sheet, "python/schematic/arrays.py"
    yield sk_network.sheet(), "python/schematic/sk_network.py"


def main():
    parser = argparse.ArgumentParser(description="Write the leaf schematics.")
    parser.add_argument("--out", default=os.path.join(ROOT, "xschem"),
                        help="output folder (default: xschem/)")
    args = parser.parse_args()

    os.makedirs(args.out, exist_ok=True)
    for sheet, source in cells():
        print(sheet.write(args.out, GENERATOR, source))
    return 0


if __name__ == "__main__":
    sys.exit(main())
