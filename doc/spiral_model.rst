Spiral model
============

The tank inductor is a symmetric octagonal spiral with a centre tap. Its ends
``la`` and ``lb`` are the tank nodes ``outp`` and ``outn``, and its centre tap
``lc`` takes the tail current. Extraction sees the spiral only as wiring, so
every bench simulates it through the stated model in ``kartank/spiral.py``.
The model gives the differential inductance, the coupling of the two halves,
the series resistance with a skin-effect term, the oxide capacitance to
substrate, and an ngspice subcircuit built from the same values.

Geometry
--------

A spiral is given by its turns (an even count of at least 2), outer size (flat
to flat), trace width and space, all in um. Turn 1 is the outermost. Half A
runs on the left side of odd turns and the right side of even turns, half B on
the other sides, so both halves meet at the bottom of the innermost turn, where
the centre tap sits. The ports leave the outer turn on the symmetry axis at the
bottom, and the outer turn opens by one pitch there for the two leads.

Each of the n - 1 crossovers sits on a flat edge on the symmetry axis,
alternately at the top and bottom. Over the crossover span (along the edge)
both paths step one pitch inward as straight diagonals. One path stays on the
turn metal. The other drops to the underpass metal through a via landing on
each track, placed half a width plus one space past each end of the span,
where the tracks run straight and keep their drawn space. Each landing is one
width square and holds the stated number of cuts. The underpass therefore runs
from landing centre to landing centre over the diagonal and two landing
offsets. Only the turn-metal diagonal crosses over it.

The feed line of each port holds a lead of turn metal and a link device. On
SKY130 the link is met5 under the met5.res marker, which Magic extracts as
``sky130_fd_pr__res_generic_m5`` with its drawn W and L. On IHP it is the
kit's rsil resistor, 40 um wide or more in total, whose resistance comes from
the kit's own model (see The IHP link below).

The checks refuse an odd or small turn count, a width or space that is not
positive, an outer size that leaves no inner opening, and a crossover longer
than the inner edge of the innermost turn. The stated geometry is in
``params/spiral.toml``.

.. list-table::
   :header-rows: 1

   * - parameter
     - SKY130
     - IHP SG13G2
   * - turns, outer size, width, space
     - 4, 300 um, 12 um, 2 um
     - 4, 250 um, 8 um, 5 um
   * - turn metal, underpass metal
     - met5, met4
     - TopMetal2, TopMetal1
   * - crossover span
     - 14 um (45 degree steps)
     - 13 um (45 degree steps)
   * - lead from the outer turn to the link, each side
     - 20 um
     - 20 um
   * - cuts per landing
     - 49 via4 (7 by 7)
     - 16 TopVia2 (4 by 4)
   * - link in each feed
     - met5, 10 um wide, 4 um long
     - rsil, one unit 40 um wide and 0.5 um long

The cut counts are the most that fit a landing one width square with the
kit's cut size, cut space and the larger of the two metal enclosures
(``test_via_cuts_fill_the_landing_by_the_kit_rules``).

Inductance
----------

The differential inductance (``la`` to ``lb``) is the current-sheet expression
of "Simple Accurate Expressions for Planar Spiral Inductances" (Mohan, del Mar
Hershenson, Boyd and Lee, IEEE Journal of Solid-State Circuits, 1999), section
on the current-sheet approximation, with the coefficients for octagonal
spirals::

    d_in  = d_out - 2 n w - 2 (n - 1) s
    d_avg = (d_out + d_in) / 2
    rho   = (d_out - d_in) / (d_out + d_in)
    L     = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2)

with c1 = 1.07, c2 = 2.29, c3 = 0 and c4 = 0.19.

