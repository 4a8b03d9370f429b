"""Model bench."""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from meeva import measure, post

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = post.FREQUENCY
PERIOD = 1 / FREQUENCY
OMEGA = 2 * math.pi * FREQUENCY
# A rectifier point starts from its zero-drift pump levels, so its windows can be shorter than the
# harvest bench's, which also settle the network: three windows of 30 periods after 8 of start-up
POINT_WINDOW_PERIODS = 30

# Storage voltages of the monitor's current: the battery's range
VSTORES = (0.9, 1.0, 1.1)

# Va points of the transient runs, denser near conduction (about vstore / 4 plus a threshold, 0.6 to 0.7 V)
# Each run starts from the zero-drift levels of its pump nodes. Below 0.5 V the current is tens of
# picoamperes, so the table takes the operating point with no RF as its point at Va = 0
# (benches/model/rectifier_rest.sp), and the current rises from there.
VA_POINTS = (0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.86, 0.93, 1.02, 1.15)

# Rectifier rows, from the power-on level to the clamp. The model reads a row at another storage
# voltage at Va shifted by a quarter of the difference (a two-stage Dickson), which keeps rows 0.4 V
# apart within 0.07 pp of efficiency of rows 0.1 V apart at 0.9 and 1.1 V, 0 dBm (tables of tt,
# Icarus). The row at 1.0 V carries the model's comparison with the whole core. Above 1.1 V only
# high power drives the rectifier hard: at +10 dBm the clamp sits near 1.6 V with Va near 1.3 V
# (tables of tt), so the rows at 1.4 and 1.8 V start near conduction and end at 1.65 V.
RECTIFIER_ROWS = {
    0.5: (0.5, 0.6, 0.7, 0.8, 1.0),
    1.0: VA_POINTS,
    1.4: (0.8, 0.93, 1.02, 1.15, 1.3, 1.45, 1.65),
    1.8: (0.93, 1.02, 1.15, 1.3, 1.45, 1.65),
}

# ngspice runs side by side, one thread each
WORKERS = 2

# Model sources
MODEL = ROOT / "model" / "meeva.sv"
EVAL = ROOT / "model" / "meeva_eval.sv"
TESTBENCH = ROOT / "model" / "meeva_tb.sv"


class BenchError(RuntimeError):
    pass


# Decks

def prepare_deck(template, header, netlist, params=None):
    """A bench deck made runnable in a run folder.

    The kit header and the cells' netlist are included after the title, each relative include is made
    absolute from the template's folder, and each named .param value is replaced; a name that the
    deck does not set is an error.
    """
    template = Path(template)
    lines = template.read_text().splitlines()
    if not lines:
        raise BenchError(f"{template} is empty")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    params = dict(params or {})
    found = set()
    for line in lines[1:]:
        include = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if include and not Path(include[1]).is_absolute():
            line = f".include {(template.parent / include[1]).resolve()}"
        elif re.match(r"(?i)^\.param\s", line):
            for name, value in params.items():
                line, count = re.subn(rf"(?<![\w.]){re.escape(name)}=[^\s]+", f"{name}={value}", line)
                if count:
                    found.add(name)
        out.append(line)
    missing = sorted(set(params) - found)
    if missing:
        raise BenchError(f"{template} sets no .param {', '.join(missing)}")
    return "\n".join(out) + "\n"


