#!/usr/bin/env python3
# ============================================================================
# strip_wire_loads.py   Leaf netlist without its estimated wire loads
# ============================================================================

import argparse
import re
import sys


def wire_loads(schematic):
    names = set()
    with open(schematic) as handle:
        for line in handle:
            if not line.startswith("C {") or 'device="wire load"' not in line:
                continue
            match = re.search(r"\bname=(\S+)", line)
            if match is None:
                raise SystemExit(f"{schematic}: wire load without a name: {line.strip()}")
            names.add(match.group(1).lower())
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--suffix", default="_drawn")
    args = parser.parse_args(argv)

    loads = wire_loads(args.schematic)
    if not loads:
        raise SystemExit(f"{args.schematic}: no wire loads found")

    kept, dropped, renamed = [], set(), None
    with open(args.netlist) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() in loads:
                dropped.add(words[0].lower())
                continue
            if words and words[0].lower() == ".subckt":
                renamed = words[1]
                line = line.replace(f".subckt {renamed} ", f".subckt {renamed}{args.suffix} ", 1)
            kept.append(line)

    missing = loads - dropped
    if missing or renamed is None:
        raise SystemExit(f"{args.netlist}: wire loads not found: {' '.join(sorted(missing))}")
    with open(args.output, "w") as handle:
        handle.writelines(kept)
    print(f"{args.output}: {renamed}{args.suffix}, {len(dropped)} wire loads removed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