The model is checked against three second methods. Two are closed forms of the
same paper, the modified Wheeler expression (K1 = 2.25, K2 = 3.55 for
octagons) and the monomial fit (beta = 1.33e-3 with exponents -1.21 on d_out,
-0.163 on w, 2.43 on d_avg, 1.75 on n and -0.049 on s, in nH with lengths in
um). The third is our own segment summation, described below. The closed forms
must agree with the current-sheet value within 5% and the summation within
10%.

Coupling of the halves
----------------------

The coupling factor k of the two halves comes from a segment summation over
concentric octagons, with the crossovers and leads left out. Every turn is cut
on the symmetry axis, so each half of each turn has five straight segments.
The current runs clockwise in every turn when it flows from ``la`` to ``lb``.

- The self inductance of each segment is the rectangular-bar formula of Grover
  as used by Greenhouse ("Design of Planar Rectangular Microelectronic
  Inductors", IEEE Transactions on Parts, Hybrids, and Packaging, 1974),
  L = (mu0 l / 2 pi)(ln(2 l / (w + t)) + 0.50049 + (w + t) / (3 l)), with t the
  turn metal's thickness.
- The mutual inductance of every other pair of segments is Neumann's double
  integral over filaments. Each trace is split into three filaments across
  its width, and a pair's value is the mean over the nine filament pairs. The
  integral along one filament is done in closed form, and the one along the
  other by Gauss-Legendre points in panels crowded towards both ends, because
  segments that meet at a corner have a logarithmic singularity there. The
  sign comes from the dot product of the current directions, so opposed
  currents give negative terms.

This gives L_A, L_B and M_AB, the coupling k = M_AB / sqrt(L_A L_B) and a
second differential inductance L_A + L_B + 2 M_AB. The model keeps the
current-sheet L_diff and gives each half L_half = L_diff / (2 (1 + k)), so that
the two coupled halves reproduce it.

The filament mutual inductance matches the closed form for two parallel
filaments within 1e-6 (``test_parallel_filaments_against_the_closed_form``)
and Grover's closed form for two filaments that meet at 135 degrees within
1e-5 (``test_touching_filaments_against_grover``). The summation changes by
0.12% or less from three to seven filaments per trace, and by up to 0.8% from
one to three (``kartank.spiral.segment_summation`` with ``filaments`` 1, 3 and
7).

Series resistance
-----------------

Every series element of a half is a resistor with its own temperature
coefficients, referred to its own tnom:

- turn metal, from the centre-line length of the turns, the leads and the
  crossovers' turn-metal diagonals, less the port opening
- underpass metal, landing centre to landing centre
- vias, one cut's resistance over the cuts per landing, two landings per
  crossover
- the link (met5 squares on SKY130, the kit's rsil model on IHP)

The two halves share the turn metal and the underpasses evenly. With n - 1 odd
crossovers one half holds one more underpass in the layout, which the model
averages out.

A metal element is R = R_sheet (l / w) F, with R_sheet at the metal_res
corner and the temperature, l the centre-line length and F the skin-effect
factor at the design frequency (2.44 GHz unless given)::

    rho   = R_sheet t
    delta = sqrt(rho / (pi f mu0))
    F     = t / (delta (1 - exp(-t / delta)))

The sheet resistance follows the kit's coefficients, and the skin depth
follows the resistivity, so a metal element's AC resistance rises more slowly
with temperature than its sheet resistance. Each metal element therefore
carries its own coefficients, fitted so that R(T) = R(tnom)(1 + tc1 dT +
tc2 dT^2) meets the value above exactly at tnom, -40 C and 125 C. In between
it stays within 0.2% (``test_resistance_follows_corner_and_temperature``).
The coefficients differ between metal corners, because the skin depth does.
On SKY130 met5 at the typical corner the AC resistance rises 28.7% from 27 C
to 125 C, against 34.0% for the sheet resistance. The vias take the kit's
coefficients, and the IHP link is fitted the same way from ngspice runs.

The IHP link
------------

The link in each IHP feed is the kit's rsil (silicided poly) resistor, drawn by
its SG13_dev PCell in one or more equal units placed in parallel. The PCell's
technology parameters allow one unit from 0.5 um to 1 mm wide and 0.5 um to
1 mm long, and the PCell code sets no other width limit, so one unit 40 um
wide and 0.5 um long serves. The loader refuses a link device narrower than
40 um over all its units, naming ``ihp.link.width_um``, and the model refuses
a unit outside the kit's limits, a device other than the kit's, a link device
on SKY130 and a turn-metal link on IHP, where Magic would extract it as an
ideal resistor that joins the nets.

The resistance comes from ngspice runs of the rsil subcircuit in the kit's
resistor library, one unit per instance, with the kit's own set-up, at -40 C,
27 C and 125 C. The link carries its value at 27 C and coefficients that meet
the other two exactly, like a metal element. The metal_res corners select the
library's sections as the locked corners pair them (ss takes res "wcs" with
metal_res 1, ff takes res "bcs" with metal_res -1). The table gives one
40 by 0.5 um unit as ``test_link_by_hand`` prints it.

.. list-table::
   :header-rows: 1

   * - metal_res
     - section
     - rsh_rsil (ohm/sq)
     - -40 C
     - 27 C
     - 125 C
   * - -1
     - res_bcs
     - 6.02
     - 0.2383 ohm
     - 0.3002 ohm
     - 0.3923 ohm
   * - 0
     - res_typ
     - 7.0
     - 0.2480 ohm
     - 0.3125 ohm
     - 0.4083 ohm
   * - 1
     - res_wcs
     - 7.98
     - 0.2577 ohm
     - 0.3247 ohm
     - 0.4243 ohm

The runs are made once per process and link, because every model figure asks
for them. By the model card, one unit is the body rsh_rsil l / (w + 0.01 um)
plus an end resistance rzspec / w at each end (rzspec = 4.5e-6 ohm m), both
with tc1 = 3.1e-3 and tc2 = 3e-7 about 27 C. The ends make 0.225 ohm of the
0.3125 ohm at res_typ, so only a wider link lowers the loss much. The hand
values agree with ngspice within 0.01% at every corner and temperature
(``test_link_by_hand``, held to 0.5%), and two 20 um units in parallel give
the same 0.3124 ohm (``test_link_units_in_parallel_by_hand``).

Oxide capacitance
-----------------

The capacitance to substrate is the drawn area and perimeter of each metal
(centre-line length times width, and both long edges) times the kit's area and
perimeter capacitance at the metal_cap corner. The turn metal over each
underpass is left out of the area term, and the SKY130 met5 links are counted
with the turn metal. Each half's capacitance is split half to its port and
half to ``lc``.

Each crossing of the turn metal over an underpass (area w^2 / sin(theta), with
theta the crossing angle) adds the kit's turns-over-underpass capacitance
between the two halves. It is placed between ``la`` and ``lb``. A crossing that
lies a share x of the half length from the ports sees (1 - x) of the port
voltage, so it counts with the weight (1 - x)^2, which stores the same energy.

Subcircuit
----------

``kartank.spiral.subcircuit`` writes ``.subckt kartank_spiral_model la lb lc``.
Its first line says that kartank.spiral generated it.

.. list-table::
   :header-rows: 1

   * - element
     - between
     - value
   * - Rturns, Runderpass, Rvias, Rlink (each half)
     - ``la`` to La, ``lb`` to Lb, in series
     - resistance, tc1 and tc2 per metal_res corner on the instance, and a
       ``.model`` R card per element kind holding tnom
   * - La, Lb
     - to ``lc``
     - L_half each
   * - Kab
     - La and Lb
     - k
   * - Cla, Clb
     - ``la``, ``lb`` to node 0
     - per metal_cap corner
   * - Clc
     - ``lc`` to node 0
     - per metal_cap corner
   * - Cab
     - ``la`` to ``lb``
     - per metal_cap corner

Node 0 is the substrate. Each corner-dependent value is a ternary expression
in braces on the global parameters metal_res and metal_cap. The subcircuit
holds no default for either, neither on the ``.subckt`` line nor in a
``.param``, because a default there would override signoff's global value.
An own deck must therefore carry ``kartank.spice.corner_header``, and a deck
without it fails in ngspice
(``test_subcircuit_carries_no_corner_default``). A value other than -1, 0 or
1 selects 1/0, which ngspice refuses as an unknown parameter, so a deck with
an unknown corner stops (``test_subcircuit_refuses_an_unknown_corner``).

The subcircuit holds the skin factor at the design frequency, so its
resistances are right near that frequency only.

Kit values
----------

The kit modules fill ``Kit.coil``, and the model fails with an error naming
the kit when a kit has none.

.. list-table::
   :header-rows: 1

   * - value
     - SKY130
     - IHP SG13G2
   * - sheet resistance at each metal_res corner
     - the kit's resistor model cards resolved with its r+c corner files
       (rm5, rm4)
     - "SG13G2 Process Specification", section 2.13 (RSTM2, RSTM1, Min,
       Target and Max)
   * - temperature coefficients and tnom
     - the kit's resistor model cards (tc1rm5, tc2rm5, tc1rm4, tc2rm4, tnom)
     - the same document, section 2.13 (TC1RSTM2, TC1RSTM1), first order only
   * - thickness
     - the heights in the kit's Magic extraction rules
     - the kit's interconnect technology file
   * - via resistance
     - the kit's resistor model cards and r+c corner files (rcvia4, tc1rvia4,
       tc2rvia4)
     - "SG13G2 Process Specification", section 2.14 (RTV2), with no
       temperature coefficient
   * - area, perimeter and overlap capacitance
     - minimum, nominal and maximum styles of the kit's Magic extraction rules
     - the same, from the kit's Magic extraction rules
   * - link
     - met5, as the turn metal
     - the rsil subcircuit of the kit's resistor library (sections res_bcs,
       res_typ and res_wcs) and the unit limits of its PCell's technology
       parameters

