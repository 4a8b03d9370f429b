"""Datasheet reader tests."""

import json

import pytest

from meeva import datasheet


def test_row_entry_reads_the_report_text():
    item = {"name": "eff_0dbm", "status": "pass",
            "text": "25.1262 % (at least 24) at ss_cold pav_dbm=0 vdd=0.9; 9 values from 25.126 to 31.023"}
    entry = datasheet.row_entry("meeva", item, {})
    assert entry["value"] == "25.13 %"
    assert entry["limit"] == "at least 24"
    assert entry["where"] == "ss_cold pav_dbm=0 vdd=0.9"
    assert entry["verdict"] == "met"


def test_row_entry_pending_and_unitless():
    item = {"name": "ref_leak_margin", "status": "fail", "pending": "0.0069 at ss_cold against 10",
            "text": "0.00693228 (at least 10) at ss_cold; 3 values from 0.0069323 to 1.5831, 3 outside"}
    entry = datasheet.row_entry("meeva", item, {})
    assert entry["value"] == "0.006932"
    assert entry["where"] == "ss_cold"
    assert entry["verdict"] == "pending: 0.0069 at ss_cold against 10"


def test_row_entry_without_a_figure():
    item = {"name": "model_agreement", "status": "fail", "text": "there is no [[bench]] named model yet"}
    assert datasheet.row_entry("meeva", item, {})["value"] == "none"


def test_missing_or_garbled_report(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="is missing"):
        datasheet.read_report(tmp_path / "report.json")
    (tmp_path / "report.json").write_text("{not json")
    with pytest.raises(datasheet.DatasheetError, match="can't be read"):
        datasheet.read_report(tmp_path / "report.json")
    (tmp_path / "report.json").write_text(json.dumps({"checks": {}}))
    with pytest.raises(datasheet.DatasheetError, match="no spec items"):
        datasheet.read_report(tmp_path / "report.json")


def test_pg_temperatures(tmp_path):
    for corner in datasheet.CORNERS:
        for temp, rise, hyst in ((70.0, 0.88, 100.0), (0.0, 0.89, 75.0)):
            folder = tmp_path / corner / "spec" / "pg" / f"{corner}_temp_{temp}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"vrise_v = {rise}\nhyst_mv = {hyst}\n")
    trips = datasheet.pg_temperatures(tmp_path)
    assert trips["tt"] == [(0.0, 0.89, pytest.approx(0.815)), (70.0, 0.88, pytest.approx(0.78))]
    (tmp_path / "ff_hot" / "spec" / "pg" / "ff_hot_temp_0.0" / "run.log").write_text("vrise_v = 0.9\n")
    with pytest.raises(datasheet.DatasheetError, match="no vrise_v or hyst_mv"):
        datasheet.pg_temperatures(tmp_path)


def test_pg_temperatures_missing_corner(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make pg-temperature"):
        datasheet.pg_temperatures(tmp_path)


def test_spec_limits_follow_the_include(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "core.toml").write_text('include = "signoff/core.limits.toml"\n')
    (tmp_path / "signoff" / "core.limits.toml").write_text(
        '[[spec]]\nname = "eff"\nfigure = "h.eff"\nmin = 33\ncorners = ["tt"]\n\n'
        '[[spec]]\nname = "rise"\nfigure = "p.v"\nmin = 0.78\nmax = 1.02\n')
    limits = datasheet.spec_limits(tmp_path, "core")
    assert limits["eff"] == {"limit": "at least 33", "where": "tt", "stretch": False, "bench": "h"}
    assert limits["rise"]["limit"] == "at least 0.78, at most 1.02"
    assert limits["rise"]["bench"] == "p"
    assert limits["rise"]["where"] == "every corner"
    with pytest.raises(datasheet.DatasheetError, match="can't be read"):
        datasheet.spec_limits(tmp_path, "missing")


def test_stretch_note():
    found = datasheet.STRETCH.match("stretch row icharge_m15dbm_stretch, missed: -0.058 uA (at least 0.5) at tt pav_dbm=-15")
    assert found["name"] == "icharge_m15dbm_stretch" and found["verdict"] == "missed"
    entry = datasheet.row_entry("meeva", {"name": found["name"], "status": "stretch missed", "text": found["text"]}, {})
    assert entry["value"] == "-0.058 uA" and entry["where"] == "tt pav_dbm=-15"


def test_view_of_follows_the_bench():
    assert datasheet.view_of("meeva", "clamp_10dbm", "clamp") == "extracted whole core"
    assert datasheet.view_of("meeva", "pg_hysteresis", "pg") == "extracted monitor as drawn in the core"
    assert datasheet.view_of("meeva", "switch_drop", "switch") == "extracted blocks"
    assert datasheet.view_of("meeva", "model_agreement", "model") == "model against the extracted whole core"
    assert datasheet.view_of("top", "top_eff_0dbm", "harvest") == "extracted whole core"
    assert datasheet.view_of("divider", "divider_ratio", "divider_ratio") == "extracted block"
    with pytest.raises(datasheet.DatasheetError, match="names no bench"):
        datasheet.view_of("meeva", "pg_hysteresis")
