"""Model speed benchmark tests: the rate from two run times with a known answer, and output that is
missing, garbled or from another number of steps."""

import pytest

from meeva import modelspeed as ms


def test_rate_known_answer():
    # 3000 solves in 1.5 s less 0.5 s: 3000 a second, a third of a millisecond each
    per_second, ms_each = ms.rate(3000, 1.5, 0.5)
    assert per_second == pytest.approx(3000.0)
    assert ms_each == pytest.approx(1 / 3)


def test_rate_refuses_swapped_times_and_no_solves():
    with pytest.raises(ms.SpeedError, match="not longer"):
        ms.rate(3000, 0.5, 1.5)
    with pytest.raises(ms.SpeedError, match="no operating point"):
        ms.rate(0, 1.5, 0.5)


def test_parse_solves():
    assert ms.parse_solves("x\nmeeva_speed: 3050 steps, 3051 solves\n", 3050) == 3051
    with pytest.raises(ms.SpeedError, match="not 100"):
        ms.parse_solves("meeva_speed: 3050 steps, 3051 solves\n", 100)
    with pytest.raises(ms.SpeedError, match="printed no"):
        ms.parse_solves("meeva_speed: 3050 steps\n", 3050)
    with pytest.raises(ms.SpeedError, match="printed no"):
        ms.parse_solves("", 0)
