from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from kartank.kits import Kit
from kartank.params import ParamsError

TANK = ("outp", "outn")
FLOATING = {"outp": "xp", "outn": "xn"}     # prefix of each side's coarse-bank floating nodes, bit appended
HEADER = ("# Written by `kartank wiring` (kartank/wiring.py) from the merged extraction of kartank_core; the\n"
          "# sizing engine reads it. Build, extract and write it again whenever the core's layout changes.\n")
KEYS = ("tank_ff", "varactor_ff", "between_ff", "plate_ff", "node_ff", "switch_ff")
TUNE = "vtune"
SIDE_TOLERANCE = 0.02       # outp and outn wiring must agree this closely, as the mirrored banks draw them
FIT_TOLERANCE = 0.1         # each bit's wiring against the straight line in its unit count


class WiringError(ParamsError):
    """A wiring file or extraction that can't be read or does not describe the two tank nodes."""


@dataclass(frozen=True)
class Wiring:
    """Wiring capacitance of the tank nets, each a mean of the outp and outn sides, in fF, held per unit of
    what it grows with, so that the engine scales it with the bank it sizes."""

    tank_ff: float          # a tank node to every net but vtune, the other tank node and its floating nodes
    varactor_ff: float      # a tank node to vtune, for each varactor unit on it
    between_ff: float       # outp to outn
    plate_ff: float         # a tank node to a coarse unit's floating node, per um of the unit's MIM side
    node_ff: float          # a bit's floating node to every net but its tank node, for the bit's routing
    switch_ff: float        # the same, for each unit of the bit, per um of the unit's switch width

    def differential_f(self, varactors) -> float:
        """Between the tank nodes, for a bank of the given varactor units a side."""
        return (self.tank_ff / 2 + self.varactor_ff * varactors / 2 + self.between_ff) * 1e-15

    def plate_f(self, mim_side_um) -> float:
        return self.plate_ff * mim_side_um * 1e-15

    def node_f(self, switch_w_um, bits: int) -> float:
        """On one coarse unit's floating node, the bits' routing shared evenly over the units."""
        return (self.node_ff * bits / ((1 << bits) - 1) + self.switch_ff * switch_w_um) * 1e-15

    def bit_f(self, bit: int, mim_side_um: float, switch_w_um: float) -> tuple[float, float]:
        """Plate and node capacitance of bit k, as the engine takes them."""
        units = 1 << bit
        return self.plate_f(mim_side_um) * units, (self.node_ff + self.switch_ff * switch_w_um * units) * 1e-15


def line_fit(units: list[int], values: list[float], through_zero: bool) -> tuple[float, float]:
    """Least-squares a + b units, with a held at zero where asked or where one bit gives one point."""
    if through_zero or len(units) == 1:
        return 0.0, sum(u * v for u, v in zip(units, values)) / sum(u * u for u in units)
    count, mean_u, mean_v = len(units), sum(units) / len(units), sum(values) / len(values)
    slope = sum((u - mean_u) * (v - mean_v) for u, v in zip(units, values)) / \
        sum((u - mean_u) ** 2 for u in units)
    return mean_v - slope * mean_u, slope


