from __future__ import annotations

import hashlib
import importlib
import json
import math
import os
import re
import resource
import shutil
import subprocess
import threading
import time
from concurrent.futures import CancelledError, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from kartank.kits import Kit, KitError
from kartank.netlist import Instance, instance_line
from kartank.spice import CAUSE
from kartank.table_errors import TableError

PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40.0, 27.0, 125.0)     # C
KINDS = ("mos", "switch", "varactor")
TIMEOUT_S = 600                         # per run, a hang guard only; a SKY130 run takes about 10 s
CACHE_FIELDS = ("kit", "kind", "process", "temp_c", "model_hash", "deck_hash", "seconds", "data")

# Folders of model files that the decks load, below the kit's root
MODEL_FOLDERS = {
    "sky130": ("libs.tech/combined",),
    "ihp": ("libs.tech/ngspice/models", "libs.tech/ngspice/osdi"),
}

# REFERENCE DEVICE
FINGER_W_UM = 5.0
FINGERS = 2
W_UM = FINGER_W_UM * FINGERS

TAIL_LENGTHS_UM = {"sky130": (0.5, 0.8, 1.0), "ihp": (0.5, 1.0)}
TRICKLE_LENGTHS_UM = {"sky130": (4.0,)}     # the long PMOS that holds the disabled tank up
# A copy of the pair with narrow fingers, because the threshold rises as a finger narrows and the sized
# pair's fingers lie between this width and the reference's; the engine interpolates in 1/W between them.
NARROW_FINGER_UM = 2.5
# A copy of the pair with its body below its source, for the threshold's rise where the pair's sources sit
# on a resistor
BODY_BIAS_V = {"sky130": 0.2}
SWEEP_START_V = 0.2
SWEEP_STEP_V = 0.01
ID_FLOOR_A_PER_UM = 1e-9    # a table starts where every row carries more
MIN_ROWS = 20

# Drain bias of the off switch, around the tank's common mode
SWITCH_DRAIN_V = {"sky130": (0.5, 0.6, 0.7, 0.8, 0.9, 1.0), "ihp": (0.3, 0.4, 0.5, 0.6, 0.7)}
RON_FREQUENCY_HZ = 1e6
COFF_FREQUENCY_HZ = 2.44e9

# gm and gds are taken at the terminals, by central differences, because the SKY130 models put each
# finger's diffusion resistance (rsh nrs) outside the BSIM4 device, whose own gm reads 1.7% above the
# terminal gm of the pair at 0.8 V.
STEP_V = 1e-3
COPIES = {                  # copy -> (drain, gate) relative to the sweep: "" on it, "up" or "down" STEP_V off
    "diode": ("", ""),
    "gateup": ("", "up"),
    "gatedown": ("", "down"),
    "drainup": ("up", ""),
    "draindown": ("down", ""),
}

# DEVICE INTERNALS
# ngspice names the model inside a kit's subcircuit as below. Neither family counts the gate overlap
# in its cgg, cgs and cgd, so each capacitance is the sum of the listed terms, each with its sign.
# BSIM4 gives cgs and cgd as dQg/dV (negative), PSP as -dQg/dV (positive). On SKY130 these are the
# model's own values, up to gm Rs above what the terminals see (cgs 1.1% on the pair at 0.8 V).
PROBES = {"sky130": "@m.{instance}.m{model}[{parameter}]", "ihp": "@n.{instance}.n{model}[{parameter}]"}
INTERNALS = {
    "sky130": {
        "vdsat": (("vdsat", 1),),
        "cgg": (("cgg", 1), ("cgso", 1), ("cgdo", 1), ("cgbo", 1)),
        "cgs": (("cgs", -1), ("cgso", 1)),
        "cgd": (("cgd", -1), ("cgdo", 1)),
        "cdb": (("capbd", 1),),
    },
    "ihp": {
        "vdsat": (("vdss", 1),),
        "cgg": (("cgg", 1), ("cgsol", 1), ("cgdol", 1)),
        "cgs": (("cgs", 1), ("cgsol", 1)),
        "cgd": (("cgd", 1), ("cgdol", 1)),
        "cdb": (("cjd", 1),),
    },
}
# Printed quantity -> (table column, divided by the width)
COLUMNS = {
    "id": ("id_a_per_um", True),
    "gm": ("gm_s_per_um", True),
    "gds": ("gds_s_per_um", True),
    "vdsat": ("vdsat_v", False),
    "cgg": ("cgg_f_per_um", True),
    "cgs": ("cgs_f_per_um", True),
    "cgd": ("cgd_f_per_um", True),
    "cdb": ("cdb_f_per_um", True),
}
TABLE_LINE = re.compile(r"^table (\S+) (\S+)((?: \S+)*)\s*$", re.M)


@dataclass(frozen=True)
class MosDevice:
    name: str               # "pair_0.15", "tail_0.8"
    role: str               # "pair", "pair_body", "pair_narrow", "tail" or "trickle"
    kit_role: str           # "nmos" or "pmos"
    l_um: float
    body_v: float = 0.0     # source above the body
    finger_w_um: float = FINGER_W_UM

    @property
    def w_um(self) -> float:
        return self.finger_w_um * FINGERS