def run_ngspice(folder, deck_text):
    """Run one deck in its own folder; returns the log text, and raises on an ngspice failure."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b", log):
        raise BenchError(f"ngspice failed in {folder} (exit {done.returncode}); see run.log")
    return log


def log_figure(text, name):
    """The last value printed as 'name = number' in an ngspice log (meas, print or echo)."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise BenchError(f"the log has no value of {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise BenchError(f"{name} is '{found[-1]}', not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is {found[-1]}, not a finite number")
    return value


# Measurements

def rectifier_point(data):
    """Battery current, first-harmonic input conductance and capacitance, and settling of one run.

    data holds time, vrf, irf (into the rectifier) and ibat (from the battery source, so a charging
    current is positive) over three windows of POINT_WINDOW_PERIODS periods.
    """
    t = data["time"]
    width = POINT_WINDOW_PERIODS * PERIOD
    if t[-1] - t[0] < 3 * width * (1 - 1e-3):
        raise BenchError(f"the run spans {(t[-1] - t[0]) * 1e9:.4g} ns, short of three windows of "
                         f"{POINT_WINDOW_PERIODS} periods")
    windows = [(t[-1] - (3 - k) * width, t[-1] - (2 - k) * width) for k in range(3)]
    charge = [measure.window_mean(t, data["ibat"], *window) for window in windows]
    z = measure.input_impedance(t, data["vrf"], data["irf"], FREQUENCY, *windows[2])
    admittance = 1 / z
    return {"ibat": charge[2], "g": admittance.real, "c": admittance.imag / OMEGA,
            "unsettled_a": post.still_to_settle(charge)}


def code_lines(text, quantity, unit, what):
    """Values of the 16 trim codes from reference_trim's 'code N QUANTITY X UNIT' lines, by code."""
    found = re.findall(rf"(?m)^code (\S+) {quantity} (\S+) {unit}\s*$", text)
    values = {}
    for code, value in found:
        try:
            number, figure = float(code), float(value)
        except ValueError:
            raise BenchError(f"trim line 'code {code} {quantity} {value} {unit}' is not numbers") from None
        if number != int(number) or not 0 <= number <= 15 or int(number) in values:
            raise BenchError(f"trim line 'code {code}' is not a new code 0 to 15")
        values[int(number)] = figure
    if sorted(values) != list(range(16)):
        raise BenchError(f"the log holds {what} for {len(values)} trim codes, not 16")
    return [values[k] for k in range(16)]


def trim_codes(text):
    """vref at each of the 16 trim codes from reference_trim's 'code N vref X V' lines."""
    vrefs = code_lines(text, "vref", "V", "vref")
    for code, volts in enumerate(vrefs):
        if not math.isfinite(volts) or volts <= 0:
            raise BenchError(f"trim code {code} has vref {volts} V")
    return vrefs


def trim_widths(text):
    """Lower-device units of each of the 16 trim codes from reference_trim's 'code N width W units' lines."""
    widths = code_lines(text, "width", "units", "widths")
    for code, units in enumerate(widths):
        if units != int(units) or units <= 0:
            raise BenchError(f"trim code {code} has {units:g} units")
    return [int(units) for units in widths]


def width_order(widths):
    """Trim codes from the narrowest lower device to the widest, the lower code first on a tie."""
    return sorted(range(len(widths)), key=lambda code: (widths[code], code))


def efficiency_error_pp(model_pct, transistor_pct):
    """Model less transistors, in percentage points, and its size."""
    for name, value in (("model", model_pct), ("transistor", transistor_pct)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"the {name} efficiency is {value!r}, not a finite number")
    return model_pct - transistor_pct, abs(model_pct - transistor_pct)


def model_point(text):
    """The model's 'model_point' line from meeva_eval: a dict of its figures."""
    lines = [line for line in text.splitlines() if line.startswith("model_point")]
    if len(lines) != 1:
        raise BenchError(f"the model printed {len(lines)} 'model_point' lines, not one")
    fields = lines[0].split()[1:]
    names = ("pav_dbm", "vstore", "icharge", "eff_pct", "va", "rin", "cin", "return_loss_db", "in_range")
    if len(fields) != len(names):
        raise BenchError(f"the model's point line has {len(fields)} fields, not {len(names)}: {lines[0]}")
    try:
        values = dict(zip(names, map(float, fields)))
    except ValueError:
        raise BenchError(f"the model's point line is not numbers: {lines[0]}") from None
    if not all(math.isfinite(value) for value in values.values()):
        raise BenchError(f"the model's point line holds a value that is not finite: {lines[0]}")
    return values


def network_values(harvest_deck, source_deck):
    """L-section, bond wire and pad of the harvest bench: lmatch, cmatch, lbond, cpad in henries and farads."""
    harvest = Path(harvest_deck).read_text()
    source = Path(source_deck).read_text()
    values = {}
    for name in ("lmatch", "cmatch"):
        found = re.findall(rf"(?m)^\.param\b.*?(?<![\w.]){name}=(\S+)", harvest)
        if len(found) != 1:
            raise BenchError(f"{Path(harvest_deck).name} sets {name} {len(found)} times, not once")
        values[name] = spice_number(found[0])
    for name, pattern in (("lbond", r"(?m)^lbond\s+\S+\s+\S+\s+(\S+)\s*$"), ("cpad", r"(?m)^cpad\s+\S+\s+\S+\s+(\S+)\s*$")):
        found = re.findall(pattern, source)
        if len(found) != 1:
            raise BenchError(f"{Path(source_deck).name} has {len(found)} '{name}' elements, not one")
        values[name] = spice_number(found[0])
    return values


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with an optional scale suffix: 21.5n, 0.015p, 200f, 1e-9."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise BenchError(f"'{text}' is not a SPICE number")
    return float(found[1]) * (SCALES[found[2]] if found[2] else 1.0)


# Tables

def rectifier_table(points, corner):
    """rectifier.tab text from {(vstore, va): figures}."""
    lines = [f"# meeva model table, generated by meeva.modelbench at corner {corner}: the rectifier alone with its",
             "# wells, driven through 1 ohm at rf, battery behind 10 ohm, from its zero-drift pump levels",
             "# (benches/model/rectifier_point.sp); the point at Va 0 is the operating point with no RF",
             "# (benches/model/rectifier_rest.sp). Do not edit.",
             "# point vstore_v va_v ibat_a g_s c_f"]
    for vstore, va in sorted(points):
        p = points[(vstore, va)]
        lines.append(f"point {vstore:.4f} {va:.4f} {p['ibat']:.9e} {p['g']:.9e} {p['c']:.9e}")
    return "\n".join(lines) + "\n"


def limiter_currents(data):
    """{vstore: current} from the limiter's DC sweep, which must rise in vstore and hold finite numbers."""
    vs, current = data["vs"], data["ilimiter"]
    if len(vs) < 2:
        raise BenchError(f"the limiter's sweep holds {len(vs)} points")
    if not (np.all(np.isfinite(vs)) and np.all(np.isfinite(current))):
        raise BenchError("the limiter's sweep holds a number that is not finite")
    if np.any(np.diff(vs) <= 0):
        raise BenchError("the limiter's sweep does not rise in vstore")
    return {round(float(v), 4): float(i) for v, i in zip(vs, current)}


def limiter_table(currents, corner):
    lines = [f"# meeva model table, generated by meeva.modelbench at corner {corner}: the limiter's DC current",
             "# against the storage voltage (benches/model/limiter_iv.sp). Do not edit.", "# current vstore_v ilimiter_a"]
    lines += [f"current {vstore:.4f} {currents[vstore]:.9e}" for vstore in sorted(currents)]
    return "\n".join(lines) + "\n"


def monitor_table(vrise, vfall, vrefs, widths, hold_s, currents, corner):
    lines = [f"# meeva model table, generated by meeva.modelbench at corner {corner}: the monitor's trips",
             "# (benches/pg.sp), trim codes (benches/reference_trim.sp), start-up hold (benches/model/hold.sp)",
             "# and current from a battery (benches/model/quiescent.sp). Do not edit.",
             "# The vref records run in width order, from the narrowest lower device (highest trip) to the",
             "# widest, which need not be the order of the codes. Units of the lower device, code by code:",
             "# " + " ".join(f"{code}:{widths[code]}" for code in width_order(widths)),
             f"trip {vrise:.6f} {vfall:.6f}"]
    lines += [f"vref {code} {vrefs[code]:.6f}" for code in width_order(widths)]
    lines.append(f"hold {hold_s:.6e}")
    lines += [f"current {vstore:.4f} {currents[vstore]:.9e}" for vstore in sorted(currents)]
    return "\n".join(lines) + "\n"


# Icarus

def icarus(folder, sources, name, plusargs, defines=()):
    """Compile and run one Icarus simulation; returns its output, raising on a failure."""
    binary = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-grelative-include", *defines, "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {name}: {compiled.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or "FATAL" in text.upper():
        raise BenchError(f"vvp failed on {name} (exit {done.returncode}); see {name}.log")
    return text


def main(environ=None):
    environ = os.environ if environ is None else environ
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environ.get(name):
            raise BenchError(f"{name} is not set")
    folder = post.run_folder(environ)
    header, netlist = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]
    corner = environ.get("SIGNOFF_CORNER", "unnamed")
    vdd = post._environment_number(environ, "SIGNOFF_VDD")
    pav_dbm = post._environment_number(environ, "SIGNOFF_PAV_DBM")
    benches = ROOT / "benches"

    # Queue every run, longest first
    jobs = {"harvest": prepare_deck(benches / "harvest.sp", header, netlist, {"pav_dbm": f"{pav_dbm:g}", "vdd": f"{vdd:g}"}),
            "pg": prepare_deck(benches / "pg.sp", header, netlist),
            "trim": prepare_deck(benches / "reference_trim.sp", header, netlist),
            "hold": prepare_deck(benches / "model" / "hold.sp", header, netlist)}
    for vstore in VSTORES:
        jobs[f"quiescent_{vstore:g}"] = prepare_deck(benches / "model" / "quiescent.sp", header, netlist,
                                                    {"vdd": f"{vstore:g}"})
    jobs["limiter_iv"] = prepare_deck(benches / "model" / "limiter_iv.sp", header, netlist)
    for vstore, va_points in RECTIFIER_ROWS.items():
        jobs[f"rest_{vstore:g}"] = prepare_deck(benches / "model" / "rectifier_rest.sp", header, netlist,
                                               {"vdd": f"{vstore:g}"})
        for va in va_points:
            jobs[f"rectifier_{vstore:g}_{va:g}"] = prepare_deck(
                benches / "model" / "rectifier_point.sp", header, netlist,
                {"va": f"{va:g}", "vdd": f"{vstore:g}"})
    print(f"modelbench: {len(jobs)} ngspice runs at {corner}, {WORKERS} side by side", file=sys.stderr)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(run_ngspice, folder / "runs" / name, text) for name, text in jobs.items()}
        logs = {name: future.result() for name, future in futures.items()}

    # Build the rectifier table
    points = {}
    unsettled, unsettled_a = 0.0, 0.0
    for vstore, va_points in RECTIFIER_ROWS.items():
        text = logs[f"rest_{vstore:g}"]
        points[(vstore, 0.0)] = {"ibat": log_figure(text, "ibat_rest"), "g": log_figure(text, "g_rest"),
                                 "c": log_figure(text, "c_rest"), "unsettled_a": 0.0}
        for va in va_points:
            data = post.read_wrdata(folder / "runs" / f"rectifier_{vstore:g}_{va:g}" / "point.txt",
                                    ("time", "vrf", "irf", "ibat"))
            point = rectifier_point(data)
            search = 1e-9 * abs(log_figure(logs[f"rectifier_{vstore:g}_{va:g}"], "search_unsettled_na"))
            point["unsettled_a"] = max(point["unsettled_a"], search)
            points[(vstore, va)] = point
            unsettled_a = max(unsettled_a, point["unsettled_a"])
            if abs(point["ibat"]) > 1e-6:
                unsettled = max(unsettled, 100 * point["unsettled_a"] / abs(point["ibat"]))

    # Build the limiter and monitor tables
    monitor = {}
    for vstore in VSTORES:
        text = logs[f"quiescent_{vstore:g}"]
        monitor[vstore] = log_figure(text, "itotal") - log_figure(text, "ilimiter")
    limiter = limiter_currents(post.read_wrdata(folder / "runs" / "limiter_iv" / "limiter_iv.txt",
                                                ("v-sweep", "vs", "ilimiter")))
    vrise = log_figure(logs["pg"], "vrise_v")
    vfall = vrise - 1e-3 * log_figure(logs["pg"], "hyst_mv")
    vrefs = trim_codes(logs["trim"])
    widths = trim_widths(logs["trim"])
    hold_s = log_figure(logs["hold"], "pg_rise") - 10.5e-6
    tables = folder / "tables"
    tables.mkdir(exist_ok=True)
    (tables / "rectifier.tab").write_text(rectifier_table(points, corner))
    (tables / "limiter.tab").write_text(limiter_table(limiter, corner))
    (tables / "monitor.tab").write_text(monitor_table(vrise, vfall, vrefs, widths, hold_s, monitor, corner))

    # Measure the whole core
    harvest = post.harvest_figures(post.read_wrdata(folder / "runs" / "harvest" / "harvest.txt"), vdd, pav_dbm,
                                   post.search_figures(logs["harvest"]))

    # Evaluate the model with the harvest bench's network
    network = network_values(benches / "harvest.sp", benches / "rfsource.spice")
    defines = [f"-Pmeeva_eval.LMATCH={network['lmatch']!r}", f"-Pmeeva_eval.CMATCH={network['cmatch']!r}",
               f"-Pmeeva_eval.LBOND={network['lbond']!r}", f"-Pmeeva_eval.CPAD={network['cpad']!r}"]
    text = icarus(folder, [MODEL, EVAL], "meeva_eval", [f"+meeva_tables={tables}", f"+pav_dbm={pav_dbm:g}",
                  f"+vstore={vdd:g}", f"+curve={folder / 'curve.txt'}"], defines)
    model = model_point(text)
    signed, size = efficiency_error_pp(model["eff_pct"], harvest["eff_pct"])

    # Run the testbench on this corner's tables
    checked = icarus(folder, [MODEL, TESTBENCH], "meeva_tb", [f"+meeva_tables={tables}"])
    if "meeva_tb: PASS" not in checked:
        raise BenchError("the model's testbench did not pass on this corner's tables; see meeva_tb.log")

    print(f"modelbench: transistors {harvest['eff_pct']:.3f}%, model {model['eff_pct']:.3f}% at Va "
          f"{model['va']:.4f} V, difference {signed:+.3f} pp", file=sys.stderr)
    figures = {
        "eff_error_pp": size,
        "eff_model_pct": model["eff_pct"],
        "eff_transistor_pct": harvest["eff_pct"],
        "icharge_model_ua": 1e6 * model["icharge"],
        "icharge_transistor_ua": harvest["icharge_ua"],
        "return_loss_model_db": model["return_loss_db"],
        "return_loss_transistor_db": harvest["return_loss_db"],
        "va_model_v": model["va"],
        "table_points": len(points),
        "table_unsettled_max_pct": unsettled,
        "table_unsettled_max_na": 1e9 * unsettled_a,
        "vrise_v": vrise,
        "vfall_v": vfall,
        "hold_ms": 1e3 * hold_s,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        sys.exit(1)
