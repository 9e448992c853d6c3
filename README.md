# kartank

kartank sizes a 2.4 GHz-band cross-coupled LC oscillator from one typed specification, writes its
SPICE netlists, GDS and LEF for SKY130 and IHP SG13G2, and has the machine's `signoff` command
judge the layouts after extraction.

The oscillator is a top-biased NMOS cross-coupled pair. A PMOS current mirror feeds the centre tap
of a symmetric spiral, whose two ends are the tank nodes `outp` and `outn`. This version builds the
first central cell, `kartank_core`, on both kits (the pair with its dummies and guard ring, and the
tail mirror with its enable switch; on SKY130 also the common-source resistor under the pair, the
trickle that holds the disabled tank up, the varactor bank and the coarse bank), the stated tank and
spiral models, the typed specification, the device tables and the sizing engine, from whose sizes the
cores are drawn. On SKY130 it also writes the spiral model and the tank bench, and signoff simulates
the core's extraction with its parallel fingers merged. The spiral layout, the IHP banks and the other
benches come later, and `signoff/pending` lists every part not built yet.

## Set-up

```
make          # creates .venv, installs the package, sizes specs/ism_2g4.toml, builds every kit's views into build/
make test     # pytest, then `signoff run` whole on every configuration, then prints signoff/pending
```

`make build-sky130` and `make build-ihp` build one kit (the SKY130 build also extracts the core with
`kartank extract` and writes its spiral model and benches with `kartank benches`, sizing first where
`build/sky130/sizing.json` is missing), `make tables` builds or reuses the device tables, `make size` runs the sizing engine and rewrites `params/core.toml`, and
`make bench-size` times one sizing of the default specification on one core (a benchmark, not a
test). `.ci/run`
installs the Debian packages it needs and calls `make test`. The Python
dependencies (numpy, scipy, sympy, gdstk, klayout, spicelib, pytest, matplotlib) all install from
PyPI into `.venv`, so none is replaced by a substitute.

### Tools the project needs

| tool | used for |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction, LEF, rebuilt views, planted faults and the specification table |
| Magic 8.3 | the SKY130 kit's device generators (`magic::gencell`) |
| KLayout 0.30 | the IHP kit's SG13_dev PCells (`klayout -zz -r`); also called by `signoff` |
| ngspice 45 | the device tables (`kartank tables`, through spicelib), the operating-point check of the core's sizes (`kartank bias`), the IHP link's resistance and the second checks of the tank, spiral and sizing engine |
| Netgen | called by `signoff` |
| pdftotext (poppler-utils) | reads the IHP process specification for the cited kit constants |
| `$PDK_ROOT/sky130A`, `$PDK_ROOT/ihp-sg13g2` | the kits: models, device generators, layer maps and DRC decks |

The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands on `signoff/pending`, which `make test` prints after the
runs. No release is cut while that list holds a row.

## kartank_core

| port | direction | function |
|---|---|---|
| outp, outn | inout | pair drains, the tank nodes |
| ctap | inout | tail drain, to the spiral's centre tap |
| vtune | input | varactor control, 0 to vdd (SKY130 only so far). The frequency rises with vtune over the lower part of the range and hardly moves above it, so a band code must be chosen with vtune low in its range, not at mid-rail. |
| band0, band1, band2 | input | coarse code, logic levels on vdd; each set bit switches in 1, 2 or 4 MIM units a side (SKY130 only so far) |
| en | input | high enables the tail current |
| ibias | input | reference current of 0.1 mA, sunk from the mirror's diode |
| vdd, vss | supply | core supply and ground: 1.8 V (1.62 to 1.98 V) on SKY130, 1.2 V (1.08 to 1.32 V) on IHP |

