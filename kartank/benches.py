from __future__ import annotations

import json
from pathlib import Path

from kartank import spiral as coil_model
from kartank.extract import schematic_ports
from kartank.kits import Kit, KitError, load_kit
from kartank.netlist import CELL
from kartank.sizing import Design, SizingError, load_design
from kartank.spec import Spec, load_spec
from kartank.spiral import Spiral, load_spiral

BENCH_KITS = ("sky130",)        # kits whose core holds the banks that every bench drives
SPIRAL_MODEL = "spiral_model.spice"
BENCH_FOLDER = "benches"
# vtune is driven through a resistor with a shunt capacitor on the node, as a loop filter would: a short
# on vtune then pins the node instead of stopping ngspice, and the tank's common-mode edges can't kick it
# past the rail. 10 kohm and 100 pF settle in 1 us, long beside every run, so each run starts from its
# operating point and vtune holds it within a few mV.
VTUNE_OHM = 10e3
VTUNE_SHUNT_F = 100e-12
# tank ac: 1 A between the outputs, so that the differential voltage is the impedance
AC_START_HZ = 1.2e9
AC_STOP_HZ = 4.0e9
AC_POINTS = 1401
SPIRAL_PROBE_V = 0.1


def bench_nets(ports: list[str]) -> list[str]:
    """The core's ports as the benches name their nets; vss is the benches' ground."""
    return ["0" if port == "vss" else port for port in ports]


def drive_lines(design: Design, spec: Spec, ports: list[str], code: int, vtune_v: float) -> list[str]:
    """The core and the spiral model with the specification's load, the supply, en high, the band code,
    vtune through its filter and the reference current sunk from ibias."""
    bits = [port for port in ports if port.startswith("band")]
    if code >> len(bits):
        raise SizingError(f"code {code} needs more than the core's {len(bits)} band bits")
    lines = [
        f"Xcore {' '.join(bench_nets(ports))} kartank_core",
        f"Xcoil outp outn ctap {coil_model.SUBCIRCUIT}",
        f"Cloadp outp 0 {spec.load_ff:g}f",
        f"Cloadn outn 0 {spec.load_ff:g}f",
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        f"Iref ibias 0 dc {design_reference_ma(design):g}m",
        f"Vtune tune 0 {vtune_v:g}",
        f"Rtune tune vtune {VTUNE_OHM:g}",
        f"Ctune vtune 0 {VTUNE_SHUNT_F:g}",
    ]
    for bit, port in enumerate(sorted(bits, key=lambda name: int(name[4:]))):
        lines.append(f"V{port} {port} 0 {'{vdd}' if code >> bit & 1 else 0}")
    return lines


def design_reference_ma(design: Design) -> float:
    return round(design.current_ma - design.itail_ma, 9)


def tank_deck(design: Design, spec: Spec, ports: list[str], state: dict) -> str:
    """Differential impedance of the tank at the en-high operating point, from 1 A ac between the outputs,
    with two spare copies of the spiral model that give its resolved series resistance (la to lb at dc, lc
    open) and its oxide capacitance to substrate (all three ports driven together)."""
    lines = [
        "* kartank tank bench: differential impedance at the en-high operating point",
        *drive_lines(design, spec, ports, state["code"], state["vtune_v"]),
        "Iin outn outp dc 0 ac 1",
        "* SPIRAL PROBES",
        f"Xrprobe rp 0 rc {coil_model.SUBCIRCUIT}",
        f"Vrprobe rp 0 dc {SPIRAL_PROBE_V:g}",
        f"Xcprobe cp cp cp {coil_model.SUBCIRCUIT}",
        "Vcprobe cp 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "op",
        f"let spiral_r_ohm = {SPIRAL_PROBE_V:g} / (-i(vrprobe))",
        "print spiral_r_ohm > spiral.txt",
        f"ac lin {AC_POINTS} {AC_START_HZ:g} {AC_STOP_HZ:g}",
        "let zr = real(v(outp) - v(outn))",
        "let zi = imag(v(outp) - v(outn))",
        "let spiral_c_ff = imag(-i(vcprobe))[0] / (2 * pi * real(frequency[0])) * 1e15",
        "print spiral_c_ff >> spiral.txt",
        "wrdata tank_z.txt zr zi",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_state(record: dict, path: Path) -> dict:
    try:
        state = record["tank_bench"]
        return {"code": int(state["code"]), "vtune_v": float(state["vtune_v"])}
    except (KeyError, TypeError, ValueError):
        raise SizingError(f"sizing record {path} has no tank bench state; size again") from None


def write_benches(kit: Kit, spec: Spec, ports: list[str], sizing_path: Path, base: Spiral,
                  folder: Path) -> list[Path]:
    """The spiral model and every bench deck of a kit, from the engine's sizing record."""
    if kit.name not in BENCH_KITS:
        raise KitError(f"no benches are written for kit {kit.name} yet")
    design = load_design(sizing_path, base)
    record = json.loads(Path(sizing_path).read_text())
    model = folder / SPIRAL_MODEL
    model.write_text(coil_model.subcircuit(design.spiral, kit))
    benches = folder / BENCH_FOLDER
    benches.mkdir(parents=True, exist_ok=True)
    tank = benches / "tank.sp"
    tank.write_text(tank_deck(design, spec, ports, read_state(record, sizing_path)))
    return [model, tank]


def build_benches(kit_name: str, spec_path: Path, spirals: Path, out: Path) -> list[Path]:
    """Benches of a built kit, from build/<kit>/sizing.json and the core schematic beside it."""
    kit = load_kit(kit_name)
    folder = out / kit_name
    ports = list(schematic_ports(folder / f"{CELL}.spice"))
    return write_benches(kit, load_spec(spec_path, kit_name), ports, folder / "sizing.json",
                         load_spiral(spirals, kit_name), folder)
