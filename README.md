# kartank

kartank sizes a 2.4 GHz-band cross-coupled LC oscillator from one typed specification, writes its
SPICE netlists, GDS and LEF for SKY130 (and, in a later step, IHP SG13G2), and has the machine's
`signoff` command judge the layouts after extraction.

The oscillator is a top-biased NMOS cross-coupled pair. A PMOS current mirror feeds the centre tap
of a symmetric spiral, whose two ends are the tank nodes `outp` and `outn`. This version builds the
first central cell, `kartank_core` for SKY130: the pair with its dummies and guard ring, and the
tail mirror with its enable switch. The spiral, the varactor and coarse banks, the benches and the
sizing engine come later, and `signoff/pending` lists every part not built yet.

## Set-up

```
make          # creates .venv, installs the package, builds every kit's views into build/
make test     # pytest, then `signoff run` whole on every configuration, then prints signoff/pending
```

`.ci/run` installs the Debian packages it needs and calls `make test`. The Python dependencies
(numpy, scipy, sympy, gdstk, klayout, spicelib, pytest, matplotlib) all install from PyPI into
`.venv`, so none is replaced by a substitute.

### Tools the project needs

| tool | used for |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction, LEF, rebuilt views, planted faults and the specification table |
| Magic 8.3 | the kit's device generators (`magic::gencell`) |
| ngspice 45 | the operating-point check of the hand sizing (`kartank bias`) |
| Netgen, KLayout 0.30 | called by `signoff` |
| `$PDK_ROOT/sky130A` | the SKY130 kit: models, Magic set-up, layer map and DRC deck |

The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands on `signoff/pending`, which `make test` prints after the
runs. No release is cut while that list holds a row.

## kartank_core

| port | direction | function |
|---|---|---|
| outp, outn | inout | pair drains, the tank nodes |
| ctap | inout | tail drain, to the spiral's centre tap |
| en | input | high enables the tail current |
| ibias | input | reference current of 0.1 mA, sunk from the mirror's diode |
| vdd, vss | supply | 1.8 V core supply (1.62 to 1.98 V) and ground |

With `en` low the enable switch pulls the mirror gate (`ibias`) to vdd and no current reaches
`ctap`. Note that `ibias` sits one diode drop below vdd, which is 1.35 V at ss, -40 C (from
`kartank bias`, the `ref_vsg` value), so the reference sink must work down to about 0.27 V at the
low supply.

### Sizes

The sizes come from the hand sizing in `params/core.toml`, which the sizing engine will replace.
The loader (`kartank/params.py`) refuses a value past any of its limits and names the key.

| device | model | finger W x L (um) | fingers |
|---|---|---|---|
| pair, each side | sky130_fd_pr__nfet_01v8 | 5 x 0.15 | 4 units of 2 |
| dummies | sky130_fd_pr__nfet_01v8 | 5 x 0.15 | 4 of 1 |
| mirror reference | sky130_fd_pr__pfet_01v8 | 4 x 0.8 | 2 units of 4 |
| mirror output | sky130_fd_pr__pfet_01v8 | 4 x 0.8 | 50 units of 4 |
| enable switch | sky130_fd_pr__pfet_01v8 | 4 x 0.15 | 3 |

The pair is sized for gm Rp of at least 3 at ss, 125 C and the low supply against the plan's Rp of
450 ohm, and the tail for the headroom rule at zero swing,
vdd_min - Vgs(I/2) >= Vdsat(tail) + 50 mV at ss, -40 C. `kartank bias --kit sky130` runs ngspice on
the kit's models and printed:

| corner | temp (C) | vdd (V) | gm Rp | pair Vgs (V) | tail Vdsat (V) | headroom margin (V) | tail current (mA) | enable drop (mV) |
|---|---|---|---|---|---|---|---|---|
| ss | 125 | 1.62 | 4.63 | 0.872 | 0.291 | 0.457 | 2.461 | 35.9 |
| ss | -40 | 1.62 | 5.75 | 0.912 | 0.220 | 0.488 | 2.444 | 36.4 |
| tt | 27 | 1.8 | 5.35 | 0.855 | 0.248 | 0.697 | 2.475 | 28.3 |

The headroom margin is smallest hot, not cold, because the tail's Vdsat rises with temperature.
`tests/test_bias.py` holds gm Rp at the first point and the headroom rule at both ss points.

### Layout

`kartank build` writes the Magic Tcl script that calls the kit's device generators once for each
device kind, then places and wires the devices with gdstk:

- the pair as ABBA over BABA in two rows, with a dummy (gate, source and drain on vss) at each row
  end, inside a p+ tap ring on vss
- the mirror as four rows of 13 units with the two reference units at the array's centre, and the
  enable switch in a row of its own, inside an n-tap ring on vdd with n-tap bars after every second
  row (the kit's latch-up rule on the distance from p-diffusion to an n-tap)
- a metal1 strap left of each device that joins its gate contacts, metal2 tracks over each row, and
  one metal3 bus for each net, labelled as its port

The LEF (`lef/sky130/kartank_core.lef`, committed) is written from the same GDS: a pin for every
labelled port shape and an obstruction over all other metal. signoff's `rebuilt` check compares it
with the one just built.

## Sign-off

`signoff/vco_sky130.toml` includes the locked limits `signoff/vco_sky130.limits.toml` and lists
`kartank_core` with its layout, schematic and LEF. Its planted faults live in `tests/faults/`:

| fault | patch | must fail |
|---|---|---|
| tail_drain_open | the tail output drains are left off the ctap track | lvs |
| guard_ring_spacing_cut | the pair ring's inner edge 0.2 um from the pair diffusion | drc |

The specification rows stay open until the spiral, the banks and the benches exist.

## Files

| path | holds |
|---|---|
| `kartank/kits/` | one module per kit: device names, layers, rules and model set-up, read from the kit's files |
| `kartank/params.py`, `params/core.toml` | the hand sizing and its limits |
| `kartank/netlist.py` | the schematic `build/<kit>/kartank_core.spice` |
| `kartank/bias.py` | the ngspice operating-point check |
| `kartank/layout/` | device generation, gdstk assembly and the LEF writer |
| `signoff/` | sign-off configurations, locked limits and the open-items list |
| `doc/design_review.rst` | the project's table of the design review findings |
| `study/` | short simulations behind the design review, such as the varactor tuning sense |
