import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

from kartank.cli import build
from kartank.kits import load_kit
from kartank.layout.core import BANK_CELL, CELL, VARACTOR_COLUMNS, varactor_split
from kartank.params import load_params

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
PATCHES = sorted(FAULTS.glob("*.patch"))
KITS = ("sky130", "ihp")
BANK_FAULTS = {"varactor_control_grounded"}      # only the SKY130 core has banks
BUILD = """
import sys
from pathlib import Path
import kartank
assert Path(kartank.__file__).resolve().is_relative_to(Path.cwd().resolve()), kartank.__file__
from kartank.cli import build
build(sys.argv[1], Path("params/core.toml"), Path("build"))
"""


@pytest.fixture(scope="module", params=KITS)
def clean(request, tmp_path_factory):
    _, gds, _ = build(request.param, ROOT / "params" / "core.toml", tmp_path_factory.mktemp("clean"))
    return load_kit(request.param), gds


def patch(arguments: list[str], cwd: Path) -> subprocess.CompletedProcess:
    return subprocess.run(["patch", "-p1", "--batch", "--forward", *arguments], cwd=cwd,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)


def patched_build(name: str, kit_name: str, folder: Path) -> Path:
    copy = folder / "repo"
    for part in ("kartank", "params"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    applied = patch(["-i", str(FAULTS / f"{name}.patch")], copy)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    env = {**os.environ, "PYTHONPATH": str(copy)}
    result = subprocess.run([sys.executable, "-c", BUILD, kit_name], cwd=copy, env=env,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return copy / "build" / kit_name / f"{CELL}.gds"


def top_cell(gds: Path) -> gdstk.Cell:
    return {c.name: c for c in gdstk.read_gds(str(gds)).cells}[CELL]


def boxes(cell: gdstk.Cell, layer: tuple[int, int]) -> list[tuple[float, float, float, float]]:
    return [(*p.bounding_box()[0], *p.bounding_box()[1]) for p in cell.polygons if (p.layer, p.datatype) == layer]


def ctap_drain_cuts(kit, gds: Path) -> int:
    """Via1 cuts left of the ctap bus at the height of a ctap track (found from the via2 cuts on the bus)."""
    top = top_cell(gds)
    label = next(label for label in top.labels if label.text == "ctap")
    bus = next(b for b in boxes(top, kit.layer(f"{kit.metal(3)}.drawing"))
               if b[0] <= label.origin[0] <= b[2] and b[1] <= label.origin[1] <= b[3])
    tracks = {round((b[1] + b[3]) / 2, 3) for b in boxes(top, kit.layer(kit.cut(kit.metal(2)).layer))
              if bus[0] <= b[0] and b[2] <= bus[2]}
    assert tracks
    return sum(1 for b in boxes(top, kit.layer(kit.cut(kit.metal(1)).layer))
               if b[2] < bus[0] and round((b[1] + b[3]) / 2, 3) in tracks)


def pair_ring_gap_right(kit, gds: Path) -> float:
    """Outermost pair diffusion to the inner edge of the pair ring's right side."""
    top = top_cell(gds)
    layer, datatype = kit.layer(kit.role("diff"))
    diffs = [p.bounding_box() for r in top.references if r.cell.name in ("kt_pair_unit", "kt_pair_dummy")
             for p in r.get_polygons(layer=layer, datatype=datatype)]
    right = max(x1 for _, (x1, _) in diffs)
    bottom, high = min(y0 for (_, y0), _ in diffs), max(y1 for _, (_, y1) in diffs)
    sides = [b for b in boxes(top, kit.layer(kit.tap.diffusion))
             if b[0] > right and b[1] < bottom and b[3] > high and b[3] - b[1] > b[2] - b[0]]
    return round(min(b[0] for b in sides) - right, 3)


# PATCH FILES

@pytest.mark.parametrize("kit_name", KITS)
def test_every_patch_has_a_fault_entry(kit_name):
    with (ROOT / "signoff" / f"vco_{kit_name}.toml").open("rb") as handle:
        entries = tomllib.load(handle)["fault"]
    named = {entry["patch"] for entry in entries}
    kit_faults = {p for p in PATCHES if kit_name == "sky130" or p.stem not in BANK_FAULTS}
    assert PATCHES and BANK_FAULTS <= {p.stem for p in PATCHES}
    assert named == {str(p.relative_to(ROOT)) for p in kit_faults}
    assert all((ROOT / entry).is_file() for entry in named)
    assert {entry["build"] for entry in entries} == {f"make build-{kit_name}"}


@pytest.mark.parametrize("path", PATCHES, ids=lambda p: p.stem)
def test_patch_applies_in_a_dry_run(path):
    text = path.read_text()
    assert "Deliberate test bug" in text.splitlines()[0]
    targets = re.findall(r"^\+\+\+ b/(\S+)", text, re.M)
    assert targets
    before = {target: (ROOT / target).read_bytes() for target in targets}
    result = patch(["--dry-run", "-i", str(path)], ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert {target: (ROOT / target).read_bytes() for target in targets} == before


# PATCHED LAYOUTS

def test_tail_drain_open_leaves_ctap_unconnected(clean, tmp_path):
    kit, gds = clean
    params = load_params(ROOT / "params" / "core.toml", kit)
    tail, trickle = params.tail, params.trickle
    drains = tail.out_units * ((tail.fingers + 1) // 2) + ((trickle.fingers + 1) // 2 if trickle else 0)
    assert ctap_drain_cuts(kit, gds) == drains
    assert ctap_drain_cuts(kit, patched_build("tail_drain_open", kit.name, tmp_path)) == 0


def test_guard_ring_spacing_cut_moves_ring_in(clean, tmp_path):
    kit, gds = clean
    assert pair_ring_gap_right(kit, gds) == 2.0
    assert pair_ring_gap_right(kit, patched_build("guard_ring_spacing_cut", kit.name, tmp_path)) == 0.2


def ring_side_cuts(kit, gds: Path) -> int:
    """Via1 cuts in the bank cell on the left side of its p-tap ring."""
    bank = {c.name: c for c in gdstk.read_gds(str(gds)).cells}[BANK_CELL]
    taps = [b for b in boxes(bank, kit.layer(kit.tap.diffusion)) if b[3] - b[1] > b[2] - b[0]]
    side = min(taps, key=lambda b: b[0])
    return sum(1 for b in boxes(bank, kit.layer(kit.cut(kit.metal(1)).layer))
               if side[0] <= b[0] and b[2] <= side[2] and side[1] <= b[1] and b[3] <= side[3])


def test_varactor_control_grounded_ties_vtune_to_the_ring(kit, params, tmp_path):
    """The bank's ring side carries a via1 for each switch row's vss track; the patch adds one for each
    varactor row's vtune track."""
    _, gds, _ = build("sky130", ROOT / "params" / "core.toml", tmp_path / "clean")
    rows = -(-len(varactor_split(params.varactor.fingers)) // VARACTOR_COLUMNS)
    assert ring_side_cuts(kit, gds) == params.coarse.bits
    patched = patched_build("varactor_control_grounded", "sky130", tmp_path)
    assert ring_side_cuts(kit, patched) == params.coarse.bits + rows
