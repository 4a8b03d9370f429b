"""Ramp-rate reader tests."""

import pytest

from meeva import ramprate


def log(trip, first=None, rises=1):
    return f"vrise_v = {trip}\nvfirst_v = {trip if first is None else first}\nrises_v = {rises}\n"


def make_runs(root, trips, corner="ss_cold"):
    for rate, text in trips:
        run = root / "spec" / "pgrate" / f"{corner}_rate_{rate}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)


def test_trips_sorted_by_rate_in_both_orders(tmp_path):
    # Folder names sort as text (10 before 5); the reader sorts by number
    make_runs(tmp_path, [("500", log(1.3, 1.03, 2)), ("5", "noise\n" + log(0.95)), ("50", log(0.99))])
    assert ramprate.read_trips(tmp_path, "ss_cold") == [
        (5.0, 0.95, 0.95, 1), (50.0, 0.99, 0.99, 1), (500.0, 1.3, 1.03, 2)]


def test_table_known_answer(tmp_path):
    text = ramprate.table([(5.0, 0.95, 0.95, 1), (500.0, 1.3, 1.03, 2)], "ss_cold", "a run")
    assert "| 5 | 0.950 | 0.950 | 1 |" in text
    assert "| 500 | 1.300 | 1.030 | 2 |" in text
    assert text.index("| 5 |") < text.index("| 500 |")


@pytest.mark.parametrize("trips, message", [
    ([], "no pgrate runs"),
    ([("5", "pgrate error: no power-good edge\n")], "0 vrise_v lines"),
    ([("5", "vrise_v = x\nvfirst_v = 0.9\nrises_v = 1\n")], "not a number"),
    ([("5", log(0.9) + "vrise_v = 0.9\n")], "2 vrise_v lines"),
    ([("5", "vrise_v = 0.9\nrises_v = 1\n")], "0 vfirst_v lines"),
    ([("5", "vrise_v = 0.9\nvfirst_v = 0.9\n")], "0 rises_v lines"),
    ([("fast", log(0.9))], "does not name a rate"),
    ([("5", log(-1))], "out of range"),
    ([("5", log(0.9, 1.1, 2))], "out of range"),
    ([("5", log(1.3, 1.03, 1))], "do not fit"),
    ([("5", log(0.9, 0.9, 2))], "do not fit"),
    ([("5", log(0.9, 0.9, 0))], "do not fit"),
])
def test_missing_or_garbled_runs_fail(tmp_path, trips, message):
    make_runs(tmp_path, trips)
    with pytest.raises(ramprate.RampRateError, match=message):
        ramprate.read_trips(tmp_path, "ss_cold")


def test_missing_log_fails(tmp_path):
    (tmp_path / "spec" / "pgrate" / "ss_cold_rate_5").mkdir(parents=True)
    with pytest.raises(ramprate.RampRateError, match="is missing"):
        ramprate.read_trips(tmp_path, "ss_cold")
