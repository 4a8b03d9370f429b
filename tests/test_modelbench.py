"""Model bench and model tests: measurements with known answers, the model's solve against an
independent one, and tables that are missing, garbled or out of order."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meeva import modelbench as mb

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "model"
MODEL = ROOT / "model" / "meeva.sv"
EVAL = ROOT / "model" / "meeva_eval.sv"
TESTBENCH = ROOT / "model" / "meeva_tb.sv"
OMEGA = mb.OMEGA


# Rectifier point: a sine with a known admittance and a settling battery current

def synthetic_point(g, c, va=0.8, i_final=2e-4, i_step=0.0, tau=30e-9, periods=300, samples=200):
    t = np.linspace(0, periods * mb.PERIOD, periods * samples + 1) + 0.2e-6
    vrf = va * np.sin(OMEGA * t)
    irf = g * vrf + c * va * OMEGA * np.cos(OMEGA * t)
    ibat = i_final + i_step * np.exp(-(t - t[0]) / tau)
    return {"time": t, "vrf": vrf, "irf": irf, "ibat": ibat}


def test_rectifier_point_known_admittance():
    found = mb.rectifier_point(synthetic_point(g=2.5e-3, c=0.85e-12))
    assert found["g"] == pytest.approx(2.5e-3, rel=1e-4)
    assert found["c"] == pytest.approx(0.85e-12, rel=1e-4)
    assert found["ibat"] == pytest.approx(2e-4, rel=1e-9)
    assert found["unsettled_a"] < 1e-12


def test_rectifier_point_capacitance_sign_and_current_sign():
    # An inductive input gives a negative capacitance, and a discharging battery a negative current
    found = mb.rectifier_point(synthetic_point(g=1e-3, c=-0.5e-12, i_final=-3e-8))
    assert found["c"] == pytest.approx(-0.5e-12, rel=1e-4)
    assert found["ibat"] == pytest.approx(-3e-8, rel=1e-6)


def test_rectifier_point_sees_settling():
    # A current still settling with a 150 ns time constant: the windows' offsets form a geometric
    # sequence, so the residual is exactly the last window's offset from the final value
    tau = 150e-9
    data = synthetic_point(g=1e-3, c=1e-12, i_step=-5e-5, tau=tau)
    found = mb.rectifier_point(data)
    t = data["time"]
    last = t >= t[-1] - mb.POINT_WINDOW_PERIODS * mb.PERIOD
    tail = np.exp(-(t[last] - t[0]) / tau)
    offset = 5e-5 * np.sum(0.5 * (tail[1:] + tail[:-1]) * np.diff(t[last])) / (t[last][-1] - t[last][0])
    assert found["unsettled_a"] == pytest.approx(offset, rel=1e-3)
    assert found["ibat"] == pytest.approx(2e-4 - offset, rel=1e-6)


def test_rectifier_point_short_run_fails():
    with pytest.raises(mb.BenchError, match="short of three windows"):
        mb.rectifier_point(synthetic_point(g=1e-3, c=1e-12, periods=3 * mb.POINT_WINDOW_PERIODS - 5))


# Logs

def test_log_figure_takes_the_last_value():
    text = "pg_rise = 1.0e-3\nother = 2\n  pg_rise             =  5.2e-04 targ= 5.2e-04\n"
    assert mb.log_figure(text, "pg_rise") == pytest.approx(5.2e-4)


@pytest.mark.parametrize("text, message", [("other = 1\n", "no value"), ("pg_rise = failed\n", "not a number"),
                                           ("pg_rise = nan\n", "not a finite")])
def test_log_figure_missing_or_garbled(text, message):
    with pytest.raises(mb.BenchError, match=message):
        mb.log_figure(text, "pg_rise")


def trim_log(order):
    return "\n".join(f"code {code} vref {0.17 - 0.0025 * code:.6f} V" for code in order) + "\n"


def test_trim_codes_in_any_order():
    forward = mb.trim_codes(trim_log(range(16)))
    backward = mb.trim_codes(trim_log(reversed(range(16))))
    assert forward == backward
    assert forward[0] == pytest.approx(0.17)
    assert forward[15] == pytest.approx(0.17 - 0.0375)


@pytest.mark.parametrize("text, message", [
    (trim_log(range(15)), "15 trim codes"),
    (trim_log([0, 1, 1] + list(range(3, 16))), "not a new code"),
    (trim_log(range(16)).replace("code 7 vref", "code 7.5 vref"), "not a new code"),
    (trim_log(range(16)).replace("vref 0.152500", "vref -0.1"), "has vref"),
])
def test_trim_codes_garbled(text, message):
    with pytest.raises(mb.BenchError, match=message):
        mb.trim_codes(text)


def test_efficiency_error_both_orders():
    assert mb.efficiency_error_pp(27.5, 28.7) == pytest.approx((-1.2, 1.2))
    assert mb.efficiency_error_pp(28.7, 27.5) == pytest.approx((1.2, 1.2))
    with pytest.raises(mb.BenchError, match="not a finite"):
        mb.efficiency_error_pp(float("nan"), 27.5)
    with pytest.raises(mb.BenchError, match="transistor efficiency"):
        mb.efficiency_error_pp(27.5, None)


def test_model_point_line():
    line = "model_point 0.0000 1.0000 2.7557e-04 27.557 0.902791 4.4459e+02 8.51e-13 16.58 1\n"
    point = mb.model_point("noise\n" + line)
    assert point["eff_pct"] == pytest.approx(27.557)
    assert point["va"] == pytest.approx(0.902791)
    with pytest.raises(mb.BenchError, match="2 'model_point' lines"):
        mb.model_point(line + line)
    with pytest.raises(mb.BenchError, match="8 fields"):
        mb.model_point(line.rsplit(" ", 1)[0])
    with pytest.raises(mb.BenchError, match="not numbers"):
        mb.model_point(line.replace("27.557", "x"))


def test_rectifier_table_sorts_its_points():
    points = {(vstore, va): {"ibat": 1e-4 * va, "g": 1e-3 * va, "c": 8e-13}
              for vstore in (1.1, 0.9, 1.0) for va in (0.86, 0.0, 0.5)}
    forward = mb.rectifier_table(points, "tt")
    backward = mb.rectifier_table(dict(reversed(list(points.items()))), "tt")
    assert forward == backward
    records = [line.split() for line in forward.splitlines() if line.startswith("point")]
    assert [(float(r[1]), float(r[2])) for r in records] == sorted((v, a) for v, a in points)
    assert float(records[1][3]) == pytest.approx(5e-5)


def test_spice_numbers_and_network_values():
    assert mb.spice_number("21.5n") == pytest.approx(21.5e-9)
    assert mb.spice_number("0.015p") == pytest.approx(0.015e-12)
    assert mb.spice_number("200f") == pytest.approx(200e-15)
    assert mb.spice_number("1meg") == pytest.approx(1e6)
    assert mb.spice_number("3m") == pytest.approx(3e-3)
    with pytest.raises(mb.BenchError, match="not a SPICE number"):
        mb.spice_number("n21")
    values = mb.network_values(ROOT / "benches" / "harvest.sp", ROOT / "benches" / "rfsource.spice")
    assert values["lbond"] == pytest.approx(1e-9)
    assert values["cpad"] == pytest.approx(200e-15)
    assert 1e-9 < values["lmatch"] < 1e-7


def test_network_values_twice_set_fails(tmp_path):
    deck = tmp_path / "harvest.sp"
    deck.write_text(".param lmatch=21n cmatch=1p\n.param lmatch=22n\n")
    with pytest.raises(mb.BenchError, match="sets lmatch 2 times"):
        mb.network_values(deck, ROOT / "benches" / "rfsource.spice")


def test_prepare_deck(tmp_path):
    template = tmp_path / "benches" / "deck.sp"
    template.parent.mkdir()
    template.write_text("Title\n.include ../blocks/x.spice\n.param va=0.87 vdd=1.0 tstop=0.5u\nr1 a 0 1\n.end\n")
    text = mb.prepare_deck(template, "/h/header.spice", "/h/cells.spice", {"va": "0.5", "tstop": "1u"})
    lines = text.splitlines()
    assert lines[:3] == ["Title", ".include /h/header.spice", ".include /h/cells.spice"]
    assert f".include {(tmp_path / 'blocks' / 'x.spice').resolve()}" in lines
    assert ".param va=0.5 vdd=1.0 tstop=1u" in lines
    with pytest.raises(mb.BenchError, match="sets no .param vstore"):
        mb.prepare_deck(template, "/h/header.spice", "/h/cells.spice", {"vstore": "1"})


# The model in Icarus

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is missing")


def linear_tables(folder, slope=2e-3, g_slope=8e-3, c0=0.8e-12):
    """Tables whose columns are linear in Va and equal at each vstore, which monotone cubics reproduce exactly."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["# linear test table"]
    for vstore in (0.9, 1.0, 1.1):
        for va in (0.0, 0.3, 0.6, 0.9, 1.2):
            lines.append(f"point {vstore} {va} {slope * (va - 0.3):.9e} {1e-6 + g_slope * va:.9e} {c0:.9e}")
    (folder / "rectifier.tab").write_text("\n".join(lines) + "\n")
    (folder / "limiter.tab").write_text("current 0.9 1e-9\ncurrent 1.1 3e-9\n")
    monitor = ["trip 0.9 0.8"] + [f"vref {code} {0.17 - 0.0025 * code}" for code in range(16)]
    monitor += ["hold 1e-3", "current 0.9 2e-8", "current 1.1 4e-8"]
    (folder / "monitor.tab").write_text("\n".join(monitor) + "\n")
    return folder


