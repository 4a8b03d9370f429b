"""The model's clamp against the transistors' at each corner (outside CI).

At each corner the model bench makes that corner's tables (signoff sim ... model) and the clamp
bench runs the whole core at +10 dBm with the battery replaced by 1 nF and 1 Mohm, from 1.6 V
(signoff sim ... clamp). The model then runs the same case on those tables
(model/meeva_clamp_tb.sv), and the two highest storage voltages are compared.
"""

import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
LIMIT_V = 0.05
CONFIG = "signoff/meeva.toml"


class ClampError(RuntimeError):
    pass


def printed_volts(text, name, where):
    """The last 'name = number' that a run printed."""
    found = re.findall(rf"{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise ClampError(f"{where} printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise ClampError(f"{where} printed {name} = {found[-1]}, not a number") from None


def difference(model_v, transistor_v, limit=LIMIT_V):
    """Model less transistors, and whether it lies within the limit either way."""
    delta = model_v - transistor_v
    return delta, abs(delta) <= limit


def tables_of(folder, corner):
    found = sorted(Path(folder).glob(f"spec/model/{corner}_*/tables"))
    if len(found) != 1:
        raise ClampError(f"{folder} holds {len(found)} table folders for {corner}, not one")
    for name in ("rectifier.tab", "limiter.tab", "monitor.tab"):
        if not (found[0] / name).is_file():
            raise ClampError(f"{found[0]} has no {name}")
    return found[0]


def signoff_sim(bench, corner, out):
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "sim.log").write_text(text)
    if done.returncode != 0:
        raise ClampError(f"signoff sim {bench} at {corner} failed; see {out}/sim.log")
    return text


def corner_run(corner, out):
    model_out, clamp_out = out / corner / "model", out / corner / "clamp"
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        model_job = pool.submit(signoff_sim, "model", corner, model_out)
        clamp_job = pool.submit(signoff_sim, "clamp", corner, clamp_out)
        model_job.result()
        transistor_v = printed_volts(clamp_job.result(), "vstore_max_v", f"the clamp bench at {corner}")
    binary = out / corner / "meeva_clamp_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "meeva.sv"),
                    str(ROOT / "model" / "meeva_clamp_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+meeva_tables={tables_of(model_out, corner)}"],
                          capture_output=True, text=True)
    (out / corner / "meeva_clamp_tb.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout:
        raise ClampError(f"the model's clamp bench failed at {corner}; see {out / corner}/meeva_clamp_tb.log")
    model_v = printed_volts(done.stdout, "vstore_max_v", f"the model's clamp bench at {corner}")
    return transistor_v, model_v, done.stdout.strip().splitlines()[-2]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build" / "model-clamp"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args(argv)
    out = Path(args.out)
    failed = 0
    try:
        with concurrent.futures.ThreadPoolExecutor(len(args.corners)) as pool:
            runs = {corner: pool.submit(corner_run, corner, out) for corner in args.corners}
            results = {corner: job.result() for corner, job in runs.items()}
    except (ClampError, subprocess.CalledProcessError) as error:
        print(f"meeva.modelclamp: {error}", file=sys.stderr)
        return 1
    print("| Corner | Transistors (V) | Model (V) | Model less transistors (mV) | Within 50 mV |")
    print("|---|---|---|---|---|")
    for corner in args.corners:
        transistor_v, model_v, _ = results[corner]
        delta, within = difference(model_v, transistor_v)
        failed += not within
        print(f"| {corner} | {transistor_v:.4f} | {model_v:.4f} | {1e3 * delta:+.1f} | {'yes' if within else 'no'} |")
    for corner in args.corners:
        print(f"meeva.modelclamp: {corner}: {results[corner][2]}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
