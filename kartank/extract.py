from __future__ import annotations

import math
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path

from kartank.kits import Kit, KitError, load_kit
from kartank.netlist import CELL

MERGED_KITS = ("sky130",)
CONFIGS = {"sky130": Path("signoff/vco_sky130.toml")}
MISMATCH_STATUS = 4         # kartank extract: the layout does not match its schematic, nothing written
TIMEOUT_S = 900
MISMATCH_TEXT = "does not match the schematic"
EXTRACTED = re.compile(r"^\s*extracted\s*=")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?|[+-]?inf|nan)(meg|[tgkmunpfa])?", re.I)
SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}

MOS_ROLES = ("nmos", "pmos", "varactor")
RESISTOR_ROLES = ("poly_resistor", "bias_resistor")
MIM_ROLES = ("mim",)
TERMINALS = {"mos": 4, "resistor": 3, "mim": 2}
DIFFUSION = ("ad", "pd", "as", "ps")
SWAPPED = {"ad": "as", "pd": "ps", "as": "ad", "ps": "pd"}
MOS_KEYS = (*DIFFUSION, "w", "l", "m", "mult")


class ExtractError(RuntimeError):
    """signoff extract failed, or its netlist holds a line that is not understood."""


class LayoutMismatch(ExtractError):
    """signoff extract refused the layout because it does not match its schematic."""


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float                # one finger's width, um
    l: float
    diffusion: dict[str, float]     # ad, pd, as, ps of one instance
    m: int = 1              # instances in parallel
    line: int = field(default=0, compare=False)

    def group(self) -> tuple:
        """Fingers of one group are in parallel: drain and source may be exchanged between them."""
        return self.model, self.l, self.gate, self.bulk, tuple(sorted((self.drain, self.source)))

    def key(self) -> tuple:
        """Fingers that merge into one instance: one group, one finger width."""
        return *self.group(), self.w


@dataclass(frozen=True)
class Passive:
    """A resistor or MIM capacitor of the kit, kept as drawn."""
    name: str
    nets: tuple[str, ...]
    model: str
    params: tuple[tuple[str, str], ...]
    line: int = field(default=0, compare=False)


@dataclass(frozen=True)
class Capacitor:
    name: str
    plus: str
    minus: str
    value: str              # as Magic wrote it, in farads
    line: int = field(default=0, compare=False)

    @property
    def farads(self) -> float:
        return spice_number(self.value)


@dataclass
class Netlist:
    cell: str
    ports: tuple[str, ...]
    mos: list[Mos] = field(default_factory=list)
    passives: list[Passive] = field(default_factory=list)
    capacitors: list[Capacitor] = field(default_factory=list)

    @property
    def devices(self) -> int:
        return len(self.mos) + len(self.passives)

    def total_w(self) -> dict[tuple, float]:
        """Summed width of every group of parallel fingers, um."""
        totals: dict[tuple, float] = {}
        for mos in self.mos:
            totals[mos.group()] = totals.get(mos.group(), 0.0) + mos.w * mos.m
        return totals


# PARSING

def device_kinds(kit: Kit) -> dict[str, str]:
    """Model name -> kind of every device a merged extraction of the kit can hold."""
    kinds = {}
    for kind, roles in (("mos", MOS_ROLES), ("resistor", RESISTOR_ROLES), ("mim", MIM_ROLES)):
        for role in roles:
            if role not in kit.devices:
                raise ExtractError(f"kit {kit.name} names no device for role '{role}'")
            kinds[kit.devices[role]] = kind
    return kinds


def logical_lines(text: str, source: str) -> list[tuple[int, str]]:
    """Lines with their continuations joined, each with the number of its first line."""
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if raw.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise ExtractError(f"{source} line {number}: a continuation with no line to continue")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {raw[1:].strip()}")
        else:
            lines.append((number, raw.strip()))
    return lines


