#!/usr/bin/env python3
"""Reference trim segments and their array.

Searches the base and four segments of the reference's lower device, in whole unit cells, for the
smallest largest ratio between adjacent widths, spreads each group over the array in common
centroid, and with --netlist writes the unit-cell lines of blocks/reference.spice.
"""

import argparse
import math
import sys

import numpy as np

# Search bounds
# 3.34 to 1 is plus and minus 120 mV at vstore at 27 C for n near 1.28, and the
# lower device keeps today's 176 units at most.
RANGE_MIN = 3.34
UNITS_MAX = 176
RATIO_MAX = 1.16
IDEALITY = 1.28
THERMAL_27 = 0.025852
THERMAL_70 = 0.029558

# Chosen segments, in unit cells
BASE = 52
SEGMENTS = (7, 15, 32, 68)

# Array of active cells, centre cell a dummy, pitches in um
COLUMNS = 25
ROWS = 7
PITCH_X = 1.1
PITCH_Y = 4.0
SYMBOLS = {"base": ".", "seg0": "0", "seg1": "1", "seg2": "2", "seg3": "3", "dummy": "x"}

# Spreading search
SEED = 915
TRIES = 8
STEPS = 40000
TEMPERATURES = (2e-3, 2e-6)


def code_widths(base, segments):
    """Width in units of each code, code = 8 trim3 + 4 trim2 + 2 trim1 + trim0."""
    return [base + sum(size for bit, size in enumerate(segments) if code >> bit & 1) for code in range(16)]


def width_order(base, segments):
    """Codes from the narrowest width to the widest."""
    widths = code_widths(base, segments)
    return sorted(range(16), key=lambda code: (widths[code], code))


def largest_ratio(base, segments):
    widths = sorted(code_widths(base, segments))
    return max(high / low for low, high in zip(widths, widths[1:]))


def step_mv(ratio, thermal):
    """Step at vstore, six times n kT/q times the log of the width ratio."""
    return 6000 * IDEALITY * thermal * math.log(ratio)


def search(range_min, units_max, ratio_max, keep):
    """The best base and segments by largest adjacent width ratio, then fewest units.

    Each segment must start within ratio_max of the widest sum of the smaller segments, or the
    gap below it alone would break ratio_max; that bounds every loop.
    """
    found = []
    for base in range(8, int(units_max / range_min) + 1):
        for s0 in range(1, int(ratio_max * base) - base + 1):
            for s1 in range(s0, int(ratio_max * (base + s0)) - base + 1):
                for s2 in range(s1, int(ratio_max * (base + s0 + s1)) - base + 1):
                    low = max(s2, math.ceil(range_min * base) - base - s0 - s1 - s2)
                    high = min(int(ratio_max * (base + s0 + s1 + s2)) - base, units_max - base - s0 - s1 - s2)
                    for s3 in range(low, high + 1):
                        ratio = largest_ratio(base, (s0, s1, s2, s3))
                        if ratio <= ratio_max:
                            found.append((round(ratio, 9), base + s0 + s1 + s2 + s3, base, (s0, s1, s2, s3)))
    return sorted(found)[:keep]


