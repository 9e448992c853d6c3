import math
from pathlib import Path

import pytest
import sympy as sp
from scipy.constants import Boltzmann
from scipy.integrate import quad

from kartank.study import tank_equations as te
from kartank.study.tank_equations import (THESIS_FORMS, A, C, E, F, L, P, Q, R, T, corner, d_f, d_omega, f0, gm,
                                          k, omega0)


def same(a, b) -> bool:
    return sp.simplify(sp.expand_log(a - b, force=True)) == 0


AGREEING = [form for form in THESIS_FORMS if form.agrees]
DIFFERING = [form for form in THESIS_FORMS if not form.agrees]


# THESIS TABLE

@pytest.mark.parametrize("form", THESIS_FORMS, ids=lambda form: form.equation)
def test_corrected_form_is_the_derivation(form):
    assert same(form.corrected, form.derivation())


@pytest.mark.parametrize("form", AGREEING, ids=lambda form: form.equation)
def test_agreeing_forms_match_the_derivation(form):
    derived = form.derivation()
    assert same(form.intended, derived)
    assert form.reading is None or same(form.reading, derived)


@pytest.mark.parametrize("form", DIFFERING, ids=lambda form: form.equation)
def test_differing_forms_really_differ(form):
    derived = form.derivation()
    assert form.reading is not None
    assert not same(form.reading, derived)
    assert same(form.corrected, derived)


def test_differences_recorded():
    assert {form.equation for form in DIFFERING} == {
        "6.2", "6.3", "after 6.6", "before 6.7 (energy)", "6.11", "6.11 (sense)", "6.14"}


def test_sense_is_the_only_fault_of_the_thesis_itself():
    wrong_intent = [form.equation for form in THESIS_FORMS if not same(form.intended, form.corrected)]
    assert wrong_intent == ["6.11 (sense)"]


def test_every_equation_has_an_entry():
    numbers = {form.equation.split()[0] for form in THESIS_FORMS if form.equation[0].isdigit()}
    assert numbers == {f"6.{n}" for n in range(1, 16)}


# DERIVATIONS

def test_stored_energy_and_signal():
    assert same(te.stored_energy(), C * te.V**2 / 2)
    assert same(te.mean_square_signal(), E / C)
    assert same(te.noise_to_signal(), k * T / E)


def test_normalised_tank_response():
    x = sp.Symbol("x", positive=True)
    response = te.impedance(x * omega0) / R
    response = sp.simplify((response * sp.conjugate(response)).subs(L, 1 / (omega0**2 * C)))
    assert same(response, te.tank_noise_voltage().normalised)


def test_noise_integral_against_numeric_quadrature():
    resistance, inductance, capacitance = 500.0, 6.04e-9, 0.704e-12
    w0 = 1 / math.sqrt(inductance * capacitance)

    def ratio(f):
        w = 2 * math.pi * f
        return 1 / (1 + resistance**2 * (w * capacitance - 1 / (w * inductance))**2)

    # Above resonance in f = f_peak / y, so both parts are finite intervals
    f_peak = w0 / (2 * math.pi)
    below = quad(ratio, 0, f_peak, points=[0.9 * f_peak], epsabs=0, epsrel=1e-10, limit=200)[0]
    above = quad(lambda y: ratio(f_peak / y) * f_peak / y**2, 0, 1, points=[0.9], epsabs=0, epsrel=1e-10,
                 limit=200)[0]
    assert same(te.tank_noise_voltage().bandwidth, 1 / (4 * R * C))
    assert below + above == pytest.approx(1 / (4 * resistance * capacitance), rel=1e-6)


def test_quality_of_the_parallel_tank():
    quality = te.quality()
    assert same(quality.capacitive, omega0 * C * R)
    assert same(quality.inductive, R / (omega0 * L))
    assert same(te.carrier_to_noise(), Q * P / (te.omega * k * T))


def test_start_condition():
    start = te.start_condition()
    assert same(start.bound_pair, 2 / gm)
    assert start.loop_gain == 2

    # Rp just either side of 2/gm
    combined = start.combined.subs(te.R_active, -2 / gm).subs(gm, sp.Rational(1, 100))
    assert combined.subs(R, 201) < 0
    assert combined.subs(R, 199) > 0


def test_unmatched_pair():
    assert same(te.pair_input_resistance(te.gm1, te.gm2).input_resistance, -1 / te.gm1 - 1 / te.gm2)
    assert te.pair_input_resistance(te.gm2, -te.gm2).input_resistance == 0


def test_near_resonance_forms():
    near = te.near_resonance()
    x = sp.Symbol("x", positive=True)
    assert same(near.first_order, 1 / (1 / R + 2 * sp.I * C * d_omega))
    assert same(near.lossless, -sp.I / (2 * C * d_omega))
    assert same(near.asymptote, R * omega0 / (2 * Q * d_omega))
    assert same(near.half_bandwidth, omega0 / (2 * Q))

    # Asymptote far outside the half bandwidth, first order close to resonance
    assert sp.limit(near.asymptote_error.subs(d_omega, x * omega0 / (2 * Q)), x, sp.oo) == 1
    assert same(near.asymptote_error.subs(d_omega, omega0 / (2 * Q)), 1 / sp.sqrt(2))
    assert sp.limit(near.first_order_error, d_omega, 0) == 1


def test_reactance_sense():
    assert te.reactance_sign(above=True) == -1
    assert te.reactance_sign(above=False) == 1


def test_noise_and_phase_noise_forms():
    shape = (omega0 / (2 * Q * d_omega))**2
    assert same(te.noise_voltage_density(), 4 * k * T * R * shape)
    assert same(te.phase_noise_ideal(), 10 * sp.log(2 * k * T / P * shape, 10))
    assert same(te.phase_noise_leeson(), 10 * sp.log(2 * F * k * T / P * (1 + shape) * (1 + corner / d_omega), 10))


def test_stated_model_is_leeson_in_its_limit():
    limit = te.stated_model_limit()
    assert same(limit.ratio.subs(corner, 0), 1 + (2 * Q * d_f / f0)**2)
    assert limit.limit == 1


def test_worked_example_by_the_stated_model():
    values = {F: 2, k: Boltzmann, T: 398.15, R: 500, A: 0.8, f0: 2.44e9, Q: 5.4, d_f: 1e6}
    assert float(te.stated_model().subs(values)) == pytest.approx(-117.56, abs=0.01)


# SCANNED TEXT

THESIS_TEXT = Path(__file__).resolve().parent / "fixtures" / "thesis_chapter6_vco_theory.txt"


@pytest.mark.parametrize("form", THESIS_FORMS, ids=lambda form: form.equation)
def test_scanned_forms_stand_in_the_thesis(form):
    assert form.scanned in THESIS_TEXT.read_text()