def run_eval(tmp_path, tables, pav_dbm=0.0, vstore=1.0):
    binary = tmp_path / "eval.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(EVAL)], check=True)
    return subprocess.run(["vvp", "-n", str(binary), f"+meeva_tables={tables}", f"+pav_dbm={pav_dbm}",
                           f"+vstore={vstore}", f"+curve={tmp_path / 'curve.txt'}"],
                          capture_output=True, text=True, cwd=tmp_path)


def nodal_rf(pav_dbm, g, c, network):
    """rf amplitude and antenna-port impedance by nodal analysis of the harvest bench's network."""
    lm, cm, lb, cp = network["lmatch"], network["cmatch"], network["lbond"], network["cpad"]
    w = OMEGA
    z_series = w * lm / 35 + 1j * w * lm
    z_shunt = 1 / (w * cm * 200) + 1 / (1j * w * cm)
    y_rf = g + 1j * w * (c + cp)
    z_bond = 1j * w * lb

    # Nodes: ant, match, rf; source 50 ohm with open-circuit peak sqrt(8 x 50 x Pav)
    vs = math.sqrt(8 * 50 * 1e-3 * 10 ** (pav_dbm / 10))
    y = np.zeros((3, 3), complex)
    y[0, 0] = 1 / 50 + 1 / z_series
    y[0, 1] = y[1, 0] = -1 / z_series
    y[1, 1] = 1 / z_series + 1 / z_shunt + 1 / z_bond
    y[1, 2] = y[2, 1] = -1 / z_bond
    y[2, 2] = 1 / z_bond + y_rf
    v = np.linalg.solve(y, np.array([vs / 50, 0, 0], complex))
    z_in = v[0] / ((vs - v[0]) / 50)
    return abs(v[2]), z_in


