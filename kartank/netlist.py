from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from kartank.kits import Kit, KitError
from kartank.params import CoreParams

CELL = "kartank_core"
PORTS = ("outp", "outn", "ctap", "en", "ibias", "vdd", "vss")     # every kit's
TANK_PORTS = ("outp", "outn", "ctap")
SOURCE = "src"              # the pair's joined sources above the common-source resistor
VTUNE = "vtune"
SIDES = {"p": "outp", "n": "outn"}      # bank side -> its tank node

# The SKY130 models set `.option scale=1.0u`, so sizes are bare numbers in um and m counts the fingers.
# The IHP models take the total width in metres and the finger count as ng.
SIZES = {
    "sky130": "w={finger_w:g} l={l:g} m={fingers}",
    "ihp": "w={total_w:g}u l={l:g}u ng={fingers} m=1",
}
# One line per resistor segment: ngspice drops an m on a line whose model nests a second subcircuit, as
# the SKY130 poly resistors do, so m=2 would simulate as one segment. The width is the model's own.
RESISTOR_SIZES = {
    "sky130": "l={l:g}",
}
CAPACITOR_SIZES = {
    "sky130": "w={w:g} l={l:g}",
}


@dataclass(frozen=True)
class Instance:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    role: str               # kit device role
    finger_w_um: float
    l_um: float
    m: int                  # fingers in total


@dataclass(frozen=True)
class Capacitor:
    name: str
    top: str                # met4 plate
    bottom: str             # met3 plate
    role: str               # kit device role
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Resistor:
    name: str
    plus: str
    minus: str
    body: str
    role: str               # kit device role
    l_um: float             # body length


def core_ports(params: CoreParams) -> tuple[str, ...]:
    """Subcircuit ports: the tank nodes and centre tap, the bank controls where the kit has banks, then
    enable, reference and supplies."""
    controls = ((VTUNE,) if params.varactor else ()) + (tuple(params.coarse.bands) if params.coarse else ())
    return (*TANK_PORTS, *controls, *PORTS[len(TANK_PORTS):])


def floating_node(side: str, bit: int) -> str:
    """The node between a coarse unit's MIM bottom plates, its switch drain and its bias resistors."""
    return f"x{side}{bit}"


def pair_source(params: CoreParams) -> str:
    """Net of the pair's joined sources: the common-source resistor's top where there is one, else vss."""
    return SOURCE if params.source_resistor else "vss"


def core_instances(params: CoreParams) -> list[Instance]:
    pair, tail, enable, trickle = params.pair, params.tail, params.enable, params.trickle
    source = pair_source(params)
    instances = [
        Instance("XMA", "outp", "outn", source, "vss", "nmos", pair.finger_w_um, pair.l_um, params.side_fingers),
        Instance("XMB", "outn", "outp", source, "vss", "nmos", pair.finger_w_um, pair.l_um, params.side_fingers),
        Instance("XMDUM", "vss", "vss", "vss", "vss", "nmos", pair.finger_w_um, pair.l_um, params.dummy_fingers),
        Instance("XMREF", "ibias", "ibias", "vdd", "vdd", "pmos", tail.finger_w_um, tail.l_um, tail.ref_fingers),
        Instance("XMOUT", "ctap", "ibias", "vdd", "vdd", "pmos", tail.finger_w_um, tail.l_um, tail.out_fingers),
        Instance("XMEN", "ibias", "en", "vdd", "vdd", "pmos", enable.finger_w_um, enable.l_um, enable.fingers),
    ]
    if trickle:
        instances.append(Instance("XMTR", "ctap", "en", "vdd", "vdd", "pmos", trickle.finger_w_um, trickle.l_um,
                                  trickle.fingers))
    return instances + bank_instances(params)


