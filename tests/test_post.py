"""Harvest post-processor tests."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meeva import measure, post

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = post.FREQUENCY
PERIOD = 1 / FREQUENCY
OMEGA = 2 * math.pi * FREQUENCY

# Synthetic run: port phasor, impedance and a battery current settling from START
START = 3e-6
V_PORT = 0.4 * np.exp(0.7j)
Z_PORT = 60 - 35j
I_FINAL = 250e-6
I_STEP = -200e-6
TAU = 60e-9
SPAN_PERIODS = 360.5

FIGURES = ["eff_pct", "icharge_ua", "return_loss_db", "eff_pct_w2", "icharge_ua_w2", "unsettled_pct",
           "unsettled_na", "icharge_above_no_rf_ua", "zin_re_ohm", "zin_im_ohm", "pin_uw"]

# The deck's battery current with no RF and its pump search's last net pump current
NO_RF_UA = -0.024
SEARCH_NA = 0.8


def synthetic_columns(span_periods=SPAN_PERIODS, seed=7):
    rng = np.random.default_rng(seed)
    end = START + span_periods * PERIOD
    steps = rng.uniform(0.3, 1.7, int(span_periods * 110)) * PERIOD / 100
    t = START + np.concatenate(([0.0], np.cumsum(steps)))
    t = np.append(t[t < end - 1e-3 * PERIOD], end)
    i_port = V_PORT / Z_PORT
    return {
        "time": t,
        "vant": abs(V_PORT) * np.cos(OMEGA * t + np.angle(V_PORT)),
        "iant": abs(i_port) * np.cos(OMEGA * t + np.angle(i_port)),
        "ibat": I_FINAL + I_STEP * np.exp(-(t - START) / TAU),
    }


def write_log(folder, no_rf_ua=NO_RF_UA, search_na=SEARCH_NA):
    lines = ["pump search: settled 1 after 6 runs at 0.25 0.5 0.75 V", f"ibat_no_rf_ua = {no_rf_ua}",
             f"search_unsettled_na = {search_na}", "search_settled = 1", "search_runs = 6"]
    (Path(folder) / "run.log").write_text("\n".join(lines) + "\n")


def write_harvest(folder, columns=None, header=" time            vant            iant            ibat"):
    columns = synthetic_columns() if columns is None else columns
    if not (Path(folder) / "run.log").exists():
        write_log(folder)
    table = np.column_stack([columns[name] for name in post.HARVEST_COLUMNS])
    with open(Path(folder) / "harvest.txt", "w") as stream:
        if header is not None:
            stream.write(header + "\n")
        np.savetxt(stream, table, fmt="% .8e", delimiter=" ")
    return Path(folder) / "harvest.txt"


def exact_mean(t0, t1):
    """Mean battery current of the synthetic run over [t0, t1]."""
    a, b = (t0 - START) / TAU, (t1 - START) / TAU
    return I_FINAL + I_STEP * TAU / (t1 - t0) * (math.exp(-a) - math.exp(-b))


def run_main(environ, capsys, argv=("harvest",)):
    status = post.main(list(argv), environ)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"stdout line is not a figure: {line!r}"
        figures[name] = float(value)
    return figures


def environment(folder, vdd="1.0", pav_dbm="0"):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": vdd, "SIGNOFF_PAV_DBM": pav_dbm}


# Figures of a known run

@pytest.fixture(scope="module")
def harvest_file(tmp_path_factory):
    folder = tmp_path_factory.mktemp("harvest")
    write_harvest(folder)
    return folder


@pytest.mark.parametrize("vdd, pav_dbm", [(1.0, 0), (0.9, 0), (1.1, 0), (1.0, -10)])
def test_every_figure_of_known_run(harvest_file, capsys, vdd, pav_dbm):
    status, out, err = run_main(environment(harvest_file, str(vdd), str(pav_dbm)), capsys)
    assert status == 0, err
    figures = figures_of(out)
    assert list(figures) == FIGURES

    # Expected windows: first, middle and last 100 periods
    end = START + SPAN_PERIODS * PERIOD
    width = 100 * PERIOD
    middle = 0.5 * (START + end)
    early = exact_mean(START, START + width)
    centre = exact_mean(middle - 0.5 * width, middle + 0.5 * width)
    late = exact_mean(end - width, end)
    available = 1e-3 * 10 ** (pav_dbm / 10)
    reflection = (Z_PORT - 50) / (Z_PORT + 50)

    assert figures["eff_pct"] == pytest.approx(100 * vdd * late / available, rel=1e-5)
    assert figures["icharge_ua"] == pytest.approx(1e6 * late, rel=1e-5)
    assert figures["eff_pct_w2"] == pytest.approx(100 * vdd * centre / available, rel=1e-5)
    assert figures["icharge_ua_w2"] == pytest.approx(1e6 * centre, rel=1e-5)
    assert figures["icharge_ua_w2"] < figures["icharge_ua"]
    assert early < centre

    # Aitken is exact on an exponential: the residual is the distance left to I_FINAL
    assert figures["unsettled_pct"] == pytest.approx(100 * (I_FINAL - late) / late, rel=1e-4)
    assert figures["unsettled_na"] == pytest.approx(1e9 * (I_FINAL - late), rel=1e-4)
    assert figures["icharge_above_no_rf_ua"] == pytest.approx(1e6 * late - NO_RF_UA, rel=1e-5)

    assert figures["zin_re_ohm"] == pytest.approx(Z_PORT.real, rel=1e-4)
    assert figures["zin_im_ohm"] == pytest.approx(Z_PORT.imag, rel=1e-4)
    assert figures["return_loss_db"] == pytest.approx(-20 * math.log10(abs(reflection)), abs=1e-3)
    assert figures["pin_uw"] == pytest.approx(1e6 * 0.5 * abs(V_PORT) ** 2 * (1 / Z_PORT).real, rel=1e-4)


def test_port_figures_come_from_last_window(tmp_path, capsys):
    # Halve the port voltage before the last window, in the gap after the middle one
    columns = synthetic_columns()
    end = START + SPAN_PERIODS * PERIOD
    columns["vant"] = columns["vant"] * np.where(columns["time"] < end - 110 * PERIOD, 0.5, 1.0)
    write_harvest(tmp_path, columns)
    status, out, err = run_main(environment(tmp_path), capsys)
    assert status == 0, err
    figures = figures_of(out)
    assert figures["zin_re_ohm"] == pytest.approx(Z_PORT.real, rel=1e-4)
    assert figures["pin_uw"] == pytest.approx(1e6 * 0.5 * abs(V_PORT) ** 2 * (1 / Z_PORT).real, rel=1e-4)


def test_efficiency_follows_battery_voltage(harvest_file, capsys):
    low = figures_of(run_main(environment(harvest_file, "0.9"), capsys)[1])
    high = figures_of(run_main(environment(harvest_file, "1.1"), capsys)[1])
    assert low["eff_pct"] / high["eff_pct"] == pytest.approx(0.9 / 1.1, rel=1e-5)
    assert low["icharge_ua"] == high["icharge_ua"]


def test_progress_goes_to_stderr(harvest_file, capsys):
    status, out, err = run_main(environment(harvest_file), capsys)
    assert status == 0
    assert "samples" in err and "=" not in err
    assert len(out.splitlines()) == len(FIGURES)


def test_command_line_as_signoff_runs_it(harvest_file):
    done = subprocess.run([sys.executable, "-m", "meeva.post", "harvest"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | environment(harvest_file), timeout=60)
    assert done.returncode == 0, done.stderr
    assert list(figures_of(done.stdout)) == FIGURES


def test_command_line_fails_without_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "meeva.post", "harvest"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | environment(tmp_path), timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "missing" in done.stderr


# Recorded ngspice output

def test_recorded_rc_load():
    # Antenna at 0 dBm into 100 ohm parallel to 1.739 pF (50 - j50 ohm); battery current
    # settling from -50 uA to 25 uA with a 10 ns time constant
    data = post.read_wrdata(CASES / "rc_load.txt")
    t = data["time"]
    end = t[-1]
    z_in = measure.input_impedance(t, data["vant"], data["iant"], FREQUENCY, end - 8 * PERIOD, end)
    assert z_in == pytest.approx(50 - 50j, rel=5e-3)
    assert measure.return_loss_db(z_in) == pytest.approx(6.99, abs=0.02)
    assert measure.window_mean(t, data["vant"] * data["iant"], end - 8 * PERIOD, end) == pytest.approx(0.8e-3, rel=2e-3)

    width = 4 * PERIOD
    middle = 0.5 * (t[0] + end)
    windows = [(t[0], t[0] + width), (middle - 0.5 * width, middle + 0.5 * width), (end - width, end)]
    means = [measure.window_mean(t, data["ibat"], *window) for window in windows]
    for (t0, t1), mean in zip(windows, means):
        exact = 25e-6 - 75e-6 * 10e-9 / (t1 - t0) * (math.exp(-t0 / 10e-9) - math.exp(-t1 / 10e-9))
        assert mean == pytest.approx(exact, rel=1e-4)
    assert measure.settle_residual(*means) == pytest.approx(25e-6 - means[2], rel=1e-3)


# Low power

def low_power_columns(levels):
    """A run whose battery current holds each of three levels over one window of 100 periods."""
    columns = synthetic_columns(span_periods=300)
    t = columns["time"]
    third = np.minimum(((t - START) / (100 * PERIOD)).astype(int), 2)
    columns["ibat"] = np.asarray(levels)[third]
    return columns


@pytest.mark.parametrize("levels, search_na, expected_na", [
    # Steps inside the 2 nA scatter bound what is left; the search's 0.1 nA is smaller
    ((-13.7e-9, -13.9e-9, -14.1e-9), 0.1, 0.2),
    ((-14.1e-9, -13.9e-9, -13.7e-9), 0.1, 0.2),
    # The search's pump current is larger than the windows' steps
    ((-13.7e-9, -13.9e-9, -14.1e-9), 5.0, 5.0),
    # Steps beyond the scatter that halve: Aitken extrapolates 8 nA more
    ((-40e-9, -24e-9, -16e-9), 0.8, 8.0),
    # A step that grows has no limit in sight
    ((-10e-9, -13e-9, -19e-9), 0.8, math.inf),
])
def test_low_power_settling_in_nanoamperes(tmp_path, capsys, levels, search_na, expected_na):
    write_log(tmp_path, search_na=search_na)
    write_harvest(tmp_path, low_power_columns(levels))
    status, out, err = run_main(environment(tmp_path, "1.0", "-10"), capsys)
    assert status == 0, err
    figures = figures_of(out)
    assert figures["icharge_ua"] == pytest.approx(1e6 * levels[2], rel=1e-4)
    if math.isinf(expected_na):
        assert math.isinf(figures["unsettled_na"])
    else:
        assert figures["unsettled_na"] == pytest.approx(expected_na, rel=1e-3)


@pytest.mark.parametrize("no_rf_ua, expected_ua", [(-0.024, 0.010), (-0.010, -0.004), (0.002, -0.016)])
def test_charging_current_against_no_rf(tmp_path, capsys, no_rf_ua, expected_ua):
    write_log(tmp_path, no_rf_ua=no_rf_ua)
    write_harvest(tmp_path, low_power_columns((-14e-9, -14e-9, -14e-9)))
    status, out, err = run_main(environment(tmp_path, "1.0", "-10"), capsys)
    assert status == 0, err
    assert figures_of(out)["icharge_above_no_rf_ua"] == pytest.approx(expected_ua, abs=1e-9)


@pytest.mark.parametrize("log, message", [
    (None, "can't be read"),
    ("search_unsettled_na = 0.8\n", "ibat_no_rf_ua"),
    ("ibat_no_rf_ua = -0.024\n", "search_unsettled_na"),
    ("ibat_no_rf_ua = -0.024\nsearch_unsettled_na = $search_current_a\n", "not a finite number"),
    ("ibat_no_rf_ua = nan\nsearch_unsettled_na = 0.8\n", "not a finite number"),
])
def test_refuses_missing_or_garbled_search(tmp_path, capsys, log, message):
    write_harvest(tmp_path)
    if log is None:
        (tmp_path / "run.log").unlink()
    else:
        (tmp_path / "run.log").write_text(log)
    status, out, err = run_main(environment(tmp_path), capsys)
    assert status == 1 and out == ""
    assert message in err


# Refused input

@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_PAV_DBM"])
def test_refuses_missing_environment(harvest_file, capsys, missing):
    environ = environment(harvest_file)
    del environ[missing]
    status, out, err = run_main(environ, capsys)
    assert status == 1 and out == ""
    assert missing in err


@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", "1.0V"), ("SIGNOFF_PAV_DBM", ""), ("SIGNOFF_VDD", "nan")])
def test_refuses_environment_not_a_number(harvest_file, capsys, name, value):
    environ = environment(harvest_file) | {name: value}
    status, out, err = run_main(environ, capsys)
    assert status == 1 and out == ""
    assert name in err


@pytest.mark.parametrize("argv", [(), ("clamp",), ("harvest", "extra")])
def test_refuses_wrong_arguments(harvest_file, capsys, argv):
    status, out, err = run_main(environment(harvest_file), capsys, argv)
    assert status == 2 and out == ""
    assert "usage" in err


def test_refuses_missing_file(tmp_path, capsys):
    status, out, err = run_main(environment(tmp_path), capsys)
    assert status == 1 and out == ""
    assert "missing" in err


def short_columns():
    columns = synthetic_columns(span_periods=40)
    return {name: values[::4] for name, values in columns.items()}


@pytest.mark.parametrize("header, message", [
    (None, "no header"),
    ("time vant ibat iant", "expected"),
    ("time vant iant", "expected"),
    ("time v(vant) iant ibat", "expected"),
])
def test_refuses_bad_header(tmp_path, capsys, header, message):
    write_harvest(tmp_path, short_columns(), header=header)
    status, out, err = run_main(environment(tmp_path), capsys)
    assert status == 1 and out == ""
    assert message in err


def test_refuses_empty_and_header_only_files(tmp_path, capsys):
    (tmp_path / "harvest.txt").write_text("")
    assert run_main(environment(tmp_path), capsys)[2].count("no header") == 1
    (tmp_path / "harvest.txt").write_text(" time vant iant ibat\n")
    status, out, err = run_main(environment(tmp_path), capsys)
    assert status == 1 and "0 data rows" in err


@pytest.mark.parametrize("bad_line, message", [
    ("3.1e-06 0.1 abc 2e-4", "not numbers"),
    ("3.1e-06 0.1 2e-4", "fields"),
    ("3.1e-06 nan 0.002 2e-4", "NaN"),
])
def test_refuses_garbled_line(tmp_path, capsys, bad_line, message):
    path = write_harvest(tmp_path, short_columns())
    lines = path.read_text().splitlines()
    lines.insert(5, bad_line)
    path.write_text("\n".join(lines) + "\n")
    status, out, err = run_main(environment(tmp_path), capsys)
    assert status == 1 and out == ""
    assert message in err and "line 6" in err


def test_refuses_time_going_back(tmp_path, capsys):
    columns = synthetic_columns()
    columns["time"][100], columns["time"][101] = columns["time"][101], columns["time"][100]
    write_harvest(tmp_path, columns)
    status, out, err = run_main(environment(tmp_path), capsys)
    assert status == 1 and out == ""
    assert "decreases" in err


def test_refuses_span_short_of_three_windows(tmp_path, capsys):
    write_harvest(tmp_path, synthetic_columns(span_periods=299.5))
    status, out, err = run_main(environment(tmp_path), capsys)
    assert status == 1 and out == ""
    assert "three windows" in err


def test_accepts_span_of_exactly_three_windows(tmp_path, capsys):
    write_harvest(tmp_path, synthetic_columns(span_periods=300))
    status, out, err = run_main(environment(tmp_path), capsys)
    assert status == 0, err


# Reference leakage from the device table

def device_table(rows):
    """A 'show m : ibd ibs' table in ngspice's layout, three devices a block."""
    lines = ["refleak junctions begin"]
    for start in range(0, len(rows), 3):
        block = rows[start:start + 3]
        lines.append(" BSIM4v5: Berkeley Short Channel IGFET Model-4")
        lines.append("     device " + " ".join(f"m.{name}.msky" for name, _, _, _ in block))
        lines.append("      model " + " ".join(f"{name}:{model}" for name, model, _, _ in block))
        lines.append("        ibd " + " ".join(f"{ibd:.6g}" for _, _, ibd, _ in block))
        lines.append("        ibs " + " ".join(f"{ibs:.6g}" for _, _, _, ibs in block))
        lines.append("")
    lines.append("refleak junctions end")
    return "\n".join(lines)


