from collections import Counter
from dataclasses import replace
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from kartank.cli import build
from kartank.layout.core import (
    CELL,
    PAIR_ROWS,
    PORTS,
    STRAP_GAP,
    CoreLayout,
    device_specs,
    reference_places,
    tail_grid,
)
from kartank.layout.devices import DeviceSpec, LayoutError, generate, magic_script, read_devices


ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "params" / "core.toml"
SCHEMATIC = {               # device cell -> schematic instances it makes up
    "kt_pair_unit": ("XMA", "XMB"),
    "kt_pair_dummy": ("XMDUM",),
    "kt_tail_unit": ("XMREF", "XMOUT"),
    "kt_enable": ("XMEN",),
}
PAIR_NETS = {("outn", "vss", "outp"): "A", ("outp", "vss", "outn"): "B", ("vss", "vss", "vss"): "D"}




@pytest.fixture(scope="module")
def built(kit, params, tmp_path_factory):
    folder = tmp_path_factory.mktemp("core")
    spice, gds, _ = build("sky130", COMMITTED, folder)
    top = {c.name: c for c in gdstk.read_gds(str(gds)).cells}[CELL]
    devices = read_devices(kit, folder / "sky130" / "devices" / "devices.gds", device_specs(params))
    return {"spice": spice, "gds": gds, "top": top, "devices": devices}


def placed_refs(top: gdstk.Cell, names) -> list[gdstk.Reference]:
    return [r for r in top.references if r.cell.name in names]


def centre(rects) -> tuple[float, float]:
    rects = list(rects)
    return sum(r.cx for r in rects) / len(rects), sum(r.cy for r in rects) / len(rects)


# PORTS AND ORIGIN

def test_port_labels_on_met3(kit, built):
    top = built["top"]
    assert Counter(label.text for label in top.labels) == Counter(PORTS)
    met3 = [p for p in top.polygons if (p.layer, p.datatype) == kit.layer("met3.drawing")]
    for label in top.labels:
        assert (label.layer, label.texttype) == kit.layer("met3.label"), label.text
        assert any(p.contain(label.origin) for p in met3), label.text
    (x0, y0), _ = top.bounding_box()
    assert (x0, y0) == pytest.approx((0.0, 0.0), abs=1e-6)


# PAIR

def test_pair_rows_in_gds_follow_placement(kit, params, built):
    refs = placed_refs(built["top"], ("kt_pair_unit", "kt_pair_dummy"))
    rows = {}
    for r in refs:
        rows.setdefault(round(r.origin[1], 3), []).append(r)
    rows = [sorted(rows[y], key=lambda r: r.origin[0]) for y in sorted(rows)]
    assert [len(row) for row in rows] == [6, 6]
    for row in rows:
        assert [r.cell.name for r in row] == ["kt_pair_dummy"] + ["kt_pair_unit"] * 4 + ["kt_pair_dummy"]

    block = CoreLayout(kit, params, built["devices"]).pair_block(0.0)
    dx = rows[0][0].origin[0] - block.rows[0][0].x
    dy = rows[0][0].origin[1] - block.rows[0][0].y
    for row, placed in zip(rows, block.rows):
        assert [r.cell.name for r in row] == [p.device.spec.name for p in placed]
        for r, p in zip(row, placed):
            assert r.origin == pytest.approx((p.x + dx, p.y + dy), abs=1e-6)


def test_pair_nets_and_common_centroid(kit, params, built):
    block = CoreLayout(kit, params, built["devices"]).pair_block(0.0)
    sides = {"A": [], "B": [], "D": []}
    for row, pattern in zip(block.rows, PAIR_ROWS):
        letters = tuple(PAIR_NETS[(p.gate, p.source, p.drain)] for p in row)
        assert letters == pattern
        for p, letter in zip(row, letters):
            assert p.device.spec.name == ("kt_pair_dummy" if letter == "D" else "kt_pair_unit")
            sides[letter].append(p.diff)
    assert len(sides["A"]) == len(sides["B"]) == 4
    assert centre(sides["A"]) == pytest.approx(centre(sides["B"]), abs=1e-6)


# TAIL MIRROR

def grid_centroids(ref_units: int, out_units: int) -> tuple[tuple[float, float], tuple[float, float]]:
    """Mean (row, column) of the reference units and of all mirror units."""
    places = reference_places(ref_units, out_units)
    cells = [(r, c) for r, row in enumerate(tail_grid(ref_units + out_units)) for c in row]
    assert len(set(places)) == ref_units and set(places) <= set(cells)

    def mean(points):
        points = list(points)
        return (sum(r for r, _ in points) / len(points), sum(c for _, c in points) / len(points))
    return mean(places), mean(cells)


@pytest.mark.parametrize("ref_units, out_units", [(1, 50), (2, 50), (4, 50), (2, 49), (2, 11), (4, 100)])
def test_reference_units_share_the_centroid(ref_units, out_units):
    refs, every = grid_centroids(ref_units, out_units)
    assert refs == pytest.approx(every)


@pytest.mark.xfail(strict=True, reason="kartank:miss:tail_mirror_centroid in signoff/pending")
@pytest.mark.parametrize("ref_units, out_units", [(1, 25), (3, 49), (2, 51)])
def test_reference_units_share_the_centroid_listed_misses(ref_units, out_units):
    refs, every = grid_centroids(ref_units, out_units)
    assert refs == pytest.approx(every)


