Tank model
==========

The oscillator's tank is the spiral's differential inductance L with its
series resistance, the total differential capacitance C on the tank nodes,
and any other loss across the tank. The sizing engine and the benches
describe it as a parallel RLC tank with

.. math::

   Q = \frac{R_p}{\omega_0 L}, \qquad R_p = Q \omega_0 L,
   \qquad \omega_0 = \frac{1}{\sqrt{L C}}

where Q comes from the loss elements. The series resistance of the spiral is
turned into its parallel equivalent at resonance, R_s (1 + Q_L^2) with
Q_L = omega0 L / R_s, and combined with the other parallel losses. One
function (``kartank.tank.quality``) gives Q, and every noise and phase-noise
figure takes Q from it.

The analysis follows "SiGe wideband 77-GHz and 94-GHz front end receivers
with integrated antennas for passive imaging", sections 6.1.1 and 6.1.2. The
scanned equations of those sections are garbled, so each one is derived again
in sympy from the tank admittance (``kartank.study.tank_equations``), and the
tests compare every derived form, symbol by symbol, with the form the thesis
intends.

Model functions
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - function
     - result
   * - ``resonance_hz(tank)``
     - 1 / (2 pi sqrt(L C))
   * - ``quality(tank)``
     - Q at resonance from the series and parallel losses
   * - ``parallel_resistance(tank)``
     - Q omega0 L
   * - ``impedance(tank, f)``
     - the actual elements, R_s + j omega L in parallel with C and the other
       losses
   * - ``model_impedance(tank, f)``
     - the full parallel RLC impedance with R_p = Q omega0 L
   * - ``noise_density(tank, f, temp_c)``
     - 4kT Re{model_impedance}, in V^2/Hz
   * - ``phase_noise_dbc(q, rp_ohm, amplitude_v, f0_hz, offset_hz, temp_c, excess)``
     - the stated phase-noise model below, with excess = F = 2 by default

Derivation
----------

The tank admittance is Y = G + j omega C + 1/(j omega L) with G = 1/R_p.

- The energy stored at peak voltage V is E = C V^2 / 2. The mean square of
  V cos(omega t) is V^2 / 2 = E / C.
- The tank's thermal noise is 4kTR_p \|Z/R_p\|^2 integrated over frequency.
  The integral is 1/(4 R_p C), so the mean-square noise voltage is kT/C and
  the noise-to-signal ratio is kT/E. sympy 1.14 returns zero for this
  integral in its direct rational form, so the study takes it after the
  substitution u = x - 1/x (x = omega/omega0), and a test checks the result
  against numeric quadrature.
- With Q = omega E / P and P = V^2 / (2 R_p), the parallel tank gives
  Q = omega0 C R_p = R_p / (omega0 L). The carrier-to-noise ratio is
  Q P / (omega kT).
- A test current into the cross-coupled pair gives an input resistance of
  -2/g_m (g_m of one side). The tank with the core, R_p R_active /
  (R_p + R_active), is negative when R_p > \|R_active\|, so the pair starts
  when g_m R_p > 2.
- At omega0 + d omega the admittance is G + 2jC d omega to first order. With
  G cancelled by the core, Z = -j omega0^2 L / (2 d omega), whose magnitude
  is the asymptote R_p omega0 / (2 Q d omega). Above resonance the tank is
  capacitive and below it inductive.
- The noise current 4kTG into the asymptote gives a noise voltage density of
  4kTR_p (omega0 / (2 Q d omega))^2. Over the carrier's mean square P R_p
  that is 4kT/P times the shape. Half of it appears as phase noise, which
  gives the thesis's 2kT/P in its equation 6.14.
- Leeson's form multiplies by the excess noise factor F, adds the flat floor
  (1 + the shape) and the 1/f^3 corner (1 + d omega_c / \|d omega\|).

Differences from the thesis
---------------------------

Each row is a place where the scanned text, read as it stands, disagrees
with the derivation. Only the sense of the impedance is a fault of the thesis
itself. The others are scan damage, and the thesis's intent agrees with the
derivation.

.. list-table::
   :header-rows: 1
   :widths: 14 22 26 38

   * - place
     - scan reads
     - corrected form
     - note
   * - eq. 6.2
     - \|R_p\| > R_active
     - R_p > \|R_active\|
     - As read, a negative R_active meets the bound at any R_p.
   * - eq. 6.3
     - g_m1 = -g_m2
     - g_m1 = g_m2 = g_m
     - The text says both devices carry the same DC current. With
       g_m1 = -g_m2 the input resistance -1/g_m1 - 1/g_m2 would be zero.
       The sign may stand for the negative multiplier of Figure 6-3, and
       eq. 6.6 does not depend on it.
   * - text after eq. 6.6
     - R_p greater than 2
     - R_p > 2/g_m
     - The start condition is g_m R_p > 2.
   * - text before eq. 6.7
     - E_stored = 2 C V^2
     - E_stored = C V^2 / 2
     -
   * - eq. 6.11
     - Z = L / (2 d omega)
     - \|Z\| = omega0^2 L / (2 d omega)
     - Both omega0 factors of omega0 L / (2 d omega / omega0) are lost.
   * - text after eq. 6.11
     - the impedance is inductive
     - Z = -j omega0^2 L / (2 d omega), capacitive above resonance
     - Inductive only below resonance. The magnitude is unaffected.
   * - eq. 6.14
     - 2kT/P_sig times omega0 / (2 Q d omega), no square
     - 2kT/P_sig (omega0 / (2 Q d omega))^2
     - Eq. 6.13 carries the square.

