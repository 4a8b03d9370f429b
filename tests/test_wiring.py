"""Tests of the wiring capacitance read from the extracted netlists (meeva.wiring)"""

import shutil
from pathlib import Path

import pytest

from meeva import wiring

CASES = Path(__file__).parent / "cases" / "wiring"
BLOCKS = ["reference", "comparator", "divider", "loadswitch"]


def figures(folder):
    return wiring.wiring_ff(folder / "meeva.spice", {name: folder / f"{name}.spice" for name in BLOCKS})


def test_known_wiring():
    # vref: 12 + 1 in the core less 6 + 5 in the blocks; vdiv: 1 + 24 less 5 + 15; pg: 80 + 10 less 40 + 20
    got = figures(CASES)
    assert got["vref"] == pytest.approx(2.0)
    assert got["vdiv"] == pytest.approx(5.0)
    assert got["pg"] == pytest.approx(30.0)


def test_units_read_alike():
    totals = wiring.net_totals(CASES / "meeva.spice")
    assert totals["pg"] == pytest.approx(90e-15)
    assert totals["vss"] == pytest.approx((12 + 24 + 80) * 1e-15 + 1e-12)


def edited(tmp_path, name, old, new):
    """A copy of the cases with one netlist's text edited; the edit must apply."""
    folder = tmp_path / "c"
    shutil.copytree(CASES, folder)
    path = folder / f"{name}.spice"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return folder


def test_block_counted_once_each(tmp_path):
    # Doubling the comparator's pg load must take 40 fF more off the wiring, not 80
    folder = edited(tmp_path, "comparator", "Cw2 pg vss 40f", "Cw2 pg vss 80f")
    assert figures(folder)["pg"] == pytest.approx(-10.0)


def test_missing_netlist_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "c")
    (tmp_path / "c" / "divider.spice").unlink()
    with pytest.raises(wiring.WiringError, match="missing"):
        figures(tmp_path / "c")


@pytest.mark.parametrize("name, old, new, message", [
    ("meeva", "Cw3 pg vss 0.08p", "Cw3 pg vss about0.08p", "not a number"),
    ("meeva", "Cw4 pg vstore 10f", "Cw4 pg 10f", "does not read"),
    ("loadswitch", "Cw0 pg vss 20f\n", "", "no capacitor on pg"),
    ("meeva", "Cw0 vref vss 12f\nCw1 vref vdiv 1e-15\n", "", "no capacitor on vref"),
    ("reference", ".subckt reference vstore vref vss", "* no subcircuit", "no .subckt"),
])
def test_bad_netlists_fail(tmp_path, name, old, new, message):
    with pytest.raises(wiring.WiringError, match=message):
        figures(edited(tmp_path, name, old, new))