REFERENCE_ROWS = [
    ("xdut.xcore.xref.x0", "nshort_m", -3e-12, -1e-12),
    ("xdut.xcore.xref.x1", "nshort", -2e-12, 0.0),
    ("xdut.xcore.xref.x2", "nlowvt", -5e-12, 0.0),
    ("xdut.xcore.xdiv.xd1", "nlowvt_", -7e-9, -7e-9),
    ("xdut.xcore.xref.x3", "nshor", 0.0, -4e-12),
]


def refleak_log(rows=REFERENCE_ROWS, dnwell_pa=-6.0, ileak_pa=80.0):
    return f"ileak_10mv_pa = {ileak_pa}\ndnwell_pa = {dnwell_pa}\n" + device_table(rows) + "\nngspice done\n"


def test_refleak_known_answer():
    # Thin devices draw 3+1+2+4 = 10 pA, the lvt device injects 5 pA, the deep n-well 6 pA
    figures = post.refleak_figures(refleak_log())
    assert figures["ijunction_70c_pa"] == pytest.approx(21.0)
    assert figures["leak_margin"] == pytest.approx(80.0 / 21.0)
    assert figures["reference_devices"] == 4


def test_refleak_ignores_other_blocks_and_order():
    shuffled = list(reversed(REFERENCE_ROWS))
    assert post.refleak_figures(refleak_log(shuffled)) == post.refleak_figures(refleak_log())
    louder = [row if not row[0].startswith("xdut.xcore.xdiv") else (row[0], row[1], -1e-3, -1e-3) for row in REFERENCE_ROWS]
    assert post.refleak_figures(refleak_log(louder))["ijunction_70c_pa"] == pytest.approx(21.0)


