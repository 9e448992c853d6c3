Design review
=============

The plan ("kartank architecture") had one round of design review before any
design work. Three reviewers who had no part in the plan read the
requirements, the plan, the locked limits and the sign-off command's help,
each looking for one kind of fault (ordinary operation, limits and mode
changes, or budgets). They worked their cases from the kit files and ran no
simulation. The plan carries the fix for every finding, and no requirement
was eased.

The table below gives one row for each finding, with the test or run that
covers it. The design so far holds the core ``kartank_core`` on SKY130 and
IHP SG13G2 (the pair with dummies and guard ring, the PMOS tail mirror with
enable, and on SKY130 the varactor and coarse banks), the kit modules,
parameter file, schematic writer and bias tests, the tank and spiral models,
the typed specification, the device tables, the sizing engine, the SKY130
merged extraction and the SKY130 tank bench.
Where the covering test does not exist yet, the row says so and names the
part that will bring it. The later rows (17 to 40) come from the trials and
reviews of the changed plan and follow the second review.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - row
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - On IHP, Magic extracts a TopMetal2 resistor as an ideal resistor, so a
       metal link would short ``outp``, ``ctap`` and ``outn`` in LVS.
     - high
     - The IHP link is a short rsil resistor (about 0.4 ohm) in each feed
       line, and its resistance is added to the spiral model.
     - In part. The spiral model holds the link as the kit's rsil, one unit
       40 um wide and 0.5 um long (0.31 ohm at 27 C), with its resistance
       from the kit's model (row 17). Sign-off LVS of ``kartank_spiral`` and
       ``kartank_vco`` on IHP comes with the IHP spiral layout.
   * - 2
     - With the pair at a quarter width the 1 mV kick decays, the settled
       amplitude is near zero and t90 reads near 0 ns, so a dead oscillator
       passes the start-up row.
     - high
     - Fixed 300 ns run, settled amplitude over the last 50 cycles with a 1%
       settling test, and t90 printed as the run length when unsettled or
       below 400 mV.
     - Not built yet. Comes with the start-up bench (measurement tests on an
       ideal tank, fault ``pair_quarter_width`` against ``spec:startup``).
   * - 3
     - The headroom rule placed the centre tap at Vgs plus half the swing,
       which exceeds the IHP supply at ff, -40 C and 1.08 V. The real worst
       case, the ``en`` edge at ss, -40 C and the low supply, was left
       unchecked.
     - high
     - Headroom rule at zero swing at ss, -40 C and the low supply, with the
       pair and tail sized together. The start-up bench prints ``ctap_v`` and
       ``tail_vsd_v``.
     - The sizing engine (``kartank/sizing.py``) sizes the pair and the tail
       together and holds vdd_min - Vgs(I/2) >= Vdsat(tail) + 50 mV at zero
       swing at ss and the low supply, cold and hot, at every point it
       judges. ``tests/test_sizing.py`` holds the row just past its limit,
       and ``test_headroom_against_the_operating_point`` in
       ``tests/test_sizing_second.py`` compares the engine's figure with
       ``kartank bias``. The bias test (``tests/test_bias.py``) holds the
       rule at both ss points on the committed sizes (0.551 V hot and
       0.559 V cold on SKY130, 0.195 V and 0.202 V on IHP, from
       ``kartank bias``). The printed figures come with the start-up bench.
   * - 4
     - At 1 MHz offset a passive tank of Q 5.4 reads 4kT Rp, 47 dB below the
       inductive asymptote, so the noise cross-check fails a clean design,
       and with Rp taken from element values a doubled Q moves nothing.
     - high
     - The model density uses the full parallel RLC impedance with
       Rp = Q omega0 L from the model's own Q, so doubling Q moves it by
       3 dB.
     - In part. ``kartank/tank.py`` takes Q from one function and builds
       the model density from the full parallel RLC impedance.
       ``tests/test_tank.py`` shows that a passive tank of Q 5.4 reads
       4kT Rp within 0.01 dB at 1 MHz offset, that the asymptote reads
       47.1 dB above it, that doubling Q (three ways, one of them a patched
       Q function) moves the density by 3.01 dB, and that ngspice's
       ``.noise`` on an ideal RLC tank at 125 C agrees with 4kT Re{Z} at
       f0 and f0 + 1 MHz. The noise bench and the fault ``tank_q_doubled``
       against ``spec:noise_crosscheck`` come later.
   * - 5
     - About 670 transients per kit do not fit the CI time on a 2-core
       machine.
     - high
     - Budget of 100 core-minutes, one tuning transient per point stepping
       every code, large-signal start outside the start-up bench, stated
       bench minutes, and a bench lands only after a full run fits.
     - In part. The SKY130 tank bench is the first bench. A full
       ``signoff run`` of vco_sky130 on 2 cores of this machine took 36 s
       and 1.1 core-minutes, and the whole ``.ci/run`` on a fresh clone of
       668417b 12 min 22 s and 15.3 core-minutes on 2 cores. The transient
       benches are not built yet.
   * - 6
     - A vtune short under an ideal source stops ngspice, which the faults
       check does not count as a catch.
     - high
     - Every bench drives vtune through 10 kohm, so a short pins vtune and
       the band is lost.
     - In part. Every bench drives vtune through 10 kohm with 100 pF
       (``tests/test_benches.py``), and the fault
       ``varactor_control_grounded`` is caught by lvs. Its entry against
       ``spec:band_low`` comes with the tuning bench.
   * - 7
     - Tank wiring capacitance moves the band by tens of MHz, while the 5%
       resonance row allows 122 MHz of error against a 40 MHz half-band.
     - medium
     - End codes reach past each band edge by the prediction error plus 1%,
       wiring capacitance is taken from the layout, the banks are checked at
       all twelve points, and an own goal holds ``tank.f0_error_pct`` to 2%.
     - In part. The sizing engine checks the banks at all twelve points and
       needs the end codes past each band edge by its prediction error,
       half the inductance disagreement and 1%
       (``test_band_margin_just_past_the_needed_margin``,
       ``test_every_point_reaches_past_the_band_with_its_margin``). On
       SKY130 the engine counts the tank nets' wiring from the core's
       merged extraction (``params/wiring.toml``, which
       ``test_committed_wiring_is_the_committed_cores`` compares with a
       fresh extraction), and the SKY130 tank bench with its 2% goal runs
       under signoff (1.97% at worst, at ss). IHP wiring is not counted
       yet (``kartank:sizing:engine``); the tuning bench comes later.
   * - 8
     - With the core off, the tank nodes sit near 0.1 V, where a varactor
       unit has a quarter of its operating capacitance and three times its
       Q, so a bench of the off state misjudges f0 and Q.
     - medium
     - The tank bench runs at the ``en``-high operating point, and the noise
       and pnoise benches at a biased static state with vtune shifted by the
       common-mode difference.
     - In part. The sizing engine predicts the ac resonance at the en-high
       operating point and the running frequency at the running ``ctap``,
       and ``tests/test_sizing_second.py`` compares the first with ngspice
       ac runs of the sized tank. The SKY130 tank bench runs at the en-high
       operating point on the extracted core and signoff judges
       ``resonance_agreement`` there at every corner (1.97% at worst, at
       ss). The noise bench comes later.
   * - 9
     - A guard-ring spacing cut leaves the ring closed and on its supply, so
       the own check passes. A signed error of -3 dB meets a 1.5 dB maximum.
     - medium
     - The own check also tests ring-to-diffusion spacing, with its own fault
       entry. Error figures are printed as magnitudes and tested with both
       signs.
     - In part. For SKY130 the fault ``guard_ring_spacing_cut`` on
       ``kartank_core`` must fail drc in the SKY130 sign-off run. The own
       layout check is not written yet, and its tests and second fault entry
       come with it. The magnitude tests come with the noise bench.
   * - 10
     - A fault entry aimed at a row that is still pending fails the faults
       check, because it would need a pending row the locked list does not
       allow.
     - medium
     - A fault entry aimed at a spec row lands with the change that makes
       that row pass at every point.
     - The faults check of the SKY130 sign-off run. Its two entries
       (``tail_drain_open`` against lvs, ``guard_ring_spacing_cut`` against
       drc) aim at checks that pass. No entry aims at a spec row yet.
   * - 11
     - The IHP TopMetal1 and TopMetal2 temperature coefficients are in no
       machine-readable kit file, so sizing would stop, or a silent zero would
       overstate Q at 125 C by 30%.
     - medium
     - Kit constants TC1RSTM1 and TC1RSTM2, cited from "SG13G2 Process
       Specification", section 2.13, with a test that reads that section.
     - The IHP kit module (``kartank/kits/ihp.py``) holds TC1RSTM1
       (3700 ppm/K) and TC1RSTM2 (3800 ppm/K) as cited constants.
       ``tests/test_kits_ihp.py`` reads section 2.13 of the kit's own copy
       of the process specification with pdftotext and fails when the
       values differ or the section can't be read. The spiral model
       (``kartank/spiral.py``) puts them on its resistors, and
       ``tests/test_spiral.py`` runs its subcircuit in ngspice at 27 C and
       125 C and holds the rise to the kit's coefficients.