def from_capacitors(capacitors: list[tuple[str, str, float]], bits: int, varactors: int, mim_side_um: float,
                    switch_w_um: float, source: str) -> Wiring:
    """Sort the extraction's capacitors onto the tank nets: (net, net, farads) each. The wiring from a tank
    node to vtune lies in the varactor fingers, so it is kept for each varactor unit. Each bit's plate and
    node wiring is split by a straight line over the bits' unit counts into a share for the bit's routing
    and a share for each unit, which grows with the unit's MIM side or switch width."""
    def between(a: str, b: str) -> float:
        return sum(c for x, y, c in capacitors if {x, y} == {a, b})

    def around(net: str, excluded: set[str]) -> float:
        return sum(c for x, y, c in capacitors if net in (x, y) and x != y and ({x, y} - {net}) - excluded)

    if varactors < 1 or bits < 1 or mim_side_um <= 0 or switch_w_um <= 0:
        raise WiringError(f"{source}: a bank of {varactors} varactor units, {bits} bits, {mim_side_um:g} um MIM "
                          f"and {switch_w_um:g} um switch units can't scale the wiring")
    nets = {net for x, y, _ in capacitors for net in (x, y)}
    for net in TANK + (TUNE,) + tuple(f"{FLOATING[t]}{bit}" for t in TANK for bit in range(bits)):
        if net not in nets:
            raise WiringError(f"{source}: no wiring capacitor touches {net}")
    sides = []
    for tank in TANK:
        floating = {f"{FLOATING[tank]}{bit}" for bit in range(bits)}
        other = next(t for t in TANK if t != tank)
        sides.append((
            around(tank, floating | {other, TUNE}),
            between(tank, TUNE),
            [between(tank, f"{FLOATING[tank]}{bit}") for bit in range(bits)],
            [around(f"{FLOATING[tank]}{bit}", {tank}) for bit in range(bits)],
        ))
    (tank_p, tune_p, plate_p, node_p), (tank_n, tune_n, plate_n, node_n) = sides
    for what, p, n in (("tank", [tank_p], [tank_n]), ("varactor", [tune_p], [tune_n]), ("plate", plate_p, plate_n),
                       ("node", node_p, node_n)):
        for a, b in zip(p, n):
            if abs(a - b) > SIDE_TOLERANCE * max(a, b, 1e-18):
                raise WiringError(f"{source}: the {what} wiring of outp and outn differs ({a * 1e15:.3f} and "
                                  f"{b * 1e15:.3f} fF); the banks are not mirrored")

    units = [1 << bit for bit in range(bits)]
    plate = [(a + b) / 2 * 1e15 for a, b in zip(plate_p, plate_n)]
    node = [(a + b) / 2 * 1e15 for a, b in zip(node_p, node_n)]
    _, plate_unit = line_fit(units, plate, through_zero=True)
    node_bit, node_unit = line_fit(units, node, through_zero=False)
    for what, values, a, b in (("plate", plate, 0.0, plate_unit), ("node", node, node_bit, node_unit)):
        for bit, value in enumerate(values):
            if abs(a + b * units[bit] - value) > FIT_TOLERANCE * value:
                raise WiringError(f"{source}: the {what} wiring of bit {bit} ({value:.3f} fF) lies off the straight "
                                  f"line in the unit count ({a + b * units[bit]:.3f} fF)")
    return Wiring(round((tank_p + tank_n) / 2 * 1e15, 3), round((tune_p + tune_n) / 2 / varactors * 1e15, 5),
                  round(between(*TANK) * 1e15, 3), round(plate_unit / mim_side_um, 5), round(node_bit, 3),
                  round(node_unit / switch_w_um, 5))


def from_netlist(path: Path, kit: Kit, bits: int, varactors: int, mim_side_um: float, switch_w_um: float) -> Wiring:
    from kartank.extract import read

    netlist = read(path, kit)
    return from_capacitors([(c.plus, c.minus, c.farads) for c in netlist.capacitors], bits, varactors, mim_side_um,
                           switch_w_um, str(path))


def table(kit_name: str, wiring: Wiring) -> str:
    return "\n".join([
        f"[{kit_name}]",
        f"tank_ff = {wiring.tank_ff:g}          # a tank node to every net but vtune, the other tank node and its floating nodes",
        f"varactor_ff = {wiring.varactor_ff:g}      # a tank node to vtune, for each varactor unit",
        f"between_ff = {wiring.between_ff:g}        # outp to outn",
        f"plate_ff = {wiring.plate_ff:g}         # a tank node to a coarse unit's floating node, per um of MIM side",
        f"node_ff = {wiring.node_ff:g}          # a bit's floating node to every net but its tank node, for its routing",
        f"switch_ff = {wiring.switch_ff:g}        # the same for each unit, per um of switch width",
    ]) + "\n"


def write(path: Path, tables: dict[str, Wiring]) -> Path:
    path.write_text(HEADER + "\n" + "\n".join(table(name, wiring) for name, wiring in tables.items()))
    return path


def load(path: Path, kit_name: str) -> Wiring | None:
    """A kit's wiring from the file, or None where the file holds no table for the kit."""
    try:
        with Path(path).open("rb") as handle:
            document = tomllib.load(handle)
    except OSError as error:
        raise WiringError(f"can't read wiring file {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise WiringError(f"wiring file {path} is not valid TOML: {error}") from None
    if kit_name not in document:
        return None
    entry = document[kit_name]
    for key in entry:
        if key not in KEYS:
            raise WiringError(f"{path}: unknown key '{kit_name}.{key}'")
    values = {}
    for key in KEYS:
        if key not in entry:
            raise WiringError(f"{path}: missing key '{kit_name}.{key}'")
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise WiringError(f"{path}: '{kit_name}.{key}' must be a non-negative number, got {value!r}")
        values[key] = float(value)
    return Wiring(**values)