def test_refleak_counts_both_directions():
    # A junction current of the other sign adds to the total instead of cancelling it
    flipped = [(name, model, -ibd, -ibs) if model.startswith("nl") else (name, model, ibd, ibs)
               for name, model, ibd, ibs in REFERENCE_ROWS]
    assert post.refleak_figures(refleak_log(flipped))["ijunction_70c_pa"] == pytest.approx(21.0)


@pytest.mark.parametrize("text, message", [
    (refleak_log().replace("refleak junctions end", ""), "junctions end"),
    (refleak_log().replace("dnwell_pa = -6.0\n", ""), "dnwell_pa"),
    (refleak_log().replace("ileak_10mv_pa = 80.0", "ileak_10mv_pa = nan"), "not a finite number"),
    (refleak_log().replace("        ibs", "        xyz", 1), "lacks its model"),
    (refleak_log().replace("-3e-12", "-3e-12 -1e-12", 1), "unequal length"),
    (refleak_log().replace("-3e-12", "garbled", 1), "not finite numbers"),
    (refleak_log().replace(":nlowvt", ":pshort"), "neither"),
    (refleak_log([row for row in REFERENCE_ROWS if not row[1].startswith("nl")]), "lvt"),
])
def test_refleak_refuses_bad_logs(text, message):
    with pytest.raises(post.InputError, match=message):
        post.refleak_figures(text)