Second review
-------------

A second review, also made by reading the plan and the specification without
simulation, raised five cases. We ran ngspice for case 3, which rests on the
kits' own varactor models, and worked the other four from the plan's first
sizing figures and the kit files. All five hold for the plan. None touches the
present ``kartank_core``, so each becomes a rule for the part that will bring
it and a ``kartank:miss`` row on the pending list.

1. Shorted spiral turns
~~~~~~~~~~~~~~~~~~~~~~~

Each spiral half has one link, so all metal between the two links, the centre
tap included, is one net. A crossover drawn with both arms on the top metal or
two merged turns therefore pass DRC and LVS, and every bench uses the model of
the intended turns. By the current-sheet expression for the SKY130 spiral of
the plan (octagonal, 300 um outer, 12 um wide, 2 um space), four turns give
6.23 nH, while a merged outer crossover leaves about one turn in the
differential path, 0.78 nH, which moves the resonance up by a factor of
about 2.8.

The spiral layout on each kit will bring an own check of the final GDS. It
traces the conductor from ``outp`` and ``outn`` through every turn, crossover
and via to ``ctap``, computes the inductance of that path with the spiral
model's expression and fails when it differs from the model of the intended
turns by more than a stated tolerance. Its tests plant a crossover with both
arms on the top metal and two merged turns. Pending row
``kartank:miss:review2_spiral_turn_short``.

