from __future__ import annotations

import argparse
import sys
from pathlib import Path

from kartank.bias import BiasError, operating_point
from kartank.kits import KITS, KitError, load_kit
from kartank.layout.core import CELL, PORT_SPECS, build_core
from kartank.layout.devices import LayoutError
from kartank.layout.lef import LefError, write_lef
from kartank.netlist import write_core
from kartank.params import ParamsError, load_params

DEFAULT_PARAMS = Path("params/core.toml")


def build(kit_name: str, params_path: Path, out: Path) -> list[Path]:
    kit = load_kit(kit_name)
    params = load_params(params_path, kit)
    folder = out / kit_name
    folder.mkdir(parents=True, exist_ok=True)
    schematic = write_core(kit, params, folder / f"{CELL}.spice")
    gds = build_core(kit, params, folder)
    lef = write_lef(kit, gds, CELL, PORT_SPECS, folder / f"{CELL}.lef", list(kit.stack_metals))
    return [schematic, gds, lef]


def bias_points(kit) -> list[tuple[str, float, float]]:
    """The points the hand sizing answers to: start margin hot, headroom cold, both at the low supply, and typical."""
    return [("ss", 125.0, kit.supply.minimum), ("ss", -40.0, kit.supply.minimum), ("tt", 27.0, kit.supply.nominal)]


def bias_table(kit_name: str, params_path: Path) -> str:
    kit = load_kit(kit_name)
    params = load_params(params_path, kit)
    lines = [
        "| corner | temp (C) | vdd (V) | gm Rp | pair Vgs (V) | tail Vdsat (V) | headroom margin (V) | tail current (mA) | enable drop (mV) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for process, temp, vdd in bias_points(kit):
        op = operating_point(kit, params, process, temp, vdd)
        lines.append(
            f"| {process} | {temp:g} | {vdd:g} | {op.gm_rp:.2f} | {op.pair_vgs:.3f} | {op.tail_vdsat:.3f} | "
            f"{op.headroom_margin:.3f} | {op.tail_current_ma:.3f} | {op.enable_drop * 1e3:.1f} |"
        )
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="kartank")
    sub = parser.add_subparsers(dest="command", required=True)
    b = sub.add_parser("build", help="write the schematic, GDS and LEF of kartank_core")
    b.add_argument("--kit", action="append", choices=KITS, help="kit to build (default: every kit)")
    b.add_argument("--params", type=Path, default=DEFAULT_PARAMS)
    b.add_argument("--out", type=Path, default=Path("build"))
    o = sub.add_parser("bias", help="print the operating point of the pair and the tail mirror at the sizing points")
    o.add_argument("--kit", action="append", choices=KITS, help="kit (default: every kit)")
    o.add_argument("--params", type=Path, default=DEFAULT_PARAMS)
    args = parser.parse_args(argv)
    try:
        for kit_name in args.kit or KITS:
            if args.command == "build":
                for path in build(kit_name, args.params, args.out):
                    print(f"wrote {path}")
            else:
                print(f"{kit_name}, {args.params}\n")
                print(bias_table(kit_name, args.params))
    except (KitError, ParamsError, LayoutError, LefError, BiasError) as err:
        print(f"kartank: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
