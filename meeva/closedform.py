"""Closed-form Dickson rectifier."""

# Battery-loaded N-stage Dickson rectifier with diode-connected devices, bodies tied to their drains, from
# "A Non-Iterative Method for Design of Radio Frequency Energy Harvesters", Section IV and Appendix A.
# Equation numbers are the paper's. Units are volts, amperes and ohms. The technology current is
# I0 = 2 uCox n phi_t^2 per square, and aspect_ratio is W/L.

import math
import numbers

import numpy as np

from meeva.measure import _number, _positive


def _stages(stages):
    if isinstance(stages, bool) or not isinstance(stages, numbers.Integral) or stages < 1:
        raise ValueError(f"stages must be a positive whole number, not {stages!r}")
    return int(stages)


def conduction_voltage(vo, stages, vth):
    """V_BN = Vo/2N + VTH, the amplitude at which the last device starts to conduct."""
    return _positive("vo", vo) / (2 * _stages(stages)) + _number("vth", vth)


def _conduction_angle(va, vbn):
    # acos(vbn / va), written to keep its digits near the conduction edge
    return 2 * math.asin(math.sqrt((va - vbn) / (2 * va)))


def _strong(va, vo, stages, vth):
    va = _positive("va", va)
    vbn = conduction_voltage(vo, stages, vth)
    if vbn <= 0:
        raise ValueError(f"V_BN = {vbn:.6g} V must be positive")
    if va <= vbn:
        raise ValueError(f"va = {va:.6g} V does not exceed V_BN = {vbn:.6g} V, so no device conducts in strong inversion")
    x = _conduction_angle(va, vbn)

    # Both brackets shrink as x^5 while their terms go as x, so near the edge the closed forms lose every
    # digit. Below x = 0.1 the defining integrals of (A.3) and (A.6) are taken by Gauss-Legendre instead.
    if x < 0.1:
        nodes, weights = np.polynomial.legendre.leggauss(16)
        u = 0.5 * x * (nodes + 1)
        drive = 2 * va * np.sin(0.5 * (x + u)) * np.sin(0.5 * (x - u))
        dc = float(np.sum(x * weights * drive**2))
        harmonic = float(np.sum(0.5 * x * weights * drive**2 * np.cos(u)))
        return va, dc, harmonic

    # Brackets of (A.4) and (A.7)
    dc = (va**2 + 2 * vbn**2) * x - 4 * va * vbn * math.sin(x) + 0.5 * va**2 * math.sin(2 * x)
    harmonic = (va**2 * (math.sin(x) - math.sin(x) ** 3 / 3) - va * vbn * (x + 0.5 * math.sin(2 * x))
                + vbn**2 * math.sin(x))
    return va, dc, harmonic


def _moderate(va, vo, stages, vth, n, phi_t):
    va = _positive("va", va)
    n, phi_t = _positive("n", n), _positive("phi_t", phi_t)
    vbn = conduction_voltage(vo, stages, vth)
    if vbn <= 0:
        raise ValueError(f"V_BN = {vbn:.6g} V must be positive")
    if not 0 < va - vbn < 5 * phi_t:
        raise ValueError(f"va = {va:.6g} V is outside moderate inversion, which needs 0 < va - V_BN < 5 phi_t "
                         f"(V_BN = {vbn:.6g} V)")
    x = _conduction_angle(va, vbn)

    # Common factor of (A.14) and (A.17)
    return math.exp((va - vbn) / (2 * n * phi_t)) * (va - vbn) * x * (1 - va * x**2 / (12 * n * phi_t))


def _strong_scale(n, phi_t, technology_current, aspect_ratio):
    # I_Z,SI = uCox / 2n
    n, phi_t = _positive("n", n), _positive("phi_t", phi_t)
    return _positive("technology current", technology_current) / (4 * n**2 * phi_t**2) * _positive("aspect ratio", aspect_ratio)


def _moderate_scale(n, phi_t, technology_current, aspect_ratio):
    # I_Z,MI = uCox phi_t
    n, phi_t = _positive("n", n), _positive("phi_t", phi_t)
    return _positive("technology current", technology_current) / (2 * n * phi_t) * _positive("aspect ratio", aspect_ratio)


def charging_current_strong(va, vo, stages, vth, n, phi_t, technology_current, aspect_ratio):
    """Mean battery current in strong inversion, (A.4)."""
    _, dc, _ = _strong(va, vo, stages, vth)
    return _strong_scale(n, phi_t, technology_current, aspect_ratio) * dc / (2 * math.pi)


def input_current_strong(va, vo, stages, vth, n, phi_t, technology_current, aspect_ratio):
    """First-harmonic amplitude of the input current in strong inversion, (37)."""
    _, _, harmonic = _strong(va, vo, stages, vth)
    return 4 * _stages(stages) / math.pi * _strong_scale(n, phi_t, technology_current, aspect_ratio) * harmonic


def efficiency_strong(va, vo, stages, vth):
    """Rectifier efficiency in strong inversion, P_load (26) over P_in (27)."""
    # Equation (28) as printed has Vo/Va in its denominator; the ratio of (26) to (27) puts it in the numerator
    va, dc, harmonic = _strong(va, vo, stages, vth)
    return vo * dc / (4 * _stages(stages) * va * harmonic)


def input_resistance_strong(va, vo, stages, vth, n, phi_t, technology_current, aspect_ratio):
    """R_in = Va / I_in1 in strong inversion, (36) with (37)."""
    return va / input_current_strong(va, vo, stages, vth, n, phi_t, technology_current, aspect_ratio)


def charging_current_moderate(va, vo, stages, vth, n, phi_t, technology_current, aspect_ratio):
    """Mean battery current in moderate inversion, (A.14)."""
    common = _moderate(va, vo, stages, vth, n, phi_t)
    return _moderate_scale(n, phi_t, technology_current, aspect_ratio) * common / math.pi


def input_current_moderate(va, vo, stages, vth, n, phi_t, technology_current, aspect_ratio):
    """First-harmonic amplitude of the input current in moderate inversion, (38)."""
    common = _moderate(va, vo, stages, vth, n, phi_t)
    return 4 * _stages(stages) / math.pi * _moderate_scale(n, phi_t, technology_current, aspect_ratio) * common


def input_resistance_moderate(va, vo, stages, vth, n, phi_t, technology_current, aspect_ratio):
    """R_in = Va / I_in1 in moderate inversion, (36) with (38)."""
    return va / input_current_moderate(va, vo, stages, vth, n, phi_t, technology_current, aspect_ratio)


def efficiency_moderate_max(vo, stages, vth):
    """Largest rectifier efficiency, at the onset of moderate inversion, (32)."""
    half_step = _positive("vo", vo) / (2 * _stages(stages))
    vbn = conduction_voltage(vo, stages, vth)
    if vbn <= 0:
        raise ValueError(f"V_BN = {vbn:.6g} V must be positive")
    return half_step / vbn
