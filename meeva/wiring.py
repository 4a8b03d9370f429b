"""Capacitance of the drawn wiring between the blocks, from the extracted netlists.

The whole core's extraction (signoff extract signoff/top.toml meeva) holds every capacitor of
the blocks and of the top cell's wires. Each block's own extraction holds its capacitors alone.
The wiring's capacitance on a net between blocks is the net's total in the core less its total
in each block that has it as a port. Only extracted capacitors (lines starting with C) count:
device capacitances are in the models, and they are the same in both views.
"""

import argparse
import re
import sys
from pathlib import Path

# Nets between blocks, and the blocks with a port on each (block, the port's name there)
NETS = {
    "vref": [("reference", "vref"), ("comparator", "vref")],
    "vdiv": [("divider", "vdiv"), ("comparator", "vdiv")],
    "pg": [("comparator", "pg"), ("loadswitch", "pg")],
}

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


class WiringError(RuntimeError):
    pass


def value_farads(text, where):
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([fpan]?)", text)
    if not match:
        raise WiringError(f"{where}: capacitance '{text}' is not a number")
    return float(match[1]) * SCALE[match[2]]


def net_totals(path):
    """Total extracted capacitance on each net of one netlist, in farads."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path} is missing; run signoff extract first")
    text = path.read_text()
    if not re.search(r"(?im)^\.subckt\s", text):
        raise WiringError(f"{path} holds no .subckt line")
    totals = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise WiringError(f"{path}:{number}: capacitor line '{line}' does not read as 'C a b value'")
        farads = value_farads(fields[3], f"{path}:{number}")
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + farads
    return totals


def wiring_ff(top, blocks):
    """The wiring's capacitance on each net of NETS in fF.

    top is the core's netlist; blocks maps each block's name to its own netlist. A net that a
    netlist does not hold is an error, since a port always carries some capacitance.
    """
    core = net_totals(top)
    own = {name: net_totals(path) for name, path in blocks.items()}
    figures = {}
    for net, ports in NETS.items():
        if net not in core:
            raise WiringError(f"{top} has no capacitor on {net}")
        blocks_total = 0.0
        for block, port in ports:
            if block not in own:
                raise WiringError(f"no netlist given for {block}")
            if port not in own[block]:
                raise WiringError(f"{blocks[block]} has no capacitor on {port}")
            blocks_total += own[block][port]
        figures[net] = (core[net] - blocks_total) * 1e15
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted netlists")
    parser.add_argument("--top", default="meeva")
    args = parser.parse_args(argv)
    folder = Path(args.extracted)
    names = sorted({block for ports in NETS.values() for block, _ in ports})
    try:
        figures = wiring_ff(folder / f"{args.top}.spice", {name: folder / f"{name}.spice" for name in names})
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print(f"Wiring capacitance between the blocks, from the extraction of {args.top} less each block's own")
    for net, value in figures.items():
        print(f"wiring_{net}_ff = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
