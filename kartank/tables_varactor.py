from __future__ import annotations

import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

from kartank.kits import Kit, KitError
from kartank.netlist import Instance, instance_line
from kartank.table_errors import TableError

KIND = "varactor"
FREQUENCY_HZ = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY_HZ
AXIS_FORMAT = "{:.3f}"
EDGE_V = 1e-9               # lookups this far past an axis end still count as on it


@dataclass(frozen=True)
class Unit:
    role: str               # kit device role
    finger_w_um: float
    l_um: float
    fingers: int
    bulk: str               # net of the body or well
    loss: str               # model setting of the lossy instance


# The IHP unit holds four fingers because the model scales C and loss with the finger count ng, and
# not in proportion. Per finger at tt, 27 C, common mode 0.5 V, vdd 1.2 V and vtune 0, rfmode=0 C
# is 2.44 fF with ng 1, 2.06 fF with ng 4 and 1.97 fF with ng 16, and rfmode=1 Q is 290, 184 and 57.
# Four 2.5 um fingers is the unit of the kit trial behind the plan's 23% rfmode difference. A bank
# must repeat this unit with m, not sum its fingers into one device's ng.
UNITS = {
    "sky130": Unit("nmos", 3.0, 0.15, 1, "vss", "acnqsmod=1"),
    "ihp": Unit("pmos", 2.5, 0.13, 4, "vdd", "rfmode=1"),
}

# GRID
VTUNE_STEPS = {"sky130": 20, "ihp": 24}        # 0.099 V and 0.055 V up to the highest supply
# DC voltage of the gate's tank node, wide enough to hold each node's whole swing, so that the engine can
# average the unit over it
TANK_V = {
    "sky130": tuple(round(0.1 * k, 1) for k in range(21)),     # 0 to 2.0 V
    "ihp": tuple(round(0.05 * k, 2) for k in range(29)),       # 0 to 1.4 V
}
# The SKY130 body sits on vss, so no vdd reaches the unit and its table has no vdd axis.
VDD_AXIS = {"sky130": False, "ihp": True}

# The stock SKY130 models carry no channel resistance. BSIM4's acnqsmod is an instance parameter
# of the device inside the kit's subcircuit, so the lossy instance gets it by alter.
NQS_PARAMETER = "@m.xloss.m{model}[acnqsmod]"

HEADER = re.compile(r"^VARACTOR_TABLE (\S+) (\S+) (\S+)\s*$", re.M)
POINT = re.compile(r"^VARACTOR_POINT\b.*$", re.M)
ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP = (\S+)")
NQS_PRINTED = re.compile(r"^nqs = (\S+)\s*$", re.M)
ERROR = re.compile(r"\berror\b", re.I)
QUANTITIES = ("c_f", "c_loss_f", "r_ohm", "q")     # interpolated by the lookup
STORED = (*QUANTITIES, "q_plain")


def unit(kit: Kit, override: Unit | None = None) -> Unit:
    if override is not None:
        return override
    try:
        return UNITS[kit.name]
    except KeyError:
        raise KitError(f"no varactor unit known for kit {kit.name}") from None


def axes(kit: Kit) -> dict[str, list[float]]:
    """Grid of a kit's table in the order its arrays are indexed."""
    unit(kit)
    top = kit.supply.maximum
    steps = VTUNE_STEPS[kit.name]
    grid = {
        "vtune_v": [round(top * k / steps, 6) for k in range(steps + 1)],
        "tank_v": list(TANK_V[kit.name]),
    }
    if VDD_AXIS[kit.name]:
        grid["vdd_v"] = [kit.supply.minimum, kit.supply.nominal, kit.supply.maximum]
    return grid


def _labels(values: list[float]) -> list[str]:
    return [AXIS_FORMAT.format(value) for value in values]