The plan's spirals
------------------

All figures are at the typical metal corner (metal_res 0, metal_cap 0) and
2.44 GHz. The model's figures are held by ``test_documented_figures`` within
0.2%. The ngspice figures come from ``test_subcircuit_impedance_matches_the_model``,
which runs the subcircuit with a 1 A ac current between ``la`` and ``lb`` and
``lc`` grounded, and holds it to the model within 1% (impedance and Q) and 2%
(self-resonance).

.. list-table::
   :header-rows: 1

   * - figure
     - SKY130
     - IHP SG13G2
   * - L_diff, current sheet (the model)
     - 6.229 nH
     - 5.026 nH
   * - L_diff, modified Wheeler
     - 6.255 nH
     - 5.041 nH
   * - L_diff, monomial
     - 6.302 nH
     - 5.032 nH
   * - L_diff, segment summation
     - 6.089 nH (2.3% below current sheet)
     - 4.813 nH (4.2% below current sheet)
   * - coupling k
     - 0.757
     - 0.722
   * - L_half
     - 1.773 nH
     - 1.459 nH
   * - R_diff at 27 C
     - 10.89 ohm
     - 8.768 ohm
   * - R_diff at 125 C
     - 14.01 ohm
     - 10.94 ohm
   * - Q = omega L / R at 27 C, 125 C
     - 8.77, 6.82
     - 8.79, 7.05
   * - Q from the subcircuit's elements (Im Z / Re Z) at 27 C, 125 C
     - 7.83, 6.08
     - 8.45, 6.78
   * - Cla and Clb each, Clc
     - 129.9 fF, 259.8 fF
     - 62.53 fF, 125.1 fF
   * - Cab
     - 7.28 fF
     - 0.600 fF
   * - self-resonance, model
     - 7.50 GHz
     - 12.57 GHz
   * - Z at 2.44 GHz, ngspice
     - 13.61 + j106.6 ohm
     - 9.467 + j80.03 ohm
   * - self-resonance, ngspice ac sweep
     - 7.498 GHz
     - 12.57 GHz