def spice_number(text: str) -> float:
    """A number as SPICE reads it, with at most one scale suffix (Magic writes ps=2.13056k)."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALES[(match.group(2) or "").lower()]


def _number(text: str, where: str) -> float:
    try:
        value = spice_number(text)
    except ValueError as err:
        raise ExtractError(f"{where}: {err}") from None
    if not math.isfinite(value):
        raise ExtractError(f"{where}: '{text}' is not finite")
    return value


def _params(words: list[str], where: str) -> list[tuple[str, str]]:
    params, seen = [], set()
    for word in words:
        key, sign, value = word.partition("=")
        if not sign or not key or not value:
            raise ExtractError(f"{where}: '{word}' is not a key=value parameter")
        key = key.lower()
        if key in seen:
            raise ExtractError(f"{where}: parameter '{key}' is given twice")
        seen.add(key)
        _number(value, where)
        params.append((key, value))
    return params


def _mos(name: str, nets: list[str], model: str, params: list[tuple[str, str]], where: str, number: int) -> Mos:
    values = {}
    for key, value in params:
        if key not in MOS_KEYS:
            raise ExtractError(f"{where}: unexpected parameter '{key}' on {model}")
        values[key] = spice_number(value)
    for key in ("w", "l", *DIFFUSION):
        if key not in values:
            raise ExtractError(f"{where}: {model} lacks its parameter '{key}'")
    if values["w"] <= 0 or values["l"] <= 0:
        raise ExtractError(f"{where}: {model} has a width or length that is not positive")
    if any(values[key] < 0 for key in DIFFUSION):
        raise ExtractError(f"{where}: {model} has a negative diffusion area or perimeter")
    m = values.get("m", 1.0)
    if m != int(m) or m < 1:
        raise ExtractError(f"{where}: m={m:g} is not a whole count of at least 1")
    if values.get("mult", m) != m:
        raise ExtractError(f"{where}: mult={values['mult']:g} differs from m={m:g}")
    return Mos(name, *nets, model, values["w"], values["l"], {key: values[key] for key in DIFFUSION}, int(m), number)


def parse(text: str, kit: Kit, source: str = "netlist") -> Netlist:
    """A flat subcircuit as signoff extract writes it with parasitics "c": Magic's devices, one line a
    finger, and its wiring capacitors. A line that is none of these is an error naming its number."""
    kinds = device_kinds(kit)
    netlist: Netlist | None = None
    ended = False
    names: set[str] = set()
    for number, line in logical_lines(text, source):
        where = f"{source} line {number}"
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if netlist is not None:
                raise ExtractError(f"{where}: a second .subckt")
            if len(words) < 3:
                raise ExtractError(f"{where}: .subckt without a name and ports")
            if len(set(words[2:])) != len(words) - 2:
                raise ExtractError(f"{where}: a port is listed twice")
            if any("=" in port for port in words[2:]):
                raise ExtractError(f"{where}: a subcircuit parameter where ports were expected")
            netlist = Netlist(words[1], tuple(words[2:]))
            continue
        if netlist is None or ended:
            raise ExtractError(f"{where}: '{line}' lies outside the subcircuit")
        if head == ".ends":
            if len(words) > 2 or (len(words) == 2 and words[1] != netlist.cell):
                raise ExtractError(f"{where}: '{line}' does not end {netlist.cell}")
            ended = True
            continue
        name = words[0]
        if name.lower() in names:
            raise ExtractError(f"{where}: instance {name} is named twice")
        names.add(name.lower())
        if head.startswith("c"):
            if len(words) != 4:
                raise ExtractError(f"{where}: a capacitor needs two nets and a value: '{line}'")
            if not _number(words[3], where) > 0:
                raise ExtractError(f"{where}: capacitor {name} is not positive")
            netlist.capacitors.append(Capacitor(name, words[1], words[2], words[3], number))
            continue
        if not head.startswith("x"):
            raise ExtractError(f"{where}: can't parse '{line}'")
        split = next((i for i in range(len(words) - 1, 0, -1) if "=" not in words[i]), None)
        if split is None:
            raise ExtractError(f"{where}: instance {name} names no model")
        model, nets = words[split], words[1:split]
        if model not in kinds:
            raise ExtractError(f"{where}: unknown device model '{model}'")
        kind = kinds[model]
        if len(nets) != TERMINALS[kind]:
            raise ExtractError(f"{where}: {model} needs {TERMINALS[kind]} nets, not {len(nets)}")
        params = _params(words[split + 1:], where)
        if kind == "mos":
            netlist.mos.append(_mos(name, nets, model, params, where, number))
            continue
        if kind == "resistor" and any(key in ("m", "mult") and spice_number(value) != 1 for key, value in params):
            raise ExtractError(f"{where}: {model} carries a multiplier, which the kit's subcircuit ignores")
        netlist.passives.append(Passive(name, tuple(nets), model, tuple(params), number))
    if netlist is None:
        raise ExtractError(f"{source}: no .subckt")
    if not ended:
        raise ExtractError(f"{source}: subcircuit {netlist.cell} has no .ends")
    if not netlist.devices:
        raise ExtractError(f"{source}: subcircuit {netlist.cell} holds no devices")
    return netlist


def read(path: Path, kit: Kit) -> Netlist:
    if not path.is_file():
        raise ExtractError(f"no netlist at {path}")
    text = path.read_text()
    if not text.strip():
        raise ExtractError(f"{path} is empty")
    return parse(text, kit, str(path))


def schematic_ports(path: Path, cell: str = CELL) -> tuple[str, ...]:
    if not path.is_file():
        raise ExtractError(f"no schematic at {path}")
    found = [words[2:] for words in map(str.split, path.read_text().splitlines())
             if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell]
    if len(found) != 1:
        raise ExtractError(f"{path} holds {len(found)} .subckt lines of {cell}, not one")
    return tuple(found[0])


# MERGING

def merge(netlist: Netlist) -> Netlist:
    """One instance for each group of parallel fingers of one width: the first finger's name and orientation,
    its finger width and length, m and mult the finger count, and each diffusion area and perimeter the sum
    over the fingers divided by m. Drain and source values of a finger drawn the other way round are
    exchanged first."""
    groups: dict[tuple, list[Mos]] = {}
    for mos in netlist.mos:
        groups.setdefault(mos.key(), []).append(mos)
    merged = []
    for fingers in groups.values():
        first = fingers[0]
        count = sum(mos.m for mos in fingers)
        sums = dict.fromkeys(DIFFUSION, 0.0)
        for mos in fingers:
            flipped = (mos.drain, mos.source) != (first.drain, first.source)
            for key in DIFFUSION:
                sums[SWAPPED[key] if flipped else key] += mos.diffusion[key] * mos.m
        merged.append(replace(first, diffusion={key: sums[key] / count for key in DIFFUSION}, m=count))
    return Netlist(netlist.cell, netlist.ports, merged, list(netlist.passives), list(netlist.capacitors))


# WRITING

def mos_line(mos: Mos) -> str:
    # ngspice picks the kit's model bin by w alone, not by w/nf, so the finger width stays and m counts the
    # fingers. mult carries the same count into the models' mismatch term, which m alone leaves at one finger.
    sizes = " ".join(f"{key}={mos.diffusion[key]:.10g}" for key in DIFFUSION)
    return (f"{mos.name} {mos.drain} {mos.gate} {mos.source} {mos.bulk} {mos.model} {sizes} "
            f"w={mos.w:.10g} l={mos.l:.10g} mult={mos.m} m={mos.m}")


def passive_line(passive: Passive) -> str:
    params = " ".join(f"{key}={value}" for key, value in passive.params)
    return " ".join([passive.name, *passive.nets, passive.model, params]).rstrip()


def render(netlist: Netlist, ports: tuple[str, ...], title: str) -> str:
    if sorted(ports) != sorted(netlist.ports):
        raise ExtractError(f"the extraction's ports ({' '.join(netlist.ports)}) differ from the schematic's "
                           f"({' '.join(ports)})")
    lines = [
        f"* {title}",
        f".subckt {netlist.cell} {' '.join(ports)}",
        *(mos_line(mos) for mos in netlist.mos),
        *(passive_line(passive) for passive in netlist.passives),
        *(f"{c.name} {c.plus} {c.minus} {c.value}" for c in netlist.capacitors),
        f".ends {netlist.cell}",
    ]
    return "\n".join(lines) + "\n"


# EXTRACTION

@dataclass(frozen=True)
class Extraction:
    full: Path
    merged: Path
    fingers: int            # MOS instance lines of Magic's netlist
    devices: int            # MOS instance lines after merging
    passives: int
    capacitors: int
    wiring_ff: float

    def describe(self) -> str:
        return (f"{self.fingers} MOS fingers merged into {self.devices} devices; {self.passives} resistors and MIM "
                f"capacitors and {self.capacitors} wiring capacitors ({self.wiring_ff:.1f} fF) kept")


def outputs(out: Path, kit_name: str, cell: str = CELL) -> tuple[Path, Path]:
    folder = out / kit_name
    return folder / f"{cell}_full.spice", folder / f"{cell}_merged.spice"


def run_signoff(config: Path, cell: str, root: Path, logs: Path, target: Path) -> Path:
    """Magic's netlist of one cell through signoff extract, written into target."""
    binary = shutil.which("signoff")
    if binary is None:
        raise ExtractError("signoff not found on PATH")
    if not (root / config).is_file():
        raise ExtractError(f"no signoff configuration at {root / config}")

    # signoff extract refuses to run while a cell's `extracted` netlist is missing or is not yet this
    # layout's, and that netlist is what this run makes. It therefore reads the configuration without its
    # `extracted` lines, from target; signoff takes paths from the project root, so nothing else changes.
    lines = (root / config).read_text().splitlines(keepends=True)
    bare = target / config.name
    bare.write_text("".join(line for line in lines if not EXTRACTED.match(line)))
    command = [binary, "extract", str(bare.resolve()), cell, "-j", "1", "--out", str(logs.resolve()),
               "--to", str(target.resolve())]
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"signoff extract ran longer than {TIMEOUT_S} s on {cell}") from None
    said = (result.stdout + result.stderr).strip()
    if result.returncode != 0:
        if MISMATCH_TEXT in said:
            raise LayoutMismatch(f"signoff extract: {said}")
        raise ExtractError(f"signoff extract failed on {cell} with exit code {result.returncode}:\n{said}")
    netlist = target / f"{cell}.spice"
    if not netlist.is_file():
        raise ExtractError(f"signoff extract wrote no {netlist.name}:\n{said}")
    return netlist


