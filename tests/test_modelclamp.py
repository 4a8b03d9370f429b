"""Model clamp comparison tests: the difference with a known answer either way, printed figures that
are missing or garbled, and a run folder without its tables."""

import pytest

from meeva import modelclamp as mc


def test_difference_either_way():
    delta, within = mc.difference(1.65, 1.61)
    assert delta == pytest.approx(0.04)
    assert within
    delta, within = mc.difference(1.61, 1.67)
    assert delta == pytest.approx(-0.06)
    assert not within
    assert not mc.difference(1.72, 1.66)[1]


def test_printed_volts():
    assert mc.printed_volts("a\nvstore_max_v = 1.5\nvstore_max_v = 1.7199\n", "vstore_max_v", "x") == pytest.approx(1.7199)
    with pytest.raises(mc.ClampError, match="printed no"):
        mc.printed_volts("vstore_end_v = 1.7\n", "vstore_max_v", "x")


def test_tables_of(tmp_path):
    with pytest.raises(mc.ClampError, match="0 table folders"):
        mc.tables_of(tmp_path, "tt")
    tables = tmp_path / "spec" / "model" / "tt_pav_dbm_0_vdd_1.0" / "tables"
    tables.mkdir(parents=True)
    (tables / "rectifier.tab").write_text("")
    with pytest.raises(mc.ClampError, match="no limiter.tab"):
        mc.tables_of(tmp_path, "tt")
    (tables / "limiter.tab").write_text("")
    (tables / "monitor.tab").write_text("")
    assert mc.tables_of(tmp_path, "tt") == tables
