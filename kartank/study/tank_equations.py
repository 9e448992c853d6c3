from __future__ import annotations

from dataclasses import dataclass
from functools import cache
from typing import Callable

import sympy as sp

# SYMBOLS
k, T = sp.symbols("k T", positive=True)                     # Boltzmann's constant, temperature
R, L, C = sp.symbols("R_p L C", positive=True)              # parallel tank
G = 1 / R
omega, omega0, d_omega = sp.symbols("omega omega_0 Delta_omega", positive=True)
f0, d_f = sp.symbols("f_0 Delta_f", positive=True)
V, A = sp.symbols("V A", positive=True)                     # peak tank voltage, differential peak amplitude
E, P, Q = sp.symbols("E P Q", positive=True)                # stored energy, power, quality factor
F, gm = sp.symbols("F g_m", positive=True)                  # excess noise factor, transconductance of one side
gm1, gm2 = sp.symbols("g_m1 g_m2", positive=True)
R_active = sp.Symbol("R_active", negative=True)
corner = sp.Symbol("Delta_omega_c", nonnegative=True)       # Leeson's 1/f^3 corner

RESONANCE = {C: 1 / (omega0**2 * L)}
PHASE_SHARE = sp.Rational(1, 2)     # equipartition between amplitude and phase noise


def log10(x: sp.Expr) -> sp.Expr:
    return sp.log(x, 10)


def argument(level_db: sp.Expr) -> sp.Expr:
    return sp.simplify(10**(level_db / 10))


def admittance(w: sp.Expr = omega) -> sp.Expr:
    return G + sp.I * w * C + 1 / (sp.I * w * L)


def impedance(w: sp.Expr = omega) -> sp.Expr:
    return 1 / admittance(w)


# ENERGY AND SIGNAL

@cache
def stored_energy() -> sp.Expr:
    """Energy in C at the peak of the swing, where the current in L is zero."""
    v = sp.Symbol("v", positive=True)
    return sp.integrate(C * v, (v, 0, V))


@cache
def mean_square_voltage() -> sp.Expr:
    """Mean square of V cos(omega t) over one period."""
    t, period = sp.symbols("t t_period", positive=True)
    return sp.integrate((V * sp.cos(2 * sp.pi * t / period))**2, (t, 0, period)) / period


@cache
def mean_square_signal() -> sp.Expr:
    """Mean-square signal in terms of the stored energy E."""
    return mean_square_voltage().subs(V, sp.sqrt(sp.solve(sp.Eq(E, stored_energy()), V**2)[0]))


def dissipated_power() -> sp.Expr:
    return mean_square_voltage() / R


# TANK NOISE

@dataclass(frozen=True)
class NoiseIntegral:
    bandwidth: sp.Expr          # integral of |Z/R|^2 over frequency, Hz
    voltage: sp.Expr            # mean-square noise voltage, V^2
    normalised: sp.Expr         # |Z/R|^2 in x = omega/omega0 and q = omega0 C R
    substitution: sp.Expr       # x in terms of u = x - 1/x


@cache
def tank_noise_voltage() -> NoiseIntegral:
    """4kTR |Z/R|^2 integrated from zero to infinite frequency.

    sympy 1.14 returns 0 for the integral of the rational form in x with q positive, so the
    integral is taken after the substitution u = x - 1/x, which maps x from 0 to infinity onto
    the whole real line. The odd part of the new integrand is integrated over each half and
    cancels, and the even part is a Lorentzian.
    """
    x = sp.Symbol("x", positive=True)
    u = sp.Symbol("u", real=True)
    q = sp.Symbol("q", positive=True)

    def lorentzian(w):
        return 1 / (1 + q**2 * w**2)

    normalised = lorentzian(x - 1 / x)
    inverse = (u + sp.sqrt(u**2 + 4)) / 2
    if sp.simplify(inverse - 1 / inverse - u) != 0:
        raise ArithmeticError("x = (u + sqrt(u^2 + 4))/2 does not invert u = x - 1/x")
    integrand = lorentzian(u) * sp.diff(inverse, u)
    even = sp.simplify((integrand + integrand.subs(u, -u)) / 2)
    odd = sp.simplify((integrand - integrand.subs(u, -u)) / 2)

    halves = sp.integrate(odd, (u, 0, sp.oo)) + sp.integrate(odd.subs(u, -u), (u, 0, sp.oo))
    over_x = sp.integrate(even, (u, -sp.oo, sp.oo)) + sp.simplify(halves)
    bandwidth = sp.simplify((omega0 / (2 * sp.pi) * over_x).subs(q, omega0 * C * R)
                            .subs(omega0, 1 / sp.sqrt(L * C)))
    return NoiseIntegral(bandwidth=bandwidth, voltage=sp.simplify(4 * k * T * R * bandwidth),
                         normalised=normalised.subs(q, omega0 * C * R), substitution=inverse)