def mos_devices(kit: Kit) -> list[MosDevice]:
    if kit.name not in TAIL_LENGTHS_UM:
        raise KitError(f"no device table known for kit {kit.name}")
    pair_l = kit.limits["nmos"].min_length
    devices = [MosDevice(f"pair_{pair_l:g}", "pair", "nmos", pair_l)]
    if kit.name in BODY_BIAS_V:
        devices.append(MosDevice(f"pair_{pair_l:g}_body", "pair_body", "nmos", pair_l, BODY_BIAS_V[kit.name]))
    devices.append(MosDevice(f"pair_{pair_l:g}_narrow", "pair_narrow", "nmos", pair_l,
                             finger_w_um=NARROW_FINGER_UM))
    devices += [MosDevice(f"tail_{l:g}", "tail", "pmos", l) for l in TAIL_LENGTHS_UM[kit.name]]
    devices += [MosDevice(f"trickle_{l:g}", "trickle", "pmos", l) for l in TRICKLE_LENGTHS_UM.get(kit.name, ())]
    return devices


def sweep_points(kit: Kit) -> np.ndarray:
    count = round((kit.supply.maximum - SWEEP_START_V) / SWEEP_STEP_V) + 1
    return np.round(SWEEP_START_V + SWEEP_STEP_V * np.arange(count), 6)


def _probe(kit: Kit, instance: str, kit_role: str, parameter: str) -> str:
    return PROBES[kit.name].format(instance=instance.lower(), model=kit.devices[kit_role], parameter=parameter)


def _instance(kit: Kit, name: str, drain: str, gate: str, source: str, kit_role: str, l_um: float,
              bulk: str | None = None, finger_w_um: float = FINGER_W_UM) -> str:
    return instance_line(kit, Instance(name, drain, gate, source, bulk or source, kit_role, finger_w_um, l_um,
                                       FINGERS))


def _where(kit: Kit, kind: str, process: str, temp_c: float) -> str:
    return f"{kit.name} {kind} table at {process}, {temp_c:g} C"


# MOS KIND
def mos_deck(kit: Kit, process: str, temp_c: float) -> str:
    """Every pair and tail device diode-connected with its source and bulk on ground, all driven by one
    sweep. The PMOS devices hang below ground on a negated copy of the sweep, so |Vgs| is the swept
    value. Beside each diode, four copies take the gate or the drain STEP_V above and below it, and gm
    and gds are the central differences of their currents."""
    devices = mos_devices(kit)
    points = sweep_points(kit)
    lines = [
        f"* kartank mos table, {kit.name} {process} {temp_c:g} C",
        kit.spice_models(process),
        f".temp {temp_c:g}",
        "",
        "* SWEEP",
        "Vsweep gn 0 0",
        f"Vgnup gnup gn {STEP_V:g}",
        f"Vgndown gndown gn {-STEP_V:g}",
        "Egp gp 0 gn 0 -1",
        f"Vgpup gpup gp {-STEP_V:g}",
        f"Vgpdown gpdown gp {STEP_V:g}",
        "",
        "* DEVICES",
    ]
    saved = ["v(gn)"]
    for index, device in enumerate(devices):
        base = "gn" if device.kit_role == "nmos" else "gp"
        for copy, (drain, gate) in COPIES.items():
            instance, node, ammeter = f"X{index}{copy}", f"d{index}{copy}", f"Va{index}{copy}"
            # Each ammeter reads the current into the NMOS drain or out of the PMOS drain, both positive
            source = base + drain
            ends = (source, node) if device.kit_role == "nmos" else (node, source)
            lines.append(f"{ammeter} {ends[0]} {ends[1]} 0")
            lines.append(_instance(kit, instance, node, node if copy == "diode" else base + gate, "0",
                                   device.kit_role, device.l_um, f"b{index}" if device.body_v else None,
                                   device.finger_w_um))
            saved.append(f"i({ammeter.lower()})")
        saved += [_probe(kit, f"X{index}diode", device.kit_role, parameter)
                  for terms in INTERNALS[kit.name].values() for parameter, _ in terms]
        if device.body_v:
            sign = -1 if device.kit_role == "nmos" else 1
            lines.append(f"Vb{index} b{index} 0 {sign * device.body_v:g}")

    control = [
        ".control",
        "set num_threads=1",
        f"save {' '.join(dict.fromkeys(saved))}",
        f"dc Vsweep {points[0]:g} {points[-1]:g} {SWEEP_STEP_V:g}",
        "let sweep_vgs = v(gn)",
        "echo table sweep vgs $&sweep_vgs",
    ]
    for index, device in enumerate(devices):
        current = f"i(va{index}{{}})"
        control += [
            f"let q_id = {current.format('diode')}",
            f"let q_gm = ({current.format('gateup')} - {current.format('gatedown')}) / {2 * STEP_V:g}",
            f"let q_gds = ({current.format('drainup')} - {current.format('draindown')}) / {2 * STEP_V:g}",
            *(f"echo table {device.name} {quantity} $&q_{quantity}" for quantity in ("id", "gm", "gds")),
        ]
        for quantity, terms in INTERNALS[kit.name].items():
            expression = " + ".join(f"{sign} * {_probe(kit, f'X{index}diode', device.kit_role, parameter)}"
                                    for parameter, sign in terms)
            control += [f"let q_{quantity} = {expression}", f"echo table {device.name} {quantity} $&q_{quantity}"]
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


