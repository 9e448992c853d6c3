from __future__ import annotations

import re

import numpy as np

from kartank import spiral as coil_model
from kartank import tables_varactor
from kartank.benches import VTUNE_OHM, VTUNE_SHUNT_F
from kartank.kits import Kit, KitError, ihp, sky130
from kartank.measure import MeasureError
from kartank.measure import resonance as impedance_resonance
from kartank.netlist import Instance, instance_line
from kartank.params import UNITS_PER_SIDE
from kartank.sizing import ENABLE, SWITCH_FINGER_UM, Design, Point, SizingError
from kartank.spec import Spec
from kartank.spice import SpiceError, corner_header

# The engine's own check decks: the sized tank and core with the kit's devices, the spiral model and an
# ideal tail or reference current, for ac and transient runs. They check the engine against the schematic
# of its own design; the benches run the extracted core under signoff.
EDGE_NS = 0.1               # rise and fall time of en
SERIES = re.compile(r"^series (\w+)((?: \S+)+)\s*$", re.M)


def model_lines(kit: Kit, point: Point) -> str:
    """The process corner's models with the passive corner that signoff loads beside it: on SKY130 the
    resistor and capacitor parameters of the metal corner, on IHP the capacitor section."""
    if kit.name == "sky130":
        return sky130.corner_model_lines(kit.model_lib, point.process, point.metal)
    if kit.name == "ihp":
        library = kit.root / ihp.FILES["capacitor_lib"]
        return "\n".join([kit.spice_models(point.process),
                          f'.lib "{library}" {ihp.CAPACITOR_SECTIONS[point.metal]}'])
    raise KitError(f"no check deck known for kit {kit.name}")


def _mim_line(kit: Kit, name: str, top: str, bottom: str, side_um: float) -> str:
    unit = "u" if kit.name == "ihp" else ""
    return f"{name} {top} {bottom} {kit.devices['mim']} w={side_um:g}{unit} l={side_um:g}{unit}"


def _varactor_line(kit: Kit, name: str, gate: str, count: int, loss: bool) -> str:
    unit = tables_varactor.unit(kit)
    bulk = "0" if unit.bulk == "vss" else "vdd"
    if kit.name == "sky130":
        return instance_line(kit, Instance(name, "vtune", gate, "vtune", bulk, unit.role, unit.finger_w_um,
                                           unit.l_um, unit.fingers * count))
    line = instance_line(kit, Instance(name, "vtune", gate, "vtune", bulk, unit.role, unit.finger_w_um, unit.l_um,
                                       unit.fingers))
    return line.replace(" m=1", f" m={count}") + (" rfmode=1" if loss else " rfmode=0")


def tank_lines(kit: Kit, design: Design, point: Point, spec: Spec, code: int, vtune: float,
               loss: bool = False) -> list[str]:
    """Spiral model, varactor bank, coarse bank at a code and the load, with supplies and controls."""
    banks = design.banks
    if not 0 <= code < banks.codes:
        raise SizingError(f"code {code} is outside 0 to {banks.codes - 1}")
    if not 0 <= vtune <= point.vdd:
        raise SizingError(f"vtune {vtune:g} V is outside 0 to {point.vdd:g} V")
    lines = [
        model_lines(kit, point),
        corner_header(point.metal, point.metal).strip(),
        coil_model.subcircuit(design.spiral, kit).strip(),
        f".temp {point.temp_c:g}",
        f"Vdd vdd 0 {point.vdd:g}",
        f"Vtune tune 0 {vtune:g}",
        f"Rtune tune vtune {VTUNE_OHM:g}",
        f"Ctune vtune 0 {VTUNE_SHUNT_F:g}",
        "Xcoil outp outn ctap kartank_spiral_model",
        f"Cloadp outp 0 {spec.load_ff:g}f",
        f"Cloadn outn 0 {spec.load_ff:g}f",
        "* VARACTORS",
        _varactor_line(kit, "XVP", "outp", banks.varactors, loss),
        _varactor_line(kit, "XVN", "outn", banks.varactors, loss),
        "* COARSE BANK",
    ]
    l_um = kit.limits["nmos"].min_length
    for bit in range(banks.bits):
        units = 1 << bit
        lines.append(f"Vband{bit} band{bit} 0 {point.vdd if code >> bit & 1 else 0:g}")
        for side in ("p", "n"):
            node = f"x{side}{bit}"
            lines += [_mim_line(kit, f"XC{side}{bit}u{unit}", f"out{side}", node, banks.mim_side_um)
                      for unit in range(units)]
            width = banks.switch_w_um * units
            fingers = max(1, round(width / SWITCH_FINGER_UM))
            lines.append(instance_line(kit, Instance(f"XS{side}{bit}", node, f"band{bit}", "0", "0", "nmos",
                                                     round(width / fingers, 4), l_um, fingers)))
            lines.append(f"Rb{side}{bit} {node} ctap {banks.bias_ohm / units:g}")
    return lines + wiring_lines(design)


