"""Harvest measurements."""

import math
import numbers

import numpy as np

# Whole-period tolerance, in periods
PERIOD_TOLERANCE = 1e-3

# Coarsest sampling step accepted for a first harmonic, in periods
MAX_STEP_PERIODS = 0.1


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a real number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value}")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, not {value}")
    return value


def _quality(name, value):
    value = _number(name, value) if value != math.inf else value
    if value <= 0:
        raise ValueError(f"{name} must be positive, not {value}")
    return value


def _impedance(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Complex):
        raise ValueError(f"{name} must be a number, not {value!r}")
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise ValueError(f"{name} must be finite, not {value}")
    return value


def _samples(t, *signals):
    try:
        t = np.asarray(t, dtype=float)
        signals = [np.asarray(x, dtype=float) for x in signals]
    except (TypeError, ValueError) as error:
        raise ValueError(f"samples are not numbers: {error}") from None
    for name, x in [("time", t)] + [(f"signal {k + 1}", x) for k, x in enumerate(signals)]:
        if x.ndim != 1:
            raise ValueError(f"{name} must be a 1-D array, not of shape {x.shape}")
        if x.size != t.size:
            raise ValueError(f"{name} has {x.size} samples against {t.size} times")
        if not np.all(np.isfinite(x)):
            raise ValueError(f"{name} holds NaN or infinite samples (first at index {np.flatnonzero(~np.isfinite(x))[0]})")
    if t.size < 2:
        raise ValueError(f"at least 2 samples are needed, not {t.size}")

    # Equal times are accepted because a printed time column can round two close steps to one value
    steps = np.diff(t)
    if np.any(steps < 0):
        raise ValueError(f"time decreases at index {np.flatnonzero(steps < 0)[0] + 1}")
    if t[-1] <= t[0]:
        raise ValueError("time does not advance")
    return t, signals


def _window(t, t0, t1):
    t0, t1 = _number("window start", t0), _number("window end", t1)
    if t1 <= t0:
        raise ValueError(f"window [{t0:.9g}, {t1:.9g}] is empty or reversed")
    slack = 1e-9 * (t[-1] - t[0])
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise ValueError(f"window [{t0:.9g}, {t1:.9g}] s is not covered by the data [{t[0]:.9g}, {t[-1]:.9g}] s")
    return t0, t1


def _clip(t, x, t0, t1):
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)]))
    return times, values