def mos_parse(output: str, kit: Kit, process: str, temp_c: float) -> dict:
    where = _where(kit, "mos", process, temp_c)
    printed = _table_lines(output, where)
    points = sweep_points(kit)
    vgs = _column(printed, "sweep", "vgs", len(points), where)
    if np.max(np.abs(vgs - points)) > 1e-6:
        raise TableError(f"{where}: the sweep ran over {vgs[0]:g} to {vgs[-1]:g} V, not the table's grid")

    devices = {}
    for device in mos_devices(kit):
        columns = {}
        for quantity, (column, per_width) in COLUMNS.items():
            values = _column(printed, device.name, quantity, len(points), where)
            columns[column] = values / device.w_um if per_width else values
        start = usable_from(columns["id_a_per_um"], columns["gm_s_per_um"], columns["gds_s_per_um"])
        if len(points) - start < MIN_ROWS:
            raise TableError(f"{where}: {device.name} holds {len(points) - start} rows above "
                             f"{ID_FLOOR_A_PER_UM:g} A/um with gm and gds above zero, fewer than {MIN_ROWS}")
        columns = {name: values[start:] for name, values in columns.items()}
        columns["gm_id_per_v"] = columns["gm_s_per_um"] / columns["id_a_per_um"]
        devices[device.name] = {
            "role": device.role,
            "model": kit.devices[device.kit_role],
            "l_um": device.l_um,
            "finger_w_um": device.finger_w_um,
            "vgs_v": points[start:].tolist(),
            **{name: values.tolist() for name, values in columns.items()},
        }
    data = {"reference": {"finger_w_um": FINGER_W_UM, "fingers": FINGERS, "w_um": W_UM},
            "sweep_v": [SWEEP_START_V, float(points[-1]), SWEEP_STEP_V], "devices": devices}
    check_mos(data, where)
    return data


def usable_from(id_a_per_um: np.ndarray, gm: np.ndarray, gds: np.ndarray) -> int:
    """Index of the first row from which every row carries channel current: Id/W at or above the
    floor and gm and gds above zero. Below it the current is mostly the simulator's gmin conductance
    (2 pS per device, seen on the SKY130 PMOS at -40 C), where the differences read zero."""
    bad = np.flatnonzero((id_a_per_um < ID_FLOOR_A_PER_UM) | (gm <= 0) | (gds <= 0))
    return int(bad[-1]) + 1 if len(bad) else 0


def check_mos(data: dict, where: str) -> None:
    """Refuse a table that is not what mos_parse writes: columns of another length, a current that
    does not rise with Vgs or lies below the floor, or a value at or below zero."""
    try:
        devices = data["devices"]
        if not devices:
            raise TableError(f"{where}: no devices")
        for name, device in devices.items():
            vgs = np.asarray(device["vgs_v"], dtype=float)
            if vgs.ndim != 1 or len(vgs) < MIN_ROWS or np.any(np.diff(vgs) <= 0):
                raise TableError(f"{where}: {name} Vgs does not rise over {MIN_ROWS} rows or more")
            for column in (*(column for column, _ in COLUMNS.values()), "gm_id_per_v"):
                values = np.asarray(device[column], dtype=float)
                if values.shape != vgs.shape or not np.all(np.isfinite(values)):
                    raise TableError(f"{where}: {name} {column} does not match its Vgs")
                if np.any(values <= 0):
                    raise TableError(f"{where}: {name} {column} holds a value at or below zero")
            current = np.asarray(device["id_a_per_um"], dtype=float)
            if np.any(np.diff(current) <= 0) or current[0] < ID_FLOOR_A_PER_UM:
                raise TableError(f"{where}: {name} current does not rise with Vgs from "
                                 f"{ID_FLOOR_A_PER_UM:g} A/um")
            float(device["l_um"])
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise TableError(f"{where}: garbled table ({type(error).__name__}: {error})") from None


# SWITCH KIND
def switch_gate_v(kit: Kit) -> tuple[float, float, float]:
    return (kit.supply.minimum, kit.supply.nominal, kit.supply.maximum)


