#!/usr/bin/env python3
"""Sensitivity attempts: the network and width sized for a higher transformation."""

import argparse
import concurrent.futures
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT))

import sweep  # noqa: E402
from meeva import measure  # noqa: E402

TARGETS = (600.0, 900.0)
DESIGN = {"target": "design", "width": 144.0, "va": math.nan, "network": ("shunt_c", 0.015e-12, 21.5e-9, math.nan)}
LENGTH = 0.35
VA_WIDE = [round(0.7 + 0.05 * k, 3) for k in range(15)]
RUNS = [("ss_cold", 0, 0.9), ("tt", -10, 1.0), ("ss_cold", -10, 1.0), ("ff_hot", -10, 1.0)]
OUT = ROOT / "build" / "sensitivity"


def interpolate(curve, va, key, log=False):
    """A rectifier figure between two swept amplitudes."""
    for left, right in zip(curve, curve[1:]):
        if left["va"] <= va <= right["va"]:
            share = (va - left["va"]) / (right["va"] - left["va"])
            if log:
                return math.exp(math.log(left[key]) * (1 - share) + math.log(right[key]) * share)
            return left[key] * (1 - share) + right[key] * share
    raise ValueError(f"Va {va:.3f} V lies outside the sweep")


def plates(cside):
    """Bottom-plate load that the pump tiles put at rf through the pump capacitors, at tt."""
    return 2 * 4 * (12.4e-18 * cside ** 2 + 41e-18 * 4 * cside)


def sized(curve, r_target, wire):
    """Width and network for r_target at the Va that a matched network gives at 0 dBm.

    The devices' conductance and capacitance scale with width from the nominal-width sweep; the pump tiles,
    their bottom plates and the wire load stay as they are.
    """
    pav = measure.available_power_w(sweep.PAV_DESIGN_DBM)
    fixed = wire + plates(sweep.CSIDE)
    share = 0.93
    for _ in range(30):
        va = math.sqrt(2 * r_target * pav * share)
        scale = interpolate(curve, va, "rin", log=True) / r_target
        network = sweep.best_network(r_target, (interpolate(curve, va, "cin") - fixed) * scale + fixed)
        if network is None:
            raise RuntimeError(f"no network matches {r_target:g} ohm at Va {va:.3f} V")
        share = network[3]
    if network[0] != "shunt_c":
        raise RuntimeError(f"{r_target:g} ohm needs a shunt inductor, which the bench's network does not have")
    return va, curve[0]["width"] * scale, network


def number_or_nan(text):
    """A printed figure, or nan where the bench printed none."""
    try:
        return float(text)
    except ValueError:
        return math.nan


def schematic_project(width):
    """A copy of the project whose rectifier is the schematic at this width, with its estimated loads.

    The other blocks stay drawn and extracted, so that the well cancellations in blocks/wells.spice
    meet the capacitance that they cancel.
    """
    folder = OUT / f"project_W{width:g}"
    for name in ("blocks", "benches", "signoff", "meeva"):
        shutil.copytree(ROOT / name, folder / name, dirs_exist_ok=True, ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "blocks" / "rectifier.spice").write_text(sweep.rectifier_text(LENGTH, width))
    (folder / "blocks" / "meeva.spice").write_text(sweep.core_text(sweep.CSIDE))
    config = (folder / "signoff" / "meeva.toml").read_text()
    drawn = 'name = "rectifier"\nlayout = "build/gds/{cell}.gds"\nparasitics = "c"\n'
    if drawn not in config:
        raise RuntimeError("signoff/meeva.toml has no layout key for the rectifier to take away")
    # The whole core's layout goes too, so that the harvester's benches take the schematic core of
    # the drawn blocks and this rectifier
    top = '[[cell]]\nname = "meeva"\nlayout = "build/gds/{cell}.gds"\nparasitics = "c"\n'
    if top not in config:
        raise RuntimeError("signoff/meeva.toml has no layout key for the whole core to take away")
    config = config.replace(drawn, 'name = "rectifier"\n').replace(top, "")
    (folder / "signoff" / "meeva.toml").write_text(config)
    gds = folder / "build" / "gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    if not gds.exists():
        gds.symlink_to(ROOT / "build" / "gds")
    return folder


