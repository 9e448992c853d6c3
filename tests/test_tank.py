import math

import numpy as np
import pytest
from scipy.constants import Boltzmann

from kartank import spice, tank
from kartank.study import tank_equations as te
from kartank.tank import Tank

F0_HZ = 2.44e9
Q_PASSIVE = 5.4
RP_OHM = 500.0
TEMP_C = 125.0
KT = Boltzmann * (TEMP_C + 273.15)
OFFSET_HZ = 1e6


def passive_tank(parallel_ohm: float = RP_OHM, q: float = Q_PASSIVE) -> Tank:
    """Ideal parallel RLC at F0_HZ with only parallel loss."""
    w0 = 2 * math.pi * F0_HZ
    inductance = parallel_ohm / (q * w0)
    return Tank(inductance_h=inductance, series_ohm=0.0, capacitance_f=1 / (w0**2 * inductance),
                parallel_ohm=parallel_ohm)


def db(ratio: float) -> float:
    return 10 * math.log10(ratio)


# RESONANCE AND Q

def test_passive_tank_figures():
    passive = passive_tank()
    assert tank.resonance_hz(passive) == pytest.approx(F0_HZ, rel=1e-12)
    assert tank.quality(passive) == pytest.approx(Q_PASSIVE, rel=1e-12)
    assert tank.parallel_resistance(passive) == pytest.approx(RP_OHM, rel=1e-12)


def test_series_loss_turned_parallel():
    # Q_L = 5 from series R alone gives Rp = Rs (1 + Q_L^2), so Q = Q_L + 1/Q_L = 5.2
    reference = passive_tank()
    reactance = 2 * math.pi * F0_HZ * reference.inductance_h
    series = Tank(reference.inductance_h, reactance / 5, reference.capacitance_f)
    assert tank.quality(series) == pytest.approx(5.2, rel=1e-12)

    # Both losses: the real part of the actual admittance at f0 is exactly 1/Rp
    both = Tank(reference.inductance_h, reactance / 10, reference.capacitance_f, parallel_ohm=2000.0)
    rp = tank.parallel_resistance(both)
    assert rp == pytest.approx(1 / (1 / (reactance / 10 * 101) + 1 / 2000.0), rel=1e-12)
    assert (1 / tank.impedance(both, F0_HZ)).real == pytest.approx(1 / rp, rel=1e-9)


def test_model_impedance_of_a_parallel_tank_is_its_impedance():
    passive = passive_tank()
    f = np.array([F0_HZ - 100e6, F0_HZ, F0_HZ + OFFSET_HZ, F0_HZ + 300e6])
    assert np.allclose(tank.model_impedance(passive, f), tank.impedance(passive, f), rtol=1e-12)
    assert tank.model_impedance(passive, F0_HZ) == pytest.approx(RP_OHM, rel=1e-12)


def test_reactance_sense():
    passive = passive_tank()
    assert tank.model_impedance(passive, F0_HZ + OFFSET_HZ).imag < 0
    assert tank.model_impedance(passive, F0_HZ - OFFSET_HZ).imag > 0


# NOISE DENSITY, REVIEW ROW 4

def test_passive_tank_reads_4ktrp_at_1mhz():
    density = tank.noise_density(passive_tank(), F0_HZ + OFFSET_HZ, TEMP_C)
    assert abs(db(density / (4 * KT * RP_OHM))) < 0.01


def test_doubled_q_moves_density_3db():
    base = tank.noise_density(passive_tank(), F0_HZ + OFFSET_HZ, TEMP_C)
    doubled = tank.noise_density(passive_tank(2 * RP_OHM, 2 * Q_PASSIVE), F0_HZ + OFFSET_HZ, TEMP_C)
    assert db(doubled / base) == pytest.approx(db(2), abs=0.05)


def test_doubled_q_with_series_loss_moves_density_3db():
    reference = passive_tank()
    reactance = 2 * math.pi * F0_HZ * reference.inductance_h
    series = reactance / 8
    lossy = Tank(reference.inductance_h, series, reference.capacitance_f, parallel_ohm=3000.0)

    # Half the series R, and parallel_ohm chosen so Rp doubles
    halved = series / 2
    target = 2 * tank.parallel_resistance(lossy)
    parallel = 1 / (1 / target - 1 / (halved + reactance**2 / halved))
    better = Tank(reference.inductance_h, halved, reference.capacitance_f, parallel_ohm=parallel)
    assert tank.quality(better) == pytest.approx(2 * tank.quality(lossy), rel=1e-12)

    move = tank.noise_density(better, F0_HZ + OFFSET_HZ, TEMP_C) / tank.noise_density(lossy, F0_HZ + OFFSET_HZ,
                                                                                         TEMP_C)
    assert db(move) == pytest.approx(db(2), abs=0.05)