def switch_deck(kit: Kit, process: str, temp_c: float) -> str:
    """The coarse switch on, at Vds = 0, and off, at each drain bias. Each copy sits on its own nodes with
    every terminal but the drain on a DC source, so one ac run reads every drain admittance."""
    if kit.name not in SWITCH_DRAIN_V:
        raise KitError(f"no switch table known for kit {kit.name}")
    l_um = kit.limits["nmos"].min_length
    lines = [
        f"* kartank switch table, {kit.name} {process} {temp_c:g} C",
        kit.spice_models(process),
        f".temp {temp_c:g}",
        "",
        "* ON",
    ]
    for index, gate in enumerate(switch_gate_v(kit)):
        lines += [f"Von{index} don{index} 0 dc 0 ac 1", f"Vgon{index} gon{index} 0 {gate:g}",
                  _instance(kit, f"XON{index}", f"don{index}", f"gon{index}", "0", "nmos", l_um)]
    lines += ["", "* OFF"]
    for index, drain in enumerate(SWITCH_DRAIN_V[kit.name]):
        lines += [f"Voff{index} doff{index} 0 dc {drain:g} ac 1",
                  _instance(kit, f"XOFF{index}", f"doff{index}", "0", "0", "nmos", l_um)]

    on = range(len(switch_gate_v(kit)))
    off = range(len(SWITCH_DRAIN_V[kit.name]))
    control = [
        ".control",
        "set num_threads=1",
        f"ac lin 1 {RON_FREQUENCY_HZ:g} {RON_FREQUENCY_HZ:g}",
        *(f"let ron{index} = 1 / real(-i(von{index}))" for index in on),
        f"echo table switch ron {' '.join(f'$&ron{index}' for index in on)}",
        f"ac lin 1 {COFF_FREQUENCY_HZ:g} {COFF_FREQUENCY_HZ:g}",
        *(f"let coff{index} = imag(-i(voff{index})) / (2 * pi * {COFF_FREQUENCY_HZ:g})" for index in off),
        f"echo table switch coff {' '.join(f'$&coff{index}' for index in off)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + [""] + control) + "\n"


def switch_parse(output: str, kit: Kit, process: str, temp_c: float) -> dict:
    where = _where(kit, "switch", process, temp_c)
    printed = _table_lines(output, where)
    gates = switch_gate_v(kit)
    drains = SWITCH_DRAIN_V[kit.name]
    ron = _column(printed, "switch", "ron", len(gates), where)
    coff = _column(printed, "switch", "coff", len(drains), where)
    data = {
        "reference": {"finger_w_um": FINGER_W_UM, "fingers": FINGERS, "w_um": W_UM},
        "model": kit.devices["nmos"],
        "l_um": kit.limits["nmos"].min_length,
        "ron_frequency_hz": RON_FREQUENCY_HZ,
        "coff_frequency_hz": COFF_FREQUENCY_HZ,
        "gate_v": list(gates),
        "ron_ohm_um": (ron * W_UM).tolist(),
        "drain_v": list(drains),
        "coff_f_per_um": (coff / W_UM).tolist(),
    }
    check_switch(data, where)
    return data


def check_switch(data: dict, where: str) -> None:
    try:
        for axis, column in (("gate_v", "ron_ohm_um"), ("drain_v", "coff_f_per_um")):
            points = np.asarray(data[axis], dtype=float)
            values = np.asarray(data[column], dtype=float)
            if points.ndim != 1 or values.shape != points.shape or np.any(np.diff(points) <= 0):
                raise TableError(f"{where}: {column} does not match its axis {axis}")
            if not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise TableError(f"{where}: {column} holds a value at or below zero or not finite")
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"{where}: garbled table ({type(error).__name__}: {error})") from None


# PRINTED LINES
def _table_lines(output: str, where: str) -> dict[tuple[str, str], list[str]]:
    printed: dict[tuple[str, str], list[str]] = {}
    for name, quantity, values in TABLE_LINE.findall(output):
        if (name, quantity) in printed:
            raise TableError(f"{where}: ngspice printed {name} {quantity} twice")
        printed[name, quantity] = values.split()
    return printed


def _column(printed: dict, name: str, quantity: str, count: int, where: str) -> np.ndarray:
    if (name, quantity) not in printed:
        raise TableError(f"{where}: ngspice printed no {name} {quantity}")
    texts = printed[name, quantity]
    if len(texts) != count:
        raise TableError(f"{where}: ngspice printed {len(texts)} values of {name} {quantity}, not {count}")
    try:
        values = np.array([float(text) for text in texts])
    except ValueError:
        bad = next(text for text in texts if not _is_number(text))
        raise TableError(f"{where}: {name} {quantity} holds {bad!r}, not a number") from None
    if not np.all(np.isfinite(values)):
        raise TableError(f"{where}: {name} {quantity} holds a value that is not finite")
    return values


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


# KINDS
def kind_module(kind: str):
    """The deck and parse functions of a kind, which every kind's module gives with the same contract."""
    if kind == "mos":
        return SimpleNamespace(KIND="mos", deck=mos_deck, parse=mos_parse, check=check_mos)
    if kind == "switch":
        return SimpleNamespace(KIND="switch", deck=switch_deck, parse=switch_parse, check=check_switch)
    if kind == "varactor":
        try:
            module = importlib.import_module("kartank.tables_varactor")
        except ImportError as error:
            raise TableError(f"the varactor table needs kartank.tables_varactor: {error}") from None
        if getattr(module, "KIND", None) != kind:
            raise TableError(f"kartank.tables_varactor gives KIND {getattr(module, 'KIND', None)!r}, not {kind!r}")
        check = getattr(module, "check", None)
        if check is None:
            def check(data, where):
                module.VaractorTable(data)
        return SimpleNamespace(KIND=kind, deck=module.deck, parse=module.parse, check=check,
                               span=getattr(module, "span", None), table=module.VaractorTable,
                               units=module.UNITS, frequency_hz=module.FREQUENCY_HZ)
    raise TableError(f"unknown table kind '{kind}': the kinds are {', '.join(KINDS)}")


# MODEL FILES
def model_files(kit: Kit) -> list[Path]:
    """Every file in the kit's model folders that the decks load."""
    try:
        folders = [kit.root / folder for folder in MODEL_FOLDERS[kit.name]]
    except KeyError:
        raise KitError(f"no model folders known for kit {kit.name}") from None
    paths = []
    for folder in folders:
        if not folder.is_dir():
            raise KitError(f"{kit.name} kit model folder missing: {folder}")
        found = sorted(path for path in folder.rglob("*") if path.is_file())
        if not found:
            raise KitError(f"{kit.name} kit model folder {folder} holds no files")
        paths += found
    return paths


def model_hash(kit: Kit, paths: list[Path]) -> str:
    digest = hashlib.sha256()
    for path in paths:
        try:
            name = path.relative_to(kit.root).as_posix()
        except ValueError:
            name = path.as_posix()
        try:
            content = path.read_bytes()
        except OSError as error:
            raise KitError(f"can't read {kit.name} kit model file {path}: {error}") from None
        digest.update(f"{name}\n{len(content)}\n".encode())
        digest.update(content)
    return digest.hexdigest()