2. Routing and fill under the spiral
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan obstructs only drawn metal in the LEF, so the lower metals under the
spiral, most of the underpass layer and the open centre are free for a router
or for metal fill. Either adds tank capacitance and eddy-current loops, which
lower L and Q. We did not compute the loss for any given fill pattern.

The whole-oscillator layout will obstruct every routing layer over the
spiral's full outline plus a stated clearance, and draw the kit's
fill-blocking layers (Magic's fillblock layers on SKY130, the ``nofill``
layers on IHP) over the same region. A test of the LEF writer fails a layer
left open inside that outline. Pending row
``kartank:miss:review2_spiral_lef_keepout``.

3. Tuning sense
~~~~~~~~~~~~~~~

The varactors tune in opposite directions on the two kits, and on IHP the
slope reverses inside the tuning range while the well sits on vtune. We ran
one varactor unit per kit at tt and 27 C, with its gate on the tank node held
at a common mode near the pair's Vgs (0.8 V on SKY130, 0.6 V on IHP) and its
other terminals on vtune, and took C from the imaginary part of the ac
admittance at the gate.

- SKY130: one ``sky130_fd_pr__cap_var_lvt`` (w = 5, l = 0.5), terminal c0
  (poly gate) on the tank node, c1 (n-well) on vtune, b on ground, models from
  the kit's combined library at ``tt``.
- IHP: one ``sg13_lv_pmos`` (w = 5 um, l = 0.5 um), gate on the tank node,
  source and drain on vtune, well on vtune or on vdd (1.2 V), models from
  ``cornerMOSlv.lib`` at ``mos_tt`` with the kit's ngspice start-up file.
- The table is computed by ``python study/varactor_sense.py``, run from the
  repository root in the project's venv. It writes the three decks into a
  temporary folder, runs each as ``ngspice -b`` (ngspice 45, one thread) with
  vtune stepped from 0 to vdd in ten steps and a one-point ac analysis at
  2.44 GHz, and prints the table and the sign of dC/dvtune at each step.
  ``tests/test_varactor_sense.py`` runs it and holds the three findings below.

.. list-table:: Small-signal varactor C at 2.44 GHz, tt, 27 C
   :header-rows: 1

   * - vtune / vdd
     - SKY130 vtune (V)
     - SKY130 C (fF)
     - IHP vtune (V)
     - IHP C, well on vtune (fF)
     - IHP C, well on vdd (fF)
   * - 0
     - 0
     - 21.39
     - 0
     - 13.15
     - 8.53
   * - 0.1
     - 0.18
     - 20.40
     - 0.12
     - 11.83
     - 8.63
   * - 0.2
     - 0.36
     - 17.51
     - 0.24
     - 11.06
     - 8.74
   * - 0.3
     - 0.54
     - 11.39
     - 0.36
     - 10.55
     - 8.84
   * - 0.4
     - 0.72
     - 5.72
     - 0.48
     - 10.21
     - 8.94
   * - 0.5
     - 0.90
     - 4.47
     - 0.60
     - 9.98
     - 9.04
   * - 0.6
     - 1.08
     - 4.29
     - 0.72
     - 9.84
     - 9.13
   * - 0.7
     - 1.26
     - 4.26
     - 0.84
     - 10.33
     - 9.30
   * - 0.8
     - 1.44
     - 4.26
     - 0.96
     - 19.01
     - 14.34
   * - 0.9
     - 1.62
     - 4.26
     - 1.08
     - 27.37
     - 26.57
   * - 1
     - 1.80
     - 4.26
     - 1.20
     - 30.00
     - 30.00

