"""Bench post-processors."""

import math
import os
import re
import sys
import warnings
from pathlib import Path

import numpy as np

from meeva import measure

FREQUENCY = 915e6
WINDOW_PERIODS = 100
HARVEST_COLUMNS = ("time", "vant", "iant", "ibat")

# Scatter of a 100-period mean between windows of a settled 0 dBm run, as a share of the mean
# (0.02 to 0.03% in the harvest runs at tt, ss_cold and ff_hot)
WINDOW_SCATTER = 5e-4

# Scatter of a 100-period mean of the battery current at low power, in amperes
# (up to 0.55 nA between the windows of a settled -10 dBm run at ff_hot, and 0.5 nA between two
# decks of the same circuit at -15 dBm, tt)
ABSOLUTE_SCATTER = 2e-9


class InputError(ValueError):
    pass


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, columns=HARVEST_COLUMNS):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name."""
    path = Path(path)
    try:
        with open(path) as stream:
            first = stream.readline()
    except FileNotFoundError:
        raise InputError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path} can't be read: {error}") from None

    # Check the header names
    header = first.split()
    if not header:
        raise InputError(f"{path} has no header line")
    if _is_number(header[0]):
        raise InputError(f"{path} has no header line (set wr_vecnames before wrdata)")
    if [name.lower() for name in header] != list(columns):
        raise InputError(f"{path} has header '{' '.join(header)}', expected '{' '.join(columns)}'")

    # Parse the rows, then search line by line only to report a bad one
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, skiprows=1, ndmin=2, comments=None)
    except ValueError:
        data = None
    if data is not None and data.size == 0:
        raise InputError(f"{path} has 0 data rows")
    if data is None or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        _report_bad_line(path, len(columns))
    if data.shape[0] < 2:
        raise InputError(f"{path} has {data.shape[0]} data row")
    return {name: data[:, k] for k, name in enumerate(columns)}


def _report_bad_line(path, width):
    for number, line in enumerate(path.read_text().splitlines()[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise InputError(f"{path} line {number} has {len(fields)} fields, expected {width}")
        if not all(map(_is_number, fields)):
            raise InputError(f"{path} line {number} is not numbers: {line.strip()[:80]}")
        if not all(math.isfinite(float(field)) for field in fields):
            raise InputError(f"{path} line {number} holds NaN or infinity: {line.strip()[:80]}")
    raise InputError(f"{path} can't be parsed as {width} columns of numbers")


def harvest_windows(t):
    """Three equally spaced windows of WINDOW_PERIODS periods: first, middle and last."""
    width = WINDOW_PERIODS / FREQUENCY
    start, end = float(t[0]), float(t[-1])
    if end - start < 3 * width - measure.PERIOD_TOLERANCE / FREQUENCY:
        raise InputError(f"the data span {(end - start) * 1e9:.4g} ns, short of three windows of {WINDOW_PERIODS} "
                         f"periods ({3 * width * 1e9:.4g} ns)")
    middle = 0.5 * (start + end)
    return [(start, start + width), (middle - 0.5 * width, middle + 0.5 * width), (end - width, end)]


def still_to_settle(charge):
    """Still to settle after three equally spaced window means, in amperes, against the scatter of either."""
    return measure.settle_residual(*charge, noise=max(WINDOW_SCATTER * abs(charge[2]), ABSOLUTE_SCATTER))


def harvest_figures(data, vdd, pav_dbm, search):
    """Figures of one harvest run, by name, in print order.

    search holds the deck's battery current with no RF (ibat_no_rf_ua) and the largest net current
    still flowing into a pump node where its search stopped (search_unsettled_na).
    """
    t, vant, iant, ibat = (data[name] for name in HARVEST_COLUMNS)
    early, middle, late = harvest_windows(t)

    # Battery current in each window
    charge = [measure.window_mean(t, ibat, *window) for window in (early, middle, late)]
    residual = measure.settle_residual(*charge, noise=WINDOW_SCATTER * abs(charge[2]))
    if charge[2] != 0:
        unsettled = 100 * residual / abs(charge[2])
    else:
        unsettled = 0.0 if residual == 0 else math.inf

    # Still to settle in amperes, by the windows and by the search
    unsettled_a = max(still_to_settle(charge), 1e-9 * abs(search["search_unsettled_na"]))

    # Antenna port in the last window
    z_in = measure.input_impedance(t, vant, iant, FREQUENCY, *late)
    return {
        "eff_pct": measure.efficiency_pct(vdd, charge[2], pav_dbm),
        "icharge_ua": 1e6 * charge[2],
        "return_loss_db": measure.return_loss_db(z_in),
        "eff_pct_w2": measure.efficiency_pct(vdd, charge[1], pav_dbm),
        "icharge_ua_w2": 1e6 * charge[1],
        "unsettled_pct": unsettled,
        "unsettled_na": 1e9 * unsettled_a,
        "icharge_above_no_rf_ua": 1e6 * charge[2] - search["ibat_no_rf_ua"],
        "zin_re_ohm": z_in.real,
        "zin_im_ohm": z_in.imag,
        "pin_uw": 1e6 * measure.window_mean(t, vant * iant, *late),
    }


def _environment_number(environ, name):
    if name not in environ:
        raise InputError(f"environment variable {name} is not set")
    try:
        value = float(environ[name])
    except ValueError:
        raise InputError(f"environment variable {name} is '{environ[name]}', not a number") from None
    if not math.isfinite(value):
        raise InputError(f"environment variable {name} is '{environ[name]}', not a finite number")
    return value


def run_folder(environ):
    """The run's folder, $SIGNOFF_DIR."""
    if not environ.get("SIGNOFF_DIR"):
        raise InputError("environment variable SIGNOFF_DIR is not set")
    return Path(environ["SIGNOFF_DIR"])


