from __future__ import annotations

import re

import numpy as np

from kartank import spiral as coil_model
from kartank import tables_varactor
from kartank.kits import Kit, KitError, ihp
from kartank.netlist import Instance, instance_line
from kartank.params import UNITS_PER_SIDE
from kartank.sizing import BIAS_OHM, Design, Point, SizingError
from kartank.spec import Spec
from kartank.spice import SpiceError, corner_header

# The engine's own check decks: the sized tank with the kit's devices, the spiral model and an ideal tail
# current, for ac and transient runs. They stand in for the benches until the bench generator exists.
SWITCH_FINGER_UM = 5.0      # switch fingers as wide as the switch table's reference device
SERIES = re.compile(r"^series (\w+)((?: \S+)+)\s*$", re.M)


def model_lines(kit: Kit, point: Point) -> str:
    """The process corner's models. On SKY130 the MIM takes the library's nominal capacitance at every
    process, while signoff loads the high and low capacitance parameters at ss and ff, so only tt matches
    signoff exactly; on IHP the capacitor section follows the metal corner as signoff's does."""
    lines = [kit.spice_models(point.process)]
    if kit.name == "ihp":
        library = kit.root / ihp.FILES["capacitor_lib"]
        lines.append(f'.lib "{library}" {ihp.CAPACITOR_SECTIONS[point.metal]}')
    elif kit.name != "sky130":
        raise KitError(f"no check deck known for kit {kit.name}")
    return "\n".join(lines)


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
        f"Vtune vtune 0 {vtune:g}",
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
            lines.append(f"Rb{side}{bit} {node} ctap {BIAS_OHM / units:g}")
    return lines


def pair_lines(kit: Kit, design: Design) -> list[str]:
    pair = design.pair
    fingers = UNITS_PER_SIDE * pair.fingers
    return ["* PAIR",
            instance_line(kit, Instance("XMA", "outp", "outn", "0", "0", "nmos", pair.finger_w_um, pair.l_um, fingers)),
            instance_line(kit, Instance("XMB", "outn", "outp", "0", "0", "nmos", pair.finger_w_um, pair.l_um, fingers))]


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
    """Zero-phase frequency nearest the impedance peak, and Q from the -3 dB bandwidth of |Z|."""
    f, z = series["f"], series["zr"] + 1j * series["zi"]
    magnitude = np.abs(z)
    peak = int(np.argmax(magnitude))
    if peak in (0, len(f) - 1):
        raise SpiceError(f"the impedance peaks at the sweep's end ({f[peak] / 1e9:.3f} GHz)")
    crossings = np.nonzero(np.diff(np.sign(z.imag)))[0]
    if not len(crossings):
        raise SpiceError("the impedance's phase never crosses zero in the sweep")
    k = crossings[np.argmin(np.abs(crossings - peak))]
    f0 = f[k] - z.imag[k] * (f[k + 1] - f[k]) / (z.imag[k + 1] - z.imag[k])
    level = magnitude[peak] / np.sqrt(2)
    below = np.nonzero(magnitude[:peak] < level)[0]
    above = np.nonzero(magnitude[peak:] < level)[0]
    if not len(below) or not len(above):
        raise SpiceError("the sweep does not hold both -3 dB points of the impedance")
    i, j = below[-1], peak + above[0]
    low = np.interp(level, magnitude[i:i + 2], f[i:i + 2])
    high = np.interp(level, magnitude[j - 1:j + 1][::-1], f[j - 1:j + 1][::-1])
    return float(f0), float(f0 / (high - low))


def mirror_lines(kit: Kit, design: Design) -> list[str]:
    """The sized tail mirror with an ideal reference current, so that ctap carries its drain capacitance."""
    tail = design.tail
    return ["* TAIL MIRROR",
            instance_line(kit, Instance("XREF", "ibias", "ibias", "vdd", "vdd", "pmos", tail.finger_w_um, tail.l_um,
                                        tail.ref_units * tail.fingers)),
            instance_line(kit, Instance("XOUT", "ctap", "ibias", "vdd", "vdd", "pmos", tail.finger_w_um, tail.l_um,
                                        tail.out_units * tail.fingers)),
            f"Iref ibias 0 dc {design.itail_ma * tail.ref_units / tail.out_units:g}m"]


def transient_deck(kit: Kit, design: Design, point: Point, spec: Spec, code: int, vtune: float, ctap_v: float,
                   kick_v: float = 0.3, settle_ns: float = 60.0, window_ns: float = 20.0, cycles: int = 20) -> str:
    """The running oscillator from a large initial swing, with the sized tail mirror. Prints the
    differential peak, the lowest and highest tank node and the mean ctap over the window after
    settle_ns, and the frequency over the given count of cycles from its start."""
    start, stop = settle_ns, settle_ns + window_ns
    lines = ["* kartank sizing check, running oscillator", *tank_lines(kit, design, point, spec, code, vtune),
             *pair_lines(kit, design), *mirror_lines(kit, design),
             f".ic v(outp)={ctap_v + kick_v:g} v(outn)={ctap_v - kick_v:g} v(ctap)={ctap_v:g}"]
    control = [
        ".control",
        "set num_threads=1",
        f"tran 2p {stop:g}n 0 2p",
        "let vd = v(outp) - v(outn)",
        f"meas tran diff_max max vd from={start:g}n to={stop:g}n",
        f"meas tran diff_min min vd from={start:g}n to={stop:g}n",
        f"meas tran node_min min v(outp) from={start:g}n to={stop:g}n",
        f"meas tran node_max max v(outp) from={start:g}n to={stop:g}n",
        f"meas tran ctap_mean avg v(ctap) from={start:g}n to={stop:g}n",
        f"meas tran cross_first when vd=0 rise=1 from={start:g}n",
        f"meas tran cross_last when vd=0 rise={cycles + 1} from={start:g}n",
        "let amplitude = (diff_max - diff_min) / 2",
        f"let frequency = {cycles} / (cross_last - cross_first)",
        "print amplitude node_min node_max ctap_mean frequency",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"