def wiring_lines(design: Design) -> list[str]:
    """The extraction's wiring of the tank nets as the engine counts it, so that the decks see the same tank."""
    wiring = design.wiring
    if wiring is None:
        return []
    lines = ["* WIRING", f"Cwire outp outn {wiring.between_ff:g}f"]
    for side in ("p", "n"):
        lines += [f"Cwire{side} out{side} 0 {wiring.tank_ff:g}f",
                  f"Ctune{side} out{side} vtune {wiring.varactor_ff * design.banks.varactors:g}f"]
        for bit in range(design.banks.bits):
            plate, node = wiring.bit_f(bit, design.banks.mim_side_um, design.banks.switch_w_um)
            lines += [f"Cplate{side}{bit} out{side} x{side}{bit} {plate:g}", f"Cnode{side}{bit} x{side}{bit} 0 {node:g}"]
    return lines


def pair_lines(kit: Kit, design: Design) -> list[str]:
    """The pair, with its sources on vss or, where the design has one, on the common-source resistor,
    each segment of which is an instance of its own because the kit's subcircuit ignores a multiplier."""
    pair = design.pair
    fingers = UNITS_PER_SIDE * pair.fingers
    source = "src" if design.source else "0"
    lines = ["* PAIR",
             instance_line(kit, Instance("XMA", "outp", "outn", source, "0", "nmos", pair.finger_w_um, pair.l_um,
                                         fingers)),
             instance_line(kit, Instance("XMB", "outn", "outp", source, "0", "nmos", pair.finger_w_um, pair.l_um,
                                         fingers))]
    if design.source:
        model = kit.devices["poly_resistor"]
        lines += [f"XRS{k} src 0 0 {model} l={design.source.l_um:g}" for k in range(design.source.segments)]
    return lines


