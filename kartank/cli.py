from __future__ import annotations

import argparse
import sys
from pathlib import Path

from kartank.bias import operating_point
from kartank.kits import KITS, KitError, load_kit
from kartank.layout.core import CELL, build_core, port_specs
from kartank.layout.devices import LayoutError
from kartank.layout.lef import LefError, write_lef
from kartank.netlist import write_core
from kartank.params import ParamsError, load_params
from kartank.spec import SpecError, load_spec, load_specs
from kartank.spice import SpiceError

DEFAULT_PARAMS = Path("params/core.toml")
DEFAULT_SPIRALS = Path("params/spiral.toml")
DEFAULT_SPEC = Path("specs/ism_2g4.toml")
DEFAULT_WIRING = Path("params/wiring.toml")
SPIRAL_TEMPERATURES_C = (27.0, 125.0)
UNMET_STATUS = 3            # kartank size: designs written, some binding or own row predicted unmet


def build(kit_name: str, params_path: Path, out: Path) -> list[Path]:
    kit = load_kit(kit_name)
    params = load_params(params_path, kit)
    folder = out / kit_name
    folder.mkdir(parents=True, exist_ok=True)
    schematic = write_core(kit, params, folder / f"{CELL}.spice")
    gds = build_core(kit, params, folder)
    lef = write_lef(kit, gds, CELL, port_specs(params), folder / f"{CELL}.lef", list(kit.stack_metals))
    return [schematic, gds, lef]


def bias_points(kit) -> list[tuple[str, float, float]]:
    """The points the hand sizing answers to: start margin hot, headroom cold, both at the low supply, and typical."""
    return [("ss", 125.0, kit.supply.minimum), ("ss", -40.0, kit.supply.minimum), ("tt", 27.0, kit.supply.nominal)]