On SKY130 C falls at every step, so the frequency rises with vtune. From
1.08 V up, each step changes C by less than 0.05 fF. On IHP with the well on
vtune, C falls from 0 to 0.72 V and rises above it, so the slope changes sign
between 0.72 and 0.84 V. With the well on vdd, C rises at every step, so the
frequency falls with vtune over the whole range, and the capacitance ratio
grows from 3.0 to 3.5. Most of the IHP change lies above 0.84 V at this
common mode.

The varactor bank and the parts that describe it will carry these rules:

- the port table, the datasheet and the Verilog-A model state the tuning
  sense of each kit (frequency rises with vtune on SKY130 and falls on IHP)
- the IHP varactor has its source and drain on vtune and its well on vdd
- the extracted oscillator is measured at intermediate vtune points, and a
  step against the stated sense by more than a stated tolerance fails, so
  the flat ends of the curves do not count as a reversal

The SKY130 core now has its varactor bank and a ``vtune`` port, and the
README's port table states that its frequency rises with vtune. The IHP bank,
the datasheet, the Verilog-A model and the tuning bench are not built yet, so
the pending row stands.

Pending row ``kartank:miss:review2_vtune_sense``.

4. Spiral at the resistance and capacitance corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The locked ss and ff corners set the kit's resistance and capacitance corners,
while the plan's spiral subcircuit varies R only with temperature and holds C
fixed. In the SKY130 resistor parameters, the high corner raises the met5
sheet resistance from 27.5 to 32.0 mohm/sq (16%) and met4 from 46 to
53 mohm/sq (15%). Magic's high-capacitance extraction style raises the met5
area capacitance by 23% and the perimeter capacitance by 16% over nominal.
The review assumed a 25% rise in metal resistance, which is more than the kit
gives, and started from an amplitude of 450 mV, which the plan does not state.
With the kit's 16% on sheet resistance alone, the plan's figures at 125 C and
the bank losses held fixed, the spiral Q falls from 6.6 to 5.7, the tank Q
from 5.4 to 4.8 and Rp from 500 to 441 ohm. The plan's estimate
(2/pi) I Rp then falls from 0.80 to 0.70 V. That stays above the 400 mV row,
but neither the engine nor the benches would see the lost 12%.

The spiral model (``kartank/spiral.py``) now carries the low, typical and
high metal sheet resistance and oxide capacitance of each kit, and its
ngspice subcircuit selects them with the locked corners' ``metal_res`` and
``metal_cap``, with no default on the subcircuit. ``tests/test_spiral.py``
runs the subcircuit at each corner and fails when the high resistance corner
does not come out above the low one. The row
``kartank:miss:review2_spiral_rc_corners`` is therefore dropped. The sizing
engine that uses the same values, and the tank bench's comparison at
signoff's corner, come later.

5. Load on the outputs
~~~~~~~~~~~~~~~~~~~~~~

Neither the specification nor the plan states a load on ``outp`` and
``outn``, and every bench leaves them unloaded. A load C on each output adds
C/2 across the tank, so with 0.68 pF of tank capacitance the frequency falls
by about 0.37% for each 10 fF per side. A 50 fF load per side lowers it by
1.8%, which moves a top end of 2.517 GHz to 2.472 GHz and exceeds the 1% share
of the band-edge margin.

The specification will state a load capacitance per output, the datasheet will
repeat it, the sizing engine will add it to the tank, and every bench will
place it on ``outp`` and ``outn``. The typed specification
(``kartank/spec.py``) now states it, 50 fF per output by default
(``specs/ism_2g4.toml``), and ``tests/test_spec.py`` holds the default, an
explicit 0 and values past its range. The sizing engine
adds it across the tank at every point, and
``test_load_lowers_f0_by_its_share_of_the_capacitance`` in
``tests/test_sizing.py`` holds the shift to the share it should have. Every
bench deck is written by one function that places the load on both outputs,
and ``tests/test_benches.py`` holds it on the tank bench, so the pending row
``kartank:miss:review2_output_load`` is dropped.

Trials of the spiral links
--------------------------