Elsewhere the scan lost parts but no wrong form can be read. The sign of
eq. 6.6, the mean-square signal E/C, the integral of eq. 6.7, the expression
Q = R_p / (omega0 L) before eq. 6.12, both numerators of eq. 6.12 and most
of eq. 6.15 were read from their legible fragments and the surrounding text,
and all of them agree with the derivation. The thesis applies the factor 1/2
between eq. 6.13 and eq. 6.14 without stating it.

Phase-noise model
-----------------

The model that the sizing engine and the benches use is

.. math::

   \mathcal{L}(\Delta f) = 10 \log_{10}\left( \frac{F \, 4kT R_p}{A^2}
   \left( \frac{f_0}{2 Q \Delta f} \right)^2 \right)

with A the differential peak amplitude and F = 2 (1 + gamma for the active
pair). With P_sig = A^2 / (2 R_p) this is Leeson's eq. 6.15 without its floor
and its 1/f^3 corner. The study shows that the ratio of the two is
(1 + (2 Q d f / f0)^2)(1 + d omega_c / \|d omega\|), which tends to 1 with no
corner and 2 Q d omega << omega0. The model therefore holds only well inside
the half bandwidth f0 / (2Q). At 1 MHz from 2.44 GHz with Q = 5.4 the floor
term adds 0.0001 dB. Flicker noise is not modelled.

Asymptote and the noise check
-----------------------------

The asymptote \|Z\| = R_p omega0 / (2 Q d omega) holds while
2 Q d omega >> omega0, that is outside the half bandwidth, or for any offset
when the core cancels G. It also needs d omega << omega0 for the first-order
form. In the running oscillator the core cancels G, so the phase-noise model
may use it.

The noise check runs on a static tank, where nothing cancels G. A passive
tank with Q = 5.4 at 2.44 GHz has a half bandwidth of 226 MHz, so at 1 MHz
offset its impedance is R_p within 2e-5 and its noise density is 4kT R_p.
The asymptote would read 47.1 dB higher there. The check therefore compares
ngspice's density with 4kT Re{Z} of the full parallel RLC impedance, with
R_p = Q omega0 L and Q from ``quality``. Because R_p is taken from Q, a Q
that is doubled in the model moves the density by 3.01 dB, and the check
sees it.

Note that at the half bandwidth of the first-order form (f0 + 226 MHz) the
full impedance gives -2.83 dB, not -3.01 dB.

Worked example
--------------

We take the SKY130 numbers of the plan: Q = 5.4, R_p = 500 ohm,
A = 0.8 V, 125 C, f0 = 2.44 GHz, 1 MHz offset and F = 2.

#. T = 125 + 273.15 = 398.15 K, so kT = 1.380649e-23 x 398.15 =
   5.4971e-21 J.
#. 4kT R_p = 4 x 5.4971e-21 x 500 = 1.0994e-17 V^2/Hz (3.316 nV per root
   Hz).
#. F 4kT R_p / A^2 = 2 x 1.0994e-17 / 0.64 = 3.4357e-17 per Hz, which is
   2FkT / P_sig with P_sig = 0.64 mW.
#. f0 / (2 Q d f) = 2.44e9 / (2 x 5.4 x 1e6) = 225.93, and its square is
   51043 (47.08 dB).
#. The product is 3.4357e-17 x 51043 = 1.7536e-12.
#. 10 log10(1.7536e-12) = -117.56 dBc/Hz.

``tank.phase_noise_dbc`` and the sympy form of the stated model both give
-117.56 dBc/Hz for these numbers in the tests.

Checks
------

- ``tests/test_tank_equations.py`` compares every derived form with the
  thesis's intended form, checks that each entry marked as differing
  really differs from the scan's reading and equals its corrected form, and
  shows the stated model's limit of eq. 6.15.
- ``tests/test_tank.py`` holds the cases of row 4 of the design review
  (4kT R_p at 1 MHz within 0.01 dB, 3 dB for a doubled Q, the asymptote
  47 dB higher), the worked example, and values just past each input limit.
- The same file runs an ideal parallel tank (R_p = 500 ohm, Q = 5.4,
  f0 = 2.44 GHz, 125 C) through ngspice ``noise`` with a current source into
  the tank node. ngspice printed 3.315736 nV per root Hz at f0, and its
  density at f0, f0 + 1 MHz and f0 + 226 MHz differs from
  ``noise_density`` by 1.5e-6 dB. That offset equals the ratio of
  1.38064852e-23 J/K (an older value of the Boltzmann constant) to scipy's
  1.380649e-23 J/K. We did not read ngspice's source to confirm which value
  it uses. The density peaks at f0.
- ``tests/test_tank_spiral.py`` closes each plan spiral's subcircuit
  (``kartank_spiral_model``, typical metal corner) with an ideal capacitor to
  the plan's tank capacitance (0.68 pF on SKY130, 0.85 pF on IHP) and runs
  ngspice ``noise`` at 125 C. Against ``noise_density`` of a tank built from
  the spiral model's L and series R, ngspice read 0.09 dB lower at f0 and at
  f0 + 1 MHz on both kits (3.790 against 3.832 nV per root Hz on SKY130 at
  f0 + 1 MHz, where Q = 6.98 and R_p = 668 ohm). The test holds 0.25 dB.