def spice_init(kit: Kit) -> str:
    """The run folder's .spiceinit: the kit's lines with $PDK_ROOT and $PDK resolved, one thread and a
    fixed seed."""
    text = re.sub(r"\$PDK_ROOT\b", lambda _: str(kit.root.parent), kit.spice_init)
    text = re.sub(r"\$PDK\b", lambda _: kit.root.name, text)
    return f"{text}\nset num_threads=1\nset rndseed=1\n"


def deck_hash(deck: str, init: str) -> str:
    return hashlib.sha256(f"{deck}\n.spiceinit\n{init}".encode()).hexdigest()


def key_hash(models: str, deck: str) -> str:
    return hashlib.sha256(f"{models}\n{deck}".encode()).hexdigest()[:16]


def cache_path(folder: Path, kit: Kit, kind: str, process: str, temp_c: float, key: str) -> Path:
    return Path(folder) / kit.name / "tables" / f"{kind}_{process}_{temp_c:g}C_{key}.json"


# RUNNER
def ngspice_class(binary: str):
    """spicelib's ngspice runner without its default `-D ngbehavior=kiltpsa`: that mode reads a
    `.lib FILE SECTION` line the PSPICE way and fails both kits' model lines."""
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    return type("PlainNGspice", (NGspiceSimulator,), {"spice_exe": [binary], "_compatibility_mode": None})


def run_deck(kit: Kit, kind: str, process: str, temp_c: float, deck: str, folder: Path,
             timeout_s: float = TIMEOUT_S) -> str:
    """Run one deck in its own folder through spicelib and return what ngspice printed."""
    where = _where(kit, kind, process, temp_c)
    binary = shutil.which("ngspice")
    if binary is None:
        raise TableError(f"{where}: ngspice not found on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice_init(kit))
    netlist = folder / f"{kind}.sp"
    netlist.write_text(deck)
    for stale in (folder / f"{kind}.log", folder / f"{kind}.exe.log", folder / f"{kind}.raw"):
        stale.unlink(missing_ok=True)
    try:
        code = ngspice_class(binary).run(netlist, timeout=timeout_s, cwd=folder, exe_log=True)
    except subprocess.TimeoutExpired:
        raise TableError(f"{where}: ngspice ran longer than {timeout_s:g} s") from None
    output = "\n".join(path.read_text(errors="replace") for path in (folder / f"{kind}.exe.log", folder / f"{kind}.log")
                       if path.is_file())
    if code != 0:
        lines = output.strip().splitlines()
        causes = [line.strip() for line in lines if CAUSE.search(line)][:5]
        detail = "\n".join(dict.fromkeys(causes + [line.strip() for line in lines[-3:]]))
        raise TableError(f"{where}: ngspice failed with exit code {code}:\n{detail}")
    return output


# TABLES
@dataclass
class Entry:
    kit: str
    kind: str
    process: str
    temp_c: float
    model_hash: str
    deck_hash: str
    build_seconds: float    # of the ngspice run that made the data
    data: dict
    path: Path
    built: bool             # False where the cache file was reused
    seconds: float          # spent on this entry in this call


@dataclass
class Tables:
    kit: str
    entries: dict[tuple[str, str, float], Entry] = field(default_factory=dict)
    cpu_seconds: float = 0.0        # of every ngspice child in this call
    lookups: dict = field(default_factory=dict, repr=False, compare=False)

    def entry(self, kind: str, process: str, temp_c: float) -> Entry:
        check_corner(process, temp_c)
        try:
            return self.entries[kind, process, float(temp_c)]
        except KeyError:
            raise TableError(f"the {self.kit} tables hold no {kind} table at {process}, {temp_c:g} C") from None

    @property
    def built(self) -> int:
        return sum(entry.built for entry in self.entries.values())

    @property
    def reused(self) -> int:
        return sum(not entry.built for entry in self.entries.values())

    @property
    def core_seconds(self) -> float:
        """Seconds of the runs made in this call, each on one thread."""
        return sum(entry.seconds for entry in self.entries.values() if entry.built)

    def _lookup(self, key: tuple, entry: Entry, make):
        """One lookup object for each table and device, made on first use and kept while its entry
        stands, because the varactor's interpolators take milliseconds to set up and the engine asks for
        them thousands of times."""
        kept = self.lookups.get(key)
        if kept is None or kept[0] is not entry:
            kept = self.lookups[key] = (entry, make())
        return kept[1]

    def mos(self, role: str, l_um: float, process: str, temp_c: float) -> Curve:
        entry = self.entry("mos", process, temp_c)
        return self._lookup(("mos", role, float(l_um), process, float(temp_c)), entry,
                            lambda: curve(entry.data, role, l_um, f"{self.kit} {process} {temp_c:g} C"))

    def pair(self, l_um: float, process: str, temp_c: float, finger_w_um: float) -> Curve:
        """The pair at its own finger width, between the reference and the narrow copy in 1/W."""
        entry = self.entry("mos", process, temp_c)
        return self._lookup(("pair", float(l_um), process, float(temp_c), round(float(finger_w_um), 6)), entry,
                            lambda: finger_curve(self.mos("pair", l_um, process, temp_c),
                                                 self.mos("pair_narrow", l_um, process, temp_c), finger_w_um))

    def switch(self, process: str, temp_c: float) -> Switch:
        entry = self.entry("switch", process, temp_c)
        return self._lookup(("switch", process, float(temp_c)), entry,
                            lambda: Switch(entry.data, f"{self.kit} {process} {temp_c:g} C"))

    def varactor(self, process: str, temp_c: float):
        entry = self.entry("varactor", process, temp_c)
        return self._lookup(("varactor", process, float(temp_c)), entry,
                            lambda: kind_module("varactor").table(entry.data))


def check_corner(process: str, temp_c: float) -> None:
    if process not in PROCESSES:
        raise TableError(f"unknown process '{process}': the tables hold {', '.join(PROCESSES)}")
    if isinstance(temp_c, bool) or not isinstance(temp_c, (int, float)) or float(temp_c) not in TEMPERATURES:
        raise TableError(f"unknown temperature {temp_c!r} C: the tables hold "
                         f"{', '.join(f'{t:g}' for t in TEMPERATURES)} C")


def build_tables(kit: Kit, processes=PROCESSES, temperatures=TEMPERATURES, folder: Path = Path("build"),
                 jobs: int | None = None, kinds=KINDS) -> Tables:
    """Build every table of the kit at the given corners, or reuse its cache file where the model files
    and the deck are unchanged."""
    for process in processes:
        for temp_c in temperatures:
            check_corner(process, temp_c)
    modules = {kind: kind_module(kind) for kind in kinds}
    jobs = (os.cpu_count() or 1) if jobs is None else jobs
    if jobs < 1:
        raise TableError(f"jobs must be at least 1, not {jobs}")

    # ngspice runs inside each run folder, so a relative build folder would point elsewhere there
    folder = Path(folder).resolve()
    models = model_hash(kit, model_files(kit))
    init = spice_init(kit)
    tables = Tables(kit.name)
    work = []
    for kind, module in modules.items():
        for process in processes:
            for temp_c in temperatures:
                temp_c = float(temp_c)
                started = time.perf_counter()
                deck = module.deck(kit, process, temp_c)
                decks = deck_hash(deck, init)
                path = cache_path(folder, kit, kind, process, temp_c, key_hash(models, decks))
                if path.exists():
                    entry = read_cache(path, kit, kind, process, temp_c, models, decks, module)
                    entry.seconds = time.perf_counter() - started
                    tables.entries[kind, process, temp_c] = entry
                else:
                    work.append((kind, module, process, temp_c, deck, decks, path))

    def build(item) -> Entry:
        kind, module, process, temp_c, deck, decks, path = item
        started = time.perf_counter()
        output = run_deck(kit, kind, process, temp_c, deck, path.parent / "runs" / path.stem)
        seconds = time.perf_counter() - started
        try:
            data = module.parse(output, kit, process, temp_c)
        except TableError as error:
            where = _where(kit, kind, process, temp_c)
            raise TableError(str(error) if where in str(error) else f"{where}: {error}") from None
        entry = Entry(kit.name, kind, process, temp_c, models, decks, seconds, data, path, True, seconds)
        write_cache(entry)
        return entry

    cpu = _children_cpu()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(build, item) for item in work]
        failures = []
        for future in futures:
            try:
                entry = future.result()
            except CancelledError:
                continue
            except TableError as error:
                failures.append(error)
                for later in futures:
                    later.cancel()
                continue
            tables.entries[entry.kind, entry.process, entry.temp_c] = entry
    tables.cpu_seconds = _children_cpu() - cpu
    if failures:
        raise failures[0]
    return tables