def _trapezoid(times, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def _cubic_ratio(z):
    # (sin z - z cos z) / z^3, by its series where the difference cancels
    small = np.abs(z) < 0.1
    safe = np.where(small, 1.0, z)
    direct = (np.sin(safe) - safe * np.cos(safe)) / safe**3
    series = 1 / 3 - z**2 / 30 + z**4 / 840 - z**6 / 45360
    return np.where(small, series, direct)


def window_mean(t, x, t0, t1):
    """Time-weighted mean of x over [t0, t1], the samples joined by straight lines."""
    t, (x,) = _samples(t, x)
    t0, t1 = _window(t, t0, t1)
    times, values = _clip(t, x, t0, t1)
    return _trapezoid(times, values) / (t1 - t0)


def first_harmonic(t, x, freq, t0, t1):
    """Phasor X1 with x(t) ~ X0 + Re(X1 exp(j 2 pi freq t)) over whole periods [t0, t1]."""
    t, (x,) = _samples(t, x)
    freq = _positive("frequency", freq)
    t0, t1 = _window(t, t0, t1)
    periods = (t1 - t0) * freq
    if round(periods) < 1 or abs(periods - round(periods)) > PERIOD_TOLERANCE:
        raise ValueError(f"window [{t0:.9g}, {t1:.9g}] s spans {periods:.6f} periods, not a whole number")
    times, values = _clip(t, x, t0, t1)
    steps = np.diff(times)
    if steps.max() * freq > MAX_STEP_PERIODS:
        raise ValueError(f"a sampling step of {steps.max() * freq:.3g} periods is too coarse for a first harmonic; "
                         f"limit the transient's step to {MAX_STEP_PERIODS} periods")

    # Integrate each straight segment against exp(-j omega t) exactly
    omega = 2 * math.pi * freq
    middles = 0.5 * (times[1:] + times[:-1])
    levels = 0.5 * (values[1:] + values[:-1])
    rises = np.diff(values)
    z = 0.5 * omega * steps
    segments = np.exp(-1j * omega * middles) * steps * (levels * np.sinc(z / math.pi) - 0.5j * rises * z * _cubic_ratio(z))
    return complex(2 * np.sum(segments) / (t1 - t0))


def input_impedance(t, v, i, freq, t0, t1):
    """V1 / I1 from the first harmonics of port voltage and current."""
    voltage = first_harmonic(t, v, freq, t0, t1)
    current = first_harmonic(t, i, freq, t0, t1)
    if current == 0:
        raise ValueError("the current has no first harmonic in the window")
    return voltage / current


def available_power_w(pav_dbm):
    """Available power in watts from dBm."""
    return 1e-3 * 10 ** (_number("available power", pav_dbm) / 10)


def antenna_amplitude_v(pav_dbm, r0=50):
    """Open-circuit peak voltage of a source of resistance r0 with this available power."""
    return math.sqrt(8 * _positive("source resistance", r0) * available_power_w(pav_dbm))


def efficiency_pct(vdd, ibat_mean, pav_dbm):
    """Battery source voltage times mean charging current over available power, in percent."""
    vdd = _positive("battery voltage", vdd)
    ibat_mean = _number("battery current", ibat_mean)
    return 100 * vdd * ibat_mean / available_power_w(pav_dbm)


def reflection(z, r0=50):
    """Reflection coefficient of z against a real reference r0."""
    z = _impedance("impedance", z)
    r0 = _positive("reference resistance", r0)
    if z + r0 == 0:
        raise ValueError(f"impedance {z} has no reflection coefficient against {r0} ohm")
    return (z - r0) / (z + r0)


def return_loss_db(z, r0=50):
    """-20 log10 |reflection|, infinite for an exact match."""
    magnitude = abs(reflection(z, r0))
    return math.inf if magnitude == 0 else -20 * math.log10(magnitude)


def settle_residual(x1, x2, x3, noise=0.0):
    """Distance still to settle after x3, by Aitken extrapolation of three equally spaced values."""
    x1, x2, x3 = (_number(f"value {k}", x) for k, x in enumerate((x1, x2, x3), 1))
    noise = _number("noise", noise)
    if noise < 0:
        raise ValueError(f"noise must not be negative, not {noise}")
    d1, d2 = x2 - x1, x3 - x2

    # Steps within the simulator's own scatter carry no trend, so they bound what is left
    if max(abs(d1), abs(d2)) <= noise:
        return max(abs(d1), abs(d2))
    if d1 == 0:
        return 0.0 if d2 == 0 else math.inf
    ratio = d2 / d1
    if ratio <= 0:
        return abs(d2)
    if ratio >= 1:
        return math.inf
    return abs(d2) * ratio / (1 - ratio)


def _load(z_load, freq, r0):
    z_load = _impedance("load impedance", z_load)
    omega = 2 * math.pi * _positive("frequency", freq)
    r0 = _positive("reference resistance", r0)
    if z_load == 0:
        raise ValueError("load impedance is zero")
    admittance = 1 / z_load
    conductance, susceptance = admittance.real, admittance.imag
    if not 0 < conductance < 1 / r0:
        raise ValueError(f"load conductance {conductance:.6g} S must lie between 0 and 1/r0 = {1 / r0:.6g} S")
    match_susceptance = math.sqrt(conductance / r0 - conductance**2)
    series_reactance = match_susceptance / (conductance**2 + match_susceptance**2)
    return omega, susceptance, match_susceptance, series_reactance


def lsection_shunt_l(z_load, freq, r0=50):
    """(L_shunt, C_series) matching z_load to r0, the load capacitance resonated in L_shunt."""
    omega, susceptance, match_susceptance, series_reactance = _load(z_load, freq, r0)
    if match_susceptance + susceptance <= 0:
        raise ValueError("load is too inductive for a shunt inductor")
    return 1 / (omega * (match_susceptance + susceptance)), 1 / (omega * series_reactance)


def lsection_shunt_c(z_load, freq, r0=50):
    """(C_shunt, L_series) matching z_load to r0."""
    omega, susceptance, match_susceptance, series_reactance = _load(z_load, freq, r0)
    if match_susceptance - susceptance < 0:
        raise ValueError("load is too capacitive for a shunt capacitor")
    return (match_susceptance - susceptance) / omega, series_reactance / omega


def _network(z_load, freq, topology, shunt, series, q_inductor, q_capacitor):
    z_load = _impedance("load impedance", z_load)
    omega = 2 * math.pi * _positive("frequency", freq)
    q_inductor = _quality("inductor Q", q_inductor)
    q_capacitor = _quality("capacitor Q", q_capacitor)
    if z_load == 0 or (1 / z_load).real <= 0:
        raise ValueError(f"load impedance {z_load} takes no power")

    # Series loss resistance of each element
    def inductor(value):
        return omega * value / q_inductor + 1j * omega * value

    def capacitor(value):
        return 1 / (omega * value * q_capacitor) + 1 / (1j * omega * value)

    if topology == "shunt_l":
        shunt_admittance = 1 / inductor(_positive("shunt inductance", shunt))
        series_impedance = capacitor(_positive("series capacitance", series))
    elif topology == "shunt_c":
        shunt = _number("shunt capacitance", shunt)
        if shunt < 0:
            raise ValueError(f"shunt capacitance must not be negative, not {shunt}")
        shunt_admittance = 0 if shunt == 0 else 1 / capacitor(shunt)
        series_impedance = inductor(_positive("series inductance", series))
    else:
        raise ValueError(f"topology must be 'shunt_l' or 'shunt_c', not {topology!r}")

    # Unit input current: the load node sees the load and the shunt branch in parallel
    node = 1 / (1 / z_load + shunt_admittance)
    z_in = series_impedance + node
    return z_in, abs(node) ** 2 * (1 / z_load).real / z_in.real


def network_input_impedance(z_load, freq, topology, shunt, series, q_inductor=math.inf, q_capacitor=math.inf):
    """Input impedance of an L-section ('shunt_l' or 'shunt_c') with lossy elements, loaded by z_load."""
    return _network(z_load, freq, topology, shunt, series, q_inductor, q_capacitor)[0]


def network_efficiency(z_load, freq, topology, shunt, series, q_inductor=math.inf, q_capacitor=math.inf):
    """Share of the network's input power that reaches z_load."""
    return _network(z_load, freq, topology, shunt, series, q_inductor, q_capacitor)[1]
