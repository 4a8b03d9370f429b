"""Harvest measurement tests."""

import math

import numpy as np
import pytest

from meeva import measure

FREQUENCY = 915e6
PERIOD = 1 / FREQUENCY
OMEGA = 2 * math.pi * FREQUENCY


def uneven_grid(periods, per_period=400, seed=1):
    """Times from 0 to the end of the last period, steps drawn between 0.3 and 1.7 of PERIOD / per_period."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, int(periods * per_period * 1.1)) * PERIOD / per_period
    t = np.concatenate(([0.0], np.cumsum(steps)))
    end = periods * PERIOD
    return np.append(t[t < end - 0.1 * PERIOD / per_period], end)


# Window mean

def test_mean_of_constant():
    t = uneven_grid(3)
    assert measure.window_mean(t, np.full(t.size, 2.5), t[0], t[-1]) == pytest.approx(2.5, rel=1e-12)


def test_mean_of_ramp_interpolates_window_ends():
    # Samples at whole nanoseconds, window ends between them
    t = np.arange(0.0, 11.0) * 1e-9
    assert measure.window_mean(t, t, 2.5e-9, 7.25e-9) == pytest.approx(4.875e-9, rel=1e-12)


def test_mean_takes_the_window_not_its_complement():
    t = np.linspace(0, 1e-6, 1001)
    ramp = t / 1e-6
    assert measure.window_mean(t, ramp, 0, 0.3e-6) == pytest.approx(0.15, rel=1e-9)
    assert measure.window_mean(t, ramp, 0.7e-6, 1e-6) == pytest.approx(0.85, rel=1e-9)


def test_mean_of_exponential_on_uneven_grid():
    t = uneven_grid(200, per_period=20)
    tau = 50e-9
    x = 2e-6 - 3e-6 * np.exp(-t / tau)
    t0, t1 = 10e-9, 150e-9
    exact = 2e-6 - 3e-6 * tau / (t1 - t0) * (math.exp(-t0 / tau) - math.exp(-t1 / tau))
    assert measure.window_mean(t, x, t0, t1) == pytest.approx(exact, rel=1e-6)


def test_mean_of_sine_over_whole_periods_is_its_offset():
    t = uneven_grid(12)
    x = 0.2 + 0.7 * np.cos(OMEGA * t + 1.0)
    assert measure.window_mean(t, x, PERIOD, 11 * PERIOD) == pytest.approx(0.2, abs=1e-5)


# First harmonic

def test_harmonic_of_shifted_cosine():
    t = uneven_grid(12)
    x = 0.3 + 0.7 * np.cos(OMEGA * t + 0.4)
    phasor = measure.first_harmonic(t, x, FREQUENCY, 1.5 * PERIOD, 11.5 * PERIOD)
    assert abs(phasor - 0.7 * np.exp(0.4j)) < 1e-4 * 0.7


def test_harmonic_of_sine_lags_by_quarter_period():
    t = uneven_grid(10)
    phasor = measure.first_harmonic(t, 1.2 * np.sin(OMEGA * t), FREQUENCY, 0, 10 * PERIOD)
    assert abs(phasor - (-1.2j)) < 1e-4 * 1.2


def test_harmonic_ignores_second_harmonic_and_offset():
    t = uneven_grid(10)
    x = 5 + np.cos(OMEGA * t) + 0.5 * np.cos(2 * OMEGA * t + 0.3)
    assert abs(measure.first_harmonic(t, x, FREQUENCY, 0, 10 * PERIOD) - 1) < 1e-3


def test_harmonic_of_ramp_is_exact():
    # A straight line is integrated exactly, whatever the step
    t = np.linspace(0, PERIOD, 21)
    assert measure.first_harmonic(t, t, FREQUENCY, 0, PERIOD) == pytest.approx(2j / OMEGA, rel=1e-12)


@pytest.mark.parametrize("shortest, longest", [(1 / 50, 1 / 10), (1 / 60, 1 / 35)])
def test_harmonic_is_exact_for_straight_segments(shortest, longest):
    # Coarse uneven samples, against the same polyline resampled finely
    rng = np.random.default_rng(3)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(shortest, longest, 1200) * PERIOD)))
    t = np.append(t[t < 20 * PERIOD - 0.01 * PERIOD], 20 * PERIOD)
    x = rng.normal(size=t.size)
    fine = np.linspace(0, 20 * PERIOD, 2_000_001)
    product = np.interp(fine, t, x) * np.exp(-1j * OMEGA * fine)
    reference = 2 / (20 * PERIOD) * np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(fine))
    assert abs(measure.first_harmonic(t, x, FREQUENCY, 0, 20 * PERIOD) - reference) < 1e-8


def test_harmonic_refuses_fraction_of_period():
    t = uneven_grid(12)
    with pytest.raises(ValueError, match="whole number"):
        measure.first_harmonic(t, np.cos(OMEGA * t), FREQUENCY, 0, 10.5 * PERIOD)


def test_harmonic_refuses_coarse_sampling():
    t = np.linspace(0, 10 * PERIOD, 51)
    with pytest.raises(ValueError, match="too coarse"):
        measure.first_harmonic(t, np.cos(OMEGA * t), FREQUENCY, 0, 10 * PERIOD)


# Input impedance

def test_impedance_of_resistor():
    t = uneven_grid(10)
    v = 0.8 * np.cos(OMEGA * t + 0.2)
    z = measure.input_impedance(t, v, v / 320.0, FREQUENCY, 0, 10 * PERIOD)
    assert z == pytest.approx(320 + 0j, abs=1e-6 * 320)


def test_impedance_sign_follows_current_direction():
    t = uneven_grid(10)
    v = 0.8 * np.cos(OMEGA * t)
    z = measure.input_impedance(t, v, -v / 320.0, FREQUENCY, 0, 10 * PERIOD)
    assert z.real == pytest.approx(-320, rel=1e-6)


def test_impedance_of_capacitor_current_leads():
    t = uneven_grid(10)
    capacitance = 1.5e-12
    v = 0.8 * np.cos(OMEGA * t + 0.2)
    i = -capacitance * OMEGA * 0.8 * np.sin(OMEGA * t + 0.2)
    z = measure.input_impedance(t, v, i, FREQUENCY, 0, 10 * PERIOD)
    assert z == pytest.approx(-1j / (OMEGA * capacitance), rel=1e-4)
    assert z.imag < 0


def test_impedance_of_inductor_current_lags():
    t = uneven_grid(10)
    inductance = 20e-9
    v = 0.5 * np.cos(OMEGA * t)
    i = 0.5 / (OMEGA * inductance) * np.sin(OMEGA * t)
    z = measure.input_impedance(t, v, i, FREQUENCY, 0, 10 * PERIOD)
    assert z == pytest.approx(1j * OMEGA * inductance, rel=1e-4)


def test_impedance_of_parallel_rc():
    t = uneven_grid(10)
    resistance, capacitance = 2000.0, 0.3e-12
    v = 0.6 * np.cos(OMEGA * t)
    i = v / resistance - capacitance * OMEGA * 0.6 * np.sin(OMEGA * t)
    expected = 1 / (1 / resistance + 1j * OMEGA * capacitance)
    assert measure.input_impedance(t, v, i, FREQUENCY, 0, 10 * PERIOD) == pytest.approx(expected, rel=1e-4)


def test_impedance_needs_a_current():
    t = uneven_grid(10)
    with pytest.raises(ValueError, match="no first harmonic"):
        measure.input_impedance(t, np.cos(OMEGA * t), np.zeros(t.size), FREQUENCY, 0, 10 * PERIOD)


# Power and efficiency

def test_available_power_and_antenna_amplitude():
    assert measure.available_power_w(0) == pytest.approx(1e-3, rel=1e-12)
    assert measure.available_power_w(-10) == pytest.approx(1e-4, rel=1e-12)
    assert measure.antenna_amplitude_v(0) == pytest.approx(0.632456, rel=1e-6)
    assert measure.antenna_amplitude_v(-10, r0=100) == pytest.approx(math.sqrt(8 * 100 * 1e-4), rel=1e-12)


@pytest.mark.parametrize("vdd", [0.9, 1.0, 1.1])
def test_efficiency_uses_battery_voltage(vdd):
    # A true 23.0% at 0 dBm; 1.0 V in place of vdd would read 25.6% at 0.9 V
    current = 0.23e-3 / vdd
    assert measure.efficiency_pct(vdd, current, 0) == pytest.approx(23.0, rel=1e-12)


def test_efficiency_at_low_power():
    assert measure.efficiency_pct(1.0, 2e-6, -10) == pytest.approx(2.0, rel=1e-12)


def test_efficiency_of_discharging_battery_is_negative():
    assert measure.efficiency_pct(1.0, -1e-6, 0) == pytest.approx(-0.1, rel=1e-12)


# Reflection

def test_reflection_signs():
    assert measure.reflection(100) == pytest.approx(1 / 3, rel=1e-12)
    assert measure.reflection(25) == pytest.approx(-1 / 3, rel=1e-12)
    assert measure.reflection(50 - 50j) == pytest.approx(-50j / (100 - 50j), rel=1e-12)


def test_return_loss_values():
    assert measure.return_loss_db(50) == math.inf
    assert measure.return_loss_db(100) == pytest.approx(9.5424, abs=1e-4)
    assert measure.return_loss_db(25) == pytest.approx(9.5424, abs=1e-4)
    assert measure.return_loss_db(150, r0=75) == pytest.approx(9.5424, abs=1e-4)
    assert measure.return_loss_db(50 - 50j) == pytest.approx(6.9897, abs=1e-4)
    assert measure.return_loss_db(1e9) == pytest.approx(0, abs=1e-6)


def test_reflection_refuses_bad_impedance():
    for bad in (-50, complex(math.nan, 0), "50", None):
        with pytest.raises(ValueError):
            measure.reflection(bad)
    with pytest.raises(ValueError):
        measure.return_loss_db(50, r0=0)


# Settling residual

@pytest.mark.parametrize("ratio", [0.2, 0.5, 0.9])
@pytest.mark.parametrize("start", [-3.0, 3.0])
def test_residual_of_geometric_sequence(ratio, start):
    # Approach from below and from above
    final = 1.0
    x1, x2, x3 = (final + start * ratio**k for k in range(3))
    assert measure.settle_residual(x1, x2, x3) == pytest.approx(abs(x3 - final), rel=1e-9)


def test_residual_of_oscillation_is_last_step():
    assert measure.settle_residual(1.0, 3.0, 2.0) == pytest.approx(1.0)
    assert measure.settle_residual(3.0, 1.0, 2.5) == pytest.approx(1.5)


def test_residual_of_diverging_sequence_is_infinite():
    assert measure.settle_residual(1.0, 2.0, 3.0) == math.inf
    assert measure.settle_residual(1.0, 2.0, 4.0) == math.inf
    assert measure.settle_residual(1.0, 1.0, 2.0) == math.inf


def test_residual_of_settled_sequence():
    assert measure.settle_residual(2.0, 2.0, 2.0) == 0
    assert measure.settle_residual(1.0, 2.0, 2.0) == 0


def test_residual_refuses_nan():
    with pytest.raises(ValueError):
        measure.settle_residual(1.0, math.nan, 2.0)


# L-section

def test_lsection_known_answer():
    # 500 ohm into 50 ohm: Q_T = 3
    inductance, capacitance = measure.lsection_shunt_l(500, FREQUENCY)
    assert inductance == pytest.approx(500 / (OMEGA * 3), rel=1e-9)
    assert inductance == pytest.approx(28.99e-9, abs=0.005e-9)
    assert capacitance == pytest.approx(1.160e-12, abs=0.0005e-12)
    capacitance, inductance = measure.lsection_shunt_c(500, FREQUENCY)
    assert capacitance == pytest.approx(3 / (OMEGA * 500), rel=1e-9)
    assert inductance == pytest.approx(150 / OMEGA, rel=1e-9)


@pytest.mark.parametrize("z_load", [500, 320, 30000, 1 / (1 / 500 + 1j * OMEGA * 0.5e-12), 400 + 300j, 200 - 100j])
def test_lsection_matches_to_reference(z_load):
    shunt, series = measure.lsection_shunt_l(z_load, FREQUENCY)
    assert measure.network_input_impedance(z_load, FREQUENCY, "shunt_l", shunt, series) == pytest.approx(50, abs=1e-6)
    assert measure.network_efficiency(z_load, FREQUENCY, "shunt_l", shunt, series) == pytest.approx(1, abs=1e-12)


@pytest.mark.parametrize("z_load", [500, 320, 400 + 300j, 1 / (1 / 500 - 1j * 0.004)])
def test_shunt_capacitor_section_matches_to_reference(z_load):
    shunt, series = measure.lsection_shunt_c(z_load, FREQUENCY)
    assert measure.network_input_impedance(z_load, FREQUENCY, "shunt_c", shunt, series) == pytest.approx(50, abs=1e-6)


def test_load_capacitance_is_absorbed_in_shunt_inductor():
    capacitance = 0.5e-12
    plain, _ = measure.lsection_shunt_l(500, FREQUENCY)
    loaded, _ = measure.lsection_shunt_l(1 / (1 / 500 + 1j * OMEGA * capacitance), FREQUENCY)
    assert 1 / loaded == pytest.approx(1 / plain + OMEGA**2 * capacitance, rel=1e-9)


def test_lsection_refuses_unmatchable_loads():
    with pytest.raises(ValueError, match="between 0 and 1/r0"):
        measure.lsection_shunt_l(40, FREQUENCY)
    with pytest.raises(ValueError, match="between 0 and 1/r0"):
        measure.lsection_shunt_l(-500, FREQUENCY)
    with pytest.raises(ValueError, match="between 0 and 1/r0"):
        measure.lsection_shunt_c(100j, FREQUENCY)
    with pytest.raises(ValueError, match="too capacitive"):
        measure.lsection_shunt_c(1 / (1 / 500 + 1j * OMEGA * 2e-12), FREQUENCY)
    with pytest.raises(ValueError, match="too inductive"):
        measure.lsection_shunt_l(1 / (1 / 500 - 0.01j), FREQUENCY)


def lossy_section_by_nodes(z_load, shunt_inductance, series_capacitance, q_inductor, q_capacitor):
    """Input impedance and load share of a shunt-L section from nodal equations, driven by 1 A."""
    shunt = 1 / (OMEGA * shunt_inductance / q_inductor + 1j * OMEGA * shunt_inductance)
    series = 1 / (1 / (OMEGA * series_capacitance * q_capacitor) + 1 / (1j * OMEGA * series_capacitance))
    # Nodes: input, load
    matrix = np.array([[series, -series], [-series, series + shunt + 1 / z_load]])
    v_in, v_load = np.linalg.solve(matrix, np.array([1.0, 0.0]))
    return v_in, abs(v_load) ** 2 * (1 / z_load).real / v_in.real


def test_lossy_network_against_nodal_solution():
    shunt, series = measure.lsection_shunt_l(500, FREQUENCY)
    z_in = measure.network_input_impedance(500, FREQUENCY, "shunt_l", shunt, series, 35, 200)
    efficiency = measure.network_efficiency(500, FREQUENCY, "shunt_l", shunt, series, 35, 200)
    expected_z, expected_efficiency = lossy_section_by_nodes(500, shunt, series, 35, 200)
    assert z_in == pytest.approx(expected_z, rel=1e-9)
    assert efficiency == pytest.approx(expected_efficiency, rel=1e-9)

    # Close to 1 / (1 + Q_T/Q_L + Q_T/Q_C) at Q_T = 3
    assert efficiency == pytest.approx(1 / (1 + 3 / 35 + 3 / 200), abs=2e-3)
    assert efficiency == pytest.approx(0.9084, abs=1e-4)


def test_lossy_inductor_costs_more_than_lossy_capacitor():
    shunt, series = measure.lsection_shunt_l(500, FREQUENCY)
    inductor_loss = 1 - measure.network_efficiency(500, FREQUENCY, "shunt_l", shunt, series, q_inductor=35)
    capacitor_loss = 1 - measure.network_efficiency(500, FREQUENCY, "shunt_l", shunt, series, q_capacitor=35)
    assert inductor_loss == pytest.approx(1 - 1 / (1 + 3 / 35), rel=0.01)
    assert capacitor_loss == pytest.approx(1 - 1 / (1 + 3 / 35), rel=0.01)
    capacitor_loss = 1 - measure.network_efficiency(500, FREQUENCY, "shunt_l", shunt, series, q_capacitor=200)
    assert capacitor_loss < inductor_loss


def test_network_refuses_bad_arguments():
    with pytest.raises(ValueError, match="topology"):
        measure.network_input_impedance(500, FREQUENCY, "series_l", 1e-9, 1e-12)
    with pytest.raises(ValueError, match="Q"):
        measure.network_input_impedance(500, FREQUENCY, "shunt_l", 29e-9, 1.16e-12, q_inductor=0)
    with pytest.raises(ValueError, match="no power"):
        measure.network_efficiency(100j, FREQUENCY, "shunt_l", 29e-9, 1.16e-12)


# Garbled input

def test_refuses_empty_arrays():
    with pytest.raises(ValueError, match="at least 2"):
        measure.window_mean([], [], 0, 1)


def test_refuses_nan_samples():
    t = uneven_grid(4)
    x = np.cos(OMEGA * t)
    x[17] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.window_mean(t, x, 0, 2 * PERIOD)
    with pytest.raises(ValueError, match="NaN"):
        measure.first_harmonic(t, x, FREQUENCY, 0, 2 * PERIOD)


def test_refuses_mismatched_lengths():
    with pytest.raises(ValueError, match="samples against"):
        measure.window_mean([0, 1, 2], [0, 1], 0, 1)


def test_refuses_time_going_back():
    with pytest.raises(ValueError, match="decreases"):
        measure.window_mean([0, 2, 1, 3], [0, 0, 0, 0], 0, 1)


def test_accepts_repeated_time():
    assert measure.window_mean([0, 1, 1, 2], [0, 1, 1, 2], 0, 2) == pytest.approx(1.0)


def test_refuses_text_samples():
    with pytest.raises(ValueError, match="not numbers"):
        measure.window_mean(["0", "1", "x"], [0, 1, 2], 0, 1)


def test_refuses_window_outside_data():
    t = uneven_grid(4)
    x = np.cos(OMEGA * t)
    with pytest.raises(ValueError, match="not covered"):
        measure.window_mean(t, x, -PERIOD, PERIOD)
    with pytest.raises(ValueError, match="not covered"):
        measure.first_harmonic(t, x, FREQUENCY, 2 * PERIOD, 6 * PERIOD)
    with pytest.raises(ValueError, match="empty or reversed"):
        measure.window_mean(t, x, 2 * PERIOD, PERIOD)


def test_refuses_bad_frequency_and_power():
    t = uneven_grid(4)
    with pytest.raises(ValueError):
        measure.first_harmonic(t, np.cos(OMEGA * t), 0, 0, 2 * PERIOD)
    with pytest.raises(ValueError):
        measure.available_power_w(math.nan)
    with pytest.raises(ValueError):
        measure.efficiency_pct(0, 1e-6, 0)
    with pytest.raises(ValueError):
        measure.efficiency_pct(1.0, None, 0)


def test_settle_residual_noise_floor():
    print("settle residual: steps inside the noise floor bound what is left")
    assert measure.settle_residual(100.0, 100.02, 100.01, noise=0.05) == pytest.approx(0.02)
    assert measure.settle_residual(100.0, 100.01, 100.02, noise=0.05) == pytest.approx(0.01)
    assert measure.settle_residual(100.0, 100.02, 100.01) == pytest.approx(0.01)
    assert measure.settle_residual(100.0, 100.01, 100.03) == math.inf
    assert measure.settle_residual(100.0, 101.0, 101.5, noise=0.05) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        measure.settle_residual(1.0, 2.0, 3.0, noise=-1.0)
