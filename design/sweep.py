#!/usr/bin/env python3
"""Rectifier and L-section sizing by the non-iterative method."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meeva import closedform, measure  # noqa: E402
from meeva.post import read_wrdata  # noqa: E402

FREQUENCY = 915e6
OMEGA = 2 * math.pi * FREQUENCY
PERIOD = 1 / FREQUENCY
R_ANTENNA = 50.0
Q_INDUCTOR = 35.0
Q_CAPACITOR = 200.0
C_PAD = 200e-15
L_BOND = 1e-9
VO = 1.0
STAGES = 2
PAV_DESIGN_DBM = 0.0
PAV_LOW_DBM = -10.0

LENGTHS = (0.15, 0.25, 0.35, 0.5)
W_SWEEP = 144.0
WIDTHS = (96.0, 144.0, 288.0)
CSIDE = 38.0
CSIDES = (34.0, 38.0, 46.0)
VA_MATCH = [round(0.7 + 0.025 * k, 3) for k in range(9)]
FINGER_WIDTH = 6.0
VA_SWEEP = [round(0.3 + 0.05 * k, 3) for k in range(15)]
VA_LOW = [round(0.35 + 0.05 * k, 3) for k in range(8)]
CORNERS = {"tt": ("tt", 27.0), "ss_cold": ("ss", 0.0)}

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
BUILD = ROOT / "design" / "build"
STUBS = """* Limiter and monitor stand-ins on the storage node, which a battery holds
.include wells.spice
.subckt limiter vstore vss
.ends limiter
.subckt reference vstore vref trim3 trim2 trim1 trim0 vss
rmon vstore vss 1g
.ends reference
.subckt divider vstore vdiv vss
.ends divider
.subckt comparator vstore vdiv vref pg vss
.ends comparator
.subckt loadswitch vstore pg vout vss
.ends loadswitch
"""


LOADS = ROOT / "design" / "schematic_loads.spice"


def rectifier_text(length, width, cside=CSIDE):
    """blocks/rectifier.spice with these sizes as its defaults."""
    text = (ROOT / "blocks" / "rectifier.spice").read_text()
    fingers = max(1, round(width / FINGER_WIDTH))
    head = re.search(r"(?m)^\.subckt rectifier .*$", text)[0]
    new = re.sub(r"wpump=\S+", f"wpump={width:g}", head)
    new = re.sub(r"lpump=\S+", f"lpump={length:g}", new)
    new = re.sub(r"nf=\S+", f"nf={fingers}", new)
    new = re.sub(r"cside=\S+", f"cside={cside:g}", new)
    return text.replace(head, new)


def core_text(cside):
    """blocks/meeva.spice with the schematic loads of design/schematic_loads.spice for this tile side."""
    text = (ROOT / "blocks" / "meeva.spice").read_text()
    # The blocks come from the sweep's own rectifier.spice and stubs.spice
    text = re.sub(r"(?im)^\.include\s+\S+\s*\n", "", text)
    if "\n.ends meeva" not in text:
        raise RuntimeError("blocks/meeva.spice has no '.ends meeva' line")
    loads = f"\n* Schematic loads\nxloads rf n1 n3 vss schematic_loads cside={cside:g}\n.ends meeva"
    return text.replace("\n.ends meeva", loads, 1) + "\n" + LOADS.read_text()


def wire_load():
    """The estimated wire load on rf in design/schematic_loads.spice, which the rectifier's own Q leaves out."""
    found = re.search(r"(?m)^crf rf vss (\S+)f\s*$", LOADS.read_text())
    if not found:
        raise RuntimeError(f"{LOADS.name} has no wire load 'crf rf vss <value>f'")
    return float(found[1]) * 1e-15


def deck(corner, length, width, va, settle, method="trap"):
    """One rectifier run: the core's pad node driven by a sine of amplitude va through 1 ohm."""
    process, temp = CORNERS[corner]
    stop = settle + 3 * 100 * PERIOD
    return f"""* rectifier sweep {corner} L={length} W={width} Va={va}
.lib {LIBRARY} {process}{chr(10) + ".option method=gear" if method == "gear" else ""}
.include rectifier.spice
.include stubs.spice
.include meeva.spice
.temp {temp}
vs src 0 sin(0 {va} {FREQUENCY})
rs src rf 1
xdut rf vstore vout pg 0 0 0 0 0 meeva
* The rectifier's wells, as in blocks/harvester.spice
xrwells xdut.n1 xdut.n2 xdut.n3 vstore 0 rectifier_wells
rb vstore bat 10
vb bat 0 {VO}
.ic v(xdut.n1)={VO / 4} v(xdut.n2)={VO / 2} v(xdut.n3)={3 * VO / 4}
.save v(rf) i(vs) i(vb)
.tran 20p {stop:.6g} {settle:.6g} 20p uic
.control
set num_threads=1
set numdgt=12
run
set wr_singlescale
set wr_vecnames
let vrf = v(rf)
let irf = -i(vs)
let ibat = i(vb)
wrdata sweep.txt vrf irf ibat
.endc
.end
"""