def cells():
    """Offsets (column, row) of the array's cells from its centre, the centre left out."""
    return [(c, r) for r in range(-(ROWS // 2), ROWS // 2 + 1) for c in range(-(COLUMNS // 2), COLUMNS // 2 + 1)
            if (c, r) != (0, 0)]


def triangles(index):
    """Every three cells whose offsets sum to zero, each a list of cell indices."""
    found = set()
    for a in index:
        for b in index:
            third = (-a[0] - b[0], -a[1] - b[1])
            if a != b and third in index and third not in (a, b):
                found.add(tuple(sorted((index[a], index[b], index[third]))))
    return sorted(found)


def energy(weights, members):
    """Sum over groups of the mean inverse-square distance between their cells.

    Each group's sum is taken over its number of cell pairs, so that the seven cells of seg0
    count as much as the base.
    """
    counts = members.sum(axis=0)
    return float(np.sum(np.sum(members * (weights @ members), axis=0) / (counts * (counts - 1))))


def spread(units, seed):
    """Point-symmetric pairs and a zero-sum triangle for seg0 (its mirror for seg1), spread by annealing.

    Returns the group name of every cell and the energy.
    """
    offsets = cells()
    index = {cell: k for k, cell in enumerate(offsets)}
    mirror = [index[(-c, -r)] for c, r in offsets]
    pairs = [(k, mirror[k]) for k in range(len(offsets)) if k < mirror[k]]
    pair_of = {}
    for number, (a, b) in enumerate(pairs):
        pair_of[a] = pair_of[b] = number
    shapes = [t for t in triangles(index) if len({pair_of[k] for k in t}) == 3]
    names = list(units)
    position = np.array([(c * PITCH_X, r * PITCH_Y) for c, r in offsets])
    distance = np.sum((position[:, None, :] - position[None, :, :]) ** 2, axis=2)
    np.fill_diagonal(distance, np.inf)
    weights = 1 / distance
    rng = np.random.default_rng(seed)

    # Deal the whole pairs at random around a random triangle
    triangle = shapes[rng.integers(len(shapes))]
    split = {pair_of[k] for k in triangle}
    whole = [number for number in range(len(pairs)) if number not in split]
    counts = dict(units)
    counts["seg0"] -= 3
    counts["seg1"] -= 3
    deal = [name for name in names for _ in range(counts[name] // 2)]
    if len(deal) != len(whole) or any(counts[name] % 2 for name in names):
        raise ValueError(f"{units} does not fill {len(pairs)} pairs with a triangle")
    rng.shuffle(deal)
    group = dict(zip(whole, deal))

    def members_of(group, triangle):
        members = np.zeros((len(offsets), len(names)))
        for number, name in group.items():
            for k in pairs[number]:
                members[k, names.index(name)] = 1
        for k in triangle:
            members[k, names.index("seg0")] = 1
            members[mirror[k], names.index("seg1")] = 1
        return members

    current = energy(weights, members_of(group, triangle))
    start, stop = TEMPERATURES
    for step in range(STEPS):
        temperature = start * (stop / start) ** (step / STEPS)
        trial_group, trial_triangle = dict(group), triangle
        if rng.random() < 0.05:
            # Move the triangle; the pairs it frees take the groups of those it takes
            trial_triangle = shapes[rng.integers(len(shapes))]
            taken = [pair_of[k] for k in trial_triangle if pair_of[k] in group]
            freed = [pair_of[k] for k in triangle if pair_of[k] not in {pair_of[j] for j in trial_triangle}]
            for old, new in zip(taken, freed):
                trial_group[new] = trial_group.pop(old)
        else:
            a, b = rng.choice(list(group), 2, replace=False)
            if group[a] == group[b]:
                continue
            trial_group[a], trial_group[b] = group[b], group[a]
        trial = energy(weights, members_of(trial_group, trial_triangle))
        if trial < current or rng.random() < math.exp((current - trial) / temperature):
            group, triangle, current = trial_group, trial_triangle, trial

    result = {}
    for number, name in group.items():
        for k in pairs[number]:
            result[offsets[k]] = name
    for k in triangle:
        result[offsets[k]] = "seg0"
        result[offsets[mirror[k]]] = "seg1"
    return result, current


def pattern_rows(result):
    """Rows of symbols, south row first, west cell first."""
    rows = []
    for r in range(-(ROWS // 2), ROWS // 2 + 1):
        rows.append("".join(SYMBOLS[result.get((c, r), "dummy")] for c in range(-(COLUMNS // 2), COLUMNS // 2 + 1)))
    return rows


def check(result, units):
    for name, count in units.items():
        placed = [cell for cell, owner in result.items() if owner == name]
        if len(placed) != count:
            raise AssertionError(f"{name} has {len(placed)} cells, not {count}")
        if sum(c for c, _ in placed) or sum(r for _, r in placed):
            raise AssertionError(f"{name} is off the array's centre")


def netlist():
    """Unit-cell lines of the lower device: the base on vss, each segment on its switch."""
    lines = []
    number = 0
    groups = [("vss", BASE, "Base of {} units is always on")] + [
        (f"seg{k}", size, f"Trim segment {k}, {{}} units") for k, size in enumerate(SEGMENTS)]
    for source, size, title in groups:
        lines.append("")
        lines.append("* " + title.format(size))
        for _ in range(size):
            number += 1
            lines.append(f"xb{number} vref vref {source} vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 "
                         "ad=0.29 as=0.29 pd=2.58 ps=2.58")
        if source != "vss":
            lines.append(f"xsw{source[-1]} {source} trim{source[-1]} vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 "
                         "ad=0.1218 as=0.1218 pd=1.42 ps=1.42")
    lines.append("")
    lines.append("* Centre dummy of the array, drain and source on vss, gate on the row's vref rail")
    lines.append("xdum vss vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--range", type=float, default=RANGE_MIN, help="smallest width range, widest over narrowest")
    parser.add_argument("--units", type=int, default=UNITS_MAX, help="most unit cells in the lower device")
    parser.add_argument("--keep", type=int, default=10, help="candidates to print")
    parser.add_argument("--netlist", action="store_true", help="print the unit-cell lines of the reference and stop")
    args = parser.parse_args()
    if args.netlist:
        print("\n".join(netlist()))
        return

    # Search the whole unit counts
    print(f"trim_segments: range at least {args.range:g}, at most {args.units} units", file=sys.stderr)
    print("| Base | Segments | Units | Largest ratio | Range | Step at 27 C (mV) | Step at 70 C (mV) | Range at 27 C (mV) |")
    print("|---|---|---|---|---|---|---|---|")
    for ratio, units, base, segments in search(args.range, args.units, RATIO_MAX, args.keep):
        span = units / base
        print(f"| {base} | {', '.join(map(str, segments))} | {units} | {ratio:.4f} | {span:.3f} | "
              f"{step_mv(ratio, THERMAL_27):.1f} | {step_mv(ratio, THERMAL_70):.1f} | "
              f"{step_mv(span, THERMAL_27):.1f} |")

    # Show the chosen segments in width order
    widths = code_widths(BASE, SEGMENTS)
    order = width_order(BASE, SEGMENTS)
    print(f"\nChosen: base {BASE}, segments {', '.join(map(str, SEGMENTS))}")
    print("Codes by width: " + " ".join(f"{code}:{widths[code]}" for code in order))
    middle = math.sqrt(widths[0] * widths[15])
    untrimmed = min(range(16), key=lambda code: abs(math.log(widths[code] / middle)))
    print(f"Geometric middle {middle:.1f} units, nearest code {untrimmed:04b} of {widths[untrimmed]} units")

    # Spread each group over the array
    units = {"base": BASE, **{f"seg{k}": size for k, size in enumerate(SEGMENTS)}}
    best = None
    for attempt in range(TRIES):
        result, value = spread(units, SEED + attempt)
        check(result, units)
        print(f"trim_segments: seed {SEED + attempt}, energy {value:.3f}", file=sys.stderr)
        if best is None or value < best[1]:
            best = (result, value)
    print(f"\nArray, south row first, energy {best[1]:.3f}:")
    for row in pattern_rows(best[0]):
        print(f'    "{row}",')


if __name__ == "__main__":
    main()