@needs_icarus
def test_model_solve_against_nodal_analysis(tmp_path):
    tables = linear_tables(tmp_path / "tables")
    done = run_eval(tmp_path, tables)
    assert done.returncode == 0, done.stdout + done.stderr
    point = mb.model_point(done.stdout)
    network = mb.network_values(ROOT / "benches" / "harvest.sp", ROOT / "benches" / "rfsource.spice")

    # Defaults of meeva_eval are the harvest bench's network
    assert network == pytest.approx({"lmatch": 21.5e-9, "cmatch": 0.015e-12, "lbond": 1e-9, "cpad": 200e-15})

    # Va is the fixed point of the network's rf amplitude with the table's admittance at Va
    va = point["va"]
    amplitude, z_in = nodal_rf(0.0, 1e-6 + 8e-3 * va, 0.8e-12, network)
    assert amplitude == pytest.approx(va, rel=1e-6)
    assert point["rin"] == pytest.approx(1 / (1e-6 + 8e-3 * va), rel=1e-5)
    gamma = (z_in - 50) / (z_in + 50)
    assert point["return_loss_db"] == pytest.approx(-20 * math.log10(abs(gamma)), rel=1e-4)

    # Charging current: the table's at Va, less the limiter's and monitor's at 1.0 V
    assert point["icharge"] == pytest.approx(2e-3 * (va - 0.3) - 2e-9 - 3e-8, rel=1e-6)
    assert point["eff_pct"] == pytest.approx(100 * 1.0 * point["icharge"] / 1e-3, rel=1e-6)