def simulate(corner, length, width, va, cside=CSIDE):
    """Efficiency, input admittance and settling of one rectifier point."""
    settle = 0.3e-6 if va >= 0.7 else 1e-6
    folder = BUILD / f"{corner}_L{length:g}_W{width:.4g}_C{cside:g}_Va{va:g}"
    folder.mkdir(parents=True, exist_ok=True)
    inputs = {"rectifier.spice": rectifier_text(length, width, cside), "stubs.spice": STUBS,
              "meeva.spice": core_text(cside),
              "wells.spice": (ROOT / "blocks" / "wells.spice").read_text()}

    # Rerun only what changed since the last sweep
    # Above about 1.0 V the pump nodes' substrate junctions conduct forward, and the trapezoidal rule can stop
    # with a time step too small; such a point is rerun with gear, and its method is kept with its result.
    for method in ("trap", "gear"):
        inputs["run.sp"] = deck(corner, length, width, va, settle, method)
        same = all((folder / name).is_file() and (folder / name).read_text() == text for name, text in inputs.items())
        if same and (folder / "sweep.txt").is_file():
            break
        for name, text in inputs.items():
            (folder / name).write_text(text)
        (folder / "sweep.txt").unlink(missing_ok=True)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "run.log").write_text(done.stdout + done.stderr)
        if done.returncode == 0 and (folder / "sweep.txt").is_file():
            break
        if method == "gear" or "Timestep too small" not in done.stdout + done.stderr:
            raise RuntimeError(f"ngspice failed in {folder}")
    data = read_wrdata(folder / "sweep.txt", ("time", "vrf", "irf", "ibat"))
    t = data["time"]
    windows = [(t[0] + k * 100 * PERIOD, t[0] + (k + 1) * 100 * PERIOD) for k in range(3)]
    windows[2] = (t[-1] - 100 * PERIOD, t[-1])
    charge = [measure.window_mean(t, data["ibat"], *window) for window in windows]
    power = measure.window_mean(t, data["vrf"] * data["irf"], *windows[2])
    admittance = 1 / measure.input_impedance(t, data["vrf"], data["irf"], FREQUENCY, *windows[2])
    residual = measure.settle_residual(*charge)
    return {
        "corner": corner, "length": length, "width": width, "cside": cside, "va": va, "method": method,
        "ibat": charge[2], "pin": power, "eff": VO * charge[2] / power if power > 0 else float("nan"),
        "rin": 1 / admittance.real if admittance.real > 0 else float("inf"), "cin": admittance.imag / OMEGA,
        "unsettled_pct": 100 * residual / abs(charge[2]) if charge[2] else float("inf"),
    }


def run_all(points, jobs):
    """Simulate every (corner, length, width, va) point, jobs at a time."""
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda point: simulate(*point), points))
    print(f"sweep: {len(results)} rectifier runs done", file=sys.stderr)
    return results


def pad_load(rin, cin):
    """Impedance at the L-section's output: bond wire, then pad and rectifier in parallel."""
    return 1j * OMEGA * L_BOND + 1 / (1j * OMEGA * C_PAD + 1 / rin + 1j * OMEGA * cin)


def best_network(rin, cin):
    """The lower-loss L-section for this load: (topology, shunt, series, efficiency)."""
    found = []
    for topology, design in (("shunt_l", measure.lsection_shunt_l), ("shunt_c", measure.lsection_shunt_c)):
        try:
            shunt, series = design(pad_load(rin, cin), FREQUENCY)
        except ValueError:
            continue
        found.append((topology, shunt, series,
                      measure.network_efficiency(pad_load(rin, cin), FREQUENCY, topology, shunt, series, Q_INDUCTOR, Q_CAPACITOR)))
    return max(found, key=lambda entry: entry[3], default=None)