def _children_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# CACHE
def write_cache(entry: Entry) -> None:
    record = {
        "generated_by": "kartank.tables.build_tables",
        "kit": entry.kit,
        "kind": entry.kind,
        "process": entry.process,
        "temp_c": entry.temp_c,
        "model_hash": entry.model_hash,
        "deck_hash": entry.deck_hash,
        "seconds": round(entry.build_seconds, 3),
        "data": entry.data,
    }
    entry.path.parent.mkdir(parents=True, exist_ok=True)
    # Written beside and renamed, so an interrupted build leaves no half-written file under the name
    partial = entry.path.with_name(f"{entry.path.name}.{os.getpid()}.{threading.get_ident()}.partial")
    partial.write_text(json.dumps(record, indent=1) + "\n")
    os.replace(partial, entry.path)


def read_cache(path: Path, kit: Kit, kind: str, process: str, temp_c: float, models: str, decks: str,
               module) -> Entry:
    """A cache file that exists under its name but is not exactly what write_cache writes for this corner,
    model files and deck is refused, never read as data and never silently built over: the file
    names the hash it must hold, so a mismatch means it was edited or damaged."""
    def refuse(reason: str) -> TableError:
        return TableError(f"{_where(kit, kind, process, temp_c)}: cache file {path} {reason}; delete it to rebuild")

    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise refuse(f"can't be read as JSON ({error})") from None
    if not isinstance(record, dict):
        raise refuse("does not hold a JSON object")
    missing = [name for name in CACHE_FIELDS if name not in record]
    if missing:
        raise refuse(f"lacks {', '.join(missing)}")
    expected = {"kit": kit.name, "kind": kind, "process": process, "temp_c": temp_c,
                "model_hash": models, "deck_hash": decks}
    for name, value in expected.items():
        if record[name] != value:
            raise refuse(f"records {name} {record[name]!r}, not {value!r}")
    if key_hash(record["model_hash"], record["deck_hash"]) != path.stem.rsplit("_", 1)[-1]:
        raise refuse("records hashes that don't match its name")
    seconds = record["seconds"]
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not math.isfinite(seconds):
        raise refuse(f"records seconds {seconds!r}")
    if not isinstance(record["data"], dict):
        raise refuse("holds data that is not a JSON object")
    try:
        module.check(record["data"], "data")
    except (TableError, KeyError, TypeError, ValueError, IndexError) as error:
        raise refuse(f"holds a garbled table ({error})") from None
    return Entry(kit.name, kind, process, temp_c, models, decks, float(seconds), record["data"], path, False, 0.0)