@needs_icarus
def test_model_solve_moves_with_power(tmp_path):
    # 3 dB more power gives a higher Va and current; 3 dB less, lower: both orders
    tables = linear_tables(tmp_path / "tables")
    low = mb.model_point(run_eval(tmp_path, tables, pav_dbm=-3.0).stdout)
    high = mb.model_point(run_eval(tmp_path, tables, pav_dbm=3.0).stdout)
    assert high["va"] > low["va"] and high["icharge"] > low["icharge"]
    for point, pav in ((low, -3.0), (high, 3.0)):
        g = 1e-6 + 8e-3 * point["va"]
        assert nodal_rf(pav, g, 0.8e-12, mb.network_values(ROOT / "benches" / "harvest.sp",
                                                           ROOT / "benches" / "rfsource.spice"))[0] == pytest.approx(point["va"], rel=1e-6)


@needs_icarus
def test_model_testbench_passes_on_linear_tables(tmp_path):
    tables = linear_tables(tmp_path / "tables")
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-grelative-include", "-o", str(binary), str(MODEL), str(TESTBENCH)], check=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+meeva_tables={tables}"], capture_output=True, text=True)
    assert done.returncode == 0 and "meeva_tb: PASS" in done.stdout, done.stdout


@needs_icarus
def test_model_testbench_fails_on_a_falling_current(tmp_path):
    # A table whose current falls with Va at one storage voltage must fail the monotonic check
    tables = linear_tables(tmp_path / "tables")
    text = (tables / "rectifier.tab").read_text().splitlines()
    text = [line if not line.startswith("point 1.0 0.6") else "point 1.0 0.6 -1.0e-4 4.801e-03 8e-13" for line in text]
    (tables / "rectifier.tab").write_text("\n".join(text) + "\n")
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-grelative-include", "-o", str(binary), str(MODEL), str(TESTBENCH)], check=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+meeva_tables={tables}"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "the charging current falls" in done.stdout


# Tables that are missing, garbled or out of order, from tests/cases/model: each must stop the model
# with its own message