@cache
def noise_to_signal() -> sp.Expr:
    return sp.simplify(tank_noise_voltage().voltage / mean_square_signal())


# QUALITY FACTOR

@dataclass(frozen=True)
class Quality:
    definition: sp.Expr         # omega E / P
    capacitive: sp.Expr         # parallel tank at resonance, omega0 C R
    inductive: sp.Expr          # the same with C = 1/(omega0^2 L)


@cache
def quality() -> Quality:
    definition = omega * E / P
    tank = sp.simplify((omega * stored_energy() / dissipated_power()).subs(omega, omega0))
    return Quality(definition=definition, capacitive=tank, inductive=sp.simplify(tank.subs(RESONANCE)))


@cache
def carrier_to_noise() -> sp.Expr:
    energy = sp.solve(sp.Eq(Q, quality().definition), E)[0]
    return sp.simplify((1 / noise_to_signal()).subs(E, energy))


# START CONDITION

@dataclass(frozen=True)
class PairSolution:
    input_resistance: sp.Expr   # differential, -2/gm when both sides match
    voltage_ratio: sp.Expr      # v1 / v2
    total_over_v1: sp.Expr      # (v1 - v2) / v1


@cache
def pair_input_resistance(side1: sp.Expr = gm, side2: sp.Expr = gm) -> PairSolution:
    """Small-signal test current into node 1 and out of node 2. Each device's collector current is
    set by the other node, which drives its base."""
    v1, v2, i = sp.symbols("v_1 v_2 i")
    nodes = sp.solve([sp.Eq(i, side1 * v2), sp.Eq(-i, side2 * v1)], [v1, v2], dict=True)[0]
    return PairSolution(input_resistance=sp.simplify((nodes[v1] - nodes[v2]) / i),
                        voltage_ratio=sp.simplify(nodes[v1] / nodes[v2]),
                        total_over_v1=sp.simplify((nodes[v1] - nodes[v2]) / nodes[v1]))


@cache
def matched_transconductance() -> sp.Expr:
    """gm of side 1 for which the pair reads -2/gm2, as two devices at the same DC current do."""
    general = pair_input_resistance(gm1, gm2).input_resistance
    return sp.solve(sp.Eq(general, -2 / gm2), gm1)[0]


@dataclass(frozen=True)
class StartCondition:
    combined: sp.Expr           # R_p || R_active
    bound: sp.Expr              # R_p must exceed this, in R_active
    bound_pair: sp.Expr         # the same for the cross-coupled pair
    loop_gain: sp.Expr          # gm R_p at the bound


@cache
def start_condition() -> StartCondition:
    """R_p || R_active is negative when its denominator is positive, because R_p R_active < 0."""
    combined = sp.simplify(R * R_active / (R + R_active))
    numerator, denominator = sp.fraction(sp.together(combined))
    if not numerator.is_negative:
        raise ArithmeticError(f"sign of {numerator} not known")
    bound = sp.solve(denominator, R)[0]
    pair = bound.subs(R_active, pair_input_resistance().input_resistance)
    return StartCondition(combined=combined, bound=bound, bound_pair=pair, loop_gain=sp.simplify(gm * pair))


# IMPEDANCE NEAR RESONANCE

@dataclass(frozen=True)
class NearResonance:
    full: sp.Expr               # Z(omega0 + d omega), C = 1/(omega0^2 L)
    first_order: sp.Expr        # 1/(G + 2jC d omega)
    lossless: sp.Expr           # first order with G cancelled by the core
    asymptote: sp.Expr          # |lossless| = R omega0 / (2 Q d omega)
    half_bandwidth: sp.Expr     # d omega where |first order| = R/sqrt(2)
    offset_ratio: sp.Expr       # 2 Q d omega / omega0, must be >> 1 for the asymptote
    asymptote_error: sp.Expr    # |first order| / asymptote
    first_order_error: sp.Expr  # full / first order