# LOOKUPS
class Curve:
    """One device's table at one corner. Lookups at a current density interpolate log(Id/W) in Vgs to
    find Vgs, then every column linearly in Vgs; a value past either end of the table is refused."""

    def __init__(self, device: dict, vgs: list[float], label: str):
        self.label = label
        self.vgs = np.asarray(vgs, dtype=float)
        self.columns = {name: np.asarray(device[name], dtype=float)
                        for name in (*(column for column, _ in COLUMNS.values()), "gm_id_per_v")}
        self.log_id = np.log(self.columns["id_a_per_um"])

    def at_vgs(self, vgs: float) -> dict[str, float]:
        if not math.isfinite(vgs) or not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise TableError(f"Vgs {vgs:g} V lies outside the {self.label} table "
                             f"({self.vgs[0]:g} to {self.vgs[-1]:g} V)")
        values = {name: float(np.interp(vgs, self.vgs, column)) for name, column in self.columns.items()}
        return {"vgs_v": float(vgs), **values}

    def at_current(self, id_a_per_um: float) -> dict[str, float]:
        low, high = self.columns["id_a_per_um"][0], self.columns["id_a_per_um"][-1]
        if not math.isfinite(id_a_per_um) or not low <= id_a_per_um <= high:
            raise TableError(f"Id/W {id_a_per_um:g} A/um lies outside the {self.label} table "
                             f"({low:g} to {high:g} A/um)")
        vgs = float(np.interp(math.log(id_a_per_um), self.log_id, self.vgs))
        values = self.at_vgs(vgs)
        values["id_a_per_um"] = float(id_a_per_um)
        return values


def curve(data: dict, role: str, l_um: float, label: str) -> Curve:
    devices = data["devices"]
    for device in devices.values():
        if device["role"] == role and math.isclose(device["l_um"], l_um, abs_tol=1e-9):
            return Curve(device, device["vgs_v"], f"{role} L {l_um:g} um {label}")
    lengths = ", ".join(f"{device['l_um']:g}" for device in devices.values() if device["role"] == role)
    raise TableError(f"the {label} tables hold no {role} device at L {l_um:g} um (they hold L {lengths or 'none'})")


FINGER_SPAN = (NARROW_FINGER_UM, 6.0)    # finger widths the interpolation serves


def finger_curve(wide: Curve, narrow: Curve, finger_w_um: float) -> Curve:
    """A curve at a finger width from the reference fingers and the narrow copy, each column linear in
    1/W at each Vgs the two share, the current in its logarithm."""
    if not FINGER_SPAN[0] - 1e-9 <= finger_w_um <= FINGER_SPAN[1] + 1e-9:
        raise TableError(f"a pair finger of {finger_w_um:g} um lies outside the {FINGER_SPAN[0]:g} to "
                         f"{FINGER_SPAN[1]:g} um that the tables serve")
    share = (1 / finger_w_um - 1 / FINGER_W_UM) / (1 / NARROW_FINGER_UM - 1 / FINGER_W_UM)
    start = max(wide.vgs[0], narrow.vgs[0])
    keep_wide, keep_narrow = wide.vgs >= start - 1e-9, narrow.vgs >= start - 1e-9
    if not np.allclose(wide.vgs[keep_wide], narrow.vgs[keep_narrow]):
        raise TableError(f"{wide.label} and {narrow.label} were swept over different grids")
    device = {}
    for name in wide.columns:
        a, b = wide.columns[name][keep_wide], narrow.columns[name][keep_narrow]
        if name == "id_a_per_um":
            device[name] = np.exp(np.log(a) + share * (np.log(b) - np.log(a)))
        else:
            device[name] = a + share * (b - a)
    device["gm_id_per_v"] = device["gm_s_per_um"] / device["id_a_per_um"]
    label = wide.label.replace("pair ", f"pair of {finger_w_um:g} um fingers ", 1)
    return Curve(device, wide.vgs[keep_wide], label)


class Switch:
    def __init__(self, data: dict, label: str):
        self.data = data
        self.label = label

    def ron_ohm_um(self, gate_v: float) -> float:
        """Ron W at a gate voltage, linear between the table's gate voltages; past them it is refused."""
        gates = self.data["gate_v"]
        if not math.isfinite(gate_v) or not gates[0] - 1e-9 <= gate_v <= gates[-1] + 1e-9:
            raise TableError(f"the {self.label} switch table holds Ron at gate "
                             f"{', '.join(f'{gate:g}' for gate in gates)} V, not {gate_v:g} V")
        return float(np.interp(gate_v, gates, self.data["ron_ohm_um"]))

    def coff_f_per_um(self, drain_v: float) -> float:
        drains = self.data["drain_v"]
        if not math.isfinite(drain_v) or not drains[0] <= drain_v <= drains[-1]:
            raise TableError(f"drain {drain_v:g} V lies outside the {self.label} switch table "
                             f"({drains[0]:g} to {drains[-1]:g} V)")
        return float(np.interp(drain_v, drains, self.data["coff_f_per_um"]))