@needs_icarus
@pytest.mark.parametrize("table, case, message", [
    ("rectifier.tab", "rectifier_garbled.tab", "rectifier.tab line 4 is not 'point vstore va ibat g c'"),
    ("rectifier.tab", "rectifier_va_swapped.tab", "Va 0.3 V follows 0.6 V; Va must rise"),
    ("rectifier.tab", "rectifier_rows_swapped.tab", "vstore 0.9 V follows 1 V; rows must rise"),
    ("rectifier.tab", "rectifier_nan.tab", "not finite"),
    ("rectifier.tab", "rectifier_short_row.tab", "has 2 points; it needs 3 or more"),
    ("rectifier.tab", "rectifier_empty.tab", "rectifier.tab holds no points"),
    ("monitor.tab", "monitor_trips_swapped.tab", "the rising trip 0.8 V must lie above the falling trip 0.9 V"),
    ("monitor.tab", "monitor_code_missing.tab", "no vref record for trim code 9"),
    ("monitor.tab", "monitor_two_trips.tab", "holds 2 trip records"),
    ("monitor.tab", "monitor_unknown.tab", "is not a trip, vref, hold or current record"),
    ("monitor.tab", "monitor_current_garbled.tab", "monitor.tab line 21 is not 'current vstore amps' with finite numbers"),
])
def test_model_rejects_table(tmp_path, table, case, message):
    tables = linear_tables(tmp_path / "tables")
    shutil.copy(CASES / case, tables / table)
    done = run_eval(tmp_path, tables)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr


@needs_icarus
def test_model_with_inputs_fixed_at_declaration(tmp_path):
    # Inputs that never change still give an operating point and pg after the hold
    tables = linear_tables(tmp_path / "tables")
    binary = tmp_path / "constant.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(CASES / "constant_inputs_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+meeva_tables={tables}"], capture_output=True, text=True)
    reference = mb.model_point(run_eval(tmp_path, tables).stdout)
    found = re.search(r"constant_inputs: pg (\S+) in_range (\S+) icharge (\S+) va (\S+)", done.stdout)
    assert found, done.stdout + done.stderr
    assert found[1] == "1" and found[2] == "1"
    assert float(found[3]) == pytest.approx(reference["icharge"], rel=1e-6)
    assert float(found[4]) == pytest.approx(reference["va"], rel=1e-6)


@needs_icarus
def test_model_missing_table(tmp_path):
    tables = linear_tables(tmp_path / "tables")
    (tables / "limiter.tab").unlink()
    done = run_eval(tmp_path, tables)
    assert done.returncode != 0
    assert "limiter.tab is missing" in done.stdout + done.stderr


# Trim widths and the monitor table's width order

def width_log(widths, order=None):
    order = range(16) if order is None else order
    return "\n".join(f"code {code} width {widths[code]} units" for code in order) + "\n"


# Widths whose order is not the codes' order: code 1 is wider than code 2
SHUFFLED = [52, 80, 59, 87, 67, 95, 74, 102, 84, 112, 91, 119, 99, 127, 106, 134]


def test_trim_widths_in_any_order():
    forward = mb.trim_widths(width_log(SHUFFLED))
    backward = mb.trim_widths(width_log(SHUFFLED, reversed(range(16))))
    assert forward == backward == SHUFFLED


def test_width_order_known_answer_and_both_orders():
    order = mb.width_order(SHUFFLED)
    assert order[:4] == [0, 2, 4, 6]
    assert [SHUFFLED[code] for code in order] == sorted(SHUFFLED)
    # Reversed widths reverse the order; a tie keeps the lower code first
    assert mb.width_order(list(reversed(range(1, 17)))) == list(reversed(range(16)))
    assert mb.width_order([5, 3, 3, 9]) == [1, 2, 0, 3]


@pytest.mark.parametrize("text, message", [
    (width_log(SHUFFLED, range(15)), "15 trim codes"),
    (width_log(SHUFFLED).replace("code 3 width 87", "code 3 width x"), "not numbers"),
    (width_log(SHUFFLED).replace("code 3 width 87", "code 3 width 0"), "has 0 units"),
    (width_log(SHUFFLED).replace("code 3 width 87", "code 3 width 8.5"), "has 8.5 units"),
    (width_log(SHUFFLED).replace("code 3 width", "code 2 width"), "not a new code"),
])
def test_trim_widths_garbled(text, message):
    with pytest.raises(mb.BenchError, match=message):
        mb.trim_widths(text)