def test_refleak_main(tmp_path, capsys):
    (tmp_path / "run.log").write_text(refleak_log())
    status, out, err = run_main({"SIGNOFF_DIR": str(tmp_path)}, capsys, ("refleak",))
    assert status == 0
    assert "leak_margin = 3.80952" in out and "ijunction_70c_pa = 21" in out
    status, out, err = run_main({"SIGNOFF_DIR": str(tmp_path / "missing")}, capsys, ("refleak",))
    assert status == 1 and out == "" and "can't be read" in err


# Reference leakage on the whole core's flat extraction

CELLS = Path(__file__).parent / "cases" / "refleak" / "cells.spice"
FLAT_ROWS = [
    ("xdut.xcore.x1", "nshort", -3e-12, -1e-12),
    ("xdut.xcore.x2", "nshort", -2e-12, 0.0),
    ("xdut.xcore.x3", "nlowvt", -5e-12, 0.0),
    ("xdut.xcore.x4", "plowvt", -1e-6, -1e-6),
    ("xdut.xcore.x5", "nlowvt", -7e-9, -7e-9),
]


def test_reference_instances_by_nets():
    assert post.reference_instances(CELLS.read_text()) == {"x1", "x2", "x3"}


def test_reference_instances_in_the_monitor_cell():
    # The monitor as drawn in the core is flat in the same way, under its own name
    monitor = CELLS.read_text().replace(".subckt meeva rf", ".subckt meeva_monitor").replace(".ends meeva", ".ends meeva_monitor")
    assert post.reference_instances(monitor) == {"x1", "x2", "x3"}


