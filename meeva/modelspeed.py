"""Speed of the real-number model in Icarus: operating points solved per second.

Compiles model/meeva.sv with the benchmark model/meeva_speed.sv, runs it once with no steps and
once with a fixed number of steps, and takes the CPU time of each run. The difference is the time
spent solving, which excludes compiling, start-up, reading the tables and the model's own set-up. The benchmark prints
how many operating points the model solved, since one input change may cause more than one.
"""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SpeedError(RuntimeError):
    pass


def parse_solves(text, steps):
    """The solve count from the benchmark's output, which must name the number of steps given."""
    match = re.search(r"^meeva_speed: (\d+) steps, (\d+) solves$", text, re.M)
    if not match:
        raise SpeedError("the benchmark printed no 'meeva_speed: N steps, M solves' line")
    if int(match[1]) != steps:
        raise SpeedError(f"the benchmark ran {match[1]} steps, not {steps}")
    return int(match[2])


def rate(solves, seconds, baseline_seconds):
    """Solves per second and milliseconds per solve, from the two runs' wall times."""
    spent = seconds - baseline_seconds
    if solves <= 0:
        raise SpeedError("the benchmark solved no operating point")
    if spent <= 0:
        raise SpeedError(f"the run with steps took {seconds:.3f} s, not longer than the run without ({baseline_seconds:.3f} s)")
    return solves / spent, 1e3 * spent / solves


def cpu_seconds():
    """User and system time of the children that have ended, so that other load on the machine
    does not count."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run(vvp, tables, steps):
    start = cpu_seconds()
    done = subprocess.run(["vvp", "-n", str(vvp), f"+meeva_tables={tables}", f"+steps={steps}"],
                          capture_output=True, text=True)
    seconds = cpu_seconds() - start
    if done.returncode != 0 or "FATAL" in done.stdout or "ERROR" in done.stdout:
        raise SpeedError(f"vvp failed with steps={steps}:\n{done.stdout}{done.stderr}")
    return done.stdout, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--steps", type=int, default=30500, help="input changes in the timed run")
    parser.add_argument("--tables", default=str(ROOT / "model" / "tables" / "tt"))
    parser.add_argument("--out", default=str(ROOT / "build" / "model-speed"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    vvp = out / "meeva_speed.vvp"
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model" / "meeva.sv"),
                                   str(ROOT / "model" / "meeva_speed.sv")], capture_output=True, text=True)
        if compiled.returncode != 0:
            raise SpeedError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
        base_text, base_seconds = run(vvp, args.tables, 0)
        parse_solves(base_text, 0)
        text, seconds = run(vvp, args.tables, args.steps)
        solves = parse_solves(text, args.steps)
        per_second, ms = rate(solves, seconds, base_seconds)
    except (SpeedError, FileNotFoundError) as error:
        print(f"meeva.modelspeed: {error}", file=sys.stderr)
        return 1
    print(f"meeva.modelspeed: {args.steps} steps, {solves} solves in {seconds - base_seconds:.3f} s "
          f"of CPU (run {seconds:.3f} s less {base_seconds:.3f} s with no steps)")
    print(f"meeva.modelspeed: {per_second:.0f} solves per second, {ms:.4f} ms per solve")
    return 0


if __name__ == "__main__":
    sys.exit(main())