# SUMMARY
SUMMARY_CURRENTS_UA = (1.0, 3.0, 10.0, 30.0)      # uA/um
TAIL_CURRENT_UA = 5.0                              # uA/um


def summary(tables: Tables) -> str:
    corners = sorted({(process, temp_c) for _, process, temp_c in tables.entries},
                     key=lambda corner: (PROCESSES.index(corner[0]), corner[1]))
    lines = [f"# Device tables, {tables.kit}", "",
             f"Values per um of width are taken on a reference device of {W_UM:g} um in {FINGERS} fingers "
             f"of {FINGER_W_UM:g} um.", ""]

    mos = [(process, temp_c) for process, temp_c in corners if ("mos", process, temp_c) in tables.entries]
    if mos:
        pair = next(device for device in tables.entry("mos", *mos[0]).data["devices"].values()
                    if device["role"] == "pair")
        lines += [f"## Pair, {pair['model']} at L {pair['l_um']:g} um", "",
                  "gm/Id in 1/V at each current density.", "",
                  "| corner | " + " | ".join(f"{current:g} uA/um" for current in SUMMARY_CURRENTS_UA) + " |",
                  "|---|" + "---|" * len(SUMMARY_CURRENTS_UA)]
        for process, temp_c in mos:
            row = tables.mos("pair", pair["l_um"], process, temp_c)
            cells = [_cell(row, current * 1e-6, "gm_id_per_v", "{:.1f}") for current in SUMMARY_CURRENTS_UA]
            lines.append(f"| {process} {temp_c:g} C | " + " | ".join(cells) + " |")

        tails = [device for device in tables.entry("mos", *mos[0]).data["devices"].values()
                 if device["role"] == "tail"]
        lines += ["", f"## Tail, {tails[0]['model']}", "",
                  f"Vdsat in mV at {TAIL_CURRENT_UA:g} uA/um.", "",
                  "| corner | " + " | ".join(f"L {device['l_um']:g} um" for device in tails) + " |",
                  "|---|" + "---|" * len(tails)]
        for process, temp_c in mos:
            cells = [_cell(tables.mos("tail", device["l_um"], process, temp_c), TAIL_CURRENT_UA * 1e-6,
                           "vdsat_v", "{:.0f}", 1e3) for device in tails]
            lines.append(f"| {process} {temp_c:g} C | " + " | ".join(cells) + " |")

    switch = [(process, temp_c) for process, temp_c in corners if ("switch", process, temp_c) in tables.entries]
    if switch:
        first = tables.entry("switch", *switch[0]).data
        lines += ["", f"## Coarse switch, {first['model']} at L {first['l_um']:g} um", "",
                  "Ron W in ohm um at Vds = 0 for each gate voltage, and the off capacitance in fF/um at the "
                  f"lowest and highest drain bias, at {first['coff_frequency_hz'] / 1e9:g} GHz.", "",
                  "| corner | " + " | ".join(f"Ron W, gate {gate:g} V" for gate in first["gate_v"])
                  + f" | Coff, {first['drain_v'][0]:g} V | Coff, {first['drain_v'][-1]:g} V |",
                  "|---|" + "---|" * (len(first["gate_v"]) + 2)]
        for process, temp_c in switch:
            data = tables.entry("switch", process, temp_c).data
            cells = [f"{value:.0f}" for value in data["ron_ohm_um"]]
            cells += [f"{data['coff_f_per_um'][0] * 1e15:.3f}", f"{data['coff_f_per_um'][-1] * 1e15:.3f}"]
            lines.append(f"| {process} {temp_c:g} C | " + " | ".join(cells) + " |")

    varactor = [(process, temp_c) for process, temp_c in corners if ("varactor", process, temp_c) in tables.entries]
    if varactor:
        module = kind_module("varactor")
        if module.span is None:
            raise TableError("kartank.tables_varactor gives no span(data) for the summary")
        device = module.units[tables.kit]
        lines += ["", "## Varactor unit", "",
                  f"One unit of {device.fingers} finger(s) of {device.finger_w_um:g} um at L {device.l_um:g} um. "
                  f"C in fF and Q at {module.frequency_hz / 1e9:g} GHz over the unit's whole table.", "",
                  "| corner | C min | C max | Q min | Q max |", "|---|---|---|---|---|"]
        for process, temp_c in varactor:
            span = module.span(tables.entry("varactor", process, temp_c).data)
            lines.append(f"| {process} {temp_c:g} C | {span['c_min_f'] * 1e15:.3f} | {span['c_max_f'] * 1e15:.3f} "
                         f"| {span['q_min']:.1f} | {span['q_max']:.1f} |")

    lines += ["", f"{tables.built} tables built and {tables.reused} reused, "
                  f"{tables.core_seconds:.1f} core-seconds of ngspice runs "
                  f"({tables.cpu_seconds:.1f} s of CPU time measured).", ""]
    return "\n".join(lines)


def _cell(row: Curve, current: float, column: str, form: str, scale: float = 1.0) -> str:
    try:
        return form.format(row.at_current(current)[column] * scale)
    except TableError:
        return "outside"