def test_refleak_flat_known_answer():
    # Thin devices x1 and x2 draw 3+1+2 = 6 pA, lvt x3 injects 5 pA, the deep n-well 6 pA; x4 and x5 are not the reference's
    flat = post.reference_instances(CELLS.read_text())
    figures = post.refleak_figures(refleak_log(FLAT_ROWS), flat)
    assert figures["ijunction_70c_pa"] == pytest.approx(17.0)
    assert figures["reference_devices"] == 3
    # Without the netlist none of the flat devices is known as the reference's
    with pytest.raises(post.InputError, match="0 thin-oxide"):
        post.refleak_figures(refleak_log(FLAT_ROWS))


def test_refleak_main_reads_the_flat_netlist(tmp_path, capsys):
    (tmp_path / "run.log").write_text(refleak_log(FLAT_ROWS))
    (tmp_path / "cells.spice").write_text(CELLS.read_text())
    status, out, err = run_main({"SIGNOFF_DIR": str(tmp_path)}, capsys, ("refleak",))
    assert status == 0, err
    assert "ijunction_70c_pa = 17" in out


@pytest.mark.parametrize("text, message", [
    (CELLS.read_text().replace(".subckt meeva", ".subckt other"), "no subcircuit meeva or meeva_monitor"),
    (CELLS.read_text().replace(".subckt meeva", ".subckt meeva_other"), "no subcircuit meeva or meeva_monitor"),
    (CELLS.read_text().replace("vref", "vnet").replace("xref_seg3", "net3"), "no device"),
    (CELLS.read_text().replace("X4 xcmp_tail vref xcmp_a vstore sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=4 l=4",
                               "X4 xcmp_tail vref"), "too few fields"),
])
def test_reference_instances_refuses_bad_netlists(text, message):
    with pytest.raises(post.InputError, match=message):
        post.reference_instances(text)
