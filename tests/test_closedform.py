"""Closed-form rectifier tests."""

import math

import numpy as np
import pytest

from meeva import closedform

# Device of "A Non-Iterative Method for Design of Radio Frequency Energy Harvesters", Section IV, at a 1 V battery
VTH = 0.376
N_FACTOR = 1.29
PHI_T = 0.0259
TECHNOLOGY_CURRENT = 0.707e-6
ASPECT = 10 / 0.13
VO = 1.0
DEVICE = dict(n=N_FACTOR, phi_t=PHI_T, technology_current=TECHNOLOGY_CURRENT, aspect_ratio=ASPECT)

# uCox from I0 = 2 uCox n phi_t^2
MU_COX = TECHNOLOGY_CURRENT / (2 * N_FACTOR * PHI_T**2)


def pulse_integrals(va, stages, scale, shape):
    """DC of one device's current pulse and first harmonic of N (i(x) - i(x - pi)), by quadrature."""
    vbn = VO / (2 * stages) + VTH
    x = np.linspace(-math.pi, math.pi, 400001)[:-1]
    drive = va * np.cos(x) - vbn
    pulse = np.where(drive > 0, scale * shape(np.maximum(drive, 0)), 0.0)
    shifted = np.roll(pulse, x.size // 2)
    dc = pulse.mean()
    harmonic = 2 * np.mean(stages * (pulse - shifted) * np.cos(x))
    return dc, harmonic


# Moderate-inversion maximum, (32)

def test_moderate_maximum_stated_values():
    # Section IV-B: 0.57 at 0.875 V for one stage, 0.4 at 0.625 V for two
    assert closedform.efficiency_moderate_max(VO, 1, VTH) == pytest.approx(0.57, abs=0.005)
    assert closedform.conduction_voltage(VO, 1, VTH) == pytest.approx(0.875, abs=0.002)
    assert closedform.efficiency_moderate_max(VO, 2, VTH) == pytest.approx(0.40, abs=0.005)
    assert closedform.conduction_voltage(VO, 2, VTH) == pytest.approx(0.625, abs=0.002)


def test_moderate_maximum_limits():
    assert closedform.efficiency_moderate_max(VO, 1, 0.0) == pytest.approx(1.0)
    assert closedform.efficiency_moderate_max(VO, 4, VTH) < closedform.efficiency_moderate_max(VO, 3, VTH)


# Strong inversion, (26) to (28) and (37)

@pytest.mark.parametrize("stages", [1, 2, 3])
@pytest.mark.parametrize("offset", [1e-12, 1e-6, 1e-4])
def test_strong_meets_moderate_maximum_at_conduction_edge(stages, offset):
    edge = closedform.conduction_voltage(VO, stages, VTH)
    efficiency = closedform.efficiency_strong(edge * (1 + offset), VO, stages, VTH)
    assert efficiency == pytest.approx(closedform.efficiency_moderate_max(VO, stages, VTH), rel=10 * offset)


@pytest.mark.parametrize("stages", [1, 2])
def test_strong_large_amplitude_limit(stages):
    # Conduction angle near pi/2: efficiency tends to (Vo/Va) 3 pi / 16N
    va = 200.0
    efficiency = closedform.efficiency_strong(va, VO, stages, VTH)
    assert efficiency * va / VO == pytest.approx(3 * math.pi / (16 * stages), rel=0.01)


def test_strong_efficiency_falls_with_amplitude():
    amplitudes = np.linspace(0.88, 2.0, 30)
    efficiencies = [closedform.efficiency_strong(va, VO, 1, VTH) for va in amplitudes]
    assert all(later < earlier for earlier, later in zip(efficiencies, efficiencies[1:]))
    assert all(0 < efficiency < 1 for efficiency in efficiencies)


def test_strong_efficiency_at_design_example():
    # Section VI: 0.975 V on one stage, calculated harvester efficiency 50%
    assert closedform.efficiency_strong(0.975, VO, 1, VTH) == pytest.approx(0.50, abs=0.03)


@pytest.mark.parametrize("va, stages", [(0.8765, 1), (0.95, 1), (1.4, 1), (0.6262, 2), (0.8, 2), (1.2, 2)])
def test_strong_currents_match_their_integrals(va, stages):
    # (A.1) with I_Z,SI = uCox / 2n
    scale = MU_COX / (2 * N_FACTOR) * ASPECT
    dc, harmonic = pulse_integrals(va, stages, scale, lambda drive: drive**2)
    assert closedform.charging_current_strong(va, VO, stages, VTH, **DEVICE) == pytest.approx(dc, rel=1e-6)
    assert closedform.input_current_strong(va, VO, stages, VTH, **DEVICE) == pytest.approx(harmonic, rel=1e-6)
    assert closedform.input_resistance_strong(va, VO, stages, VTH, **DEVICE) == pytest.approx(va / harmonic, rel=1e-6)


def test_strong_efficiency_is_power_ratio():
    va = 1.1
    load = VO * closedform.charging_current_strong(va, VO, 2, VTH, **DEVICE)
    supplied = 0.5 * va * closedform.input_current_strong(va, VO, 2, VTH, **DEVICE)
    assert closedform.efficiency_strong(va, VO, 2, VTH) == pytest.approx(load / supplied, rel=1e-12)


def test_strong_resistance_scales_with_device():
    base = closedform.input_resistance_strong(1.0, VO, 1, VTH, **DEVICE)
    wider = closedform.input_resistance_strong(1.0, VO, 1, VTH, **(DEVICE | {"aspect_ratio": 2 * ASPECT}))
    stronger = closedform.input_resistance_strong(1.0, VO, 1, VTH, **(DEVICE | {"technology_current": 3 * TECHNOLOGY_CURRENT}))
    assert wider == pytest.approx(base / 2, rel=1e-12)
    assert stronger == pytest.approx(base / 3, rel=1e-12)


# Moderate inversion, (29) to (31) and (38)

@pytest.mark.parametrize("steps", [0.5, 2.0, 4.5])
def test_moderate_efficiency_is_vo_over_2n_va(steps):
    # The simple result stated after (31)
    for stages in (1, 2):
        va = closedform.conduction_voltage(VO, stages, VTH) + steps * PHI_T
        load = VO * closedform.charging_current_moderate(va, VO, stages, VTH, **DEVICE)
        supplied = 0.5 * va * closedform.input_current_moderate(va, VO, stages, VTH, **DEVICE)
        assert load / supplied == pytest.approx(VO / (2 * stages * va), rel=1e-12)


@pytest.mark.parametrize("steps", [2.0, 3.0])
def test_moderate_resistance_near_its_integral(steps):
    # (38) drops the pulse's cubic term, so it reads within 30% of the integral (A.15) in mid-regime
    va = closedform.conduction_voltage(VO, 1, VTH) + steps * PHI_T
    scale = MU_COX * PHI_T * ASPECT
    _, harmonic = pulse_integrals(va, 1, scale, lambda drive: np.exp(drive / (2 * N_FACTOR * PHI_T)) * drive)
    ratio = closedform.input_resistance_moderate(va, VO, 1, VTH, **DEVICE) / (va / harmonic)
    assert 0.7 < ratio < 1.0


def test_moderate_resistance_rises_towards_conduction_edge():
    edge = closedform.conduction_voltage(VO, 1, VTH)
    resistances = [closedform.input_resistance_moderate(edge + steps * PHI_T, VO, 1, VTH, **DEVICE)
                   for steps in (0.1, 1, 2, 4)]
    assert all(later < earlier for earlier, later in zip(resistances, resistances[1:]))


# Refused input

def test_refuses_amplitude_outside_regime():
    edge = closedform.conduction_voltage(VO, 1, VTH)
    with pytest.raises(ValueError, match="strong inversion"):
        closedform.efficiency_strong(edge - 0.01, VO, 1, VTH)
    with pytest.raises(ValueError, match="strong inversion"):
        closedform.input_resistance_strong(edge, VO, 1, VTH, **DEVICE)
    with pytest.raises(ValueError, match="moderate inversion"):
        closedform.input_resistance_moderate(edge + 6 * PHI_T, VO, 1, VTH, **DEVICE)
    with pytest.raises(ValueError, match="moderate inversion"):
        closedform.charging_current_moderate(edge, VO, 1, VTH, **DEVICE)


def test_refuses_bad_parameters():
    with pytest.raises(ValueError, match="stages"):
        closedform.efficiency_moderate_max(VO, 0, VTH)
    with pytest.raises(ValueError, match="stages"):
        closedform.efficiency_strong(1.0, VO, 1.5, VTH)
    with pytest.raises(ValueError, match="finite"):
        closedform.efficiency_strong(math.nan, VO, 1, VTH)
    with pytest.raises(ValueError, match="technology current"):
        closedform.input_resistance_strong(1.0, VO, 1, VTH, **(DEVICE | {"technology_current": -1e-6}))
    with pytest.raises(ValueError, match="V_BN"):
        closedform.efficiency_moderate_max(VO, 1, -1.0)
    with pytest.raises(ValueError, match="real number"):
        closedform.efficiency_strong("1.0", VO, 1, VTH)