def test_patched_quality_moves_density_3db(monkeypatch):
    passive = passive_tank()
    base = tank.noise_density(passive, F0_HZ + OFFSET_HZ, TEMP_C)
    original = tank.quality
    monkeypatch.setattr(tank, "quality", lambda t: 2 * original(t))
    assert db(tank.noise_density(passive, F0_HZ + OFFSET_HZ, TEMP_C) / base) == pytest.approx(db(2), abs=0.05)


def test_asymptote_reads_47db_above_the_passive_density():
    passive = passive_tank()
    asymptote = te.near_resonance().asymptote.subs({te.R: RP_OHM, te.omega0: 2 * math.pi * F0_HZ,
                                                    te.Q: Q_PASSIVE, te.d_omega: 2 * math.pi * OFFSET_HZ})
    density = tank.noise_density(passive, F0_HZ + OFFSET_HZ, TEMP_C)
    assert db(4 * KT * float(asymptote)**2 / RP_OHM / density) == pytest.approx(47.08, abs=0.02)


def test_half_bandwidth_of_the_passive_tank():
    passive = passive_tank()
    half = F0_HZ / (2 * Q_PASSIVE)
    assert half == pytest.approx(225.9e6, rel=1e-3)
    # The first-order form reads -3.01 dB here, the full form 1/(1 + (Q (y - 1/y))^2) with y = 1 + 1/(2Q)
    y = 1 + 1 / (2 * Q_PASSIVE)
    full = 1 / (1 + (Q_PASSIVE * (y - 1 / y))**2)
    assert db(full) == pytest.approx(-2.83, abs=0.01)
    density = tank.noise_density(passive, F0_HZ + half, TEMP_C)
    assert db(density / (4 * KT * RP_OHM)) == pytest.approx(db(full), abs=1e-6)


# PHASE NOISE

WORKED = dict(q=5.4, rp_ohm=500.0, amplitude_v=0.8, f0_hz=2.44e9, offset_hz=1e6, temp_c=125.0, excess=2.0)


def test_worked_example():
    # Note's steps: 2 * 4kT * 500 / 0.8^2 * (2.44e9 / 10.8e6)^2
    by_hand = 2 * 4 * 1.380649e-23 * 398.15 * 500 / 0.64 * (2.44e9 / 10.8e6)**2
    assert db(by_hand) == pytest.approx(-117.56, abs=0.01)
    assert tank.phase_noise_dbc(**WORKED) == pytest.approx(db(by_hand), abs=1e-9)

    values = {te.F: 2, te.k: Boltzmann, te.T: 398.15, te.R: 500, te.A: 0.8, te.f0: 2.44e9, te.Q: 5.4,
              te.d_f: 1e6}
    assert float(te.stated_model().subs(values)) == pytest.approx(tank.phase_noise_dbc(**WORKED), abs=1e-9)


@pytest.mark.parametrize("name, factor, change_db", [("excess", 0.5, -3.0103), ("q", 2, -6.0206),
                                                     ("offset_hz", 10, -20.0), ("amplitude_v", 2, -6.0206),
                                                     ("rp_ohm", 2, 3.0103), ("f0_hz", 2, 6.0206)])
def test_phase_noise_scaling(name, factor, change_db):
    changed = {**WORKED, name: WORKED[name] * factor}
    if name == "excess":
        changed["excess"] = 1.0
    assert tank.phase_noise_dbc(**changed) - tank.phase_noise_dbc(**WORKED) == pytest.approx(change_db, abs=1e-3)


# INPUT LIMITS

@pytest.mark.parametrize("name", ["q", "rp_ohm", "amplitude_v", "f0_hz", "offset_hz"])
@pytest.mark.parametrize("value", [0.0, -1e-12, math.nan, math.inf, "0.8x", None])
def test_phase_noise_refuses_values_past_the_limits(name, value):
    with pytest.raises(ValueError, match=name):
        tank.phase_noise_dbc(**{**WORKED, name: value})


@pytest.mark.parametrize("value", [-273.15, -300.0, math.nan, math.inf])
def test_phase_noise_refuses_temperatures(value):
    with pytest.raises(ValueError, match="temp_c"):
        tank.phase_noise_dbc(**{**WORKED, "temp_c": value})


def test_temperature_just_above_absolute_zero():
    assert math.isfinite(tank.phase_noise_dbc(**{**WORKED, "temp_c": -273.14}))


