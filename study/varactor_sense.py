from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from kartank.kits import KitError, load_kit

FREQUENCY_HZ = 2.44e9
STEPS = 10
FLAT_FF = 0.05          # smaller steps count as flat
TIMEOUT_S = 120

SKY130_VDD = 1.8
SKY130_TANK_V = 0.8
SKY130_VARACTOR = "sky130_fd_pr__cap_var_lvt"     # the varactor of the first plan, which this study ran
IHP_VDD = 1.2
IHP_TANK_V = 0.6
IHP_KIT = "ihp-sg13g2"

COLUMNS = {
    "sky130": "SKY130",
    "ihp_well_on_vtune": "IHP, well on vtune",
    "ihp_well_on_vdd": "IHP, well on vdd",
}

RESULT = re.compile(r"^C_FF\b.*$", re.M)
RESULT_FIELDS = re.compile(r"^C_FF (\d+) (\S+)\s*$")
ERROR = re.compile(r"\berror\b", re.I)


class StudyError(RuntimeError):
    """ngspice or a kit file is missing, a run failed, or a value was not printed."""


def vtune_points(vdd: float) -> list[float]:
    return [round(vdd * k / STEPS, 6) for k in range(STEPS + 1)]


# DECKS
def sweep(vdd: float) -> list[str]:
    lines = [".control", "set num_threads=1", "set rndseed=1"]
    for k, vtune in enumerate(vtune_points(vdd)):
        lines += [
            f"alter Vtune dc = {vtune:g}",
            f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
            f"let c{k} = real(imag(-i(vtank)/v(tank))/(2*pi*{FREQUENCY_HZ:g})*1e15)",
            f'echo "C_FF {k} $&c{k}"',
        ]
    return lines + ["quit", ".endc", ".end"]


def sky130_deck() -> str:
    kit = load_kit("sky130")
    lines = [
        f"* cap_var_lvt C against vtune, gate on the tank at {SKY130_TANK_V:g} V",
        kit.spice_models("tt"),
        ".temp 27",
        ".options num_threads=1",
        "",
        "* GATE ON THE TANK, WELL ON VTUNE",
        f"Vtank tank 0 dc {SKY130_TANK_V:g} ac 1",
        "Vtune vtune 0 dc 0",
        f"Xvar tank vtune 0 {SKY130_VARACTOR} w=5 l=0.5 vm=1",
        "",
        *sweep(SKY130_VDD),
    ]
    return "\n".join(lines) + "\n"


def ihp_deck(bulk: str) -> str:
    lines = [
        f"* sg13_lv_pmos varactor C against vtune, gate on the tank at {IHP_TANK_V:g} V, well on {bulk}",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 27",
        ".options num_threads=1",
        "",
        "* GATE ON THE TANK, SOURCE AND DRAIN ON VTUNE",
        f"Vtank tank 0 dc {IHP_TANK_V:g} ac 1",
        "Vtune vtune 0 dc 0",
        f"Vdd vdd 0 dc {IHP_VDD:g}",
        f"Xvar vtune tank vtune {bulk} sg13_lv_pmos w=5u l=0.5u ng=1",
        "",
        *sweep(IHP_VDD),
    ]
    return "\n".join(lines) + "\n"


def ihp_spiceinit() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set, so the IHP ngspice start-up file can't be found")
    path = Path(root) / IHP_KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise StudyError(f"IHP ngspice start-up file missing: {path}")
    return path


# RUN
def run_ngspice(folder: Path, deck: str, env: dict[str, str]) -> str:
    binary = shutil.which("ngspice")
    if binary is None:
        raise StudyError("ngspice not found on PATH")
    try:
        result = subprocess.run(
            [binary, "-b", deck], cwd=folder, env=env, capture_output=True, text=True, timeout=TIMEOUT_S
        )
    except subprocess.TimeoutExpired:
        raise StudyError(f"ngspice ran longer than {TIMEOUT_S} s on {deck}") from None
    output = result.stdout + result.stderr
    (folder / Path(deck).with_suffix(".log")).write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.strip().splitlines()[-5:])
        raise StudyError(f"ngspice failed on {deck} with exit code {result.returncode}:\n{tail}")
    return output