def harvest(environ):
    """Print the harvest figures of the run in $SIGNOFF_DIR."""
    folder = run_folder(environ)
    vdd = _environment_number(environ, "SIGNOFF_VDD")
    pav_dbm = _environment_number(environ, "SIGNOFF_PAV_DBM")
    path = folder / "harvest.txt"

    # Progress goes to stderr, because every 'name = value' line of stdout is taken as a figure
    data = read_wrdata(path)
    search = search_figures(_read_log(folder / "run.log"))
    span = data["time"][-1] - data["time"][0]
    print(f"meeva.post: {path.name} holds {data['time'].size} samples over {span * FREQUENCY:.1f} periods, "
          f"battery {vdd:g} V, available power {pav_dbm:g} dBm", file=sys.stderr)
    for name, value in harvest_figures(data, vdd, pav_dbm, search).items():
        print(f"{name} = {value:.6g}")


def search_figures(text):
    """The pump search's figures from a harvest deck's log: ibat_no_rf_ua and search_unsettled_na."""
    return {name: _log_figure(text, name) for name in ("ibat_no_rf_ua", "search_unsettled_na")}


def _read_log(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path} can't be read: {error}") from None


REFLEAK_BEGIN = "refleak junctions begin"
REFLEAK_END = "refleak junctions end"
# The reference's devices as the refleak bench names them: by their path in the schematic view,
# or, in the whole core's flat extraction, by their number inside the core
CORE_PATH = "xdut.xcore."
REFERENCE_PATH = CORE_PATH + "xref."
# The whole core, or the monitor as drawn in it, whichever the bench runs
CORE_SUBCKTS = ("meeva", "meeva_monitor")
CORE_NAME = rf"(?:{'|'.join(CORE_SUBCKTS)})\b"


def reference_instances(netlist):
    """Names of the reference's devices in the core's flat extraction, in lower case.

    In the flat netlist the devices are renumbered and their block is lost, so a device is the
    reference's when its drain or source is on vref or on one of the reference's own nets, which
    the extraction names xref_*. Every other block reaches vref only through gates.
    """
    body = re.search(rf"(?ims)^\.subckt\s+{CORE_NAME}.*?^\.ends\b", netlist)
    if not body:
        raise InputError(f"the netlist holds no subcircuit {' or '.join(CORE_SUBCKTS)}")
    lines = []
    for line in body[0].splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = set()
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        if len(fields) < 6:
            raise InputError(f"device line '{line[:60]}' has too few fields")
        drain, source = fields[1].lower(), fields[3].lower()
        if any(net == "vref" or net.startswith("xref_") for net in (drain, source)):
            found.add(fields[0].lower())
    if not found:
        raise InputError(f"no device of {body[0].split()[1]} has a drain or source on the reference's nets")
    return found


def _is_reference(instance, flat):
    if instance.startswith(REFERENCE_PATH):
        return True
    return flat is not None and instance.startswith(CORE_PATH) and instance[len(CORE_PATH):] in flat


