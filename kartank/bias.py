from __future__ import annotations

from dataclasses import dataclass

from kartank import spice
from kartank.kits import Kit, KitError, sky130
from kartank.netlist import Instance, instance_line
from kartank.params import CoreParams
from kartank.spice import SpiceError

HEADROOM_MIN_V = 0.05
TIMEOUT_S = 120

# Internal device of a kit's subcircuit model as ngspice names it, and the names of its parameters.
PROBES = {
    "sky130": ("@m.{instance}.m{model}[{parameter}]", {"gm": "gm", "vdsat": "vdsat"}),
    "ihp": ("@n.{instance}.n{model}[{parameter}]", {"gm": "gm", "vdsat": "vdss"}),
}

VALUES = ("pair_vgs", "pair_gm", "source_v", "ref_vsg", "tail_vdsat", "tail_current", "enable_drop")
PASSIVES = {"tt": 0, "ss": 1, "ff": -1}     # the resistor corner signoff loads with each process


class BiasError(SpiceError):
    """ngspice is missing, failed, or did not print a value."""


@dataclass(frozen=True)
class OperatingPoint:
    process: str
    temp: float             # C
    vdd: float              # V
    pair_vgs: float         # V, one side at half the tail current with Vds = Vgs
    pair_gm: float          # S, one side
    source_v: float         # V, the pair's joined sources, on the common-source resistor where there is one
    gm_rp: float
    ref_vsg: float          # V, mirror diode at iref
    tail_vdsat: float       # V, output device
    tail_vsd: float         # V, with ctap held at pair_vgs
    tail_current_ma: float
    enable_drop: float      # V, vdd - ibias with en low

    @property
    def headroom_margin(self) -> float:
        return self.vdd - self.pair_vgs - self.source_v - self.tail_vdsat


def operating_point(kit: Kit, params: CoreParams, process: str, temp: float, vdd: float) -> OperatingPoint:
    values = run_ngspice(deck(kit, params, process, temp, vdd), kit)
    return OperatingPoint(
        process=process,
        temp=temp,
        vdd=vdd,
        pair_vgs=values["pair_vgs"],
        pair_gm=values["pair_gm"],
        source_v=values["source_v"],
        gm_rp=values["pair_gm"] * params.rp_ohm,
        ref_vsg=values["ref_vsg"],
        tail_vdsat=abs(values["tail_vdsat"]),
        tail_vsd=vdd - values["pair_vgs"] - values["source_v"],
        tail_current_ma=values["tail_current"] * 1e3,
        enable_drop=values["enable_drop"],
    )


def pair_gm(kit: Kit, params: CoreParams, process: str, temp: float, vdd: float) -> float:
    return operating_point(kit, params, process, temp, vdd).pair_gm


def headroom_margin(kit: Kit, params: CoreParams, process: str, temp: float, vdd: float) -> float:
    return operating_point(kit, params, process, temp, vdd).headroom_margin


# DECK
def deck(kit: Kit, params: CoreParams, process: str, temp: float, vdd: float) -> str:
    try:
        probe, names = PROBES[kit.name]
    except KeyError:
        raise KitError(f"no operating-point probe known for kit {kit.name}") from None
    pair, tail, enable = params.pair, params.tail, params.enable
    nmos, pmos = kit.devices["nmos"], kit.devices["pmos"]

    def device(name, drain, gate, source, bulk, role, unit, m):
        return instance_line(kit, Instance(name, drain, gate, source, bulk, role, unit.finger_w_um, unit.l_um, m))

    def at(instance, model, parameter):
        return probe.format(instance=instance.lower(), model=model, parameter=names[parameter])

    models = sky130.corner_model_lines(kit.model_lib, process, PASSIVES[process]) if kit.name == "sky130" \
        else kit.spice_models(process)
    source = params.source_resistor
    lines = [
        "* kartank bias check",
        models,
        f".temp {temp:g}",
        f"Vdd vdd 0 {vdd:g}",
        "",
        "* BOTH PAIR SIDES DIODE-CONNECTED AT THE TAIL CURRENT, SOURCES ON THE COMMON-SOURCE RESISTOR",
        device("XPAIR", "gate", "gate", "src" if source else "0", "0", "nmos", pair, params.side_fingers),
        device("XPAIRB", "gate", "gate", "src" if source else "0", "0", "nmos", pair, params.side_fingers),
        f"Ipair 0 gate {params.itail_ma:g}m",
        *([f"XRS{k} src 0 0 {kit.devices['poly_resistor']} l={source.l_um:g}" for k in range(source.segments)]
          if source else []),
        "",
        "* MIRROR ENABLED, CTAP HELD AT THE PAIR GATE",
        device("XREF", "ibias", "ibias", "vdd", "vdd", "pmos", tail, tail.ref_fingers),
        device("XOUT", "ctap", "ibias", "vdd", "vdd", "pmos", tail, tail.out_fingers),
        device("XEN", "ibias", "vdd", "vdd", "vdd", "pmos", enable, enable.fingers),
        f"Iref ibias 0 {params.iref_ma:g}m",
        "Vtail ctap hold 0",
        "Ehold hold 0 gate 0 1",
        "",
        "* MIRROR DISABLED",
        device("XREFOFF", "ibiasoff", "ibiasoff", "vdd", "vdd", "pmos", tail, tail.ref_fingers),
        device("XENOFF", "ibiasoff", "0", "vdd", "vdd", "pmos", enable, enable.fingers),
        f"Irefoff ibiasoff 0 {params.iref_ma:g}m",
        "",
        ".control",
        "set num_threads=1",
        "op",
        f"let pair_vgs = v(gate) - {'v(src)' if source else '0'}",
        f"let source_v = {'v(src)' if source else '0'}",
        f"let pair_gm = {at('XPAIR', nmos, 'gm')}",
        "let ref_vsg = v(vdd) - v(ibias)",
        f"let tail_vdsat = {at('XOUT', pmos, 'vdsat')}",
        "let tail_current = i(vtail)",
        "let enable_drop = v(vdd) - v(ibiasoff)",
        *(f"print {name}" for name in VALUES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUN
def run_ngspice(text: str, kit: Kit) -> dict[str, float]:
    try:
        output = spice.run(text, kit, name="bias", timeout_s=TIMEOUT_S)
    except SpiceError as error:
        raise BiasError(str(error)) from None
    return parse_output(output)


def parse_output(stdout: str, stderr: str = "") -> dict[str, float]:
    try:
        return spice.printed(stdout + stderr, VALUES)
    except SpiceError as error:
        raise BiasError(str(error)) from None