def extract(kit_name: str, out: Path, root: Path = Path("."), cell: str = CELL) -> Extraction:
    """Extract a kit's core with signoff, keep Magic's netlist as <cell>_full.spice and write the merged one
    as <cell>_merged.spice, both under out/<kit>, with the port order of out/<kit>/<cell>.spice."""
    if kit_name not in MERGED_KITS:
        raise ExtractError(f"no merged extraction for kit {kit_name}; it is written for "
                           f"{', '.join(MERGED_KITS)}")
    kit = load_kit(kit_name)
    full, merged = outputs(out, kit_name, cell)

    # A failed run must leave no netlist behind that a later check could take for this layout's.
    for path in (full, merged):
        path.unlink(missing_ok=True)
    ports = schematic_ports(out / kit_name / f"{cell}.spice", cell)

    logs = out / kit_name / "extraction"
    with tempfile.TemporaryDirectory(prefix="kartank_extract_") as scratch:
        written = run_signoff(CONFIGS[kit_name], cell, root, logs, Path(scratch))
        netlist = read(written, kit)
        if netlist.cell != cell:
            raise ExtractError(f"{written} holds subcircuit {netlist.cell}, not {cell}")
        text = written.read_text()
    joined = merge(netlist)
    merged_text = render(joined, ports, f"{cell}, Magic's extraction with parallel fingers merged")
    full.write_text(text)
    merged.write_text(merged_text)
    return Extraction(full, merged, len(netlist.mos), len(joined.mos), len(netlist.passives),
                      len(netlist.capacitors), sum(c.farads for c in netlist.capacitors) * 1e15)


def command(kit_names: list[str], out: Path, root: Path = Path(".")) -> int:
    """kartank extract: 0 when every merged netlist is written, MISMATCH_STATUS when a layout does not
    match its schematic, 1 on any other failure."""
    status = 0
    for kit_name in kit_names:
        try:
            done = extract(kit_name, out, root)
        except LayoutMismatch as err:
            print(f"kartank: {kit_name}: {err}\nkartank: {kit_name}: no merged netlist written", file=sys.stderr)
            status = MISMATCH_STATUS
            continue
        except (ExtractError, KitError) as err:
            print(f"kartank: {kit_name}: {err}", file=sys.stderr)
            return 1
        print(f"{kit_name}: {done.describe()}\nwrote {done.full}\nwrote {done.merged}")
    return status