With `en` low the enable switch pulls the mirror gate (`ibias`) to vdd and no current reaches
`ctap`. Note that `ibias` sits one diode drop below vdd. On SKY130 that is 1.34 V at ss, -40 C (the
`ref_vsg` value of `kartank bias`'s operating point), so the reference sink must work down to about
0.28 V at the low supply. On IHP the diode drops 0.65 V at ss, -40 C (from the same check), which
leaves about 0.43 V across the sink at 1.08 V. The start-up time includes the reference slewing
`ibias` down from vdd by that diode drop, so each picofarad on the line adds C times the drop over
0.1 mA (13.4 ns on SKY130 and 6.5 ns on IHP at ss, -40 C), and the line must carry no filter
capacitor.

On SKY130 the pair's joined sources (the internal net `src`) reach vss through a common-source
resistor Rs, and a long PMOS with its gate on `en` (`XMTR`) feeds a small current into `ctap` while
`en` is low. Rs lifts the tank's trough by the pair's current through it, and the trickle holds the
disabled tank above ground, so the varactors with vtune at the rail stay inside the 1.98 V rating
(see "Trough lift on SKY130" below). The IHP pair keeps its sources on vss.

The SKY130 core also holds the tank's two banks on each side. The varactors are nfet_01v8 units in
inversion mode, gate on the tank node, source and drain on vtune and body on vss. Each coarse unit is
a sky130_fd_pr__cap_mim_m3_1 from the tank node (top plate) to a floating node, which an nfet_01v8
switch pulls to vss when its band bit is set. Each unit's floating node reaches `ctap` through a
400 kohm sky130_fd_pr__res_xhigh_po_0p35, so an off switch's node sits at the tank's common mode
instead of floating or being pulled to vdd. The IHP banks are not drawn yet.

Above a few hundred millivolts of vtune the SKY130 varactors stay depleted over the whole swing. In
the varactor table at the running common mode that the engine predicts at each of the twelve points
(the tables of `make tables` and each point's `vcm_run_v` in `build/sky130/sizing.json`), less than 5%
of a unit's change in capacitance from vtune 0 to vdd remains once vtune passes 0.30 to 0.34 V at
-40 C and 0.61 to 0.63 V at 125 C.

| | SKY130 | IHP SG13G2 |
|---|---|---|
| pair, dummies, mirror and enable switch | sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 | sg13_lv_nmos, sg13_lv_pmos |
| common-source resistor | sky130_fd_pr__res_high_po_5p73, segments in parallel | none |
| trickle into `ctap` with `en` low | sky130_fd_pr__pfet_01v8 | none |
| tail current, reference | 0.8 mA, 0.1 mA | 0.5 mA, 0.1 mA |
| varactor bank, coarse bank and bias resistors | sky130_fd_pr__nfet_01v8, sky130_fd_pr__cap_mim_m3_1 with a sky130_fd_pr__nfet_01v8 switch, sky130_fd_pr__res_xhigh_po_0p35 | not drawn yet |
| Rp the engine wrote for the start margin (ss, 125 C, low supply) | 790.3 ohm | 1425.4 ohm |

### Sizes

The sizes come from the sizing engine (see "Sizing engine" below). `kartank size --core
params/core.toml` writes them to `params/core.toml`, whose first line names its generator, and
`kartank build` draws the core from that file. A test compares the committed file with a fresh run
of the engine. The loader (`kartank/params.py`) refuses a value past any of its limits and names the
key.

| device | SKY130 finger W x L (um) | SKY130 fingers | IHP finger W x L (um) | IHP fingers |
|---|---|---|---|---|
| pair, each side | 3.21 x 0.15 | 4 units of 2 | 2.94 x 0.13 | 4 units of 1 |
| dummies | 3.21 x 0.15 | 4 of 1 | 2.94 x 0.13 | 4 of 1 |
| mirror reference | 5.81 x 1 | 2 units of 4 | 9.37 x 1 | 2 units of 2 |
| mirror output | 5.81 x 1 | 16 units of 4 | 9.37 x 1 | 10 units of 2 |
| enable switch | 4 x 0.15 | 3 | 8 x 0.13 | 2 |
| trickle | 3.2 x 4 | 2 | - | - |
| common-source resistor | 5.73 x 0.59, 3 segments in parallel | | - | |
| varactors, each side | 3 x 0.15 | 76 | - | - |
| coarse switch, one unit (bit k has 2^k units a side) | 5.17 x 0.15 | 9 | - | - |
| coarse MIM, one unit | 6 x 6 | | - | |
| bias resistor, one a unit | 0.35 x 54.26 | | - | |

The tail current is 0.8 mA on SKY130 and 0.5 mA on IHP, each with a 0.1 mA reference. The SKY130
schematic gives each device its finger width with `m` as the finger count, and writes each segment
of Rs as an instance of its own (`XRS0 src vss vss sky130_fd_pr__res_high_po_5p73 l=0.59`), because
the kit's subcircuit passes no multiplier on to the resistor inside it, so ngspice would simulate one
segment. The bias resistors and the MIM units are written a line each as well. The bias resistor's
length is the one at which the kit's model reads 400 kohm at tt and 27 C (the engine reads the model
at two lengths in ngspice and solves the straight line). The IHP models take the total width and the
finger count as `ng`, so the IHP schematic writes, for example,
`XMA outp outn vss vss sg13_lv_nmos w=11.76u l=0.13u ng=4 m=1`.

`kartank bias --kit sky130 --kit ihp` runs ngspice on each kit's models with the core's sizes, both
pair sides diode-connected at the tail current over Rs (SKY130 at the resistor corner that signoff
loads with each process), and printed:

| kit | corner | temp (C) | vdd (V) | gm Rp | pair Vgs (V) | source (V) | tail Vdsat (V) | headroom margin (V) | tail current (mA) | enable drop (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| SKY130 | ss | 125 | 1.62 | 3.25 | 0.803 | 0.033 | 0.271 | 0.513 | 0.792 | 35.9 |
| SKY130 | ss | -40 | 1.62 | 4.24 | 0.867 | 0.032 | 0.200 | 0.522 | 0.787 | 36.4 |
| SKY130 | tt | 27 | 1.8 | 3.87 | 0.801 | 0.028 | 0.229 | 0.741 | 0.795 | 28.3 |
| IHP | ss | 125 | 1.08 | 3.19 | 0.601 | 0 | 0.282 | 0.196 | 0.495 | 18.7 |
| IHP | ss | -40 | 1.08 | 3.91 | 0.676 | 0 | 0.201 | 0.203 | 0.488 | 16.1 |
| IHP | tt | 27 | 1.2 | 3.62 | 0.593 | 0 | 0.234 | 0.373 | 0.500 | 12.8 |

gm Rp takes the Rp that the engine wrote for the gm point. On both kits the headroom margin is
smallest hot, because the tail's Vdsat rises with temperature, so the engine holds the rule at both
ss points. The margin counts the lift: vdd - Vgs - I Rs - Vdsat. `tests/test_bias.py` holds gm Rp
at the hot point, the headroom rule at both ss points, the mirror current at tt on each kit and, on
SKY130, the source voltage against the tail current times the kit's resistor.

### Layout

`kartank build` generates each device kind once with the kit's own generator, then places and
wires the devices with gdstk:

- on SKY130 a Magic Tcl script calls the kit's device generators (`magic::gencell`)
- on IHP a KLayout Python script instantiates the SG13_dev PCells `nmos` and `pmos` with string
  parameters (total width, length, gate count) and copies each flat into a cell of ours. The
  PCells draw no gate contacts, so kartank draws a GatPoly bar with contacts and a Metal1 pad above
  and below the diffusion, clear of the source and drain strips by the Metal1 spacing.

Everything else is drawn from roles that each kit module resolves (metal 1 to metal 3, their cuts,
the tap diffusion and its implants), so both kits share one placement and wiring code:

- the pair as ABBA over BABA in two rows, with a dummy (gate, source and drain on vss) at each row
  end, inside a p+ tap ring on vss (on IHP the ring carries the substrate marker, which Magic's
  extraction needs to tie the ring to the devices' bulk). Each row holds three tracks: `outp`, the
  pair's sources and `outn`. The dummies' strips are joined to their gate strap in metal 1, which
  runs on to the ring.
- on SKY130, Rs between the two pair rows inside the same ring, drawn by the kit's generator
  (`sky130_fd_pr__res_high_po_5p73`, its segments side by side, no guard ring of its own) and turned
  a quarter. Its `src` end sits on the pair's vertical axis, where a metal 3 riser joins the middle
  track of both rows, and its vss end joins the ring and the vss bus through a metal 2 strap along
  the line between the rows. The whole `src` path is its own mirror image about that line, which maps
  the `outp` units onto the `outn` units, so both halves of the pair reach Rs through the same wiring.
- the mirror in rows with the two reference units at the array's centre (four rows of 13 on
  SKY130, three rows of 14 on IHP), and the enable switch in a row of its own (on SKY130 with the
  trickle beside it, on the row's four tracks), inside an n-tap
  ring on vdd with n-tap bars after every second row (the SKY130 latch-up rule on the distance
  from p-diffusion to an n-tap)
- a metal 1 strap left of each device that joins its gate contacts, metal 2 tracks over each row,
  and one metal 3 bus for each net, labelled as its port (SKY130 met3.label, IHP Metal3 text on
  30/25, which Magic reads)
- on SKY130, the two banks either side of the pair: a vss bus, then the tank bus (`outp` on the
  left, `outn` on the right), then the bank. The bank cell `kt_bank` is drawn once for the `outp`
  side and placed again mirrored about the pair's vertical axis, so both tank nodes see mirror-image
  wiring (their extracted wiring agrees within 0.2 fF). Each bank sits in its own p+ tap ring and
  holds the varactors in devices of at most 40 fingers, two to a row, whose tank tracks run straight
  to the tank bus; one switch row per bit, each raised until its floating node's track clears the
  lower bits' MIM columns, with a tap bar between rows for the latch-up rule LU.2; the MIM units in
  columns of 1, 2 and 4, bottom plates towards the switches and top plates joined to the tank bus in
  metal 4; and the seven bias resistors in one cell. vtune and the band bits run above both banks in
  metal 3, labelled on the axis, with the tail mirror above them.

The SKY130 core is 176.34 by 89.375 um with its banks, against 76.77 by 61.935 um without them.
Before the banks' sizes settled, the bank layout was run through signoff's drc, lvs and pex for 54
banks (40 to 200 varactor units a side, MIM sides of 4 to 8 um, 3 to 12 switch fingers a unit of 4 to
5.2 um, pair fingers of 2.6 to 3.6 um), all clean; `tests/test_layout.py` builds five of them and
checks their sizes and symmetry.

The LEFs (`lef/sky130/kartank_core.lef` and `lef/ihp/kartank_core.lef`, committed) are written from
the same GDS: a pin for every labelled port shape and an obstruction over all other metal.
signoff's `rebuilt` check compares each with the one just built.

## Tank and spiral models

The tank-noise equations of the thesis that the specification names ("SiGe wideband 77-GHz and
94-GHz front end receivers with integrated antennas for passive imaging", sections 6.1.1 and 6.1.2)
are derived again in sympy in `kartank/study/tank_equations.py`, and `doc/tank_model.rst` lists
each place where the scanned text differs. `kartank/tank.py` holds the stated phase-noise model

L(df) = 10 log10(F 4kT Rp / A^2 (f0 / (2 Q df))^2), F = 2

with Q from one function that the noise density 4kT Re{Z} uses too, on the full parallel RLC
impedance. With the plan's SKY130 figures (Q 5.4, Rp 500 ohm, A 0.8 V, 125 C) it gives
-117.56 dBc/Hz at 1 MHz (`tests/test_tank.py`).

`kartank/spiral.py` is the stated spiral model (`doc/spiral_model.rst`): current-sheet inductance
with the two halves coupled by k from a segment summation, series resistance from each metal's
sheet resistance and temperature coefficients with a skin-effect factor, and oxide capacitance from
the kit's Magic extraction rules. Each value comes at the low, typical and high metal corner, and
the ngspice subcircuit `kartank_spiral_model` (ports la, lb, lc) selects them with the locked
corners' `metal_res` and `metal_cap`. `params/spiral.toml` holds the plan's two spirals. The
link in each IHP feed is the kit's rsil resistor, one unit 40 um wide and 0.5 um long, whose
resistance (0.31 ohm at 27 C, res_typ) the model takes from ngspice runs of the kit's own rsil
model.
`kartank spiral` prints the figures and writes `build/<kit>/kartank_spiral_model.spice`. It
printed, at the typical corner and 2.44 GHz:

| | SKY130 | IHP SG13G2 |
|---|---|---|
| spiral | 4 turns, 300 um, 12 um wide, 2 um space, met5 over met4 | 4 turns, 250 um, 8 um wide, 5 um space, TopMetal2 over TopMetal1 |
| L, current sheet (modified Wheeler, monomial, summation) | 6.229 nH (6.255, 6.302, 6.089) | 5.026 nH (5.041, 5.032, 4.813) |
| k of the halves | 0.757 | 0.722 |
| R at 27 C, 125 C, links included | 10.89, 14.01 ohm | 8.77, 10.94 ohm |
| Q = omega L / R at 27 C, 125 C | 8.77, 6.82 | 8.79, 7.05 |
| self-resonance | 7.50 GHz | 12.57 GHz |

The tests run the subcircuit in ngspice against the model's impedance, resistance at each corner
and temperature and self-resonance, and each spiral closed to the plan's tank capacitance in a
`.noise` run against 4kT Re{Z} (`tests/test_spiral.py`, `tests/test_tank_spiral.py`).

## Specification

A specification is one TOML file, read into frozen dataclasses by `kartank/spec.py`. The default,
`specs/ism_2g4.toml`, serves both kits. `kartank spec specs/ism_2g4.toml` printed:

| quantity | SKY130 | IHP SG13G2 |
|---|---|---|
| band (GHz) | 2.4 to 2.48 | 2.4 to 2.48 |
| supply (V) | 1.8 +/-10%, 1.62 to 1.98 | 1.2 +/-10%, 1.08 to 1.32 |
| temperature (C) | -40 to 125 | -40 to 125 |
| core current (mA) | at most 3 | at most 3 |
| area (mm2) | at most 0.3 | at most 0.3 |
| phase noise (dBc/Hz) | at most -105 at 1 MHz | at most -105 at 1 MHz |
| amplitude (mV) | at least 400, differential peak | at least 400, differential peak |
| load on each output (fF) | 50 | 50 |

The load key is the only one that may be left out (50 fF). The loader refuses an unknown or
missing key, a wrong type, a band whose low edge is not below its high edge, a zero or negative
limit, a kit that is not on this machine and a value outside the range the engine can size, and
each message names the key:

| key | range |
|---|---|
| `band.low_ghz`, `band.high_ghz` | 1.5 to 6 GHz, the band no wider than 20% of its centre |
| `supply.nominal_v`, `supply.tolerance_pct` | both supply ends inside the kit's core device range (1.62 to 1.98 V, 1.08 to 1.32 V) |
| `temperature.low_c`, `temperature.high_c` | -40 to 125 C, the span of the device tables |
| `current.max_ma` | above 0, at most 20 mA |
| `area.max_mm2` | above 0, at most 4 mm2 |
| `phase_noise.max_dbc_hz`, `phase_noise.offset_mhz` | -160 to -60 dBc/Hz, above 0 and at most 100 MHz |
| `amplitude.min_mv` | 100 to 2000 mV |
| `load.capacitance_ff` | 0 to 1000 fF |

The amplitude key gives the least differential peak. The sizing engine reads the specification,
and every bench places the load on both outputs.

## Device tables

`kartank tables [--kit KIT] [--jobs N]` runs ngspice sweeps of each kit's own models at tt, ss and
ff and at -40, 27 and 125 C, and prints a summary. The decks run through spicelib, one thread a
run, each in its own folder, with up to N runs at once. Each table is cached under
`build/<kit>/tables/` in a file named by kit, kind, corner and a hash of the kit's model files and
the deck, so a second call reuses it and a changed model file rebuilds it. A cache file that is
not valid JSON, lacks a field or carries hashes other than its name's is refused, never read.

| kind | device | holds |
|---|---|---|
| `mos` | pair (nfet_01v8 at L 0.15 um, sg13_lv_nmos at L 0.13 um) with 5 um and with 2.5 um fingers, tail (pfet_01v8 at L 0.5, 0.8 and 1 um, sg13_lv_pmos at L 0.5 and 1 um) | diode-connected Vgs sweep per um of width: Id/W, gm/Id, gds, Vdsat, cgg, cgs, cgd and the drain junction capacitance, looked up at a current density |
| `switch` | coarse switch, the pair's device | Ron W at Vds = 0 for gate at each supply end and nominal (linear between them), off capacitance per um at the drain over the tank's common mode |
| `varactor` | one unit (SKY130 nfet_01v8, 3 um, L 0.15 um, body on vss; IHP sg13_lv_pmos, 4 fingers of 2.5 um, L 0.13 um, well on vdd) | C, series R and Q at 2.44 GHz against vtune, the tank node's voltage at the gate (0 to 2.0 V on SKY130, 0 to 1.4 V on IHP, so that the engine can average a unit over the whole swing) and (IHP) vdd |

Some choices the engine must know:

- gm and gds are taken at the terminals, by differences of the same sweep 1 mV apart. On SKY130
  the diffusion resistance sits outside the BSIM4 device, whose own gm reads 1.7% high.
- The capacitances include the gate overlap, which neither model family counts in its op-point
  cgg, cgs and cgd.
- The stock SKY130 models carry no channel resistance, so the varactor's loss comes from the
  model's NQS option (`acnqsmod=1`), which changes its C by 0.03% at most. The IHP varactor's C is
  taken at `rfmode=0`, which the benches simulate, and its loss at `rfmode=1`, whose C (7 to 23%
  higher) the table keeps for the engine's band margin.
- The IHP model does not scale a varactor's C and loss in proportion to its finger count (per
  finger at tt, 27 C, vtune 0: 2.44 fF and Q 290 with 1 finger, 2.06 fF and Q 184 with 4), so the
  bank must repeat the 4-finger unit with `m`.
- The threshold rises as a finger narrows, so the pair is swept with 5 um and with 2.5 um fingers,
  and the engine reads it at its own finger width, each column linear in 1/W between the two and the
  current in its logarithm. At ff, 27 C and 19 uA/um, Vgs is 0.754 V with
  5 um fingers and 0.782 V with 2.6 um ones. With the 5 um table alone the engine had read 5.2% more
  gm than `kartank bias` for 2.6 um fingers, and, in schematic runs of the tank bench at 27 C, put
  `ctap` 15 to 37 mV below the bench's. For two 3.21 um fingers at tt, 27 C and 19 uA/um, an ngspice
  operating point read 0.8132 V, the interpolation 0.8137 V and the 5 um table alone 0.8094 V
  (`tests/test_tables_finger.py`).
- SKY130's ff model is not the low-resistance corner when hot: at 125 C its switch Ron W is
  1117 ohm um at a 1.8 V gate against 1050 at ss, so the engine takes the worst over all corners.

On a fresh clone limited to 2 cores, `kartank tables --jobs 2` built the 27 tables of each kit in
2 min 24 s of wall time: 261 core-seconds on SKY130 and 12 on IHP, about 4.6 core-minutes in all.
Loading the SKY130 model library takes about 9 s of each SKY130 run. A second call reused all 54
tables in 2.1 s.

One entry of each kind was compared with a plain ngspice run written apart from the table code, at
tt and 27 C (`tests/test_tables_second.py`, `tests/test_tables_varactor.py`):

| entry | SKY130 table | second run | IHP table | second run |
|---|---|---|---|---|
| pair gm (S), ac run, 10 um at Vgs = Vds = 0.8 V (SKY130), 0.6 V (IHP) | 2.0287e-3 | 2.0287e-3 | 2.4858e-3 | 2.4858e-3 |
| pair cgg (fF), ac Im(Y)/omega | 12.332 | 12.261 | 14.163 | 14.163 |
| switch Ron (ohm), 10 um at the nominal gate, op at 1 mV | 75.822 | 75.878 | 62.137 | 62.179 |
| switch Coff (fF), 10 um, slow drain ramp | 3.9969 | 3.9976 | 6.5937 | 6.6175 |
| varactor C (fF), slow gate ramp | 2.6044 | 2.6044 | 12.621 | 12.621 |
| varactor Q at 2.44 GHz, own ac deck | 234.91 | 234.91 | 117.17 | 117.17 |

The varactor points are vtune 0.297 V at a 0.7 V common mode (SKY130) and vtune 0.99 V at 0.5 V
with vdd 1.2 V (IHP). The SKY130 cgg differs by 0.58% because the op-point value does not see the
diffusion resistance outside the device.

## Sizing engine

`kartank size SPEC [--kit KIT] [--core FILE]` sizes every kit that the specification lists from the
device tables (built first where missing) and the spiral model, prints the sizes and a table of
the twelve points, and writes `build/<kit>/sizing.json`. With `--core` it also writes the core
parameters that the layout reads, once every kit is sized. `make size` does both for
`specs/ism_2g4.toml`. The engine is `kartank/sizing.py`; it works in this order:

1. Spiral. Octagonal spirals on a grid (2, 4 and 6 turns, outer size, width; 2 um spaces on
   SKY130 and 5 um on IHP, for TM2.bR) inside the area limit, whose oxide capacitance and load take
   at most half of the tank capacitance at the top band edge and whose own resonance lies above
   twice that edge. The IHP outer size stays at 360 um or less (GFil.i). They are tried in order of
   their Rp at 125 C and the high metal corner.
2. Tail current, from the least that the amplitude row asks for with that spiral, upward in steps
   of two mirror units. The tail mirror takes the longest tail length of the tables, wide enough
   for a Vdsat of 0.2 V at ss, -40 C. The pair is the narrowest that meets gm Rp >= 3 at ss, 125 C,
   the low supply and the high metal corner, and the headroom rule at zero swing at ss and the low
   supply, hot and cold, with the lift I Rs where the pair sits on Rs.
3. Banks. Every bank of a grid (4 to 300 varactor units a side, a square MIM of 4 to 30 um per
   coarse unit, the switch wide enough for an on-state Q of 15, 30 or 60) is checked at once at
   all twelve points with vtune from 0 to that point's vdd. The end codes must reach past each band
   edge by the margin below, and adjacent codes must overlap by 30% of their step. The points are
   taken one after another, each judging only the banks that the points before it left standing.
   Banks whose supply pushing at the middle of the band stays under 20 MHz/V come first, but
   pushing is a stretch row and never empties the choice. Of the banks that pass, the engine takes
   the one whose least Rp inside the band is closest to its greatest Rp anywhere, because the
   amplitude row is judged at the first and the oxide stress at the second. Where no bank reaches
   past both edges at every point, the one that falls least short is taken, and the band rows
   report it.
4. Steps 2 and 3 repeat until the pair and the swing settle, and then every row is judged.
5. On SKY130 each spiral and current is sized twice over: first with the pair's sources on vss, then
   with the least Rs that keeps the running stress under its target, and steps 2 to 4 run again with
   Rs in place, so the banks and the pair see the lifted common mode. The trickle is sized last (see
   "Trough lift on SKY130").

The band margin at each point is the sum of the engine's prediction error (0.5% on SKY130 and 1% on
IHP, set from the second checks below, the IHP one covering how the switches will be drawn), half the disagreement between the current-sheet
inductance and the segment-summation method (1.07% for the sized SKY130 spiral, 1.37% for the IHP
one) and 1%, plus the frequency shift between the varactors' two model settings (up to 5.2% on
IHP from `rfmode`, 0.01% on SKY130 from `acnqsmod`).

The tank at each point holds the spiral model at that point's metal corner and temperature, the
pair's capacitance (each cgd between the nodes) and, for gm Rp, its gds, the varactor bank, the
coarse bank (each unit a MIM in series with a switch, its floating node tied to `ctap` through
100 kohm on IHP and 400 kohm on SKY130), the specification's load on both outputs and, on SKY130, the
wiring of the tank nets from the last extraction of the core (see "Wiring of the tank nets" below). MIM values come from the kit's model files
at the capacitance corner that signoff pairs with each process (ss high, ff low), the switch's Ron
and off capacitance from the tables. The engine predicts two frequencies. The ac resonance takes
the varactors at the en-high operating point, where `ctap` sits at the pair's Vgs at half the tail
current, raised by the body effect of the sources on Rs, plus I Rs. The running frequency averages each varactor over
its node's swing about the running `ctap` (the describing function's sin^2 weight), and serves the
band check. The amplitude is where the tank's loss takes the pair's fundamental current, computed
over a cycle from the pair's table with its triode region and reverse conduction, and `ctap` is
where each side carries half the tail current on average. Phase noise follows the stated tank
model with F = 2 at the least amplitude inside the band.