# DECK
def deck(kit: Kit, process: str, temp_c: float, device: Unit | None = None) -> str:
    """One ngspice deck that sweeps the whole grid of one corner. Two units share it, each with its
    gate on its own tank source: the plain one as the benches simulate it and the lossy one with the
    kit's loss setting. Source, drain and bulk sit on DC sources, so they are at ac ground."""
    device = unit(kit, device)
    grid = axes(kit)
    model = kit.devices[device.role]
    bulk = "0" if device.bulk == "vss" else "well"

    def varactor(name: str, gate: str) -> str:
        line = instance_line(kit, Instance(name, "vtune", gate, "vtune", bulk, device.role,
                                           device.finger_w_um, device.l_um, device.fingers))
        if kit.name == "ihp":
            line += " rfmode=1" if name == "XLOSS" else " rfmode=0"
        return line

    first_tank = grid["tank_v"][0]
    lines = [
        f"* kartank varactor table, {kit.name} {process} {temp_c:g} C",
        kit.spice_models(process),
        f".temp {temp_c:g}",
        "",
        "* UNITS",
        f"Vplain gplain 0 dc {first_tank:g} ac 1",
        f"Vloss gloss 0 dc {first_tank:g} ac 1",
        "Vtune vtune 0 dc 0",
        varactor("XPLAIN", "gplain"),
        varactor("XLOSS", "gloss"),
    ]
    if bulk == "well":
        lines.append(f"Vwell well 0 dc {kit.supply.nominal:g}")

    control = [
        ".control",
        "set num_threads=1",
        f'echo "VARACTOR_TABLE {kit.name} {process} {temp_c:g}"',
    ]
    if kit.name == "sky130":
        control.append(f"alter {NQS_PARAMETER.format(model=model)} = 1")

    loop = [
        f"foreach tankv {' '.join(_labels(grid['tank_v']))}",
        "alter vplain dc = $tankv",
        "alter vloss dc = $tankv",
        f"foreach tunev {' '.join(_labels(grid['vtune_v']))}",
        "alter vtune dc = $tunev",
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        "let yplain = -i(vplain)/v(gplain)",
        "let yloss = -i(vloss)/v(gloss)",
        "let gp = real(yplain)",
        "let bp = imag(yplain)",
        "let gl = real(yloss)",
        "let bl = imag(yloss)",
        f'echo "VARACTOR_POINT $tunev $tankv{" $wellv" if bulk == "well" else ""} $&gp $&bp $&gl $&bl"',
        "destroy all",
        "end",
        "end",
    ]
    if bulk == "well":
        loop = [f"foreach wellv {' '.join(_labels(grid['vdd_v']))}", "alter vwell dc = $wellv", *loop, "end"]
    control += loop
    if kit.name == "sky130":
        control += [f"let nqs = {NQS_PARAMETER.format(model=model)}", "print nqs"]
    control += [".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


# PARSE
def parse(output: str, kit: Kit, process: str, temp_c: float, device: Unit | None = None) -> dict:
    """The table from one run of deck(kit, process, temp_c). C is Im(Y)/omega, R the series
    resistance Re(1/Y) and Q = Im(Y)/Re(Y), all at FREQUENCY_HZ. c_f and q_plain come from the plain
    unit, c_loss_f, r_ohm and q from the lossy one."""
    device = unit(kit, device)
    grid = axes(kit)
    where = f"varactor table {kit.name} {process} {temp_c:g} C"

    errors = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    if errors:
        raise TableError(f"ngspice printed an error in the {where}: {errors[0]}")

    headers = HEADER.findall(output)
    if headers != [(kit.name, process, f"{temp_c:g}")]:
        raise TableError(f"{where}: the run printed the header(s) {headers}, not exactly one for this corner")
    temps = ANALYSIS_TEMP.findall(output)
    if not temps or any(not _close(_number(text, "analysis temperature", where), temp_c) for text in temps):
        found = sorted(set(temps)) or "no"
        raise TableError(f"{where}: ngspice analysed at {found} temperature, not {temp_c:g} C")
    if kit.name == "sky130":
        nqs = NQS_PRINTED.findall(output)
        if len(nqs) != 1 or _number(nqs[0], "acnqsmod", where) != 1:
            raise TableError(f"{where}: the lossy unit's acnqsmod read {nqs or 'nothing'}, not 1")

    names = list(grid)
    labels = [_labels(grid[name]) for name in names]
    index = [{label: k for k, label in enumerate(axis)} for axis in labels]
    shape = tuple(len(axis) for axis in labels)
    values = {name: np.full(shape, np.nan) for name in STORED}
    seen = set()
    for line in POINT.findall(output):
        fields = line.split()[1:]
        if len(fields) != len(names) + 4:
            raise TableError(f"{where}: garbled line {line!r}")
        try:
            key = tuple(index[k][label] for k, label in enumerate(fields[:len(names)]))
        except KeyError:
            raise TableError(f"{where}: line {line!r} names a point off the grid") from None
        if key in seen:
            raise TableError(f"{where}: point {fields[:len(names)]} printed twice")
        seen.add(key)
        g_plain, b_plain, g_loss, b_loss = (_number(text, "admittance", where) for text in fields[len(names):])
        point = ", ".join(f"{name} {label}" for name, label in zip(names, fields))
        if b_plain <= 0 or b_loss <= 0:
            raise TableError(f"{where}: the gate is not capacitive at {point} ({line!r})")
        if g_plain <= 0 or g_loss <= 0:
            raise TableError(f"{where}: a unit shows no loss at {point} ({line!r})")
        values["c_f"][key] = b_plain / OMEGA
        values["c_loss_f"][key] = b_loss / OMEGA
        values["r_ohm"][key] = g_loss / (g_loss**2 + b_loss**2)
        values["q"][key] = b_loss / g_loss
        values["q_plain"][key] = b_plain / g_plain

    if len(seen) != math.prod(shape):
        missing = next(point for point in np.ndindex(*shape) if point not in seen)
        named = ", ".join(f"{name} {labels[k][i]}" for k, (name, i) in enumerate(zip(names, missing)))
        raise TableError(f"{where}: {math.prod(shape) - len(seen)} of {math.prod(shape)} points missing, "
                         f"first at {named}")

    return {
        "kind": KIND,
        "kit": kit.name,
        "process": process,
        "temp_c": temp_c,
        "frequency_hz": FREQUENCY_HZ,
        "unit": {"model": kit.devices[device.role], "finger_w_um": device.finger_w_um, "l_um": device.l_um,
                 "fingers": device.fingers, "bulk": device.bulk, "loss": device.loss},
        "axes": [[name, grid[name]] for name in names],
        **{name: values[name].tolist() for name in STORED},
    }


def _number(text: str, what: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {what} is {text}")
    return value


def _close(a: float, b: float) -> bool:
    return abs(a - b) <= 1e-6 * max(1.0, abs(b))


# SUMMARY
def span(data: dict) -> dict:
    """Least and greatest C (at the plain setting) and Q (at the loss setting) over the table."""
    capacitance = _array(data, "c_f")
    quality = _array(data, "q")
    return {
        "c_min_f": float(capacitance.min()),
        "c_max_f": float(capacitance.max()),
        "q_min": float(quality.min()),
        "q_max": float(quality.max()),
    }


def _array(data: dict, name: str) -> np.ndarray:
    try:
        values = np.asarray(data[name], dtype=float)
    except KeyError:
        raise TableError(f"varactor table has no {name}") from None
    except (TypeError, ValueError):
        raise TableError(f"varactor table's {name} is not a table of numbers") from None
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise TableError(f"varactor table's {name} is empty or holds a value that is not finite")
    if np.any(values <= 0):
        raise TableError(f"varactor table's {name} holds a value at or below zero")
    return values


# LOOKUP
class VaractorTable:
    """Interpolates one corner's table: PCHIP along vtune and the common mode, which does not
    overshoot between points as a cubic spline can, and linear along vdd. Any point outside the grid
    is refused."""

    def __init__(self, data: dict):
        try:
            self.kit = data["kit"]
            self.frequency_hz = float(data["frequency_hz"])
            self.names = [name for name, _ in data["axes"]]
            self.grid = [np.asarray(values, dtype=float) for _, values in data["axes"]]
        except (KeyError, TypeError, ValueError):
            raise TableError("varactor table lacks its kit, frequency or axes") from None
        if self.names[:2] != ["vtune_v", "tank_v"] or self.names[2:] not in ([], ["vdd_v"]):
            raise TableError(f"varactor table has axes {self.names}")
        for k, (name, axis) in enumerate(zip(self.names, self.grid)):
            if axis.ndim != 1 or len(axis) < (4 if k < 2 else 2) or np.any(np.diff(axis) <= 0):
                raise TableError(f"varactor table's {name} axis is not a rising list of enough points")
        self.has_vdd = len(self.names) == 3
        shape = tuple(len(axis) for axis in self.grid)
        self.values = {}
        for name in QUANTITIES:
            values = _array(data, name)
            if values.shape != shape:
                raise TableError(f"varactor table's {name} has shape {values.shape}, its axes {shape}")
            self.values[name] = values
        # Along the tank voltage first, every vtune row at once
        self.slices = {name: [PchipInterpolator(self.grid[1], values[..., k] if self.has_vdd else values, axis=1)
                              for k in range(shape[2] if self.has_vdd else 1)]
                       for name, values in self.values.items()}

    def _at(self, name: str, vtune, tank_v, vdd: float | None):
        """Scalars give a float; arrays of vtune and tank_v broadcast and give an array. Each distinct
        tank voltage is interpolated along that axis on every vtune row, then each distinct vtune along
        the vtune axis, so an outer product of the two costs two interpolations."""
        shaped = np.ndim(vtune) or np.ndim(tank_v)
        vtune, tank_v = np.broadcast_arrays(self._inside(0, vtune), self._inside(1, tank_v))
        tunes, tune_index = np.unique(vtune, return_inverse=True)
        tanks, tank_index = np.unique(tank_v, return_inverse=True)
        slices = self.slices[name]
        if not self.has_vdd:
            grid = self._grid(slices[0], tunes, tanks)
        else:
            if vdd is None:
                raise TableError(f"the {self.kit} varactor table needs vdd")
            vdd = float(self._inside(2, vdd))
            axis = self.grid[2]
            k = min(int(np.searchsorted(axis, vdd, side="right")) - 1, len(axis) - 2)
            share = (vdd - axis[k]) / (axis[k + 1] - axis[k])
            low, high = (self._grid(slices[j], tunes, tanks) for j in (k, k + 1))
            grid = low + share * (high - low)
        values = grid[tune_index.reshape(vtune.shape), tank_index.reshape(tank_v.shape)]
        return values if shaped else float(values)

    def _grid(self, rows: PchipInterpolator, tunes: np.ndarray, tanks: np.ndarray) -> np.ndarray:
        return PchipInterpolator(self.grid[0], rows(tanks), axis=0)(tunes)

    def _inside(self, k: int, value):
        axis = self.grid[k]
        values = np.asarray(value, dtype=float)
        if not np.all(np.isfinite(values)) or values.min() < axis[0] - EDGE_V or values.max() > axis[-1] + EDGE_V:
            outside = values[~np.isfinite(values) | (values < axis[0] - EDGE_V) | (values > axis[-1] + EDGE_V)]
            raise TableError(f"{self.names[k]} {outside.flat[0]:g} lies outside the {self.kit} varactor table "
                             f"({axis[0]:g} to {axis[-1]:g})")
        return np.clip(values, axis[0], axis[-1])

    def capacitance(self, vtune, tank_v, vdd: float | None = None) -> float:
        """C in F at the plain setting, what the benches simulate. vdd is needed on a table with a
        vdd axis and ignored on one without."""
        return self._at("c_f", vtune, tank_v, vdd)

    def capacitance_loss(self, vtune, tank_v, vdd: float | None = None) -> float:
        """C in F at the loss setting (acnqsmod=1 on SKY130, rfmode=1 on IHP)."""
        return self._at("c_loss_f", vtune, tank_v, vdd)

    def resistance(self, vtune, tank_v, vdd: float | None = None) -> float:
        """Series R in ohm at the loss setting."""
        return self._at("r_ohm", vtune, tank_v, vdd)

    def q(self, vtune, tank_v, vdd: float | None = None,
          frequency_hz: float = FREQUENCY_HZ) -> float:
        """Q at the loss setting. Away from the table's frequency it scales as a series RC whose R and
        C hold still, so Q falls as 1/f."""
        if not (math.isfinite(frequency_hz) and frequency_hz > 0):
            raise TableError(f"frequency {frequency_hz!r} Hz is not a positive number")
        return self._at("q", vtune, tank_v, vdd) * self.frequency_hz / frequency_hz