The plan recorded a trial summation 3.3% (SKY130) and 4.8% (IHP) below the
current-sheet value. Ours comes out 2.3% and 4.2% below. The coefficients were
not tuned to either.

On IHP the two rsil links (0.62 ohm) and the six via landings (0.41 ohm) make
up 1.04 ohm of the 8.77 ohm at 27 C (``kartank.spiral.resistors``), which is
why the IHP Q stays below the plan's estimate of about 9.5. On SKY130 the same
parts add under 0.08 ohm.

The metal corners
-----------------

``kartank spiral`` prints the model's figures at each metal corner, with
metal_cap set equal to metal_res. R is the differential series resistance at
2.44 GHz, and C gives Cla (and Clb), Clc and Cab.

.. list-table::
   :header-rows: 1

   * - metal_res, metal_cap
     - SKY130 R at 27 C, 125 C
     - SKY130 C
     - IHP R at 27 C, 125 C
     - IHP C
   * - -1
     - 9.200, 11.80 ohm
     - 115.0, 230.0, 5.19 fF
     - 6.784, 8.412 ohm
     - 58.4, 116.7, 0.54 fF
   * - 0
     - 10.89, 14.01 ohm
     - 129.9, 259.8, 7.28 fF
     - 8.768, 10.94 ohm
     - 62.5, 125.1, 0.60 fF
   * - 1
     - 12.56, 16.21 ohm
     - 154.9, 309.8, 12.25 fF
     - 10.85, 13.55 ohm
     - 66.6, 133.3, 0.66 fF

