from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

IMPEDANCE_FILE = "tank_z.txt"       # wrdata of the real and imaginary differential impedance
SPIRAL_FILE = "spiral.txt"          # print of the spiral probes' resolved resistance and capacitance
LEAST_POINTS = 21
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ENVIRONMENT = {                     # key of the bench's corner -> signoff's variable
    "process": "SIGNOFF_PROCESS",
    "temp_c": "SIGNOFF_TEMP",
    "vdd": "SIGNOFF_VDD",
    "metal_res": "SIGNOFF_METAL_RES",
    "metal_cap": "SIGNOFF_METAL_CAP",
}
MATCH_TEMP_C = 0.5
MATCH_VDD_V = 1e-3


class MeasureError(ValueError):
    """A run output that is missing, garbled or does not hold what the measurement needs."""


# RUN OUTPUTS
def read_impedance(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and complex impedance from ngspice's wrdata of two real vectors (four columns a row)."""
    rows = _number_rows(path, 4)
    if len(rows) < LEAST_POINTS:
        raise MeasureError(f"{path} holds {len(rows)} frequencies, fewer than {LEAST_POINTS}")
    data = np.array(rows)
    f = data[:, 0]
    if not np.array_equal(f, data[:, 2]):
        raise MeasureError(f"{path}: the two columns of frequency differ")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError(f"{path}: the frequencies do not rise from above zero")
    return f, data[:, 1] + 1j * data[:, 3]


def _number_rows(path: Path, columns: int) -> list[list[float]]:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(values) != columns or not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}:{number}: expected {columns} finite numbers, got {line.strip()!r}")
        rows.append(values)
    return rows


def read_printed(path: Path, names: tuple[str, ...]) -> dict[str, float]:
    """Values that ngspice printed as 'name = number' lines; each name must be there once, as a number."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    found: dict[str, float] = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = PRINTED.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a 'name = number' line: {line.strip()!r}")
        name, value = match.groups()
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(found[name]):
            raise MeasureError(f"{path}:{number}: {name} is {value}")
    for name in names:
        if name not in found:
            raise MeasureError(f"{path} has no value of {name}")
    return found


# TANK
def resonance(f: np.ndarray, z: np.ndarray) -> tuple[float, float]:
    """Zero-phase frequency nearest the impedance peak, and Q from the -3 dB bandwidth of |Z|."""
    magnitude = np.abs(z)
    peak = int(np.argmax(magnitude))
    if peak in (0, len(f) - 1):
        raise MeasureError(f"the impedance peaks at the sweep's end ({f[peak] / 1e9:.4g} GHz)")
    crossings = np.nonzero(np.diff(np.sign(z.imag)))[0]
    if not len(crossings):
        raise MeasureError("the impedance's phase never crosses zero in the sweep")
    k = crossings[np.argmin(np.abs(crossings - peak))]
    f0 = f[k] - z.imag[k] * (f[k + 1] - f[k]) / (z.imag[k + 1] - z.imag[k])
    level = magnitude[peak] / math.sqrt(2)
    below = np.nonzero(magnitude[:peak] < level)[0]
    above = np.nonzero(magnitude[peak:] < level)[0]
    if not len(below) or not len(above):
        raise MeasureError("the sweep does not hold both -3 dB points of the impedance")
    i, j = below[-1], peak + above[0]
    low = np.interp(level, magnitude[i:i + 2], f[i:i + 2])
    high = np.interp(level, magnitude[j - 1:j + 1][::-1], f[j - 1:j + 1][::-1])
    return float(f0), float(f0 / (high - low))


def error_pct(measured: float, predicted: float) -> float:
    """Magnitude of the measured figure's error against the prediction, in percent of the prediction."""
    if not predicted > 0:
        raise MeasureError(f"a prediction of {predicted!r} can't be compared")
    return abs(measured - predicted) / predicted * 100


def bench_corner(record: dict, corner: dict) -> dict:
    """The engine's figures at the corner the run names, from the tank bench section of sizing.json."""
    try:
        entries = record["tank_bench"]["corners"]
    except (KeyError, TypeError):
        raise MeasureError("the sizing record has no tank bench section") from None
    for entry in entries:
        try:
            if (entry["process"] == corner["process"] and abs(entry["temp_c"] - corner["temp_c"]) < MATCH_TEMP_C
                    and abs(entry["vdd"] - corner["vdd"]) < MATCH_VDD_V
                    and entry["metal_res"] == corner["metal_res"] and entry["metal_cap"] == corner["metal_cap"]):
                return entry
        except (KeyError, TypeError):
            raise MeasureError(f"a tank bench entry of the sizing record is garbled: {entry!r}") from None
    raise MeasureError(f"the sizing record predicts nothing at {describe(corner)}")


def spiral_corner_error_pct(series_ohm: float, oxide_ff: float, entry: dict) -> float:
    """The larger error of the spiral model's resolved resistance and capacitance against the engine's."""
    return max(error_pct(series_ohm, entry["spiral_series_ohm"]), error_pct(oxide_ff, entry["spiral_oxide_ff"]))


def tank_figures(folder: Path, record: dict, corner: dict) -> dict[str, float]:
    entry = bench_corner(record, corner)
    f, z = read_impedance(folder / IMPEDANCE_FILE)
    f0, q = resonance(f, z)
    probes = read_printed(folder / SPIRAL_FILE, ("spiral_r_ohm", "spiral_c_ff"))
    return {
        "f0_ghz": f0 / 1e9,
        "f0_error_pct": error_pct(f0 / 1e9, entry["f_ac_ghz"]),
        "q_tank": q,
        "rp_tank_ohm": float(np.abs(z).max()),
        "spiral_r_ohm": probes["spiral_r_ohm"],
        "spiral_c_ff": probes["spiral_c_ff"],
        "spiral_corner_error_pct": spiral_corner_error_pct(probes["spiral_r_ohm"], probes["spiral_c_ff"], entry),
    }


# CORNER OF THE RUN
def run_corner(environment: dict[str, str]) -> dict:
    corner = {}
    for key, variable in ENVIRONMENT.items():
        if variable not in environment:
            raise MeasureError(f"{variable} is not set; the measurement runs as a signoff bench's post")
        text = environment[variable]
        try:
            corner[key] = text if key == "process" else (int(text) if key.startswith("metal") else float(text))
        except ValueError:
            raise MeasureError(f"{variable} = {text!r} is not a number") from None
    return corner


def describe(corner: dict) -> str:
    return (f"{corner['process']} {corner['temp_c']:g} C {corner['vdd']:g} V, metal_res {corner['metal_res']}, "
            f"metal_cap {corner['metal_cap']}")


def load_record(path: Path) -> dict:
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise MeasureError(f"can't read sizing record {path}: {error.strerror}") from None
    except ValueError as error:
        raise MeasureError(f"sizing record {path} is not JSON: {error}") from None


MEASURES = {"tank": tank_figures}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m kartank.measure",
                                     description="figures of one bench run, as the bench's post")
    parser.add_argument("bench", choices=sorted(MEASURES))
    parser.add_argument("--sizing", type=Path, required=True, help="the engine's sizing.json")
    parser.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", ""))
        if not str(folder) or not folder.is_dir():
            raise MeasureError("no run folder: give --folder or run as a signoff post with SIGNOFF_DIR set")
        figures = MEASURES[args.bench](folder, load_record(args.sizing), run_corner(dict(os.environ)))
    except MeasureError as error:
        print(f"kartank measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