def bias_table(kit_name: str, params_path: Path) -> str:
    kit = load_kit(kit_name)
    params = load_params(params_path, kit)
    lines = [
        "| corner | temp (C) | vdd (V) | gm Rp | pair Vgs (V) | source (V) | tail Vdsat (V) | headroom margin (V) | "
        "tail current (mA) | enable drop (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for process, temp, vdd in bias_points(kit):
        op = operating_point(kit, params, process, temp, vdd)
        lines.append(
            f"| {process} | {temp:g} | {vdd:g} | {op.gm_rp:.2f} | {op.pair_vgs:.3f} | {op.source_v:.3f} | "
            f"{op.tail_vdsat:.3f} | "
            f"{op.headroom_margin:.3f} | {op.tail_current_ma:.3f} | {op.enable_drop * 1e3:.1f} |"
        )
    return "\n".join(lines)


def spiral_table(kit_name: str, spirals: Path, out: Path | None = None) -> str:
    """Figures of the spiral model at each metal corner, and the subcircuit written where out is given."""
    from kartank import spiral

    kit = load_kit(kit_name)
    loaded = spiral.load_spiral(spirals, kit_name)
    geometry = loaded.geometry
    summed = spiral.segment_summation(geometry, spiral.coil(kit).turns.thickness_um)
    lines = [
        f"{geometry.turns} turns, {geometry.outer_um:g} um outer, {geometry.width_um:g} um wide, "
        f"{geometry.space_um:g} um space, {spiral.DESIGN_HZ / 1e9:g} GHz",
        f"L current sheet {spiral.inductance(geometry) * 1e9:.3f} nH, modified Wheeler "
        f"{spiral.wheeler_inductance(geometry) * 1e9:.3f} nH, monomial {spiral.monomial_inductance(geometry) * 1e9:.3f} nH, "
        f"segment summation {summed.differential_h * 1e9:.3f} nH, k {summed.coupling:.3f}",
        "",
        "| metal_res, metal_cap | temp (C) | R (ohm) | Q = wL/R | Q of the subcircuit | C port, tap, between (fF) | self-resonance (GHz) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in spiral.METAL_CORNERS:
        caps = spiral.capacitance(loaded, kit, corner)
        for temperature in SPIRAL_TEMPERATURES_C:
            lines.append(
                f"| {corner:+d} | {temperature:g} | {spiral.series_resistance(loaded, kit, corner, temperature):.3f} | "
                f"{spiral.quality_factor(loaded, kit, corner, temperature):.2f} | "
                f"{spiral.quality_factor_full(loaded, kit, corner, corner, temperature):.2f} | "
                f"{caps.port_f * 1e15:.1f}, {caps.tap_f * 1e15:.1f}, {caps.between_f * 1e15:.2f} | "
                f"{spiral.self_resonance(loaded, kit, corner, corner, temperature) / 1e9:.2f} |")
    if out is not None:
        folder = out / kit_name
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{spiral.SUBCIRCUIT}.spice"
        path.write_text(spiral.subcircuit(loaded, kit))
        lines += ["", f"wrote {path}"]
    return "\n".join(lines)


def tables_report(kit_name: str, out: Path, jobs: int | None) -> str:
    """Build or reuse every device table of a kit under out/<kit>/tables and summarise them."""
    from kartank import tables

    kit = load_kit(kit_name)
    return tables.summary(tables.build_tables(kit, folder=out, jobs=jobs))


def spec_table(path: Path, kit_name: str | None = None) -> str:
    specs = [load_spec(path, kit_name)] if kit_name else load_specs(path)
    rows = [
        ("band (GHz)", lambda s: f"{s.band.low_ghz:g} to {s.band.high_ghz:g}"),
        ("supply (V)", lambda s: f"{s.supply.nominal_v:g} +/-{s.supply.tolerance_pct:g}%, "
                                 f"{s.supply.low_v:g} to {s.supply.high_v:g}"),
        ("temperature (C)", lambda s: f"{s.temperature.low_c:g} to {s.temperature.high_c:g}"),
        ("core current (mA)", lambda s: f"at most {s.current_max_ma:g}"),
        ("area (mm2)", lambda s: f"at most {s.area_max_mm2:g}"),
        ("phase noise (dBc/Hz)", lambda s: f"at most {s.phase_noise.max_dbc_hz:g} at {s.phase_noise.offset_mhz:g} MHz"),
        ("amplitude (mV)", lambda s: f"at least {s.amplitude_min_mv:g}, differential peak"),
        ("load on each output (fF)", lambda s: f"{s.load_ff:g}"),
        ("kit", lambda s: s.kit),
    ]
    lines = ["| quantity | " + " | ".join(s.kit for s in specs) + " |", "|---|" + "---|" * len(specs)]
    lines += [f"| {name} | " + " | ".join(cell(s) for s in specs) + " |" for name, cell in rows]
    return "\n".join(lines)


def size_specification(path: Path, kit_names: list[str] | None, out: Path, jobs: int | None, spirals: Path,
                       core: Path | None, brief: bool = False, wirings: Path = DEFAULT_WIRING) -> int:
    """Size each kit of the specification, print its sizes, points and predicted misses, and write
    build/<kit>/sizing.json and, where asked, the core parameter file. Returns UNMET_STATUS where a
    binding or own row is predicted unmet; the design is written all the same."""
    from kartank import sizing, spiral, tables, wiring

    specs = [load_spec(path, name) for name in kit_names] if kit_names else load_specs(path)
    done, unmet = [], []
    for spec in specs:
        kit = load_kit(spec.kit)
        built = tables.build_tables(kit, folder=out, jobs=jobs)
        base = spiral.load_spiral(spirals, spec.kit)
        if not brief:
            print(f"{spec.kit}, {path}\n")
        result = sizing.size(kit, built, spec, base, wiring.load(wirings, spec.kit))
        written = sizing.write(result, kit, out)
        print(sizing.summary(result) if brief else f"{sizing.describe(result, kit)}\n\nwrote {written}\n")
        done.append((result, kit))
        unmet += [f"{spec.kit} {item.describe()}" for item in result.evaluation.unmet("binding", "own")]
    if core is not None:
        core.write_text(sizing.core_file(done))
        print(f"wrote {core}")
    if unmet:
        print("kartank: rows predicted unmet, designs written all the same:", file=sys.stderr)
        for line in unmet:
            print(f"  {line}", file=sys.stderr)
        return UNMET_STATUS
    return 0


def write_wiring(kit_names: list[str] | None, out: Path, path: Path, params_path: Path) -> int:
    """Each kit's wiring from its merged extraction, written into one file for the sizing engine."""
    from kartank import wiring
    from kartank.extract import MERGED_KITS, ExtractError, outputs

    try:
        tables = {}
        for kit_name in kit_names or MERGED_KITS:
            kit = load_kit(kit_name)
            params = load_params(params_path, kit)
            if params.coarse is None:
                raise ParamsError(f"{params_path} holds no coarse bank for {kit_name}")
            coarse = params.coarse
            tables[kit_name] = wiring.from_netlist(outputs(out, kit_name)[1], kit, coarse.bits, params.varactor.fingers,
                                                   coarse.mim_side_um, coarse.switch_finger_w_um * coarse.switch_fingers)
        print(f"wrote {wiring.write(path, tables)}")
    except (KitError, ParamsError, ExtractError) as err:
        print(f"kartank: {err}", file=sys.stderr)
        return 1
    return 0


def show_spec(path: Path, kit_name: str | None) -> int:
    try:
        print(spec_table(path, kit_name))
    except SpecError as err:
        print(f"kartank: {err}", file=sys.stderr)
        return 1
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="kartank")
    sub = parser.add_subparsers(dest="command", required=True)
    b = sub.add_parser("build", help="write the schematic, GDS and LEF of kartank_core")
    b.add_argument("--kit", action="append", choices=KITS, help="kit to build (default: every kit)")
    b.add_argument("--params", type=Path, default=DEFAULT_PARAMS)
    b.add_argument("--out", type=Path, default=Path("build"))
    n = sub.add_parser("benches", help="write the spiral model and the bench decks from build/<kit>/sizing.json")
    n.add_argument("--kit", action="append", choices=KITS, help="kit (default: every kit that has benches)")
    n.add_argument("--spec", type=Path, default=DEFAULT_SPEC)
    n.add_argument("--spirals", type=Path, default=DEFAULT_SPIRALS)
    n.add_argument("--out", type=Path, default=Path("build"))
    w = sub.add_parser("wiring", help="write the tank nets' wiring from the merged extraction for the engine")
    w.add_argument("--kit", action="append", choices=KITS, help="kit (default: every kit with a merged extraction)")
    w.add_argument("--out", type=Path, default=Path("build"), help="folder holding <kit>/kartank_core_merged.spice")
    w.add_argument("--wiring", type=Path, default=DEFAULT_WIRING, help="the file to write")
    w.add_argument("--params", type=Path, default=DEFAULT_PARAMS)
    o = sub.add_parser("bias", help="print the operating point of the pair and the tail mirror at the sizing points")
    o.add_argument("--kit", action="append", choices=KITS, help="kit (default: every kit)")
    o.add_argument("--params", type=Path, default=DEFAULT_PARAMS)
    m = sub.add_parser("spiral", help="print the spiral model's figures and write its ngspice subcircuit")
    m.add_argument("--kit", action="append", choices=KITS, help="kit (default: every kit)")
    m.add_argument("--spirals", type=Path, default=DEFAULT_SPIRALS)
    m.add_argument("--out", type=Path, default=Path("build"), help="folder for <kit>/kartank_spiral_model.spice")
    t = sub.add_parser("tables", help="build or reuse the device tables and print their summary")
    t.add_argument("--kit", action="append", choices=KITS, help="kit (default: every kit)")
    t.add_argument("--out", type=Path, default=Path("build"), help="folder for <kit>/tables")
    t.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: one per core)")
    z = sub.add_parser("size", help="size every kit of a specification and write build/<kit>/sizing.json")
    z.add_argument("spec", type=Path)
    z.add_argument("--kit", action="append", help="kit (default: every kit the file lists)")
    z.add_argument("--out", type=Path, default=Path("build"), help="folder for <kit>/tables and <kit>/sizing.json")
    z.add_argument("--jobs", type=int, default=None, help="ngspice runs at once for missing tables")
    z.add_argument("--spirals", type=Path, default=DEFAULT_SPIRALS, help="spiral drawing settings")
    z.add_argument("--core", type=Path, default=None, help="also write the core parameter file the layout reads")
    z.add_argument("--brief", action="store_true", help="one line a kit: designs tried, CPU seconds, design, misses")
    z.add_argument("--wiring", type=Path, default=DEFAULT_WIRING, help="the tank nets' wiring from the last extraction")
    p = sub.add_parser("spec", help="print the parsed specification, one column per kit")
    p.add_argument("spec", type=Path)
    p.add_argument("--kit", help="kit (default: every kit the file lists)")
    x = sub.add_parser("extract", help="extract kartank_core with signoff and merge its parallel fingers")
    x.add_argument("--kit", action="append", choices=KITS, help="kit (default: every kit with a merged extraction)")
    x.add_argument("--out", type=Path, default=Path("build"), help="build folder that holds <kit>/kartank_core.spice")
    args = parser.parse_args(argv)
    if args.command == "extract":
        from kartank import extract

        return extract.command(args.kit or list(extract.MERGED_KITS), args.out)
    if args.command == "spec":
        return show_spec(args.spec, args.kit)
    if args.command == "benches":
        from kartank.benches import BENCH_KITS, build_benches
        from kartank.extract import ExtractError
        try:
            for kit_name in args.kit or BENCH_KITS:
                for path in build_benches(kit_name, args.spec, args.spirals, args.out):
                    print(f"wrote {path}")
        except (KitError, ParamsError, SpecError, ExtractError) as err:
            print(f"kartank: {err}", file=sys.stderr)
            return 1
        return 0
    if args.command == "wiring":
        return write_wiring(args.kit, args.out, args.wiring, args.params)
    if args.command == "size":
        try:
            return size_specification(args.spec, args.kit, args.out, args.jobs, args.spirals, args.core, args.brief,
                                      args.wiring)
        except (KitError, ParamsError, SpiceError) as err:
            print(f"kartank: {err}", file=sys.stderr)
            return 1
    try:
        for kit_name in args.kit or KITS:
            if args.command == "build":
                for path in build(kit_name, args.params, args.out):
                    print(f"wrote {path}")
            elif args.command == "tables":
                print(tables_report(kit_name, args.out, args.jobs))
            elif args.command == "spiral":
                print(f"{kit_name}, {args.spirals}\n")
                print(spiral_table(kit_name, args.spirals, args.out) + "\n")
            else:
                print(f"{kit_name}, {args.params}\n")
                print(bias_table(kit_name, args.params))
    except (KitError, ParamsError, LayoutError, LefError, SpiceError) as err:
        print(f"kartank: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