def harvest(attempt, width, project, network, corner, pav_dbm, vdd):
    """One harvest run through signoff sim in the project copy of this width; returns its printed figures."""
    _, shunt, series, _ = network
    folder = OUT / f"r{attempt if isinstance(attempt, str) else format(attempt, 'g')}_{corner}_{pav_dbm:g}dbm"
    command = ["signoff", "sim", "signoff/meeva.toml", "harvest", "--corner", corner, "--out", str(folder), "-j", "1",
               "--at", f"pav_dbm={pav_dbm:g}", "--at", f"vdd={vdd:g}",
               "--at", f"lmatch={series:.4g}", "--at", f"cmatch={shunt:.4g}"]
    record_command = " ".join(command + [f"(rectifier {width:g} um, schematic)"])

    # Reuse a finished run of the same command
    record = folder.parent / f"{folder.name}.json"
    if record.is_file() and (kept := json.loads(record.read_text())).get("command") == record_command:
        return kept
    print(f"sensitivity: {' '.join(command)}", file=sys.stderr)
    done = subprocess.run(command, cwd=project, capture_output=True, text=True)
    line = re.search(r"(?m)^harvest \S+ [^:]*: (.*)$", done.stdout)
    if not line or "eff_pct=" not in line[1]:
        reason = line[1] if line else f"signoff sim exit {done.returncode}"
        print(f"sensitivity: no figures from {folder.name}: {reason}", file=sys.stderr)
        result = {"eff_pct": math.nan, "icharge_ua": math.nan, "unsettled_na": math.nan, "command": record_command,
                  "failure": reason}
    else:
        figures = dict(item.split("=", 1) for item in line[1].split(", ") if "=" in item)
        result = {name: number_or_nan(value) for name, value in figures.items()} | {"command": record_command}
    record.write_text(json.dumps(result))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    sweep.BUILD.mkdir(parents=True, exist_ok=True)
    wire = sweep.wire_load()

    # Sweep Va wide at the nominal width
    print("sensitivity: Va from 0.7 to 1.4 V at the nominal width, tt", file=sys.stderr)
    points = [("tt", LENGTH, sweep.W_SWEEP, va) for va in VA_WIDE]
    curve = sorted(sweep.run_all(points, args.jobs), key=lambda r: r["va"])

    # Size each attempt's width and network
    attempts = [dict(DESIGN)]
    for target in TARGETS:
        va, width, network = sized(curve, target, wire)
        width = sweep.FINGER_WIDTH * max(1, round(width / sweep.FINGER_WIDTH))
        print(f"sensitivity: {target:g} ohm, W = {width:g} um, Va {va:.3f} V", file=sys.stderr)
        attempts.append({"target": target, "width": width, "va": va, "network": network})

    # Run the harvester for every attempt, corner and power
    projects = {attempt["width"]: schematic_project(attempt["width"]) for attempt in attempts}
    jobs = [(a, run) for a in attempts for run in RUNS]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: harvest(job[0]["target"], job[0]["width"], projects[job[0]["width"]],
                                                    job[0]["network"], *job[1]), jobs))
    for (attempt, run), figures in zip(jobs, results):
        attempt[run[:2]] = figures
    write(attempts)


def label(attempt):
    """An attempt's name in the table."""
    return "today's design, near 450" if attempt["target"] == "design" else f"{attempt['target']:.0f}"


def number(value, form):
    """A figure, or 'no value' for a run that gave none."""
    return format(value, form) if math.isfinite(value) else "no value"


def write(attempts):
    lines = [
        "# Sensitivity attempts",
        "",
        "Generated by `make sensitivity` (design/sensitivity.py). Each attempt sizes the pump width and the L-section for",
        "a higher transformation at 0 dBm, scaled from rectifier-alone runs at 144 um and tt, and runs the whole harvester (harvest bench,",
        "schematic, signoff sim) at 0 dBm on ss_cold with a 0.9 V battery and at -10 dBm with a 1.0 V battery at every",
        "corner. Each run starts from the zero-drift levels of the pump nodes; 'still to settle' is the larger of what the three",
        "windows extrapolate and the search's last net pump current, in nA.",
        "",
        "| R_t (ohm) | W (um) | series (nH) | shunt (pF) | Va at 0 dBm (V) | eff_0dbm ss_cold 0.9 V (%) | -10 dBm tt (uA) | -10 dBm ss_cold (uA) | -10 dBm ff_hot (uA) | still to settle at -10 dBm, worst (nA) |",
        "|---" * 10 + "|",
    ]
    for a in attempts:
        _, shunt, series, _ = a["network"]
        low = [a[(corner, -10)] for corner in ("tt", "ss_cold", "ff_hot")]
        settle = [f["unsettled_na"] for f in low if math.isfinite(f["unsettled_na"])]
        target = label(a)
        va_text = f"{a['va']:.3f}" if math.isfinite(a["va"]) else "as designed"
        lines.append(f"| {target} | {a['width']:.0f} | {series * 1e9:.2f} | {shunt * 1e12:.3f} | {va_text} | "
                     f"{number(a[('ss_cold', 0)]['eff_pct'], '.1f')} | " + " | ".join(number(f["icharge_ua"], ".3g") for f in low) +
                     (f" | {max(settle):.3g} |" if settle else " | no value |"))
    failures = [(a, run) for a in attempts for run in RUNS if "failure" in a[run[:2]]]
    if failures:
        lines += ["", "Runs without a value stopped in ngspice, as their folders' run.log says:", ""]
        lines += [f"- {label(a)}, {run[0]}, {run[1]} dBm: {a[run[:2]]['failure']}" for a, run in failures]
    lines += ["", "Commands:", ""]
    lines += [f"    {a[run[:2]]['command'].replace(str(ROOT) + '/', '')}" for a in attempts for run in RUNS]
    (ROOT / "design" / "sensitivity.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