def delivered(rin, cin, network, pav_dbm):
    """Power into the rectifier through a fixed network: available x (1 - |reflection|^2) x network efficiency."""
    topology, shunt, series, _ = network
    load = pad_load(rin, cin)
    z_in = measure.network_input_impedance(load, FREQUENCY, topology, shunt, series, Q_INDUCTOR, Q_CAPACITOR)
    gain = measure.network_efficiency(load, FREQUENCY, topology, shunt, series, Q_INDUCTOR, Q_CAPACITOR)
    return measure.available_power_w(pav_dbm) * (1 - abs(measure.reflection(z_in)) ** 2) * gain


def matched_point(curve, pav_dbm=PAV_DESIGN_DBM):
    """Where a rectifier curve at one width takes exactly the power that a network matched to it delivers.

    For each Va the network is designed for R_in and C_in at that Va, and the match holds where
    Va^2 / (2 R_in) equals the available power times the network's efficiency.
    """
    pav = measure.available_power_w(pav_dbm)
    rows = []
    for point in curve:
        network = best_network(point["rin"], point["cin"])
        if network:
            rows.append((point, network, point["va"] ** 2 / (2 * point["rin"]) - pav * network[3]))
    for (left, net_left, gap_left), (right, net_right, gap_right) in zip(rows, rows[1:]):
        if gap_left <= 0 < gap_right:
            share = -gap_left / (gap_right - gap_left)

            def between(key):
                return left[key] + share * (right[key] - left[key])

            network = best_network(between("rin"), between("cin"))
            return {"length": left["length"], "width": left["width"], "va": between("va"), "rin": between("rin"),
                    "cin": between("cin"), "eff_rect": between("eff"), "network": network, "eff_total": between("eff") * network[3]}
    return None


def width_matched(point, wire):
    """The chain at one Va with the width scaled until a network matched to it delivers what the rectifier takes.

    Conductance and the rectifier's own capacitance both scale with width (the pump tiles with it), so its Q,
    omega C R_in with the wire load left out, does not change; the wire load and the pad stay fixed.
    """
    pav = measure.available_power_w(PAV_DESIGN_DBM)
    own = point["cin"] - wire
    q_rect = OMEGA * own * point["rin"]
    share = 0.9
    for _ in range(50):
        r_match = point["va"] ** 2 / (2 * pav * share)
        scale = point["rin"] / r_match
        network = best_network(r_match, own * scale + wire)
        if network is None:
            return {"q_rect": q_rect, "r_match": r_match, "width": point["width"] * scale, "q_m": math.nan,
                    "network": None, "eff_total": math.nan}
        if abs(network[3] - share) < 1e-6:
            break
        share = network[3]
    return {"q_rect": q_rect, "r_match": r_match, "width": point["width"] * scale,
            "q_m": math.sqrt(max(r_match / R_ANTENNA - 1, 0)), "network": network, "eff_total": point["eff"] * network[3]}


def operating_point(curve, network, pav_dbm):
    """Self-consistent Va and charging current of a rectifier curve behind a fixed network."""
    gaps = []
    for point in curve:
        power = delivered(point["rin"], point["cin"], network, pav_dbm)
        gaps.append(point["va"] ** 2 / (2 * point["rin"]) - power)
    for left, right, gap_left, gap_right in zip(curve, curve[1:], gaps, gaps[1:]):
        if gap_left <= 0 < gap_right:
            share = -gap_left / (gap_right - gap_left)
            va = left["va"] + share * (right["va"] - left["va"])
            current = math.exp(math.log(max(left["ibat"], 1e-15)) * (1 - share) + math.log(max(right["ibat"], 1e-15)) * share)
            return va, current
    raise ValueError("the network's delivered power does not cross the rectifier's curve inside the sweep")


def threshold(corner, length):
    """Constant-current threshold of a diode-connected device with its bulk on the gate: Vgs at 100 nA x W/L."""
    process, temp = CORNERS[corner]
    folder = BUILD / f"vth_{corner}_L{length:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"""* threshold {corner} L={length}
.lib {LIBRARY} {process}
.temp {temp}
xm d d 0 d sky130_fd_pr__nfet_01v8_lvt w=6 l={length} ad=1.74 as=1.74 pd=12.58 ps=12.58
id 0 d {100e-9 * 6 / length}
.control
set num_threads=1
op
print v(d)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    found = re.search(r"v\(d\) = (\S+)", done.stdout)
    if done.returncode != 0 or not found:
        raise RuntimeError(f"threshold run failed in {folder}")
    return float(found[1])