@pytest.mark.parametrize("value", [0.999, 0.0, -2.0, math.nan, math.inf])
def test_phase_noise_refuses_excess_factors(value):
    with pytest.raises(ValueError, match="excess"):
        tank.phase_noise_dbc(**{**WORKED, "excess": value})


def test_excess_factor_of_one():
    assert tank.phase_noise_dbc(**{**WORKED, "excess": 1.0}) == pytest.approx(-117.56 - 3.0103, abs=0.01)


@pytest.mark.parametrize("name", ["inductance_h", "capacitance_f"])
@pytest.mark.parametrize("value", [0.0, -1e-12, math.nan, math.inf, "1n"])
def test_tank_refuses_element_values(name, value):
    fields = dict(inductance_h=6e-9, series_ohm=10.0, capacitance_f=0.7e-12, parallel_ohm=2000.0)
    with pytest.raises(ValueError, match=name):
        Tank(**{**fields, name: value})


@pytest.mark.parametrize("name, value", [("series_ohm", -1e-9), ("series_ohm", math.nan), ("series_ohm", math.inf),
                                         ("parallel_ohm", 0.0), ("parallel_ohm", -1.0),
                                         ("parallel_ohm", math.nan)])
def test_tank_refuses_loss_values(name, value):
    fields = dict(inductance_h=6e-9, series_ohm=10.0, capacitance_f=0.7e-12, parallel_ohm=2000.0)
    with pytest.raises(ValueError, match=name):
        Tank(**{**fields, name: value})


def test_tank_refuses_no_loss():
    with pytest.raises(ValueError, match="lossless"):
        Tank(inductance_h=6e-9, series_ohm=0.0, capacitance_f=0.7e-12)


@pytest.mark.parametrize("f", [0.0, -1.0, math.nan, math.inf, [F0_HZ, 0.0], []])
def test_noise_density_refuses_frequencies(f):
    with pytest.raises(ValueError, match="f must"):
        tank.noise_density(passive_tank(), f, TEMP_C)


@pytest.mark.parametrize("value", [-273.15, math.nan])
def test_noise_density_refuses_temperatures(value):
    with pytest.raises(ValueError, match="temp_c"):
        tank.noise_density(passive_tank(), F0_HZ, value)


# NGSPICE

POINTS = 453        # f0 +- 226 MHz in 1 MHz steps
CENTRE = 226


def noise_deck(passive: Tank) -> str:
    start = F0_HZ - CENTRE * OFFSET_HZ
    stop = F0_HZ + CENTRE * OFFSET_HZ
    return f"""kartank ideal parallel RLC tank noise
Iin 0 tank dc 0 ac 1
Rp tank 0 {passive.parallel_ohm:.12e}
Lt tank 0 {passive.inductance_h:.12e}
Ct tank 0 {passive.capacitance_f:.12e}
.temp {TEMP_C:g}
.control
set numdgt=12
noise v(tank) Iin lin {POINTS} {start:.12e} {stop:.12e}
setplot noise1
let f_centre = frequency[{CENTRE}]
let f_above = frequency[{CENTRE + 1}]
let f_edge = frequency[{POINTS - 1}]
let d_centre = onoise_spectrum[{CENTRE}]
let d_above = onoise_spectrum[{CENTRE + 1}]
let d_below = onoise_spectrum[{CENTRE - 1}]
let d_edge = onoise_spectrum[{POINTS - 1}]
let d_max = vecmax(onoise_spectrum)
print f_centre f_above f_edge d_centre d_above d_below d_edge d_max
.endc
.end
"""


@pytest.fixture(scope="module")
def simulated():
    passive = passive_tank()
    names = ["f_centre", "f_above", "f_edge", "d_centre", "d_above", "d_below", "d_edge", "d_max"]
    return passive, spice.printed(spice.run(noise_deck(passive), name="tank_noise"), names)


def test_simulated_sweep_points(simulated):
    _, values = simulated
    assert values["f_centre"] == pytest.approx(F0_HZ, rel=1e-9)
    assert values["f_above"] == pytest.approx(F0_HZ + OFFSET_HZ, rel=1e-9)


@pytest.mark.parametrize("point", ["centre", "above", "edge"])
def test_simulated_density_against_model(simulated, point):
    passive, values = simulated
    density = tank.noise_density(passive, values[f"f_{point}"], TEMP_C)
    assert abs(db(values[f"d_{point}"]**2 / density)) < 0.1


def test_simulated_density_peaks_at_resonance(simulated):
    _, values = simulated
    assert values["d_max"] == values["d_centre"]
    assert values["d_centre"] > values["d_above"]
    assert values["d_centre"] > values["d_below"]
    assert db(values["d_edge"]**2 / values["d_centre"]**2) == pytest.approx(-2.83, abs=0.05)