def test_monitor_table_writes_vref_in_width_order():
    vrefs = [0.2 - 0.001 * width / 10 for width in SHUFFLED]
    text = mb.monitor_table(0.9, 0.8, vrefs, SHUFFLED, 1e-4, {1.0: 2e-8}, "tt")
    codes = [int(line.split()[1]) for line in text.splitlines() if line.startswith("vref ")]
    assert codes == mb.width_order(SHUFFLED)
    assert codes[:3] == [0, 2, 4]
    # Falling vref along the records: the narrowest device first
    volts = [float(line.split()[2]) for line in text.splitlines() if line.startswith("vref ")]
    assert volts == sorted(volts, reverse=True)
    assert "# 0:52 2:59 4:67" in text


# Limiter sweep

def test_limiter_currents_known_answer():
    data = {"vs": np.array([0.5, 0.51, 0.52]), "ilimiter": np.array([1e-11, 2e-11, 4e-11])}
    assert mb.limiter_currents(data) == {0.5: 1e-11, 0.51: 2e-11, 0.52: 4e-11}


@pytest.mark.parametrize("vs, current, message", [
    ([0.5, 0.5, 0.52], [1e-11, 2e-11, 4e-11], "does not rise"),
    ([0.52, 0.51, 0.5], [1e-11, 2e-11, 4e-11], "does not rise"),
    ([0.5, 0.51, 0.52], [1e-11, float("nan"), 4e-11], "not finite"),
    ([0.5], [1e-11], "holds 1 points"),
])
def test_limiter_currents_refuses_bad_sweeps(vs, current, message):
    with pytest.raises(mb.BenchError, match=message):
        mb.limiter_currents({"vs": np.array(vs), "ilimiter": np.array(current)})


# Rows at other storage voltages, read at Va shifted by a quarter of the difference

@needs_icarus
def test_rows_are_read_at_the_shifted_amplitude(tmp_path):
    # Each row holds the same curve of u = Va - vstore / 4, knots at u = 0, 0.1, 0.2, 0.3. At 1.2 V,
    # halfway between the rows at 1.0 and 1.4 V, Va = 0.5 V reads both rows at their knot u = 0.2,
    # so the battery current is that knot's 4e-5 A exactly; unshifted rows would read u = 0.25 and
    # 0.15, and a shift of the wrong sign u = 0.15 and 0.25 again, or 0.3 and 0.1 (5e-5 A)
    tables = linear_tables(tmp_path / "tables")
    lines = ["# shifted test table"]
    for vstore in (1.0, 1.4):
        for u in (0.0, 0.1, 0.2, 0.3):
            lines.append(f"point {vstore} {u + vstore / 4:.4f} {1e-3 * u * u:.9e} {1e-3 + 1e-2 * u:.9e} 0.8e-12")
    (tables / "rectifier.tab").write_text("\n".join(lines) + "\n")
    probe = tmp_path / "probe.sv"
    probe.write_text("module probe;\n    meeva_rectifier rectifier ();\n    initial begin\n"
                     "        #1 rectifier.at(0.5, 1.2);\n        $display(\"ibat %.9e\", rectifier.at_ibat);\n"
                     "        rectifier.at(0.5, 1.0);\n        $display(\"ibat %.9e\", rectifier.at_ibat);\n"
                     "    end\nendmodule\n")
    binary = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "probe", "-o", str(binary), str(MODEL), str(probe)], check=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+meeva_tables={tables}"], capture_output=True, text=True)
    found = [float(value) for value in re.findall(r"ibat (\S+)", done.stdout)]
    assert len(found) == 2, done.stdout
    assert found[0] == pytest.approx(4e-5, rel=1e-9)
    # On the row itself no shift applies: Va 0.5 V at 1.0 V is u = 0.25, between the knots
    assert 2.5e-5 < found[1] < 1e-4 and found[1] != pytest.approx(4e-5, rel=1e-3)