def _log_figure(text, name):
    """The last 'name = number' line of an ngspice log."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    if not found:
        raise InputError(f"the log has no line '{name} = ...'")
    if not _is_number(found[-1]) or not math.isfinite(float(found[-1])):
        raise InputError(f"the log's '{name}' is '{found[-1]}', not a finite number")
    return float(found[-1])


def reference_junctions(text, flat=None):
    """Junction currents of the reference from ngspice's 'show m : ibd ibs' table.

    Returns the current drawn from vref by the thin-oxide nfets' junctions (units, dummies and
    switches) and the current injected into vref by the lvt upper device's drains, in amperes.
    flat holds the reference's device names when the core is its flat extraction.
    """
    if text.count(REFLEAK_BEGIN) != 1 or text.count(REFLEAK_END) != 1:
        raise InputError(f"the log needs one '{REFLEAK_BEGIN}' and one '{REFLEAK_END}' line")
    table = text.split(REFLEAK_BEGIN, 1)[1].split(REFLEAK_END, 1)[0]
    lines = [line.split() for line in table.splitlines() if line.strip()]

    # Read each block of device, model, ibd and ibs rows
    drawn, injected, thin, lvt = 0.0, 0.0, 0, 0
    index = 0
    while index < len(lines):
        fields = lines[index]
        if fields[0] != "device":
            if fields[0].endswith(":") or "Model" in fields:
                index += 1
                continue
            raise InputError(f"unexpected line in the device table: {' '.join(fields)[:80]}")
        block = lines[index:index + 4]
        if len(block) < 4 or [row[0] for row in block] != ["device", "model", "ibd", "ibs"]:
            raise InputError(f"device block at '{' '.join(fields)[:60]}' lacks its model, ibd and ibs rows")
        width = len(fields) - 1
        if any(len(row) - 1 != width for row in block):
            raise InputError(f"device block at '{' '.join(fields)[:60]}' has rows of unequal length")
        numbers = []
        for row in block[2:]:
            if not all(_is_number(value) and math.isfinite(float(value)) for value in row[1:]):
                raise InputError(f"{row[0]} row is not finite numbers: {' '.join(row)[:80]}")
            numbers.append([float(value) for value in row[1:]])
        for model, ibd, ibs in zip(block[1][1:], *numbers):
            instance, _, kind = model.partition(":")
            if not _is_reference(instance.lower(), flat):
                continue
            if kind.startswith("ns"):
                drawn -= ibd + ibs
                thin += 1
            elif kind.startswith("nl"):
                injected -= ibd
                lvt += 1
            else:
                raise InputError(f"reference device {instance} has model '{kind}', neither nfet_01v8 nor lvt")
        index += 4
    if thin == 0 or lvt == 0:
        raise InputError(f"the table holds {thin} thin-oxide and {lvt} lvt reference devices; both are needed")
    return drawn, injected, thin, lvt


def refleak_figures(text, flat=None):
    """Junction leakage at vref at 70 C and the margin of the 10 mV leak over it."""
    drawn, injected, thin, lvt = reference_junctions(text, flat)
    dnwell = 1e-12 * _log_figure(text, "dnwell_pa")
    junction = abs(drawn) + abs(dnwell) + abs(injected)
    if junction == 0:
        raise InputError("the reference's junction currents are all zero")
    ileak_10mv = 1e-12 * _log_figure(text, "ileak_10mv_pa")
    return {"ijunction_70c_pa": 1e12 * junction, "leak_margin": ileak_10mv / junction,
            "reference_devices": thin + lvt}


def refleak(environ):
    """Print the leakage margin of the run in $SIGNOFF_DIR."""
    folder = run_folder(environ)
    path = folder / "run.log"
    # signoff writes the cells' netlists beside the deck; the core's or the monitor's is flat when drawn
    cells = folder / "cells.spice"
    flat = None
    if cells.is_file():
        netlist = _read_log(cells)
        if re.search(rf"(?im)^\.subckt\s+{CORE_NAME}", netlist) and not re.search(r"(?im)^x\S*\s.*\breference\s*$", netlist):
            flat = reference_instances(netlist)
    figures = refleak_figures(_read_log(path), flat)
    print(f"meeva.post: {path.name} holds {figures['reference_devices']} reference devices", file=sys.stderr)
    for name in ("ijunction_70c_pa", "leak_margin"):
        print(f"{name} = {figures[name]:.6g}")


POSTS = {"harvest": harvest, "refleak": refleak}


def main(argv=None, environ=None):
    """Run one post-processor by bench name; returns the exit status."""
    argv = sys.argv[1:] if argv is None else argv
    environ = os.environ if environ is None else environ
    if len(argv) != 1 or argv[0] not in POSTS:
        print(f"usage: python3 -m meeva.post {{{'|'.join(POSTS)}}}", file=sys.stderr)
        return 2
    try:
        POSTS[argv[0]](environ)
    except ValueError as error:
        print(f"meeva.post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