def ac_deck(kit: Kit, design: Design, point: Point, spec: Spec, code: int, vtune: float, *, with_pair: bool,
            ctap_v: float | None = None, loss: bool = False, start_hz: float = 1.2e9, stop_hz: float = 4.0e9,
            points: int = 1401) -> str:
    """Differential impedance of the tank from a 1 A ac current between the outputs. With the pair, an ideal
    source feeds the tail current into ctap; without it, ctap is held at ctap_v."""
    lines = ["* kartank sizing check, tank ac", *tank_lines(kit, design, point, spec, code, vtune, loss)]
    if with_pair:
        lines += [*pair_lines(kit, design), f"Itail vdd ctap dc {design.itail_ma:g}m"]
    else:
        if ctap_v is None:
            raise SizingError("a tank without the pair needs ctap_v")
        lines.append(f"Vctap ctap 0 {ctap_v:g}")
    lines.append("Iin outn outp dc 0 ac 1")
    control = [".control", "set num_threads=1"]
    if loss and kit.name == "sky130":
        model = kit.devices[tables_varactor.unit(kit).role]
        control += [f"alter @m.x{name}.m{model}[acnqsmod] = 1" for name in ("vp", "vn")]
    control += [
        f"ac lin {points} {start_hz:g} {stop_hz:g}",
        "let zr = real(v(outp) - v(outn))",
        "let zi = imag(v(outp) - v(outn))",
        "let fr = real(frequency)",
        "echo series f $&fr",
        "echo series zr $&zr",
        "echo series zi $&zi",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"


def read_series(output: str, names=("f", "zr", "zi")) -> dict[str, np.ndarray]:
    found: dict[str, np.ndarray] = {}
    for name, values in SERIES.findall(output):
        try:
            found[name] = np.array([float(value) for value in values.split()])
        except ValueError:
            raise SpiceError(f"series {name} holds a value that is not a number") from None
    for name in names:
        if name not in found:
            raise SpiceError(f"ngspice printed no series {name}")
    lengths = {len(found[name]) for name in names}
    if len(lengths) != 1:
        raise SpiceError(f"the series have unequal lengths {sorted(lengths)}")
    return found


def resonance(series: dict[str, np.ndarray]) -> tuple[float, float]:
    """Zero-phase frequency nearest the impedance peak, and Q from the -3 dB bandwidth of |Z|, as the tank
    bench measures them."""
    try:
        return impedance_resonance(series["f"], series["zr"] + 1j * series["zi"])
    except MeasureError as error:
        raise SpiceError(str(error)) from None


def mirror_lines(kit: Kit, design: Design) -> list[str]:
    """The sized tail mirror with an ideal reference current, so that ctap carries its drain capacitance,
    the enable switch and, where the design has one, the trickle into ctap; en is the caller's to drive."""
    tail = design.tail
    finger_w, l_um, fingers = ENABLE[kit.name]
    lines = ["* TAIL MIRROR",
             instance_line(kit, Instance("XREF", "ibias", "ibias", "vdd", "vdd", "pmos", tail.finger_w_um,
                                         tail.l_um, tail.ref_units * tail.fingers)),
             instance_line(kit, Instance("XOUT", "ctap", "ibias", "vdd", "vdd", "pmos", tail.finger_w_um, tail.l_um,
                                         tail.out_units * tail.fingers)),
             instance_line(kit, Instance("XEN", "ibias", "en", "vdd", "vdd", "pmos", finger_w, l_um, fingers)),
             f"Iref ibias 0 dc {design.itail_ma * tail.ref_units / tail.out_units:g}m"]
    if design.trickle:
        trickle = design.trickle
        lines.append(instance_line(kit, Instance("XTR", "ctap", "en", "vdd", "vdd", "pmos", trickle.finger_w_um,
                                                 trickle.l_um, trickle.fingers)))
    return lines


def transient_deck(kit: Kit, design: Design, point: Point, spec: Spec, code: int, vtune: float, ctap_v: float,
                   kick_v: float = 0.3, settle_ns: float = 60.0, window_ns: float = 20.0, cycles: int = 20) -> str:
    """The running oscillator from a large initial swing, with the sized tail mirror, en high. Prints the
    differential peak, the lowest and highest tank node, the mean ctap and source and the largest stress
    over the window after settle_ns, and the frequency over the given count of cycles from its start."""
    start, stop = settle_ns, settle_ns + window_ns
    lines = ["* kartank sizing check, running oscillator", *tank_lines(kit, design, point, spec, code, vtune),
             *pair_lines(kit, design), *mirror_lines(kit, design), f"Ven en 0 {point.vdd:g}",
             f".ic v(outp)={ctap_v + kick_v:g} v(outn)={ctap_v - kick_v:g} v(ctap)={ctap_v:g}"]
    control = [
        ".control",
        "set num_threads=1",
        f"tran 2p {stop:g}n 0 2p",
        "let vd = v(outp) - v(outn)",
        *stress_lines(design),
        f"meas tran diff_max max vd from={start:g}n to={stop:g}n",
        f"meas tran diff_min min vd from={start:g}n to={stop:g}n",
        f"meas tran node_min min node_low from={start:g}n to={stop:g}n",
        f"meas tran node_max max node_high from={start:g}n to={stop:g}n",
        f"meas tran ctap_mean avg v(ctap) from={start:g}n to={stop:g}n",
        f"meas tran source_mean avg v(src) from={start:g}n to={stop:g}n" if design.source else "let source_mean = 0",
        f"meas tran stress_max max stress from={start:g}n to={stop:g}n",
        f"meas tran cross_first when vd=0 rise=1 from={start:g}n",
        f"meas tran cross_last when vd=0 rise={cycles + 1} from={start:g}n",
        "let amplitude = (diff_max - diff_min) / 2",
        f"let frequency = {cycles} / (cross_last - cross_first)",
        "print amplitude node_min node_max ctap_mean source_mean stress_max frequency",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"


def larger(a: str, b: str) -> str:
    """ngspice's max() of a vector is one number, so the larger of two vectors point by point."""
    return f"(({a}) + ({b}) + abs(({a}) - ({b}))) / 2"


def stress_lines(design: Design) -> list[str]:
    """The vector stress: the largest voltage across the pair (gate to drain, drain or gate to source,
    gate to body) and the varactors (gate to vtune) at each time point; junctions to the body are not
    counted. node_low and node_high are the lower and the higher tank node."""
    source = "v(src)" if design.source else "0"
    return [
        "let node_low = (v(outp) + v(outn) - abs(v(outp) - v(outn))) / 2",
        "let node_high = (v(outp) + v(outn) + abs(v(outp) - v(outn))) / 2",
        f"let s_pair = {larger('abs(v(outp) - v(outn))', 'node_high - ' + source)}",
        f"let s_tune = {larger('v(vtune) - node_low', 'node_high - v(vtune)')}",
        f"let stress = {larger(larger('s_pair', 's_tune'), 'node_high')}",
    ]


def edge_deck(kit: Kit, design: Design, point: Point, spec: Spec, code: int, vtune: float, rise_ns: float = 5.0,
              fall_ns: float = 120.0, stop_ns: float = 180.0) -> str:
    """Both en edges from the disabled state: en rises at rise_ns and falls at fall_ns. Prints the
    disabled tank's level before the rise, the lowest tank node and the largest stress after each edge."""
    lines = ["* kartank sizing check, enable edges", *tank_lines(kit, design, point, spec, code, vtune),
             *pair_lines(kit, design), *mirror_lines(kit, design),
             f"Ven en 0 pwl(0 0 {rise_ns:g}n 0 {rise_ns + EDGE_NS:g}n {point.vdd:g} {fall_ns:g}n {point.vdd:g} "
             f"{fall_ns + EDGE_NS:g}n 0)"]
    control = [
        ".control",
        "set num_threads=1",
        f"tran 5p {stop_ns:g}n 0 5p",
        *stress_lines(design),
        f"meas tran level avg v(ctap) from=1n to={rise_ns:g}n",
        f"meas tran rise_low min node_low from={rise_ns:g}n to={fall_ns:g}n",
        f"meas tran fall_low min node_low from={fall_ns:g}n to={stop_ns:g}n",
        f"meas tran rise_stress max stress from={rise_ns:g}n to={fall_ns:g}n",
        f"meas tran fall_stress max stress from={fall_ns:g}n to={stop_ns:g}n",
        f"meas tran vtune_max max v(vtune) from=0 to={stop_ns:g}n",
        "print level rise_low fall_low rise_stress fall_stress vtune_max",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"