A throw-away trial drew a 2-turn, 120 um spiral with its links on each kit and
ran the sign-off command's drc, lvs and pex on it. All three passed on both
kits. Two findings changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - row
     - failing case
     - severity
     - fix
     - covered by
   * - 17
     - A 10 um wide, 0.5 um long rsil link measured 1.25 ohm at tt. Two of
       them in the tank path add about 2.5 ohm to a spiral of about 8 ohm at
       2.44 GHz, a quarter of its Q.
     - high
     - The IHP links are rsil 40 um wide or more, and their resistance is in
       the spiral model.
     - ``params/spiral.toml`` gives each IHP link as one rsil unit 40 um
       wide and 0.5 um long, and the loader refuses a link narrower than
       40 um over its units, naming ``ihp.link.width_um``
       (``test_link_device_at_least_40_um_in_total``). The spiral model takes
       the link's resistance from ngspice runs of the kit's rsil model at
       each metal corner (0.31 ohm at 27 C with res_typ), and
       ``test_link_by_hand`` in ``tests/test_spiral.py`` compares it with a
       hand calculation from the model card. The amplitude and phase-noise
       rows on IHP come with the benches.
   * - 18
     - The recommended TopMetal2 rule TM2.bR asks for 5 um between lines wider
       than 5 um that run in parallel for more than 50 um. The sign-off deck
       does not flag it, and the plan's IHP spiral had 2 um spaces.
     - medium
     - The IHP spiral is spaced 5 um by construction.
     - In part. The committed IHP spiral in ``params/spiral.toml`` has 5 um
       spaces, and ``test_committed_spirals_are_the_plans`` in
       ``tests/test_spiral.py`` holds it. The spiral generator and its test
       on the IHP geometry come with the IHP spiral layout.

Review of the changed plan
--------------------------

One reviewer who had no part in the change read the changed plan and ran
small ngspice checks of the varactor units and of parameter passing.

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - row
     - failing case
     - severity
     - fix
     - covered by
   * - 19
     - Near 1.98 V a SKY130 varactor step moves f0 by 2 to 5 kHz, so the sign
       of that step, and the count of wrong steps, flip with any netlist
       change.
     - high
     - A step counts as wrong only past a dead band measured in the same run
       by repeating one identical step, and each code's whole span must have
       the stated sign.
     - Not built yet. Comes with the sweep bench and its measurement tests,
       which place steps just past the dead band in both directions.
   * - 20
     - A default for ``metal_res`` on the subcircuit line overrides the
       sign-off command's global value (100 instead of 118 ohm in a trial),
       while no default at all stops every own deck.
     - high
     - No default on the subcircuit line. Every own deck includes a generated
       corner header. The tank bench prints the resolved R and C, and its
       post script compares them with the engine at the corner that signoff
       names (own row ``spiral_corner_error_pct`` at 1%).
     - In part. ``kartank.spice.corner_header`` writes the header, and every
       own deck that holds the spiral model includes it.
       ``test_subcircuit_carries_no_corner_default`` shows that a deck
       without the header fails, ``test_subcircuit_follows_the_corners`` that
       the low and high corners give the model's values, and
       ``test_subcircuit_refuses_an_unknown_corner`` that a value other than
       -1, 0 or 1 stops ngspice. On SKY130 the tank bench's post compares
       the resolved R and C with ``sizing.json`` at signoff's corner, and
       signoff judges the own row ``spiral_corner`` at 1% at every corner;
       ``tests/test_measure.py`` holds cases just past 1% on both sides and
       fails the low corner's model against the high corner's figures.
   * - 21
     - The IHP spiral's capacitance taken from CATOPMET2 (TopMetal2 to
       TopMetal1) instead of the coil over substrate gives 292 fF of area
       term instead of 73 fF, about -3.8% in f0, unseen because the engine and
       the benches share it.
     - high
     - Capacitance from the kit's Magic extraction styles on both kits, with
       the TopMetal2 to TopMetal1 overlap only at the underpass crossings.
     - ``kartank/kits/ihp.py`` reads the area, perimeter and overlap values of
       the nominal, minimum and maximum styles from Magic's extraction rules,
       and ``test_ihp_overlap_against_spec`` in ``tests/test_kits_coil.py``
       compares the overlap with the process specification at one point.
   * - 22
     - A via that merges the two halves on the symmetry axis leaves each
       traced path exactly one half long with the turn count unchanged, so a
       length and turn check passes it.
     - high
     - The links must fall in separate components once the centre tap is
       removed, each half must be a simple path, and the signed winding count
       is checked.
     - Not built yet. Comes with the spiral layout and its own check
       ``spiral_path``, with a merged via on the axis among its cases.
   * - 23
     - The IHP varactor well on vdd couples the supply, about -5.5 fF/V of
       vdd per unit against +34 fF/V of vtune, about 27 MHz/V of pushing
       against the 20 MHz/V stretch row.
     - medium
     - The engine predicts pushing from dC/dvdd in its tables and sizes the
       bank and code step to hold it. Pushing is measured at the mid-band
       vtune.
     - In part. The IHP varactor table has a vdd axis (1.08, 1.2 and
       1.32 V). ``test_ihp_varactor_supply_slope_against_its_tuning_slope``
       in ``tests/test_tables.py`` holds dC/dvdd negative and under half of
       dC/dvtune; it printed -2.90 fF/V against +20.98 fF/V for the 10 um
       table unit at tt, 27 C, a 0.5 V common mode and vtune near 1 V. The sizing engine
       (``kartank/sizing.py``) predicts pushing at 27 C on each process and
       keeps only banks under 20 MHz/V (14.0 MHz/V at worst for the sized
       IHP design, ``kartank size``); the measurement comes with the pushing
       bench.

