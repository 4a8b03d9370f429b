"""The top level's well junctions against the drawn wells."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s+(.+?): area ([\d.]+) um2, perimeter ([\d.]+) um$")

# (well subcircuit, instance or cancelling capacitor) and the drawn well it stands for
DIODES = {
    ("rectifier_wells", "xdn2"): "device 2 deep n-well",
    ("rectifier_wells", "xpw3"): "device 3 p-well",
    ("rectifier_wells", "xdn3"): "device 3 deep n-well",
    ("rectifier_wells", "xdn4"): "device 4 deep n-well",
    ("reference_wells", "xdn"): "upper device deep n-well",
    ("divider_wells", "xpw6"): "p-well on tap5",
    ("divider_wells", "xpw5"): "p-well on tap4",
    ("divider_wells", "xpw4"): "p-well on tap3",
    ("divider_wells", "xpw3"): "p-well on tap2",
    ("divider_wells", "xpw2"): "p-well on vdiv",
    ("divider_wells", "xpw1"): "p-well on vss",
    ("divider_wells", "xdn"): "deep n-well",
    ("loadswitch_wells", "xdn"): "pass n-well on well",
}
CANCELLED = {
    ("rectifier_wells", "cx2"): "each deep n-well with its ring",
    ("rectifier_wells", "cx3"): "device 3 p-well",
    ("rectifier_wells", "cx3dn"): "each deep n-well with its ring",
    ("rectifier_wells", "cx4"): "each deep n-well with its ring",
    ("reference_wells", "cxdn"): "upper device deep n-well with its ring",
    ("divider_wells", "cx6"): "p-well on tap5",
    ("divider_wells", "cx5"): "p-well on tap4",
    ("divider_wells", "cx4"): "p-well on tap3",
    ("divider_wells", "cx3"): "p-well on tap2",
    ("divider_wells", "cx2"): "p-well on vdiv",
    ("divider_wells", "cx1"): "p-well on vss",
    ("divider_wells", "cxdn"): "deep n-well with its ring",
    ("loadswitch_wells", "cxdn"): "pass n-well on well",
}


def layout_python():
    for candidate in (os.environ.get("PYTHON_EXE"), sys.executable, shutil.which("python3")):
        if candidate and subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True).returncode == 0:
            return candidate
    pytest.fail("no Python with the klayout module: set PYTHON_EXE")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Well figures that the layout script prints, by block and name."""
    folder = tmp_path_factory.mktemp("gds")
    done = subprocess.run([layout_python(), str(ROOT / "layout" / "meeva_layout.py"), "--out", str(folder)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    figures, block = {}, None
    for line in done.stdout.splitlines():
        if line.startswith("drawing "):
            block = line.split()[1]
        elif (found := FIGURE.match(line)) and block:
            figures[block, found[1]] = (float(found[2]), float(found[3]))
    assert figures, "the layout script printed no well figures"
    return figures


def well_lines():
    """Instance and capacitor lines of each well subcircuit in blocks/wells.spice."""
    lines, name = {}, None
    for line in (ROOT / "blocks" / "wells.spice").read_text().splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"]:
            name = fields[1]
        elif fields[:1] == [".ends"]:
            name = None
        elif name and fields and fields[0][0] in "xc":
            lines[name, fields[0]] = line
    return lines


def block_of(subcircuit):
    return subcircuit.replace("_wells", "")


@pytest.mark.parametrize("key", sorted(DIODES))
def test_diode_areas_are_drawn(drawn, key):
    line = well_lines()[key]
    area = float(re.search(r"area=([\d.]+)", line)[1])
    perimeter = float(re.search(r"perim=([\d.]+)", line)[1])
    assert (area, perimeter) == pytest.approx(drawn[block_of(key[0]), DIODES[key]], abs=0.051)


@pytest.mark.parametrize("key", sorted(CANCELLED))
def test_cancelled_areas_are_drawn(drawn, key):
    line = well_lines()[key]
    area = float(re.search(r"\{-120e-18 \* ([\d.]+)\}", line)[1])
    assert area == pytest.approx(drawn[block_of(key[0]), CANCELLED[key]][0], abs=0.051)


def test_every_well_line_is_checked():
    checked = set(DIODES) | set(CANCELLED)
    drawn_blocks = {"rectifier_wells", "reference_wells", "divider_wells", "loadswitch_wells"}
    unchecked = [key for key in well_lines() if key[0] in drawn_blocks and key not in checked]
    assert unchecked == []