def bank_instances(params: CoreParams) -> list[Instance]:
    """Inversion-mode varactors, gate on each tank node and channel on vtune, and each coarse bit's switch
    from its floating node to vss."""
    varactor, coarse = params.varactor, params.coarse
    instances = []
    if varactor:
        instances += [Instance(f"XV{side}", VTUNE, tank, VTUNE, "vss", "varactor", varactor.finger_w_um,
                               varactor.l_um, varactor.fingers) for side, tank in SIDES.items()]
    if coarse:
        instances += [Instance(f"XS{side}{bit}", floating_node(side, bit), f"band{bit}", "vss", "vss", "nmos",
                               coarse.switch_finger_w_um, coarse.switch_l_um, coarse.switch_fingers * coarse.units(bit))
                      for bit in range(coarse.bits) for side in SIDES]
    return instances


def core_capacitors(params: CoreParams) -> list[Capacitor]:
    """Each coarse unit's MIM, top plate on its tank node. One line a unit, so that every unit draws its own
    mismatch as the extracted layout's units do, although the kit's subcircuit would honour an m."""
    coarse = params.coarse
    if not coarse:
        return []
    return [Capacitor(f"XC{side}{bit}u{unit}", tank, floating_node(side, bit), "mim", coarse.mim_side_um,
                      coarse.mim_side_um)
            for bit in range(coarse.bits) for side, tank in SIDES.items() for unit in range(coarse.units(bit))]


def core_resistors(params: CoreParams) -> list[Resistor]:
    """The common-source resistor's segments in parallel, and each coarse unit's bias resistor from its
    floating node to ctap, a line each."""
    resistor, coarse = params.source_resistor, params.coarse
    resistors = []
    if resistor:
        resistors += [Resistor(f"XRS{k}", SOURCE, "vss", "vss", "poly_resistor", resistor.l_um)
                      for k in range(resistor.segments)]
    if coarse:
        resistors += [Resistor(f"XRB{side}{bit}u{unit}", floating_node(side, bit), "ctap", "vss", "bias_resistor",
                               coarse.bias_l_um)
                      for bit in range(coarse.bits) for side in SIDES for unit in range(coarse.units(bit))]
    return resistors


def size_form(forms: dict[str, str], kit: Kit, what: str) -> str:
    try:
        return forms[kit.name]
    except KeyError:
        raise KitError(f"no SPICE {what} size known for kit {kit.name}") from None


def instance_line(kit: Kit, instance: Instance) -> str:
    form = size_form(SIZES, kit, "MOS")
    model = kit.devices[instance.role]
    nets = f"{instance.drain} {instance.gate} {instance.source} {instance.bulk}"
    sizes = form.format(finger_w=instance.finger_w_um, total_w=round(instance.finger_w_um * instance.m, 6),
                        l=instance.l_um, fingers=instance.m)
    return f"{instance.name} {nets} {model} {sizes}"


def resistor_line(kit: Kit, resistor: Resistor) -> str:
    sizes = size_form(RESISTOR_SIZES, kit, "resistor").format(l=resistor.l_um)
    return f"{resistor.name} {resistor.plus} {resistor.minus} {resistor.body} {kit.devices[resistor.role]} {sizes}"


def capacitor_line(kit: Kit, capacitor: Capacitor) -> str:
    sizes = size_form(CAPACITOR_SIZES, kit, "capacitor").format(w=capacitor.w_um, l=capacitor.l_um)
    return f"{capacitor.name} {capacitor.top} {capacitor.bottom} {kit.devices[capacitor.role]} {sizes}"


def core_netlist(kit: Kit, params: CoreParams) -> str:
    lines = [
        f"* {CELL} for {kit.name}",
        f".subckt {CELL} {' '.join(core_ports(params))}",
        *(instance_line(kit, instance) for instance in core_instances(params)),
        *(resistor_line(kit, resistor) for resistor in core_resistors(params)),
        *(capacitor_line(kit, capacitor) for capacitor in core_capacitors(params)),
        f".ends {CELL}",
    ]
    return "\n".join(lines) + "\n"


def write_core(kit: Kit, params: CoreParams, path: str | Path) -> Path:
    path = Path(path)
    path.write_text(core_netlist(kit, params))
    return path