Trials of the banks and varactors
---------------------------------

Two throw-away trials ran the bank devices through the sign-off command's
drc, lvs and pex on both kits, and compared five varactor candidates alone and
inside the whole oscillator schematic at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - row
     - failing case
     - severity
     - fix
     - covered by
   * - 24
     - Magic's full rules flag licon.16 on the channel of every
       sky130_fd_pr__cap_var_lvt unit the kit's own generator draws, so a core
       holding it can never pass DRC. Its Q was also the lowest (7 at worst).
     - high
     - The SKY130 varactor is an nfet_01v8 in inversion mode, body on vss,
       L 0.15 um.
     - The kit module names nfet_01v8 as the SKY130 varactor, the device
       tables sweep that unit (3 um, L 0.15 um, body on vss), and
       ``kartank_core`` holds the bank. Signoff's drc (KLayout and Magic's
       full rules), lvs and pex pass on the core with both banks.
   * - 25
     - At L 0.5 um the IHP varactor's Q falls to 3 to 12 and its Kvco ratio
       rises past 30 once ``rfmode=1`` adds channel and gate resistance.
     - medium
     - L 0.13 um units, and device tables taken with ``rfmode=1``.
     - In part. The IHP varactor table takes 0.13 um units with their
       loss at ``rfmode=1``. At tt, 27 C its least Q over the whole table is
       117 (``kartank tables``), and
       ``test_ihp_rfmode_changes_c_and_gives_finite_q`` in
       ``tests/test_tables_varactor.py`` holds a finite, positive Q. The stretch row ``kvco_flatness`` comes with the sweep
       bench.
   * - 26
     - With vtune at the rail at ff, -40 C and 1.98 V the SKY130 varactor
       gates see 2.02 V, above the 1.98 V rating of the 1.8 V devices.
     - medium
     - The engine bounds the amplitude at the fast, cold corner as well. The
       own row ``oxide_stress`` holds 1.98 V on SKY130 and 1.6 V on IHP (the
       lv MOS models' limits).
     - In part. Both configurations carry the own row ``oxide_stress`` at
       every corner, and it stays on the pending list until the tuning bench
       prints ``stress_v``. The IHP limit is read from the kit's model file
       (``oxide_rating`` in ``kartank/kits/ihp.py``). The sizing engine bounds the
       amplitude from above at every point and judges the row; on SKY130 it
       predicts 1.994 V at ff, -40 C, 1.98 V, unmet, and the README records
       the four attempts behind calling it out of reach in this circuit.
       ``tests/test_sizing.py`` holds the row just past its limit.

Review of the varactor change
-----------------------------

One reviewer who had no part in the change read the changed plan and the trial
notes and reran the trial oscillator schematic.

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - row
     - failing case
     - severity
     - fix
     - covered by
   * - 27
     - The running common mode sits 0.1 to 0.17 V below the operating
       point's, so with the SKY130 nfet varactor the oscillator runs up to
       4.3% above the ac resonance and a code's running span is 60 to 75% of
       its ac span. A margin from the ac error alone leaves ``band_low``
       failing.
     - high
     - The engine predicts the running frequency from capacitance averaged
       over the swing at the running common mode. The tuning bench prints
       ``f_run_error_pct``, which feeds the band margin.
     - In part. The varactor tables give C against vtune over a grid of
       tank common modes (0.5 to 1.0 V on SKY130, 0.3 to 0.7 V on IHP), which
       the running prediction needs. The tables now span each node's whole swing (0
       to 2.0 V on SKY130, 0 to 1.4 V on IHP). The sizing engine predicts
       the running frequency from each varactor averaged over its swing, and
       ``test_running_oscillator_against_a_transient`` in
       ``tests/test_sizing_second.py`` compares it with a transient at one
       point; ``f_run_error_pct`` comes with the tuning bench. The ac
       prediction serves the tank bench's ``f0_error_pct`` only.
   * - 28
     - The IHP model's ``rfmode`` switch changes capacitance as well as loss
       (23% more at vtune 0 with ``rfmode=1``), while the extracted netlist
       simulates ``rfmode=0``.
     - high
     - Capacitance at ``rfmode=0``, loss at ``rfmode=1``, and the frequency
       difference between them carried in the band margin.
     - In part. The IHP varactor table keeps C at ``rfmode=0`` and at
       ``rfmode=1`` and its loss at ``rfmode=1``.
       ``test_ihp_rfmode_changes_c_and_gives_finite_q`` finds C 23.2% higher
       with ``rfmode=1`` at vtune 0, as the trial did. The sizing engine adds the frequency shift between
       the two settings to each point's band margin (up to 5.2% for the sized
       IHP design).
   * - 29
     - ``oxide_stress`` read from the start-up bench, which never sets vtune
       to the rail, passes at about 1.5 V while the rail case reaches 2.02 V.
     - high
     - Stress is read from the tuning bench, which visits both rails on every
       code (``oxide_stress``), and from the start-up bench with both ``en``
       edges (``oxide_stress_startup``).
     - In part. Both own rows stand in both configurations at every corner.
       They stay on the pending list until the benches print ``stress_v``.
   * - 30
     - An off coarse switch whose floating node is pulled to vdd swings to
       2.67 V at ff, -40 C and 1.98 V on SKY130, and to 1.88 V against 1.6 V
       on IHP. The stress row left the switches out.
     - high
     - Every device with a terminal on the tank or a MIM plate counts. The
       floating node is biased near the tank's common mode through a kit
       resistor, and the switch must not conduct in reverse at the trough.
     - In part. The switch table gives the off capacitance at the drain
       over the tank's common-mode range and the on-resistance at each supply
       end. The sizing engine counts a bias resistor from each floating node
       to ``ctap`` (400 kohm a unit on SKY130, 100 kohm on IHP) and judges
       the off switch's peak in ``oxide_stress`` and its trough in
       ``switch_trough``. The SKY130 core draws each as a
       sky130_fd_pr__res_xhigh_po_0p35 of 400 kohm at tt and 27 C, and
       ``tests/test_netlist.py`` holds that every floating node reaches
       ``ctap`` through its unit count of them and nothing else. The stress
       rows on the extracted core come with the tuning and start-up
       benches.
   * - 31
     - The static noise tank cannot hold the SKY130 nfet varactor's
       gate-to-body bias, and shifting vtune below 0 forward-biases its source
       and drain (19 uA at vtune 0).
     - medium
     - Static vtune at 0 V or above, printed. The model is evaluated at the
       bias the bench sets, and the phase noise takes the lower of the static
       Rp and the running pi A / (2 I).
     - Not built yet. Comes with the noise and pnoise benches. The varactor tables hold vtune from 0 V upwards only.