@cache
def near_resonance() -> NearResonance:
    capacitance = Q / (omega0 * R)
    full = impedance(omega0 + d_omega).subs(L, 1 / (omega0**2 * C))
    first = 1 / sp.series(admittance(omega0 + d_omega).subs(L, 1 / (omega0**2 * C)), d_omega, 0, 2).removeO()
    first = sp.simplify(first)
    lossless = sp.simplify(sp.limit(first, R, sp.oo))
    asymptote = sp.simplify(sp.Abs(lossless).subs(C, capacitance))
    magnitude = sp.sqrt(sp.simplify(first * sp.conjugate(first)))
    half = sp.solve(sp.Eq(magnitude**2, R**2 / 2), d_omega)[0]
    return NearResonance(full=sp.simplify(full), first_order=first, lossless=lossless, asymptote=asymptote,
                         half_bandwidth=sp.simplify(half.subs(C, capacitance)),
                         offset_ratio=2 * Q * d_omega / omega0,
                         asymptote_error=sp.simplify((magnitude / asymptote).subs(C, capacitance)),
                         first_order_error=sp.simplify(full / first))


@cache
def reactance_sign(above: bool) -> sp.Expr:
    """Sign of Im Z of the full lossy form at omega0 (1 + x) or omega0 / (1 + x) for any x > 0,
    -1 capacitive and +1 inductive."""
    x = sp.Symbol("x", positive=True)
    w = omega0 * (1 + x) if above else omega0 / (1 + x)
    imaginary = sp.im(sp.expand_complex(impedance(w).subs(RESONANCE)))
    return sp.sign(sp.factor(sp.simplify(imaginary)))


@cache
def lossless_in_inductance() -> sp.Expr:
    """The lossless first-order form written with L, as the thesis writes 6.11."""
    return sp.simplify(near_resonance().lossless.subs(C, 1 / (omega0**2 * L)))


# PHASE NOISE

def noise_current_density() -> sp.Expr:
    return 4 * k * T * G


@cache
def noise_voltage_density() -> sp.Expr:
    """4kTG into the asymptote |Z|^2, eq. 6.13."""
    return sp.simplify(noise_current_density() * near_resonance().asymptote**2)


@cache
def phase_noise_ideal() -> sp.Expr:
    """Eq. 6.14. The carrier's mean square is P R, and the phase keeps half the tank noise."""
    noise_to_carrier = noise_voltage_density() / (P * R)
    return 10 * log10(sp.simplify(PHASE_SHARE * noise_to_carrier))


@cache
def phase_noise_leeson() -> sp.Expr:
    """Eq. 6.15: 6.14 with the excess factor F, the flat floor and the 1/f^3 corner."""
    shape = (omega0 / (2 * Q * d_omega))**2
    floor = sp.simplify(argument(phase_noise_ideal()) / shape)
    return 10 * log10(F * floor * (1 + shape) * (1 + corner / sp.Abs(d_omega)))


def stated_model() -> sp.Expr:
    return 10 * log10(F * 4 * k * T * R / A**2 * (f0 / (2 * Q * d_f))**2)


@dataclass(frozen=True)
class ModelLimit:
    ratio: sp.Expr              # argument of 6.15 over that of the stated model
    limit: sp.Expr              # the ratio with no corner and 2 Q d omega << omega0


@cache
def stated_model_limit() -> ModelLimit:
    carrier = {P: A**2 / (2 * R), omega0: 2 * sp.pi * f0, d_omega: 2 * sp.pi * d_f}
    ratio = sp.factor(sp.simplify(argument(phase_noise_leeson()).subs(carrier) / argument(stated_model())))
    return ModelLimit(ratio=ratio, limit=sp.limit(ratio.subs(corner, 0), d_f, 0, "+"))


# THESIS FORMS

