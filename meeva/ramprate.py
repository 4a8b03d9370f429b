"""Power-good rising trip against the storage node's ramp rate, from make pg-ramp-rate.

Reads the run logs of the pgrate bench swept over its rate parameter, writes a table in
Markdown and one PNG, and fails on a missing or garbled run.
"""

import argparse
import re
import sys
from pathlib import Path


class RampRateError(RuntimeError):
    pass


def read_value(log, text, name):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
    if len(found) != 1:
        raise RampRateError(f"{log} holds {len(found)} {name} lines; it needs one")
    try:
        return float(found[0])
    except ValueError:
        raise RampRateError(f"{log}: {name} '{found[0]}' is not a number") from None


def read_trips(folder, corner):
    """(rate in V/s, rising trip in V, first rising edge in V, rising edges) of every run under
    FOLDER/spec/pgrate/CORNER_rate_*, by rate."""
    runs = sorted((Path(folder) / "spec" / "pgrate").glob(f"{corner}_rate_*"))
    if not runs:
        raise RampRateError(f"no pgrate runs at {corner} under {folder}; run make pg-ramp-rate")
    trips = []
    for run in runs:
        try:
            rate = float(run.name.rsplit("_rate_", 1)[1])
        except ValueError:
            raise RampRateError(f"run folder {run.name} does not name a rate") from None
        log = run / "run.log"
        if not log.is_file():
            raise RampRateError(f"{log} is missing")
        text = log.read_text()
        volts = read_value(log, text, "vrise_v")
        first = read_value(log, text, "vfirst_v")
        rises = read_value(log, text, "rises_v")
        if not (0 < first <= volts < 2) or rate <= 0:
            raise RampRateError(f"{log}: a trip of {volts} V after a first edge at {first} V at {rate} V/s is out of range")
        if rises < 1 or rises != int(rises) or (rises == 1) != (first == volts):
            raise RampRateError(f"{log}: {rises} rising edges do not fit a first edge at {first} V and a trip at {volts} V")
        trips.append((rate, volts, first, int(rises)))
    return sorted(trips)


def table(trips, corner, source):
    lines = [f"| ramp (V/s) | rising trip at {corner} (V) | first rising edge (V) | rising edges |",
             "|---:|---:|---:|---:|"]
    lines += [f"| {rate:g} | {volts:.3f} | {first:.3f} | {rises} |" for rate, volts, first, rises in trips]
    return "\n".join(lines) + f"\n\nFrom {source}.\n"


def plot(trips, corner, out, low, high):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.semilogx([t[0] for t in trips], [t[1] for t in trips], "-o", color="tab:green", label=f"rising trip, {corner}")
    pulses = [t for t in trips if t[3] > 1]
    if pulses:
        axis.semilogx([t[0] for t in pulses], [t[2] for t in pulses], "x", color="tab:red",
                      label="first edge of a pulse before the trip")
    axis.axhspan(low, high, color="0.9", label="specification window")
    axis.set_xlabel("storage node ramp from 0 V (V/s)")
    axis.set_ylabel("storage voltage at pg rise (V)")
    axis.set_title("Power-good rising trip against ramp rate, untrimmed, no mismatch (extracted core)", fontsize=8)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/pg-ramp-rate")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--png", default="doc/datasheet/pg_ramp_rate.png")
    args = parser.parse_args(argv)
    try:
        trips = read_trips(args.runs, args.corner)
    except RampRateError as error:
        print(f"ramprate: {error}", file=sys.stderr)
        return 1
    plot(trips, args.corner, Path(args.png), 0.78, 1.02)
    print(table(trips, args.corner, f"signoff sim of the pgrate bench in {args.runs}"), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