At the high corner the series resistance is checked against a hand
calculation on both kits, with the kit's values written as literal numbers.
On SKY130 these are rm5 (0.03361 ohm/sq), rm4 (0.0533 ohm/sq) and rcvia4
(0.7377 ohm) of the high r+c corner with the coefficients of the kit's
resistor models about tnom 30 C. On IHP they are the Max of RSTM2, RSTM1 and
RTV2 with TC1RSTM2 and TC1RSTM1 from "SG13G2 Process Specification", sections
2.13 and 2.14, and the links at res_wcs by the rsil card. The hand values are
12.56 and 16.21 ohm on SKY130 and 10.85 and 13.55 ohm on IHP at 27 C and
125 C, and the model meets them within 0.01%
(``test_series_resistance_by_hand_at_the_high_corner_sky130`` and ``_ihp``,
held to 0.1%, which print both).

Limits of the model
-------------------

- Substrate loss is not modelled. The oxide capacitance goes straight to node
  0, so Q counts metal loss only.
- The factor assumes current on one face of the strip and no proximity
  effect between turns.
- The centre tap's lead is left out. It carries the tail's common-mode current
  only.
- Squares are counted on the drawn width. The kits narrow their metal lines:
  SKY130's met5 resistor model applies a width delta from tol_m5 and m5_dw,
  and a 12 by 100 um line of ``sky130_fd_pr__res_generic_m5`` runs in ngspice
  at tnom 0.24% below sheet times squares at the low corner, 0.76% above at
  typical and 1.77% above at high
  (``test_sky130_met5_resistor_against_sheet_times_squares``). "SG13G2 Process Specification", section
  2.13, gives a TopMetal2 line width delta of -140 nm (target), which would
  add about 1.8% on an 8 um line. The model leaves both out, so its
  resistance reads low by up to about 2%.
- The IHP link's resistance is taken at DC, and its own capacitance to
  substrate is left out.
- Inputs are refused outside 0.1 to 10 GHz and -40 to 125 C. The SKY130
  spiral resonates at 7.5 GHz, so the lumped model is rough in the upper part
  of that range.
