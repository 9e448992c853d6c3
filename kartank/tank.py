from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.constants import Boltzmann, zero_Celsius


def _number(name: str, value) -> float:
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number, not {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if math.isnan(number):
        raise ValueError(f"{name} is nan")
    return number


def _positive(name: str, value, allow_inf: bool = False) -> float:
    number = _number(name, value)
    if not number > 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    if math.isinf(number) and not allow_inf:
        raise ValueError(f"{name} must be finite, not {value!r}")
    return number


def _kelvin(temp_c) -> float:
    celsius = _number("temp_c", temp_c)
    if math.isinf(celsius) or not celsius + zero_Celsius > 0:
        raise ValueError(f"temp_c must be above absolute zero and finite, not {temp_c!r}")
    return celsius + zero_Celsius


def _frequencies(f) -> np.ndarray:
    values = np.asarray(f, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or not np.all(values > 0):
        raise ValueError(f"f must be positive and finite, not {f!r}")
    return values


@dataclass(frozen=True)
class Tank:
    inductance_h: float             # differential
    series_ohm: float               # differential, in series with L
    capacitance_f: float            # total differential
    parallel_ohm: float = math.inf  # other losses, across the tank

    def __post_init__(self):
        _positive("inductance_h", self.inductance_h)
        _positive("capacitance_f", self.capacitance_f)
        _positive("parallel_ohm", self.parallel_ohm, allow_inf=True)

        # A spiral always has some series loss, but an ideal parallel tank has none, so zero is allowed.
        series = _number("series_ohm", self.series_ohm)
        if series < 0 or math.isinf(series):
            raise ValueError(f"series_ohm must be zero or positive and finite, not {self.series_ohm!r}")
        if series == 0 and math.isinf(self.parallel_ohm):
            raise ValueError("series_ohm and parallel_ohm leave the tank lossless")


# RESONANCE AND Q

def resonance_hz(tank: Tank) -> float:
    return 1 / (2 * math.pi * math.sqrt(tank.inductance_h * tank.capacitance_f))


def quality(tank: Tank) -> float:
    """Q at resonance: the series R of L turned into its parallel equivalent at omega0, in parallel
    with parallel_ohm, over omega0 L. Every noise and phase-noise figure takes Q from here."""
    reactance = 2 * math.pi * resonance_hz(tank) * tank.inductance_h
    conductance = 1 / tank.parallel_ohm
    if tank.series_ohm > 0:
        conductance += 1 / (tank.series_ohm + reactance**2 / tank.series_ohm)
    return 1 / (conductance * reactance)


def parallel_resistance(tank: Tank) -> float:
    return quality(tank) * 2 * math.pi * resonance_hz(tank) * tank.inductance_h


# IMPEDANCE

def impedance(tank: Tank, f) -> np.ndarray | complex:
    """The actual elements: R_s + jwL, C and parallel_ohm in parallel."""
    w = 2 * np.pi * _frequencies(f)
    admittance = 1 / (tank.series_ohm + 1j * w * tank.inductance_h) + 1j * w * tank.capacitance_f
    admittance = admittance + 1 / tank.parallel_ohm
    return _shaped(1 / admittance, f)


def model_impedance(tank: Tank, f) -> np.ndarray | complex:
    """Full parallel RLC with Rp = quality(tank) omega0 L."""
    w = 2 * np.pi * _frequencies(f)
    admittance = (1 / parallel_resistance(tank) + 1j * w * tank.capacitance_f
                  + 1 / (1j * w * tank.inductance_h))
    return _shaped(1 / admittance, f)


def noise_density(tank: Tank, f, temp_c) -> np.ndarray | float:
    """Tank noise voltage density, V^2/Hz."""
    density = 4 * Boltzmann * _kelvin(temp_c) * np.real(model_impedance(tank, f))
    return float(density) if np.ndim(density) == 0 else density


def _shaped(values: np.ndarray, f):
    return complex(values) if np.ndim(f) == 0 else values


# PHASE NOISE

def phase_noise_dbc(q, rp_ohm, amplitude_v, f0_hz, offset_hz, temp_c, excess=2.0) -> float:
    """L(df) = 10 log10(F 4kT Rp / A^2 (f0 / (2 Q df))^2), A the differential peak amplitude.
    This is Leeson's form without its floor and 1/f^3 corner, so it holds only well inside the
    half bandwidth f0 / (2Q)."""
    q = _positive("q", q)
    rp_ohm = _positive("rp_ohm", rp_ohm)
    amplitude_v = _positive("amplitude_v", amplitude_v)
    f0_hz = _positive("f0_hz", f0_hz)
    offset_hz = _positive("offset_hz", offset_hz)
    kelvin = _kelvin(temp_c)
    excess = _number("excess", excess)
    if not 1 <= excess < math.inf:
        raise ValueError(f"excess must be 1 or more and finite, not {excess!r}")
    ratio = excess * 4 * Boltzmann * kelvin * rp_ohm / amplitude_v**2 * (f0_hz / (2 * q * offset_hz))**2
    return 10 * math.log10(ratio)