This describing function is tabulated once for each pair width and tail current on each corner's
table: the fundamental current and the running `ctap` at amplitudes 10 mV apart, solved 200 at a
time as far as the lookups reach. An amplitude is read where the tank's loss first overtakes the
fundamental, interpolated between two nodes. Against the direct root search it agrees within
0.43 mV in amplitude and 0.04 mV in `ctap` over 180 random cases on each kit (all twelve points,
Rp from 200 ohm to 3 kohm), and `tests/test_describing.py` holds 1 mV and 2 mV between the nodes.
An amplitude past four times the point's supply, which the direct search does not bracket, is
refused. Within a point, the amplitude over the tuning states is still read from seven values of
Rp spaced evenly in log Rp and interpolated, as before, so that the designs stay the same. That
interpolation is optimistic by a few millivolts: for the committed SKY130 design, reading every
state from the table instead gave 440.1 mV for the least amplitude inside the band (443.9 mV with
the seven values) and 1.996 V for the stress (1.994 V), in a throw-away run of the same engine.

Each row is binding (a row of the specification, or the engine's rule behind one), own (the
project's own rows) or stretch:

| row | kind | holds | limit |
|---|---|---|---|
| `band_low`, `band_high` | binding | the frequency reached past each band edge at the point with the least reach beyond its margin | the edge less or plus the margin |
| `code_overlap` | binding | least overlap of adjacent codes over their step | 0.3 or more |
| `gm_rp` | binding | gm of one side times the least start Rp inside the band, with the pair's gds, at ss, 125 C and the low supply; the pair is sized for 6% more, a margin for the tables' gm against `kartank bias` | 3 or more |
| `headroom` | binding | vdd - Vgs(I/2) - I Rs - Vdsat(tail) at zero swing | 0.05 V or more |
| `amplitude` | binding | least differential peak inside the band | the specification's, plus 10% |
| `phase_noise`, `core_current`, `area` | binding | as the specification states; the area is the spiral with its 20 um clearance and a 120 um strip for the core, an allowance until the whole oscillator is drawn | |
| `oxide_stress` | own | largest voltage between two terminals of the pair, a varactor (gate to vtune at both rails, and to its well on IHP) or an off switch | 1.98 V on SKY130, 1.6 V on IHP |
| `switch_trough` | own | lowest floating node of an off switch | -0.3 V or more |
| `disabled_level` | own | the tank with `en` low and every coarse unit on (SKY130) | 0.25 V or more |
| `oxide_stress_startup` | own | largest stress after either `en` edge with vtune at vdd and every coarse unit on (SKY130) | 1.98 V |
| `pushing` | stretch | df/dvdd at 27 C and the nominal supply, middle of the band | 20 MHz/V or less |

The engine always writes its best design. It tries spirals in order and tail currents upward, and
takes the first design that meets every row, stretch rows included. Once a design meets every
binding row, it tries three more spirals. It then writes the design with the least shortfall on
the binding rows, then on the own rows, then on the stretch rows, each shortfall taken as a share
of its limit. Each row it predicts unmet is printed in the specification's terms, with its figure,
point, limit and kind, for example

```
pushing: 60.59 MHz/V at tt 27 C 1.2 V, at most 20 MHz/V (stretch)
```

and `sizing.json` lists the same lines under `unmet`, beside the rows the engine can't predict,
which signoff judges (`left_to_signoff`: resonance agreement, noise cross-check, mismatch, the
start-up transient, tuning sense, jitter, and on IHP the stress at the enable edges). `kartank size` exits with
3 where a binding or own row is predicted unmet, after writing every design and, with `--core`,
the core file, and `make size` reports that status and goes on. A stretch miss alone exits with
0. The netlist and layout writers judge nothing, so a deliberately weakened sizing output still
builds. The one exception is a pair finger narrower than the pair row's three tracks, which the
layout can't draw (`kartank:miss:quarter_width_pair_layout`). A specification whose current leaves
no tail current beside the reference is refused, naming `current.max_ma`.

### Wiring of the tank nets

The SKY130 banks add about as much wiring to each tank node as the load does, so the engine counts
it from the layout (the plan's step 5). `kartank wiring` (`kartank/wiring.py`) reads the core's merged
extraction and writes `params/wiring.toml`, whose first line names its generator and which the engine
reads. Each figure is the mean of the `outp` and `outn` sides, which must agree within 2%, and is held
per unit of what it grows with, so the engine scales it with the bank it sizes:

| key | holds |
|---|---|
| `tank_ff` | a tank node to every net but vtune, the other tank node and its floating nodes |
| `varactor_ff` | a tank node to vtune, for each varactor unit (this wiring lies in the varactor fingers) |
| `between_ff` | `outp` to `outn` |
| `plate_ff` | a tank node to a coarse unit's floating node, beside the MIM, per um of the MIM's side |
| `node_ff`, `switch_ff` | a bit's floating node to every other net: a share for the bit's routing, and one for each unit per um of its switch width, split by a straight line over the bits' 1, 2 and 4 units (each bit within 10% of the line) |

No target closes this loop: after a change of the core's layout, `make wiring` builds and extracts
the core and rewrites the file, `make size` sizes again, and the two steps repeat while the core's
sizes change. Starting from the bank of the first layout (156 varactor units a side, 5.5 um MIM
units, 19.66 um switches), the engine's bank moved to 84 units, 5 um and 32.8 um, then to 76 units,
6 um and 46.5 um, and the extraction of that bank gave wiring from which the engine wrote the same
core parameters again. The committed `params/wiring.toml` comes from that last build:

| | fF |
|---|---|
| each tank node, without vtune | 37.32 |
| each tank node to vtune, 76 units | 18.81 |
| between the tank nodes | 2.25 |
| beside the MIM units of bits 0, 1 and 2 | 4.20, 8.40, 16.81 |
| on the floating nodes of bits 0, 1 and 2 | 17.98, 28.56, 49.73 |

The tank nodes' own share comes to 30.3 fF between them, against 25 fF for the specification's two
50 fF loads, and the plates and floating nodes add to each coarse unit. `tests/test_wiring.py` compares
the committed file with one written from a fresh extraction of the committed core.

### Trough lift on SKY130

Without Rs the cold fast SKY130 tank is voltage-limited when the weak corner reaches its amplitude,
and its trough sits at the pair's sources. For the committed spiral and current, sized with the
sources on vss, the engine predicts 2.004 V across the varactors at ff, -40 C, 1.98 V with vtune at
the rail, over the 1.98 V rating (`without_lift` in `sizing.json`). The engine therefore models the
pair over Rs and sizes it:

- Rs is `segments` parallel pieces of sky130_fd_pr__res_high_po_5p73, the widest fixed width of the
  kit's high-resistance poly, at lengths of 0.51 um or more. The kit's generator allows 0.5 um, but
  draws a body there that Magic's full DRC flags (poly.1a); 0.51 um is clean. The kit files on this
  machine hold no current-density rule for its poly resistors, so no width is derived from one; at
  0.8 mA the three 5.73 um segments carry 0.047 mA per um of width.
- Its value at each point comes from the kit's own subcircuit and parameter files
  (`kartank/kits/sky130.py`): a head term over the effective width and a body term over the
  effective length with the body's temperature coefficients, at the resistor corner that signoff
  loads with the process (high at ss, low at ff) and the process's poly shift.
- The describing function over Rs takes the source at each phase of the cycle where Rs carries the
  pair's whole current at that instant, with `ctap` held steady by the tank's common-mode
  capacitance, and `ctap` where that current's mean is the tail current. The source is near its
  highest at the trough, which a mean source voltage misses, and the body effect raises the pair's
  threshold with the source (from a copy of the pair in the tables with its body 0.2 V below its
  source, carried to other biases by the square-root law). This table is solved at amplitudes 20 mV
  apart.
- Rs is sized for the least lift whose greatest running stress stays under 1.98 V less the tail
  current times the spread of Rs between its nominal and its low corner. Each resizing moves Rs by
  the excess over that target at the worst point, one for one with I Rs, up to four times, and the
  least Rs that meets the target is kept; because the banks are chosen again each time, the stress
  moves by a few millivolts between resizings.
- The trickle PMOS is L 4 um, with fingers 3.2 um wide (the enable row's four tracks). The engine
  takes the fewest fingers that hold the disabled tank at 0.25 V or more at every point with every
  coarse unit on, against the pair's leakage (from the table, extended below its first row along its
  subthreshold slope, with the sources on Rs) and the bias resistors through the on switches. Those
  are raised to 400 kohm a unit on SKY130 for it, so all seven units on both sides draw 3.5 uA per
  0.1 V of tank.
- The rising `en` edge is a transient of the common mode in the engine: the trickle stops, the
  reference current pulls the mirror gate down from vdd until the tail conducts, the falling gate
  couples into `ctap` through the tail's gate-to-drain capacitance, and the pair's leakage and the
  bias resistors drain the tank meanwhile. The falling edge starts from the running state of the
  same code and vtune: the tail stops at once, its gate's rise and the trickle's gate couple into
  `ctap`, and the pair drains the common mode while the swing decays by the envelope equation of the
  describing function. Both run with vtune at vdd on the code with every unit on, in steps of 20 ps.

The committed design, from `make size` (`build/sky130/sizing.json`):

| point | Rs (ohm) | mean source (V) | trough (V) | stress (V) | disabled tank (V) | stress after en rises, falls (V) |
|---|---|---|---|---|---|---|
| tt -40 C 1.62 V | 34.9 | 0.028 | 0.028 | 1.592 | 0.463 | 1.307, 1.365 |
| tt -40 C 1.98 V | 34.9 | 0.028 | 0.028 | 1.952 | 0.656 | 1.674, 1.730 |
| tt 125 C 1.62 V | 36.4 | 0.029 | 0.233 | 1.387 | 0.452 | 1.243, 1.159 |
| tt 125 C 1.98 V | 36.4 | 0.029 | 0.233 | 1.747 | 0.535 | 1.558, 1.470 |
| ss -40 C 1.62 V | 39.4 | 0.032 | 0.097 | 1.523 | 0.440 | 1.260, 1.160 |
| ss -40 C 1.98 V | 39.4 | 0.032 | 0.096 | 1.884 | 0.686 | 1.468, 1.526 |
| ss 125 C 1.62 V | 41.1 | 0.033 | 0.418 | 1.202 | 0.470 | 1.220, 1.134 |
| ss 125 C 1.98 V | 41.1 | 0.033 | 0.418 | 1.562 | 0.562 | 1.525, 1.418 |
| ff -40 C 1.62 V | 30.3 | 0.024 | 0.010 | 1.610 | 0.480 | 1.516, 1.566 |
| ff -40 C 1.98 V | 30.3 | 0.024 | 0.010 | 1.970 | 0.619 | 1.882, 1.929 |
| ff 125 C 1.62 V | 31.5 | 0.025 | 0.119 | 1.501 | 0.431 | 1.269, 1.254 |
| ff 125 C 1.98 V | 31.5 | 0.025 | 0.119 | 1.861 | 0.506 | 1.592, 1.619 |

The trickle draws 2 x 3.2 um of PMOS current while `en` is low (about 31 uA at tt, 27 C, 1.8 V
from its table row), which is the disabled core's current besides the reference. The lift costs
headroom (0.516 V least, against 0.549 V for the same spiral and current without Rs), while the
least amplitude inside the band came out at 490 mV with Rs against 476 mV without, because the banks
are chosen again with the lifted common mode (104 varactor units and 19.66 um switches without Rs,
76 units and 46.46 um with it).

### Second checks

Each kind of figure the engine reports was compared at one point with a second simulation, by
`tests/test_sizing_second.py` on the designs sized in the same session. The check decks
(`kartank/check_decks.py`) load the process corner with the passive corner that signoff loads beside
it (on SKY130 the high resistor and capacitor parameters at ss and the low ones at ff), place Rs and
the trickle where the design has them, the enable switch with `en` driven, and drive vtune through
10 kohm with 100 pF on the node, a time constant of 1 us that holds the node at its operating-point
value within a millivolt or so over every run. The ac checks run the sized tank at tt, 125 C and the
low supply, code 3 and vtune at half the supply, with the kit's devices, the spiral model and the
load: without the pair and `ctap` held at the operating point's voltage, the same with the
varactors' loss settings for the bandwidth, and with the pair fed by an ideal tail source. The
transient runs the sized oscillator with its tail mirror at tt, 27 C and the nominal supply, code 3
and vtune at half the supply. On SKY130 the decks hold the wiring of `params/wiring.toml` as the
engine counts it. The figures below come from a throw-away script that ran the same comparisons on
the committed design, sized afresh from the committed tables and wiring:

| figure | SKY130 engine | SKY130 second | IHP engine | IHP second | tolerance |
|---|---|---|---|---|---|
| tank f0 without the pair, ngspice ac (GHz) | 2.4149 | 2.4209 | 2.5773 | 2.5848 | 1% and the prediction error |
| tank f0 with the pair (GHz) | 2.3326 | 2.3303 | 2.4982 | 2.5074 | 1% and the prediction error |
| tank Q, loss settings, from the -3 dB bandwidth | 5.78 | 5.80 | 11.11 | 10.94 | 10% |
| gm Rp at ss, 125 C, low supply, `kartank bias` | 3.239 | 3.246 | 3.201 | 3.194 | 5% |
| headroom (V), least of the two ss points, `kartank bias` | 0.516 | 0.513 | 0.199 | 0.196 | 10% |
| running frequency, transient (GHz) | 2.3451 | 2.3511 | 2.4750 | 2.4805 | 2% |
| differential amplitude, transient (mV) | 780 | 778 | 919 | 961 | 20% |
| mean ctap, transient (V) | 0.652 | 0.664 | 0.477 | 0.487 | 50 mV |
| pushing at tt, 27 C, two transients 50 mV either side of the nominal supply (MHz/V) | -0.22 | -0.38 | 13.49 | 10.81 | 50% on IHP, 0.5 MHz/V on SKY130 |

Every comparison holds on both kits. Two SKY130 comparisons failed on the design before this one, and
both now hold. The gm check failed because the tables' 5 um fingers read 5.2% more gm than the pair's
2.6 um fingers in `kartank bias`, which the pair read at its own finger width mended. The pushing check
failed at code 0 and vtune 0.225 V, where the engine read +1.80 MHz/V and the transients -1.74 MHz/V;
at the new design's middle of the band (code 2, vtune 1.575 V) both are small and of one sign. The IHP
f0 error depends on how the coarse switches are drawn:
with each switch in one finger instead of 5 um fingers, the same check read 0.9% low. The phase
noise figure comes from the stated tank model, whose own checks are in "Tank and spiral models".

The trough lift has its own checks at ff, -40 C, 1.98 V, where the stress is greatest. Two running
transients take vtune at the rail on the code whose predicted trough is lowest (code 1) and vtune at
0 on the code of the largest predicted amplitude (code 0); a transient of both `en` edges (en rises
at 5 ns and falls at 120 ns, 180 ns in all) takes vtune at vdd with every coarse unit on; an
operating point of the sized Rs runs on the kit's models. From a run of those comparisons on the
committed design:

| figure | engine | second | tolerance |
|---|---|---|---|
| running, vtune 1.98 V (code 1): trough (V) | 0.0002 | 0.0170 | 30 mV |
| running, vtune 1.98 V: mean source (V) | 0.0241 | 0.0242 | 30 mV |
| running, vtune 1.98 V: stress (V) | 1.9798 | 1.9630 | 30 mV |
| running, vtune 1.98 V: amplitude (mV), frequency (GHz) | 1252, 2.5973 | 1245, 2.5849 | 20%, 2% |
| running, vtune 0 (code 0): trough (V) | 0.0086 | 0.0182 | 30 mV |
| running, vtune 0: mean source (V) | 0.0242 | 0.0242 | 30 mV |
| running, vtune 0: stress (V) | 1.2302 | 1.2204 | 30 mV |
| running, vtune 0: amplitude (mV), frequency (GHz) | 1222, 2.5341 | 1201, 2.5179 | 20%, 2% |
| disabled tank, en low (V) | 0.6191 | 0.6283 | 30 mV |
| lowest node after en rises (V), the running trough of that state | 0.0975 | 0.1100 | 30 mV |
| lowest node after en falls (V) | 0.0507 | 0.0740 | 30 mV |
| stress after en rises, falls (V) | 1.882, 1.929 | 1.870, 1.906 | 30 mV |
| Rs at ss, -40 C and 125 C (ohm) | 39.441, 41.057 | the same within 0.1% | 0.1% |
| Rs at ff, -40 C and 125 C (ohm) | 30.283, 31.497 | the same within 0.1% | 0.1% |

I Rs at tt, 27 C is also held against a hand calculation from the kit's values: 0.8 mA through
three segments of l 0.59 um, each 345.8312 ohm um over 5.8848 um of head and 325 ohm/sq over
0.837 / 5.729 squares of body with the temperature coefficients from 30 C, is 28.31 mV. The
engine's troughs and falling edge are lower than the transients', so its stress errs high. Its
falling edge sits 23 mV under the transient's, inside the 30 mV of the checks.

### Sized designs

`make bench-size` sizes the default specification on one core from cached tables and prints, for
each kit, the CPU seconds of the search beside the designs tried (`BENCH_CORE` picks the core).
Two runs of it on core 7 of the 8-core machine, while a pytest run used another core, took 36.8 and
37.5 s for SKY130 (2 designs tried) and 1.2 and 1.2 s for IHP (1 design). Before the trough lift the
same target took 6.0 and 5.6 s for SKY130. Each SKY130 candidate is sized once without Rs and up to
four times with it, and the describing function over Rs solves its source at every phase. In a run of
the sizing before the banks' wiring was counted, under the Python profiler (64 s in all), 265 such
tables, one for each pair width, current and Rs at each corner, took 39 s, and the enable edges of
the chosen design 11 s.

| | SKY130 | IHP SG13G2 |
|---|---|---|
| spiral | 6 turns, 270 um outer, 8 um wide, 2 um space, 10.97 nH | 6 turns, 360 um outer, 10 um wide, 5 um space, 13.45 nH |
| tail current | 0.8 mA, 0.9 mA from vdd | 0.5 mA, 0.6 mA from vdd |
| pair, each side | 4 x 2 x 3.21 um, L 0.15 um | 4 x 2.94 um, L 0.13 um |
| common-source resistor | 3 x 5.73 x 0.59 um, 30.3 to 41.1 ohm | none |
| trickle with `en` low | 2 x 3.2 um, L 4 um | none |
| varactors, each side | 76 units of 3 um, L 0.15 um | 28 units of 4 x 2.5 um, L 0.13 um |
| coarse unit, 1, 2 and 4 a side | 6 um MIM (75.6 fF), 46.46 um switch, 400 kohm bias | 4.5 um MIM (31.1 fF), 14.56 um switch, 100 kohm bias |
| wiring of the tank nets | from the extraction (`params/wiring.toml`) | not counted yet |
| tuning sense | rises with vtune | falls with vtune |
| least slack past the band margin, below and above | 10.2% (ff, -40 C, 1.62 V), 0.10% (ss, 125 C, 1.98 V) | 1.07% (ff, -40 C, 1.08 V), 0.72% (ss, 125 C, 1.08 V) |
| gm Rp at ss, 125 C, low supply | 3.24 | 3.20 |
| headroom, least | 0.516 V (ss, 125 C, 1.62 V) | 0.199 V (ss, 125 C, 1.08 V) |
| least amplitude inside the band | 490 mV (ss, 125 C, 1.62 V) | 500 mV (ss, 125 C, 1.08 V) |
| phase noise at 1 MHz, worst | -110.7 dBc/Hz | -113.0 dBc/Hz |
| oxide stress running, worst | 1.970 V (ff, -40 C, 1.98 V) | 1.363 V (ff, -40 C, 1.32 V) |
| oxide stress after the `en` edges, worst | 1.929 V (ff, -40 C, 1.98 V) | left to signoff |
| pushing, worst | 0.25 MHz/V, the engine's figure at ss, 27 C, 1.8 V, code 1 and vtune 0.9 V (0.22 MHz/V at tt, code 2 and vtune 1.575 V, a state that runs below the band after extraction). Pushing at 2.44 GHz after extraction is not measured yet. | 14.1 MHz/V |

Every point of both kits reaches past 2.40 and 2.48 GHz with its margin, and the engine predicts every
row met on both kits. These are the engine's predictions, not measurements. After extraction the
SKY130 core falls short of 2.48 GHz at ss, 125 C, because the engine leaves out the drawn source and
drain junctions of the extracted devices and the bias resistors' capacitance to the substrate, so
`signoff/pending` lists `band_high`.

The SKY130 design changed with the wiring of its banks and with the pair read at its own finger width.
The IHP pair moved from 2.92 to 2.94 um fingers with the second; the rest of the IHP design is the one
sized before. The spirals differ from the geometry in `params/spiral.toml`, which is the plan's hand
spiral that the model section above describes; the engine takes only its drawing settings (leads, via
landings, link), and its own spiral is recorded in `sizing.json` for the spiral layout to come.

Before the trough lift the SKY130 design (a 4-turn, 370 um spiral at 0.8 mA with 232 varactor units
a side) predicted 1.994 V at ff, -40 C, 1.98 V. Four attempts within that circuit (bank choice,
margins, a longer pair, and a transient of the design) stayed between 1.98 and 2.04 V, which is why
the plan added Rs and the trickle.

The engine does not yet count the wiring of the IHP tank nets, whose banks are not drawn, and the
running frequency's prediction error is not measured until the tuning bench exists. `signoff/pending`
holds both.

## Benches

`kartank benches` writes each kit's spiral model and bench decks from the engine's record
`build/<kit>/sizing.json`, and `make build-sky130` runs it after the core and its merged extraction.
A build without a record runs `make size` first. Only SKY130 has benches so far, because only its
core holds the banks.

| file | holds |
|---|---|
| `build/sky130/spiral_model.spice` | `kartank_spiral_model` (ports la, lb, lc) of the engine's spiral, which signoff attaches through `[spice] include`; no default for `metal_res` or `metal_cap` on its subcircuit line |
| `build/sky130/benches/tank.sp` | the tank bench |

Every bench instantiates `kartank_core` by name, so signoff replaces it with the merged extraction,
and places `kartank_spiral_model` between `outp`, `outn` and `ctap`. It puts the specification's
load (50 fF) on both outputs, feeds vdd and `en` from `{vdd}`, sets each band bit to 0 or `{vdd}`,
drives vtune from a source through 10 kohm with 100 pF on the node (a 1 us time constant, long beside
every run, so the node holds its operating-point value, and a short on vtune pins the node instead
of stopping ngspice) and sinks the 0.1 mA reference from `ibias` with a current source. Every deck
sets `num_threads=1`.

| bench | state and analysis | prints |
|---|---|---|
| tank | `en` high, the code and vtune nearest the middle of the band at tt, 27 C (from `sizing.json`); ac of the differential impedance from 1 A between the outputs, 1.2 to 4 GHz in 2 MHz steps, at the DC operating point; two spare copies of the spiral model for its resolved series resistance (la to lb at DC, lc open) and its oxide capacitance to substrate (all three ports driven together) | `f0_ghz`, `f0_error_pct`, `q_tank`, `rp_tank_ohm`, `spiral_r_ohm`, `spiral_c_ff`, `spiral_corner_error_pct` |

The tank bench's figures come from its post, `python -m kartank.measure tank` (`kartank/measure.py`).
It reads the impedance that the deck wrote with `wrdata` and the probes' values from the run folder,
takes the zero-phase frequency nearest the impedance peak (interpolated between points) and Q from
the -3 dB bandwidth of |Z|, and compares them with the engine's entry in `sizing.json` for the corner
that signoff names (`SIGNOFF_PROCESS`, `SIGNOFF_TEMP`, `SIGNOFF_VDD`, `SIGNOFF_METAL_RES`,
`SIGNOFF_METAL_CAP`). `f0_error_pct` is the magnitude of the error of the measured resonance against
the engine's ac prediction at the same state. `spiral_corner_error_pct` is the larger of the errors of
the resolved resistance and capacitance against the engine's at the same corner, so a lost or swapped
`metal_res` or `metal_cap` fails it. A missing or garbled output file, a missing corner variable or a
corner that the record does not hold makes the post exit with 1 and print nothing, which fails every
row on the bench.

## Merged extraction

signoff simulates each cell's `extracted` netlist. Magic's "c" netlist of the SKY130 core holds one
device per finger (375 MOS fingers with the committed banks), so `kartank extract --kit sky130` (run by
`make build-sky130`) runs `signoff extract` on the core, keeps Magic's netlist as
`build/sky130/kartank_core_full.spice` and writes `build/sky130/kartank_core_merged.spice`, which the
cell's `extracted` names. `kartank/extract.py` reads every line of Magic's netlist and refuses one it
does not understand, naming its line number. Fingers of one model and length with the same gate and
body, whose drain and source are the same two nets in either order, are merged into one instance.
Every wiring capacitor is kept as written, and each resistor and MIM stays a line of its own (the kit's
resistor subcircuits ignore a multiplier).

The merged instance keeps the finger width and counts the fingers with both `m` and `mult`, its
diffusion areas and perimeters the group's sums over the count. This differs from the plan, which
sums W and the finger count into one device, for two measured reasons:

- ngspice chooses the SKY130 model bin by the instance's `w`, so a summed W moves the device into
  another bin. Four 2.6 um fingers drew 443.5 uA, the same as `m=4`, while `w=10.4 nf=4` drew 495.5 uA.
- The models scale mismatch by 1/sqrt(l w mult), and `m` does not set `mult`. Over 300 samples of the
  kit's mismatch at tt, the merged form spread 0.979 (nfet) and 1.027 (pfet) times its eight fingers,
  `m` alone 2.70 and 2.92 times, and the summed W with `nf` 0.72 and 1.09 times.

netgen's SKY130 set-up drops `mult`, and LVS matches the merged netlist. 100 ns of the oscillator at
tt, 27 C, 1.8 V (the oscillator deck of `tests/test_extract.py`, kicked at the start, code 4, vtune
0.45 V), each run alone on one core of this machine, took:

| core netlist | devices | CPU time | frequency | amplitude |
|---|---|---|---|---|
| schematic (no wiring) | 15 MOS lines, 31 resistors and MIMs | 33.2 s | 2.3978 GHz | 794.9 mV |
| Magic's "c" netlist | 375 fingers, 31 resistors and MIMs | 198.2 s | 2.2352 GHz | 685.1 mV |
| merged | 15 MOS lines, 31 resistors and MIMs | 34.5 s | 2.2352 GHz | 685.1 mV |

The merge removes the cost of the fingers. The 14 bias resistors remain: the kit's
res_xhigh_po model evaluates a voltage-dependent body in every time step, and in a 20 ns run of the
156-unit bank the same run took 9.4 s with them and 2.0 s with them left out. The transient benches
will have to answer for that cost. `signoff extract` refuses to run
while a cell's `extracted` file is missing or is not yet the layout's, and that file is what the run
makes, so the extraction reads a copy of the configuration without its `extracted` line. Where the
layout does not match its schematic, `signoff extract` writes nothing; `kartank extract` then exits
with 4 and leaves no netlist, and `make build-sky130` reports it and goes on, so that a planted layout
fault fails signoff's lvs instead of the build. Any other failure stops the build.

## Sign-off

`signoff/vco_sky130.toml` and `signoff/vco_ihp.toml` include the locked limits of their kit and list
`kartank_core` with its layout, schematic and LEF; the SKY130 core's `extracted` is the merged
netlist. Besides the locked rows, each holds the own rows `tuning_sense`, `code_overlap` (adjacent
codes overlapping by at least 0.3 of their step, as the engine sizes them), `oxide_stress` and
`oxide_stress_startup` at every corner and point, whose benches do not exist yet, so they stand on
`signoff/pending`. The oxide rating is 1.98 V on SKY130 (the 1.8 V devices' supply plus 10%, since the
kit holds no machine-readable limit) and 1.6 V on IHP (the least of the lv MOS models' VGS_MAX,
VGD_MAX and VGB_MAX, which the kit module reads).

The SKY130 configuration also runs the tank bench (with the spiral model through `[spice] include`)
at the three locked corners (tt, ss and ff at 27 C and 1.8 V), where the locked row
`resonance_agreement` (at most 5%) and the own row `spiral_corner` (at most 1%) are judged, and an
own goal holds the worst `f0_error_pct` over the corners (the run's `spec.resonance_agreement`) at 2%,
because the band has only 40 MHz on either side of its centre. A full run of
`signoff run signoff/vco_sky130.toml` on two cores (`taskset -c 0,1`) printed:

| corner | f0_ghz | engine's ac prediction (GHz) | f0_error_pct | q_tank | spiral_corner_error_pct |
|---|---|---|---|---|---|
| tt | 2.3904 | 2.4344 | 1.81 | 4.07 | 3.6e-5 |
| ss | 2.2939 | 2.3400 | 1.97 | 5.04 | 3.0e-5 |
| ff | 2.4695 | 2.5093 | 1.58 | 3.50 | 1.6e-5 |

The extracted tank resonates 1.6 to 2.0% below the engine's prediction, inside the 2% goal but close
to it. The engine counts the extracted wiring, and the rest of the error has not been split into its
parts yet. Two parts it leaves out are known: the extraction gives each finger its drawn source and
drain areas and perimeters, which the tables' devices are swept without (the coarse switches' drains
sit on the floating nodes, the pair's on the tank), and each bias resistor has its own capacitance to
the substrate in the kit's model. In a schematic run of the same bench (no wiring, before the banks'
wiring was counted) the bias resistors alone moved the resonance 0.3% down against ideal 400 kohm
resistors.

The planted faults live in `tests/faults/`. The layout code is shared, so one patch serves both
kits, and each configuration rebuilds only its own kit:

| fault | patch | must fail |
|---|---|---|
| tail_drain_open | every drain on a ctap track is left off it: the tail output drains, and on SKY130 the trickle's | lvs, on each kit |
| guard_ring_spacing_cut | the pair ring's inner edge 0.2 um from the pair diffusion | drc, on each kit |
| varactor_control_grounded | vtune joined to vss in the layout (SKY130) | lvs |

The remaining specification rows stay open until the spiral and their benches exist.

## Files

| path | holds |
|---|---|
| `kartank/kits/` | one module per kit: device names, layers, rules and model set-up, read from the kit's files |
| `kartank/params.py`, `params/core.toml` | the core's sizes as the sizing engine wrote them, and their limits |
| `kartank/sizing.py`, `kartank/check_decks.py` | the sizing engine and its own ac and transient check decks |
| `kartank/netlist.py` | the schematic `build/<kit>/kartank_core.spice` |
| `kartank/benches.py`, `kartank/measure.py` | the spiral model and bench decks, and the benches' measurements run as their post |
| `kartank/extract.py`, `kartank/wiring.py`, `params/wiring.toml` | the merged extraction, and the tank nets' wiring that the engine reads from it |
| `kartank/bias.py` | the ngspice operating-point check |
| `kartank/spice.py` | the ngspice runner of own decks and their corner header |
| `kartank/study/`, `kartank/tank.py`, `doc/tank_model.rst` | the tank-model study and the stated tank and phase-noise model |
| `kartank/spiral.py`, `params/spiral.toml`, `doc/spiral_model.rst` | the stated spiral model and its subcircuit; the spiral file also holds the drawing settings (leads, vias, link) that the engine's spirals take |
| `kartank/spec.py`, `specs/ism_2g4.toml` | the typed specification and the default one |
| `kartank/tables.py`, `kartank/tables_varactor.py` | the device tables, their runner and cache |
| `kartank/layout/` | device generation, gdstk assembly and the LEF writer |
| `signoff/` | sign-off configurations, locked limits and the open-items list |
| `doc/design_review.rst` | the project's table of the design review findings |
| `study/` | short simulations behind the design review, such as the varactor tuning sense |