Trial of the simulation cost
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - row
     - failing case
     - severity
     - fix
     - covered by
   * - 32
     - Magic's netlist holds one device per finger: 100 ns of the oscillator
       took 24.7 s with the landed core's "c" netlist against 4.1 s for the
       schematic, so about 50 us of transient a kit would take about 3.4
       core-hours.
     - high
     - Sign-off simulates an own merged netlist (parallel fingers merged,
       every capacitor kept), named as the core's ``extracted``; the
       layouts take the widest fingers; each bench states its simulated
       time.
     - ``kartank/extract.py`` writes the merged netlist in every SKY130
       build. ``tests/test_extract.py`` compares it with Magic's full
       netlist (ac resonance within 0.1%, a 25 ns transient within 0.1% in
       frequency and 1% in amplitude), checks every capacitor and each
       group's total width, and shows that a merged device spreads like its
       fingers under the kit's mismatch. 100 ns of the oscillator with the
       committed banked core took 33.2 s of one core as schematic, 198.2 s
       as Magic's netlist and 34.5 s merged: the merge removes the finger
       count, but the 14 bias resistors' voltage-dependent model costs
       about 4.7 times the rest of a run (9.4 s against 2.0 s for 20 ns of
       an earlier 156-unit bank). The transient benches must answer that
       when they come.

Review of the oxide-stress fixes
--------------------------------