def plot(curves, chosen, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for length, curve in curves.items():
        va = [point["va"] for point in curve]
        top.plot(va, [100 * point["eff"] for point in curve], label=f"L = {length:g} um")
        bottom.semilogy(va, [point["rin"] for point in curve], label=f"L = {length:g} um")
    top.axvline(chosen["va"], color="grey", linestyle=":")
    bottom.axvline(chosen["va"], color="grey", linestyle=":")
    top.set_ylabel("rectifier efficiency (%)")
    top.set_ylim(0, 60)
    bottom.set_ylabel(f"input resistance at W = {W_SWEEP:g} um (ohm)")
    bottom.set_xlabel("input amplitude Va (V)")
    top.legend(fontsize=8)
    top.set_title("Rectifier alone, tt, 27 C, 1.0 V battery (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    BUILD.mkdir(parents=True, exist_ok=True)
    wire = wire_load()

    # Sweep Va for each length at the nominal width
    print(f"sweep: Va from {VA_SWEEP[0]:g} to {VA_SWEEP[-1]:g} V for each length, tt", file=sys.stderr)
    points = [("tt", length, W_SWEEP, va) for length in LENGTHS for va in VA_SWEEP]
    results = run_all(points, args.jobs)
    curves = {length: [r for r in results if r["length"] == length] for length in LENGTHS}

    # Estimate the chain at each Va with the width that matches it
    for curve in curves.values():
        for point in curve:
            point |= {"matched": width_matched(point, wire) if point["eff"] > 0 and point["rin"] < 1e5 else None}
    peaks = {length: max((p["matched"]["eff_total"] for p in curve if p["matched"] and math.isfinite(p["matched"]["eff_total"])),
                         default=-1.0) for length, curve in curves.items()}
    length = max(peaks, key=peaks.get)
    print(f"sweep: L = {length:g} um has the best width-matched chain estimate, {100 * peaks[length]:.1f}%", file=sys.stderr)

    # Sweep the matching range at three widths and three pump tiles for that length
    print("sweep: Va near the match at three widths and three pump tiles, tt", file=sys.stderr)
    points = [("tt", length, width, va, cside) for width in WIDTHS for cside in CSIDES for va in VA_MATCH]
    results = run_all(points, args.jobs)
    candidates = []
    for width in WIDTHS:
        for cside in CSIDES:
            curve = sorted((r for r in results if r["width"] == width and r["cside"] == cside), key=lambda r: r["va"])
            if (point := matched_point(curve)) is not None:
                candidates.append(point | {"cside": cside, "r_req": point["rin"]})
                print(f"sweep: W = {width:g} um, pump tile {cside:g} um matches at Va = {point['va']:.3f} V, "
                      f"estimate {100 * point['eff_total']:.1f}%", file=sys.stderr)
    if not candidates:
        raise RuntimeError("no width and pump tile matches inside the Va range of the sweep")

    # Read -10 dBm through the fixed network at tt and ss_cold
    print("sweep: low amplitudes at the sized width, tt and ss_cold", file=sys.stderr)
    chosen = max(candidates, key=lambda c: c["eff_total"])
    points = [(corner, length, chosen["width"], va, chosen["cside"]) for corner in CORNERS for va in VA_LOW + VA_MATCH]
    results = run_all(points, args.jobs)
    for corner in CORNERS:
        curve = sorted((r for r in results if r["corner"] == corner), key=lambda r: r["va"])
        try:
            va, current = operating_point(curve, chosen["network"], PAV_LOW_DBM)
        except ValueError:
            va, current = float("nan"), float("nan")
        chosen[f"va_low_{corner}"], chosen[f"ilow_{corner}"] = va, current

    # Cross-check against the closed form with the extracted threshold
    vth = threshold("tt", length)
    chosen["vth"] = vth
    chosen["eff_moderate"] = closedform.efficiency_moderate_max(VO, STAGES, vth)
    chosen["va_moderate"] = closedform.conduction_voltage(VO, STAGES, vth)
    chosen["eff_strong"] = closedform.efficiency_strong(chosen["va"], VO, STAGES, vth) if chosen["va"] > chosen["va_moderate"] else float("nan")

    write_results(candidates, chosen, curves, wire)
    plot(curves, chosen, ROOT / "doc" / "design_sweep.png")
    print(f"sweep: chosen L = {length:g} um, W = {chosen['width']:.0f} um, pump tile {chosen['cside']:g} um, "
          f"Va_opt = {chosen['va']:.3f} V", file=sys.stderr)


def write_results(candidates, chosen, curves, wire):
    lines = [
        "# Rectifier sizing",
        "",
        "Generated by `make design` (design/sweep.py) from schematic runs of the rectifier alone, driven through 1 ohm,",
        "with the core's well diodes, pump-tile bottom plates and pad wire load, at 27 C (tt) and 0 C (ss), battery 1.0 V",
        "behind 10 ohm. The harvester estimate counts the L-section's loss with inductor Q 35 and capacitor Q 200, bond",
        "wire and pad. Each pump capacitor is four square MIM tiles of the side given.",
        "",
        "## Width-matched chain at each Va, tt",
        "",
        f"Rectifier Q is omega C_in R_in with the {wire * 1e15:g} fF wire load and the pad left out. The width is scaled",
        "at each Va until a network matched to it delivers what the rectifier takes at 0 dBm; Q_m is sqrt(R_match/50 - 1).",
        "",
        f"| L (um) | Va (V) | rectifier eff (%) | R_in at {W_SWEEP:g} um (ohm) | C_in (pF) | rectifier Q | R_match (ohm) | W matched (um) | Q_m | network eff (%) | chain estimate (%) |",
        "|---" * 11 + "|",
    ]
    for length, curve in curves.items():
        for point in curve:
            matched = point["matched"]
            if not matched or matched["network"] is None:
                continue
            lines.append(f"| {length:g} | {point['va']:.2f} | {100 * point['eff']:.2f} | {point['rin']:.4g} | {point['cin'] * 1e12:.3f} | "
                         f"{matched['q_rect']:.2f} | {matched['r_match']:.0f} | {matched['width']:.0f} | {matched['q_m']:.2f} | "
                         f"{100 * matched['network'][3]:.1f} | {100 * matched['eff_total']:.1f} |")
    lines += ["", f"## Matched points at L = {chosen['length']:g} um, tt", "",
              "| W (um) | pump tile (um) | Va_opt (V) | rectifier eff (%) | R_req (ohm) | C_in (pF) | L-section | shunt | series | network eff (%) | estimate (%) |",
              "|---" * 11 + "|"]
    for c in sorted(candidates, key=lambda c: (c["width"], c["cside"])):
        topology_c, shunt_c, series_c, share_c = c["network"]
        shunt_text = f"{shunt_c * 1e9:.2f} nH" if topology_c == "shunt_l" else f"{shunt_c * 1e12:.3f} pF"
        series_text = f"{series_c * 1e12:.3f} pF" if topology_c == "shunt_l" else f"{series_c * 1e9:.2f} nH"
        mark = " (chosen)" if c is chosen else ""
        lines.append(f"| {c['width']:.0f}{mark} | {c['cside']:g} | {c['va']:.3f} | {100 * c['eff_rect']:.1f} | {c['r_req']:.0f} | "
                     f"{c['cin'] * 1e12:.3f} | {topology_c} | {shunt_text} | {series_text} | {100 * share_c:.1f} | {100 * c['eff_total']:.1f} |")
    lines += ["", "## Chosen point", "",
              "| Quantity | Value |", "|---|---|",
              f"| threshold VTH at tt (V) | {chosen['vth']:.3f} |",
              f"| closed form, moderate inversion maximum (%) | {100 * chosen['eff_moderate']:.1f} |",
              f"| closed form, strong inversion at Va_opt (%) | {100 * chosen['eff_strong']:.1f} |",
              f"| Va at -10 dBm through the fixed network, tt (V) | {chosen['va_low_tt']:.3f} |",
              f"| charging current at -10 dBm, tt (uA) | {1e6 * chosen['ilow_tt']:.3g} |",
              f"| charging current at -10 dBm, ss_cold (uA) | {1e6 * chosen['ilow_ss_cold']:.3g} |"]
    lines += ["", "## Va sweep at W = %g um, tt" % W_SWEEP, "",
              "| L (um) | Va (V) | efficiency (%) | R_in (ohm) | C_in (pF) | still to settle (%) |", "|---" * 6 + "|"]
    for length, curve in curves.items():
        for point in curve:
            lines.append(f"| {length:g} | {point['va']:.2f} | {100 * point['eff']:.2f} | {point['rin']:.4g} | {point['cin'] * 1e12:.3f} | {point['unsettled_pct']:.2g} |")
    (ROOT / "design" / "results.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