def parse_output(text: str, count: int, deck: str = "the deck") -> list[float]:
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise StudyError(f"ngspice printed an error on {deck}: {errors[0]}")
    values: dict[int, float] = {}
    for line in RESULT.findall(text):
        fields = RESULT_FIELDS.match(line)
        if not fields:
            raise StudyError(f"garbled result line from {deck}: {line!r}")
        index = int(fields.group(1))
        try:
            value = float(fields.group(2))
        except ValueError:
            raise StudyError(f"result {index} from {deck} is {fields.group(2)!r}, not a number") from None
        if not math.isfinite(value) or index >= count or index in values:
            raise StudyError(f"garbled result line from {deck}: {line!r}")
        values[index] = value
    missing = [k for k in range(count) if k not in values]
    if missing:
        raise StudyError(f"ngspice printed no C for step {missing[0]} of {deck}")
    return [values[k] for k in range(count)]


def run(out: Path) -> dict[str, list[tuple[float, float]]]:
    spiceinit = ihp_spiceinit()
    env = dict(os.environ, PDK=IHP_KIT)
    decks = {
        "sky130": (Path("sky130"), "varactor_sense.sp", sky130_deck(), SKY130_VDD),
        "ihp_well_on_vtune": (Path("ihp"), "varactor_sense_well_on_vtune.sp", ihp_deck("vtune"), IHP_VDD),
        "ihp_well_on_vdd": (Path("ihp"), "varactor_sense_well_on_vdd.sp", ihp_deck("vdd"), IHP_VDD),
    }

    # RUN FOLDERS
    for folder in ("sky130", "ihp"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    # Keeps a .spiceinit in the home folder out of the SKY130 run.
    (out / "sky130" / ".spiceinit").write_text("set num_threads=1\n")
    shutil.copyfile(spiceinit, out / "ihp" / ".spiceinit")

    results = {}
    for column, (folder, name, text, vdd) in decks.items():
        (out / folder / name).write_text(text)
        points = vtune_points(vdd)
        values = parse_output(run_ngspice(out / folder, name, env), len(points), name)
        results[column] = list(zip(points, values))
    return results


# SLOPES
def slope_signs(points: list[tuple[float, float]], flat: float = FLAT_FF) -> list[int]:
    signs = []
    for (_, before), (_, after) in zip(points, points[1:]):
        step = after - before
        signs.append(0 if abs(step) < flat else (1 if step > 0 else -1))
    return signs


def sign_changes(points: list[tuple[float, float]], flat: float = FLAT_FF) -> list[tuple[float, float]]:
    changes = []
    last = 0
    for k, sign in enumerate(slope_signs(points, flat)):
        if sign == 0:
            continue
        if last and sign != last:
            changes.append((points[k][0], points[k + 1][0]))
        last = sign
    return changes


# REPORT
def table(results: dict[str, list[tuple[float, float]]]) -> str:
    sky130, on_vtune, on_vdd = (results[column] for column in COLUMNS)
    lines = [
        "| vtune / vdd | SKY130 vtune (V) | SKY130 C (fF) | IHP vtune (V) "
        "| IHP C, well on vtune (fF) | IHP C, well on vdd (fF) |",
        "|---|---|---|---|---|---|",
    ]
    for k in range(STEPS + 1):
        lines.append(
            f"| {k / STEPS:g} | {sky130[k][0]:.2f} | {sky130[k][1]:.2f} | {on_vtune[k][0]:.2f} "
            f"| {on_vtune[k][1]:.2f} | {on_vdd[k][1]:.2f} |"
        )

    lines += [
        "",
        f"Sign of dC/dvtune per step at {FREQUENCY_HZ / 1e9:g} GHz (0 marks a step under {FLAT_FF:g} fF):",
        "",
        "| Column | Sign per step | Changes sign |",
        "|---|---|---|",
    ]
    for column, title in COLUMNS.items():
        signs = " ".join({-1: "-", 0: "0", 1: "+"}[sign] for sign in slope_signs(results[column]))
        changes = sign_changes(results[column])
        where = ", ".join(f"from {start:.2f} to {stop:.2f} V" for start, stop in changes)
        lines.append(f"| {title} | {signs} | {'yes, ' + where if changes else 'no'} |")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Varactor C against vtune on SKY130 and IHP at tt, 27 C")
    parser.add_argument("--out", type=Path, help="keep the decks and logs in this folder")
    args = parser.parse_args(argv)
    try:
        if args.out:
            results = run(args.out)
        else:
            with tempfile.TemporaryDirectory(prefix="kartank_varactor_") as folder:
                results = run(Path(folder))
    except (StudyError, KitError, OSError) as error:
        print(f"varactor_sense: {error}", file=sys.stderr)
        return 1
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