@dataclass(frozen=True)
class ThesisForm:
    equation: str
    scanned: str                # the scan's text as it stands
    reading: sp.Expr | None     # the scan read as written, None where parts are lost
    intended: sp.Expr           # the form the thesis means
    corrected: sp.Expr          # the form that follows from the derivation
    derivation: Callable[[], sp.Expr]
    difference: str = ""        # empty where the reading (if any) and the intent agree with the derivation
    note: str = ""

    @property
    def agrees(self) -> bool:
        return not self.difference


_OMEGA_L = omega0**2 * L / (2 * d_omega)

THESIS_FORMS = (
    ThesisForm(
        "6.1", "RplRacive RpRacve (6.1)\nRp + Ractive",
        reading=R * R_active / (R + R_active), intended=R * R_active / (R + R_active),
        corrected=R * R_active / (R + R_active),
        derivation=lambda: start_condition().combined),
    ThesisForm(
        "6.2", "IRp] > Ractive (6.2)",
        reading=R_active, intended=-R_active, corrected=-R_active,
        derivation=lambda: start_condition().bound,
        difference="The scan reads |Rp| > Ractive (value is the bound on Rp). The bars stand around Rp, "
                   "where they change nothing, and a negative Ractive meets the bound as read at any Rp. "
                   "The tank with the core is negative only for Rp > |Ractive|."),
    ThesisForm(
        "6.3", "(6.3)gml = -9m2",
        reading=-gm2, intended=gm2, corrected=gm2,
        derivation=matched_transconductance,
        difference="The scan reads gm1 = -gm2. The sentence before it says both devices carry the same DC "
                   "currents, which gives gm1 = gm2 = gm, and with gm1 = -gm2 the pair's input resistance "
                   "-1/gm1 - 1/gm2 would be zero. The minus sign may stand for the negative multiplier of "
                   "Figure 6-3. Equation 6.6 holds with gm1 = gm2."),
    ThesisForm(
        "6.4", "v 1 = -V 2",
        reading=sp.Integer(-1), intended=sp.Integer(-1), corrected=sp.Integer(-1),
        derivation=lambda: pair_input_resistance().voltage_ratio),
    ThesisForm(
        "6.5", "V1 - V2 = 2V1 = Vtot",
        reading=sp.Integer(2), intended=sp.Integer(2), corrected=sp.Integer(2),
        derivation=lambda: pair_input_resistance().total_over_v1),
    ThesisForm(
        "6.6", "R? Vtot 2 (6.6)\n-gm2 gm",
        reading=None, intended=-2 / gm, corrected=-2 / gm,
        derivation=lambda: pair_input_resistance().input_resistance,
        note="The last fraction reads 2 over gm, and the minus sign stands on the line below, so the "
             "sign is taken from the text (a negative resistance)."),
    ThesisForm(
        "after 6.6", "be greater than 2 in order to start-up and sustain oscillation.",
        reading=sp.Integer(2), intended=2 / gm, corrected=2 / gm,
        derivation=lambda: start_condition().bound_pair,
        difference="The scan reads Rp greater than 2. With 6.2 and 6.6 the bound is 2/gm, so gm Rp > 2."),
    ThesisForm(
        "before 6.7 (energy)", "Estored = 2CV2",
        reading=2 * C * V**2, intended=C * V**2 / 2, corrected=C * V**2 / 2,
        derivation=stored_energy,
        difference="The scan reads 2CV^2. The stored energy at peak voltage V is CV^2/2."),
    ThesisForm(
        "before 6.7 (signal)", "Vg = E .1",
        reading=None, intended=E / C, corrected=E / C,
        derivation=mean_square_signal,
        note="The fraction bar and C are lost, and footnote mark 1 follows."),
    ThesisForm(
        "6.7", "2 Z= ( 2d 4KTR - kT\nV = 4kTR 'R 4RC (6.7)",
        reading=4 * k * T * R / (4 * R * C), intended=k * T / C, corrected=k * T / C,
        derivation=lambda: tank_noise_voltage().voltage,
        note="Only the step 4kTR / (4RC) is whole. The integral of |Z/R|^2 df and the C of the final "
             "kT/C are lost."),
    ThesisForm(
        "6.8", "N kTN = k (6.8)\nS Estored",
        reading=k * T / E, intended=k * T / E, corrected=k * T / E,
        derivation=noise_to_signal),
    ThesisForm(
        "6.9", "eQ nergy stored =WEstored (6.9)\n\naverage power dissipated Pdissipated",
        reading=omega * E / P, intended=omega * E / P, corrected=omega * E / P,
        derivation=lambda: quality().definition),
    ThesisForm(
        "6.10", "S _ QPdissipated (6.10)\nN wkT",
        reading=Q * P / (omega * k * T), intended=Q * P / (omega * k * T), corrected=Q * P / (omega * k * T),
        derivation=carrier_to_noise),
    ThesisForm(
        "before 6.11", "given by: -- = 4kTG.",
        reading=4 * k * T * G, intended=4 * k * T * G, corrected=4 * k * T * G,
        derivation=noise_current_density),
    ThesisForm(
        "6.11", "Z(wo + Aw) L (6.11)\n2Aw",
        reading=L / (2 * d_omega), intended=_OMEGA_L, corrected=_OMEGA_L,
        derivation=lambda: sp.Abs(lossless_in_inductance()),
        difference="The scan reads L/(2 d omega), without the two omega0 factors of "
                   "omega0 L / (2 d omega / omega0)."),
    ThesisForm(
        "6.11 (sense)", "Note that the impedance seen by the current source is inductive",
        reading=sp.I * _OMEGA_L, intended=sp.I * _OMEGA_L, corrected=-sp.I * _OMEGA_L,
        derivation=lossless_in_inductance,
        difference="The thesis calls the impedance inductive. Above resonance (d omega > 0) the tank's "
                   "susceptance is capacitive and Z = -j omega0^2 L / (2 d omega). It is inductive only "
                   "below resonance."),
    ThesisForm(
        "before 6.12", "since we also know that Q = .",
        reading=None, intended=R / (omega0 * L), corrected=R / (omega0 * L),
        derivation=lambda: quality().inductive,
        note="The expression for Q is lost. 6.11 turns into 6.12 only with Q = R/(omega0 L)."),
    ThesisForm(
        "6.12", "Z(wo + AW) (6.12)\nG2QAw",
        reading=None, intended=omega0 / (G * 2 * Q * d_omega), corrected=omega0 / (G * 2 * Q * d_omega),
        derivation=lambda: near_resonance().asymptote,
        note="Both numerators (1 over G, and omega0) are lost. The magnitude of 6.11 written with "
             "Q = R/(omega0 L) gives this form."),
    ThesisForm(
        "6.13", "2  j2 WO 2\n\n\" n * Z2 = 4kTR { (6.13)Af Af *2QAw)",
        reading=4 * k * T * R * (omega0 / (2 * Q * d_omega))**2,
        intended=4 * k * T * R * (omega0 / (2 * Q * d_omega))**2,
        corrected=4 * k * T * R * (omega0 / (2 * Q * d_omega))**2,
        derivation=noise_voltage_density),
    ThesisForm(
        "6.14", "(v/A f 2kT wo\nL(A) = 10 log 10 log (6.14)\n\nv 2 PSg 2 QA W",
        reading=10 * log10(2 * k * T / P * omega0 / (2 * Q * d_omega)),
        intended=10 * log10(2 * k * T / P * (omega0 / (2 * Q * d_omega))**2),
        corrected=10 * log10(2 * k * T / P * (omega0 / (2 * Q * d_omega))**2),
        derivation=phase_noise_ideal,
        difference="The scan shows no square on omega0 / (2 Q d omega), which 6.13 carries.",
        note="6.13 over the carrier's mean square P R gives 4kT/P. The factor 2kT is the phase half of "
             "that noise (equipartition between amplitude and phase), which the thesis applies without "
             "stating it."),
    ThesisForm(
        "6.15", "L(Aw) = 10 log 12FT (i+ ( ) 1 (6.15)\npsis 2Qw |*w|",
        reading=None,
        intended=10 * log10(2 * F * k * T / P * (1 + (omega0 / (2 * Q * d_omega))**2)
                            * (1 + corner / d_omega)),
        corrected=10 * log10(2 * F * k * T / P * (1 + (omega0 / (2 * Q * d_omega))**2)
                             * (1 + corner / d_omega)),
        derivation=phase_noise_leeson,
        note="Legible are 2F, T, the 1 + terms, P_sig, 2Q and |d omega|. k, omega0 and the 1/f^3 corner "
             "are lost."),
)