This review of the plan ran schematic trials of two fixes for the SKY130
oxide stress and read the landed sizing engine's rules. Row 34 concerns the
engine's write rule. Rows 33, 35, 37 and 39 concern the trough lift on SKY130,
which the engine, its check decks and the core now hold. Rows 36 and 38 concern
the tuning bench, which is not built yet; the engine's side of each is given
here.

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - row
     - failing case
     - severity
     - fix
     - covered by
   * - 34
     - The engine's write rule mixed its search with the release gate. A
       predicted miss of any row stopped ``make`` before any view existed,
       while a list of rows allowed open let one row through. Rows it can't
       predict would pass silently, and a stretch row (pushing) rejected
       every IHP design for 5.15 to 5.35 GHz.
     - medium
     - The engine always writes its best design and prints each predicted
       miss with its point, figure and limit. It lists the misses and the
       rows it can't predict in ``sizing.json``. Candidates that meet every
       predicted row come first, then those that also meet the stretch rows,
       and a stretch row never rejects a design. The writers judge nothing.
     - ``tests/test_sizing_run.py``: a starved current (``tests/cases/starved.toml``)
       writes its design with its misses and exit status 3, and the 5.15 to
       5.35 GHz band (``tests/cases/wifi_5g.toml``) writes its design with
       pushing as its only, stretch, miss and exit status 0. The schematic
       writer takes the default design with a quarter-width pair. The layout
       writer can't draw that pair yet, which stands as
       ``kartank:miss:quarter_width_pair_layout``. ``tests/test_sizing.py``
       holds the wording of each kind of miss and the rank of designs.
   * - 33
     - AC-coupled varactor gates put the gate resistor's and the offset
       branch's noise on the gates, about -103 dBc/Hz at 1 MHz through the
       gate gain at ss, 125 C, 1.62 V, which the tank model can't see.
     - high
     - The coupling is dropped. The varactor gates stay on the tank nodes on
       both kits and the SKY130 trough is lifted by Rs instead.
     - Nothing to test: no bias network exists on the varactor gates. The
       engine's check decks (``kartank/check_decks.py``) place the gates on
       ``outp`` and ``outn``.
   * - 35
     - At the ``en`` edge the falling mirror gate couples through the tail's
       gate-to-drain capacitance into the floating centre tap and pulls the
       tank below ground, so a varactor with vtune at the rail sees more than
       1.98 V; a bare 10 kohm let vtune reach 2.48 V.
     - high
     - On SKY130 a long PMOS on ``en`` (``XMTR``) trickles current into
       ``ctap`` while ``en`` is low. The engine sizes it for a disabled tank
       of 0.25 V or more at every point with every coarse unit on, against the
       pair's leakage and the bias resistors, which are raised to 400 kohm a
       unit on SKY130. It predicts the disabled level and the stress after
       both edges with vtune at vdd (own rows ``disabled_level`` and
       ``oxide_stress_startup``). The check decks drive vtune through
       10 kohm with 100 pF on the node.
     - ``tests/test_sizing_second.py``: a transient of both ``en`` edges at
       ff, -40 C, 1.98 V with vtune at vdd against the engine's level, lowest
       node and stress after each edge, within 30 mV.
       ``tests/test_sizing_lift.py``: the rows just past their limits and the
       trickle's sizing. The start-up bench's run of both edges comes with
       that bench.
   * - 36
     - The amplitude row read at the rail points only passes a failing design
       or fails a clean one.
     - high
     - The engine takes the least amplitude over the states inside the band
       at nine vtune values on every code. The tuning bench will take five
       vtune values and interpolate on the codes that cover a band edge.
     - Engine: ``tests/test_sizing.py`` (the amplitude row just past its
       limit). Bench: not built yet, stands on ``signoff/pending`` as the
       amplitude row of each configuration.
   * - 37
     - The engine's decks loaded the kit's nominal resistor at ss and ff,
       while signoff loads the high and low resistor corners.
     - medium
     - Rs is taken at each point's resistor corner and temperature (high at
       ss, low at ff) from the kit's own model files, the check decks load
       the same passive corner as signoff, and Rs is sized for a stress
       target below the rating by the tail current times the spread of Rs
       between its nominal and its low corner.
     - ``tests/test_sizing_second.py``: Rs of the sized design against the
       kit's model at ss and ff, -40 and 125 C, and I Rs against a hand
       calculation at tt, 27 C. ``tests/test_kits_resistor.py``: the kit
       values, the corners in both orders and a kit file without the
       resistor's parameters. ``tests/test_sizing_lift.py``: the stress
       target's margin.
   * - 38
     - Stepping vtune inside a transient kicks the varactor nodes and needs
       long settling before each measurement.
     - medium
     - Each vtune value runs its own transient from its own operating point,
       and only codes are stepped.
     - The engine's check decks never step vtune: each deck holds one vtune
       value. The tuning bench comes later; its timing is measured then.
   * - 39
     - A stress figure that counts the junctions to the body puts the SKY130
       varactors at exactly the limit whenever vtune is at vdd.
     - medium
     - The stress is the gate-to-source, gate-to-drain and gate-to-body
       voltage of each device, and drain to source of the pair and the
       switches. Junctions are not counted.
     - The engine's stress and the check decks' measure
       (``check_decks.stress_lines``, over the pair and the varactors; the
       coarse switches come into the measure with the bank benches) follow
       that rule. ``tests/test_sizing_second.py`` compares them on running
       transients with vtune at 0 and at vdd at ff, -40 C, 1.98 V, within
       30 mV.

Runs on the extracted core
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - row
     - failing case
     - severity
     - fix
     - covered by
   * - 40
     - After extraction the SKY130 core falls short of 2.48 GHz at ss, 125 C,
       while the README called ``band_high`` met.
     - high
     - The README calls the band figures predictions, and
       ``signoff/pending`` lists ``band_high``.
     - Not built yet. Comes with the tuning bench.