def test_committed_reference_shares_centroid(kit, params, built):
    assert (params.tail.ref_units, params.tail.out_units) == (2, 50)
    block = CoreLayout(kit, params, built["devices"]).tail_block(0.0)
    units = [p for row in block.rows for p in row if p.device.spec.name == "kt_tail_unit"]
    refs = [p for p in units if p.drain == "ibias"]
    assert len(units) == 52 and len(refs) == 2
    assert all(p.gate == "ibias" and p.source == "vdd" for p in units)
    assert {p.drain for p in units} == {"ibias", "ctap"}
    assert centre(p.diff for p in refs) == pytest.approx(centre(p.diff for p in units), abs=1e-6)


@pytest.mark.parametrize("units, lengths", [
    (1, [1]),
    (13, [13]),
    (14, [14]),
    (52, [13, 13, 13, 13]),
    (54, [9, 9, 9, 9, 9, 9]),
    (53, [13, 13, 13, 13, 1]),
])
def test_tail_grid_rows(units, lengths):
    grid = tail_grid(units)
    assert [len(row) for row in grid] == lengths
    assert all(row == list(range(len(row))) for row in grid)


# LAYOUT AGAINST SCHEMATIC

def test_fingers_match_schematic(built):
    m = {}
    for line in built["spice"].read_text().splitlines():
        if line.startswith("X"):
            m[line.split()[0]] = int(next(f for f in line.split() if f.startswith("m="))[2:])
    counts = Counter(r.cell.name for r in built["top"].references)
    assert set(counts) == set(SCHEMATIC)
    for name, instances in SCHEMATIC.items():
        device = built["devices"][name]
        assert len(device.strips) - 1 == device.spec.fingers
        assert counts[name] * device.spec.fingers == sum(m[i] for i in instances), name


def test_gate_straps_join_pads(kit, built):
    layout = db.Layout()
    layout.read(str(built["gds"]))
    top = layout.cell(CELL)
    met1 = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer("met1.drawing")))).merged()
    strap = kit.cut(kit.metal(1)).landing(True)

    def box(r, dx, dy):
        return db.Region(db.Box(round((r.x0 + dx) * 1000), round((r.y0 + dy) * 1000),
                                round((r.x1 + dx) * 1000), round((r.y1 + dy) * 1000)))

    refs = placed_refs(built["top"], built["devices"])
    assert len(refs) == 65
    for ref in refs:
        device = built["devices"][ref.cell.name]
        dx, dy = ref.origin
        d = device.diff
        x = d.x0 - STRAP_GAP - strap / 2
        piece = met1.interacting(box(replace(d, x0=x - 0.01, x1=x + 0.01), dx, dy))
        assert piece.count() == 1, ref.cell.name
        for pad in device.top_pads + device.bottom_pads:
            assert (box(pad, dx, dy) - piece).is_empty(), ref.cell.name
        for strip in device.strips:
            assert piece.interacting(box(strip, dx, dy)).is_empty(), ref.cell.name


# DEVICE GENERATION AND READ-BACK

def test_magic_script_gencell_lines(kit, params):
    specs = device_specs(params)
    lines = [line.split() for line in magic_script(kit, specs, "devices.gds").splitlines() if "gencell" in line]
    assert len(lines) == len(specs)
    for words, spec in zip(lines, specs):
        assert words[1] == f"sky130::{kit.devices[spec.role]}"
        assert words[2] == f"{spec.name}_0"
        values = dict(zip(words[3::2], words[4::2]))
        assert float(values["w"]) == spec.width
        assert float(values["l"]) == spec.length
        assert int(values["nf"]) == spec.fingers


def fake_device(kit, path: Path) -> Path:
    """Two fingers: one diffusion, three strips across it, a gate pad above and below."""
    cell = gdstk.Cell("kt_fake")
    diff, met1 = kit.layer("diff.drawing"), kit.layer("met1.drawing")
    cell.add(gdstk.rectangle((0, 0.5), (2, 4.5), layer=diff[0], datatype=diff[1]))
    for x0, y0, x1, y1 in [(0, 0.5, 0.2, 4.5), (0.9, 0.5, 1.1, 4.5), (1.8, 0.5, 2, 4.5),
                           (0.3, 4.7, 1.7, 5.0), (0.3, 0, 1.7, 0.3)]:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=met1[0], datatype=met1[1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def test_read_devices_strip_count(kit, tmp_path):
    gds = fake_device(kit, tmp_path / "fake.gds")
    device = read_devices(kit, gds, [DeviceSpec("kt_fake", "nmos", 4.0, 0.15, 2)])["kt_fake"]
    assert (len(device.strips), len(device.top_pads), len(device.bottom_pads)) == (3, 1, 1)
    with pytest.raises(LayoutError, match="kt_fake: 3 source and drain strips for 3 fingers"):
        read_devices(kit, gds, [DeviceSpec("kt_fake", "nmos", 4.0, 0.15, 3)])


def test_short_tail_fingers_fail(kit, params, tmp_path):
    short = replace(params, tail=replace(params.tail, finger_w_um=1.0))
    devices = generate(kit, device_specs(short), tmp_path)
    with pytest.raises(LayoutError, match="fingers of 1.00 um hold no 3 tracks"):
        CoreLayout(kit, short, devices).build()
