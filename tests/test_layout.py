import ast
from collections import Counter
from dataclasses import replace
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from kartank.layout.core import (
    CELL,
    PAIR_NETS,
    PAIR_ROWS,
    PORTS,
    STRAP_GAP,
    CoreLayout,
    bars_after,
    build_core,
    device_specs,
    least_finger_width,
    reference_places,
    tail_grid,
)
from kartank.layout.devices import (
    Device,
    DeviceSpec,
    LayoutError,
    generate,
    klayout_script,
    magic_script,
    read_devices,
)
from kartank.netlist import pair_source
from kartank.params import DUMMIES, UNITS_PER_SIDE


SCHEMATIC = {               # device cell -> schematic instances it makes up
    "kt_pair_unit": ("XMA", "XMB"),
    "kt_pair_dummy": ("XMDUM",),
    "kt_tail_unit": ("XMREF", "XMOUT"),
    "kt_enable": ("XMEN",),
    "kt_trickle": ("XMTR",),
    "kt_source_resistor": ("XRS",),     # one instance per segment, XRS0 up
}
LIFT_CELLS = {"kt_trickle", "kt_source_resistor"}      # the trough lift, SKY130 only
LABELS = {"sky130": ("met3.label", (70, 5)), "ihp": ("Metal3.text", (30, 25))}     # port text layer


def pair_letters(params) -> dict[tuple[str, str, str], str]:
    """Unit letter by (gate, source, drain)."""
    source = pair_source(params)
    return {("outn", source, "outp"): "A", ("outp", source, "outn"): "B", ("vss", "vss", "vss"): "D"}


def kit_cells(kit) -> set[str]:
    return set(SCHEMATIC) if kit.name == "sky130" else set(SCHEMATIC) - LIFT_CELLS


def read_core(kit, params, paths: list[Path]) -> dict:
    spice, gds, _ = paths
    top = {c.name: c for c in gdstk.read_gds(str(gds)).cells}[CELL]
    devices = read_devices(kit, gds.parent / "devices" / "devices.gds", device_specs(kit, params))
    return {"spice": spice, "gds": gds, "top": top, "devices": devices}


@pytest.fixture(scope="module")
def built(any_kit, any_params, builds):
    return read_core(any_kit, any_params, builds(any_kit.name))


@pytest.fixture(scope="module")
def ihp_built(ihp_kit, ihp_params, builds):
    return read_core(ihp_kit, ihp_params, builds("ihp"))


@pytest.fixture(scope="module")
def built_sky130(kit, params, builds):
    return read_core(kit, params, builds("sky130"))


def placed_refs(top: gdstk.Cell, names) -> list[gdstk.Reference]:
    return [r for r in top.references if r.cell.name in names]


def centre(rects) -> tuple[float, float]:
    rects = list(rects)
    return sum(r.cx for r in rects) / len(rects), sum(r.cy for r in rects) / len(rects)


def follows_placement(refs: list[gdstk.Reference], placed) -> None:
    """The GDS references sit where the placement puts the same devices, shifted as one."""
    refs = sorted(refs, key=lambda r: (round(r.origin[1], 3), round(r.origin[0], 3)))
    placed = sorted(placed, key=lambda p: (p.y, p.x))
    assert [r.cell.name for r in refs] == [p.device.spec.name for p in placed]
    dx, dy = refs[0].origin[0] - placed[0].x, refs[0].origin[1] - placed[0].y
    for r, p in zip(refs, placed):
        assert r.origin == pytest.approx((p.x + dx, p.y + dy), abs=1e-6), p.device.spec.name


def schematic_sizes(spice: Path) -> dict[str, tuple[tuple[str, ...], int, float]]:
    """MOS instance -> (drain, gate, source), fingers and total width in um. SKY130 writes the finger
    width as w and the fingers as m; IHP writes the total width as w, the fingers as ng and m=1."""
    found = {}
    for line in spice.read_text().splitlines():
        if line.startswith("XM"):
            words = line.split()
            sizes = dict(word.split("=") for word in words if "=" in word)
            m = int(sizes["m"])
            fingers = m * int(sizes.get("ng", "1"))
            width = m * float(sizes["w"].removesuffix("u"))
            found[words[0]] = (tuple(words[1:4]), fingers, width)
    return found


def schematic_resistors(spice: Path) -> dict[str, tuple[tuple[str, ...], str, float]]:
    """Resistor instance -> (plus, minus, body), model and length in um."""
    found = {}
    for line in spice.read_text().splitlines():
        if line.startswith("XR"):
            words = line.split()
            sizes = dict(word.split("=") for word in words if "=" in word)
            found[words[0]] = (tuple(words[1:4]), words[4], float(sizes["l"]))
    return found


def um(value: float) -> int:
    return round(value * 1000)


def boxes(rects) -> db.Region:
    region = db.Region()
    for r in rects:
        region.insert(db.Box(um(r.x0), um(r.y0), um(r.x1), um(r.y1)))
    return region


def top_region(layout: db.Layout, kit, layer: str) -> db.Region:
    index = layout.find_layer(*kit.layer(layer))
    return db.Region() if index is None else db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def ring_holes(layout: db.Layout, kit, kind: str) -> list[db.Polygon]:
    """The holes of the core's tap rings of one kind ('p' or 'n', by the implant over them)."""
    taps = top_region(layout, kit, kit.tap.diffusion)
    implant = top_region(layout, kit, kit.tap.implants[kind][0][0])
    holes = []
    for ring in taps.each():
        if (db.Region(ring) - implant).is_empty():
            holes += [db.Polygon(list(ring.each_point_hole(n))) for n in range(ring.holes())]
    return holes


def instance_boxes(layout: db.Layout, name: str) -> list[db.Box]:
    return [inst.bbox() for inst in layout.top_cell().each_inst() if inst.cell.name == name]


def inside(box: db.Box, hole: db.Polygon) -> bool:
    return (db.Region(box) - db.Region(hole)).is_empty()


def mos_devices(devices: dict) -> dict[str, Device]:
    return {name: device for name, device in devices.items() if isinstance(device, Device)}


# PORTS AND ORIGIN

def test_port_labels_on_metal3(any_kit, built):
    kit, top = any_kit, built["top"]
    label_layer, numbers = LABELS[kit.name]
    assert label_layer == f"{kit.metal(3)}.{kit.label_purpose}"
    assert kit.layer(label_layer) == numbers
    assert Counter(label.text for label in top.labels) == Counter(PORTS)
    metal3 = [p for p in top.polygons if (p.layer, p.datatype) == kit.layer(f"{kit.metal(3)}.drawing")]
    for label in top.labels:
        assert (label.layer, label.texttype) == numbers, label.text
        assert any(p.contain(label.origin) for p in metal3), label.text
    (x0, y0), _ = top.bounding_box()
    assert (x0, y0) == pytest.approx((0.0, 0.0), abs=1e-6)


# PAIR

def test_pair_rows_in_gds_follow_placement(any_kit, any_params, built):
    refs = placed_refs(built["top"], ("kt_pair_unit", "kt_pair_dummy"))
    rows = {}
    for r in refs:
        rows.setdefault(round(r.origin[1], 3), []).append(r)
    rows = [sorted(rows[y], key=lambda r: r.origin[0]) for y in sorted(rows)]
    assert [len(row) for row in rows] == [6, 6]
    for row in rows:
        assert [r.cell.name for r in row] == ["kt_pair_dummy"] + ["kt_pair_unit"] * 4 + ["kt_pair_dummy"]

    block = CoreLayout(any_kit, any_params, built["devices"]).pair_block(0.0)
    dx = rows[0][0].origin[0] - block.rows[0][0].x
    dy = rows[0][0].origin[1] - block.rows[0][0].y
    for row, placed in zip(rows, block.rows):
        assert [r.cell.name for r in row] == [p.device.spec.name for p in placed]
        for r, p in zip(row, placed):
            assert r.origin == pytest.approx((p.x + dx, p.y + dy), abs=1e-6)


def test_pair_nets_and_common_centroid(any_kit, any_params, built):
    block = CoreLayout(any_kit, any_params, built["devices"]).pair_block(0.0)
    letters_by_nets = pair_letters(any_params)
    sides = {"A": [], "B": [], "D": []}
    for row, pattern in zip(block.rows, PAIR_ROWS):
        letters = tuple(letters_by_nets[(p.gate, p.source, p.drain)] for p in row)
        assert letters == pattern
        for p, letter in zip(row, letters):
            assert p.device.spec.name == ("kt_pair_dummy" if letter == "D" else "kt_pair_unit")
            sides[letter].append(p.diff)
    assert len(sides["A"]) == len(sides["B"]) == UNITS_PER_SIDE
    assert centre(sides["A"]) == pytest.approx(centre(sides["B"]), abs=1e-6)


def test_pair_sources_on_the_kit_net(kit, params, ihp_params):
    assert pair_source(params) == "src"
    assert pair_source(ihp_params) == "vss"


def test_pair_rows_hold_three_tracks(any_kit, any_params, built):
    """The pair's rows carry outp, the sources' net and outn, so the narrowest pair finger stays the one
    that holds three tracks; the dummies' vss has no track of its own on SKY130."""
    assert len(PAIR_NETS) == 3
    layout = db.Layout()
    layout.read(str(built["gds"]))
    metal2 = top_region(layout, any_kit, f"{any_kit.metal(2)}.drawing")
    block = CoreLayout(any_kit, any_params, built["devices"]).pair_block(0.0)
    refs = sorted(placed_refs(built["top"], ("kt_pair_unit", "kt_pair_dummy")),
                  key=lambda r: (r.origin[1], r.origin[0]))
    first = min(block.rows[0], key=lambda p: p.x)
    dx, dy = refs[0].origin[0] - first.x, refs[0].origin[1] - first.y
    for row in block.rows:
        unit = next(p for p in row if p.device.spec.name == "kt_pair_unit")
        probe = boxes([replace(unit.diff, x0=unit.diff.cx - 0.005, x1=unit.diff.cx + 0.005).moved(dx, dy)])
        assert (metal2 & probe).count() == 3


@pytest.mark.parametrize("any_kit", ["sky130", "ihp"], indirect=True)
def test_least_pair_finger_builds(any_kit, any_params, tmp_path):
    least = least_finger_width(any_kit, len(PAIR_NETS))
    narrow = replace(any_params, pair=replace(any_params.pair, finger_w_um=least))
    assert build_core(any_kit, narrow, tmp_path).exists()


# COMMON-SOURCE RESISTOR AND TRICKLE

def test_source_resistor_inside_the_pair_ring(kit, built_sky130):
    layout = db.Layout()
    layout.read(str(built_sky130["gds"]))
    (resistor,) = instance_boxes(layout, "kt_source_resistor")
    units = instance_boxes(layout, "kt_pair_unit")
    holes = [h for h in ring_holes(layout, kit, "p") if all(inside(u, h) for u in units)]
    assert len(holes) == 1
    assert inside(resistor, holes[0])
    assert not any(inside(resistor, h) for h in ring_holes(layout, kit, "n"))


def source_wiring(layout: db.Layout, kit) -> dict[str, db.Region]:
    """Metal and cuts of the pair's sources inside the pair ring: the metal3 riser, the via2 cuts under it,
    the metal2 tracks and landings they sit on, and the via1 cuts under those."""
    units = instance_boxes(layout, "kt_pair_unit")
    (hole,) = [h for h in ring_holes(layout, kit, "p") if all(inside(u, h) for u in units)]
    metal2 = top_region(layout, kit, f"{kit.metal(2)}.drawing")
    metal3 = top_region(layout, kit, f"{kit.metal(3)}.drawing") & db.Region(hole)
    via2 = top_region(layout, kit, kit.cut(kit.metal(2)).layer).interacting(metal3)
    tracks = metal2.interacting(via2)
    via1 = top_region(layout, kit, kit.cut(kit.metal(1)).layer).interacting(tracks)
    return {"riser": metal3, "via2": via2, "tracks": tracks, "via1": via1}


def test_both_halves_reach_the_resistor_alike(kit, params, built_sky130):
    """The sources' wiring, from every unit's source strips to the resistor's head, is its own mirror image
    about the line between the two rows, and that mirror takes the A units onto the B units."""
    layout = db.Layout()
    layout.read(str(built_sky130["gds"]))
    wiring = source_wiring(layout, kit)
    riser = wiring["riser"].bbox()
    assert wiring["riser"].count() == 1 and wiring["tracks"].count() == 3      # two rows' tracks and the head
    middle = riser.center().y
    mirror = db.Trans(db.Trans.M0, db.Vector(0, 2 * middle))
    for name, region in wiring.items():
        assert (region.transformed(mirror) ^ region).is_empty(), name

    (resistor,) = instance_boxes(layout, "kt_source_resistor")
    assert resistor.center().y == middle
    assert resistor.left < riser.center().x < resistor.right

    block = CoreLayout(kit, params, built_sky130["devices"]).pair_block(0.0)
    refs = placed_refs(built_sky130["top"], ("kt_pair_unit",))
    placed = [p for row in block.rows for p in row if p.device.spec.name == "kt_pair_unit"]
    dy = min(r.origin[1] for r in refs) - min(p.y for p in placed)
    halves = {"outp": [], "outn": []}
    for p in placed:
        assert p.source == "src"
        halves[p.drain].append(p.diff.moved(0, dy))
    mirrored = sorted((r.x0, 2 * middle / 1000 - r.y1) for r in halves["outp"])
    others = sorted((r.x0, r.y0) for r in halves["outn"])
    assert len(mirrored) == len(others) == UNITS_PER_SIDE
    for (x, y), (other_x, other_y) in zip(mirrored, others):
        assert (x, y) == pytest.approx((other_x, other_y), abs=0.005)


def test_trickle_in_the_enable_row_inside_the_n_tap_ring(kit, built_sky130):
    layout = db.Layout()
    layout.read(str(built_sky130["gds"]))
    (trickle,) = instance_boxes(layout, "kt_trickle")
    (enable,) = instance_boxes(layout, "kt_enable")
    holes = [h for h in ring_holes(layout, kit, "n") if inside(trickle, h)]
    assert len(holes) == 1 and inside(enable, holes[0])
    assert (db.Region(trickle) - top_region(layout, kit, kit.role("nwell"))).is_empty()
    refs = {r.cell.name: r for r in placed_refs(built_sky130["top"], ("kt_trickle", "kt_enable"))}
    devices = built_sky130["devices"]
    diff_bottoms = {name: round(refs[name].origin[1] + devices[name].diff.y0, 3) for name in refs}
    assert diff_bottoms["kt_trickle"] == diff_bottoms["kt_enable"]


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


@pytest.mark.parametrize("ref_units, out_units", [(1, 50), (2, 50), (4, 50), (2, 49), (2, 11), (4, 100), (2, 40)])
def test_reference_units_share_the_centroid(ref_units, out_units):
    refs, every = grid_centroids(ref_units, out_units)
    assert refs == pytest.approx(every)


@pytest.mark.xfail(strict=True, reason="kartank:miss:tail_mirror_centroid in signoff/pending")
@pytest.mark.parametrize("ref_units, out_units", [(1, 25), (3, 49), (2, 51)])
def test_reference_units_share_the_centroid_listed_misses(ref_units, out_units):
    refs, every = grid_centroids(ref_units, out_units)
    assert refs == pytest.approx(every)


def test_tail_rows_in_gds_follow_placement(any_kit, any_params, built):
    block = CoreLayout(any_kit, any_params, built["devices"]).tail_block(0.0)
    placed = [p for row in block.rows for p in row]
    follows_placement(placed_refs(built["top"], ("kt_tail_unit", "kt_enable", "kt_trickle")), placed)


def test_committed_reference_shares_centroid(any_kit, any_params, built):
    tail = any_params.tail
    block = CoreLayout(any_kit, any_params, built["devices"]).tail_block(0.0)
    units = [p for row in block.rows for p in row if p.device.spec.name == "kt_tail_unit"]
    refs = [p for p in units if p.drain == "ibias"]
    assert len(units) == tail.ref_units + tail.out_units and len(refs) == tail.ref_units
    assert all(p.gate == "ibias" and p.source == "vdd" for p in units)
    assert {p.drain for p in units} == {"ibias", "ctap"}
    assert centre(p.diff for p in refs) == pytest.approx(centre(p.diff for p in units), abs=1e-6)


@pytest.mark.parametrize("mirror_rows", range(1, 9))
def test_tap_bars_lie_symmetric(mirror_rows):
    after = bars_after(mirror_rows)
    gaps = {k + 1 for k in after if k < mirror_rows - 1}         # gap g lies between rows g - 1 and g
    assert gaps == {mirror_rows - g for g in gaps}
    for row in range(mirror_rows):                               # every row touches a bar or the ring
        assert row in (0, mirror_rows - 1) or row in after or row - 1 in after


def test_tap_bars_of_four_rows_unchanged():
    assert bars_after(4) == {1, 3}


@pytest.mark.parametrize("units, lengths", [
    (1, [1]),
    (13, [13]),
    (14, [14]),
    (42, [14, 14, 14]),
    (52, [13, 13, 13, 13]),
    (54, [9, 9, 9, 9, 9, 9]),
    (53, [13, 13, 13, 13, 1]),
])
def test_tail_grid_rows(units, lengths):
    grid = tail_grid(units)
    assert [len(row) for row in grid] == lengths
    assert all(row == list(range(len(row))) for row in grid)


# LAYOUT AGAINST SCHEMATIC

def test_fingers_match_schematic(any_kit, any_params, built):
    schematic = schematic_sizes(built["spice"])
    counts = Counter(r.cell.name for r in built["top"].references)
    assert set(counts) == kit_cells(any_kit)
    for name, device in mos_devices(built["devices"]).items():
        instances = SCHEMATIC[name]
        assert len(device.strips) - 1 == device.spec.fingers, name
        assert device.diff.height == pytest.approx(device.spec.width), name
        assert counts[name] * device.spec.fingers == sum(schematic[i][1] for i in instances), name

    layout = CoreLayout(any_kit, any_params, built["devices"])
    placed = [p for block in (layout.pair_block(0.0), layout.tail_block(0.0)) for row in block.rows for p in row]
    assert Counter(p.device.spec.name for p in placed) == counts - Counter({"kt_source_resistor": 1})
    for instance, (nets, fingers, width) in schematic.items():
        mine = [p.device for p in placed if (p.drain, p.gate, p.source) == nets]
        assert sum(d.spec.fingers for d in mine) == fingers, instance
        assert sum(d.spec.fingers * d.diff.height for d in mine) == pytest.approx(width), instance


def test_resistor_segments_match_schematic(kit, params, built_sky130):
    resistors = schematic_resistors(built_sky130["spice"])
    device = built_sky130["devices"]["kt_source_resistor"]
    assert [r.cell.name for r in built_sky130["top"].references].count("kt_source_resistor") == 1
    assert len(device.segments) == len(device.ends) == params.source_resistor.segments == len(resistors)
    assert set(resistors.values()) == {(("src", "vss", "vss"), kit.devices["poly_resistor"], device.spec.length)}
    assert device.spec.length == params.source_resistor.l_um
    assert all(segment.width == pytest.approx(kit.limits["poly_resistor"].min_width) for segment in device.segments)


def test_gate_straps_join_pads(any_kit, any_params, built):
    kit, tail = any_kit, any_params.tail
    layout = db.Layout()
    layout.read(str(built["gds"]))
    top = layout.cell(CELL)
    metal1 = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer(f"{kit.metal(1)}.drawing")))).merged()
    strap = kit.cut(kit.metal(1)).landing(True)

    def box(r, dx, dy):
        return boxes([r.moved(dx, dy)])

    taps = top_region(layout, kit, kit.tap.diffusion)
    devices = mos_devices(built["devices"])
    refs = placed_refs(built["top"], devices)
    switches = 2 if kit.name == "sky130" else 1                 # the enable switch, and the trickle on SKY130
    assert len(refs) == 2 * UNITS_PER_SIDE + DUMMIES + tail.ref_units + tail.out_units + switches
    for ref in refs:
        device = devices[ref.cell.name]
        dx, dy = ref.origin
        d = device.diff
        x = d.x0 - STRAP_GAP - strap / 2
        piece = metal1.interacting(box(replace(d, x0=x - 0.01, x1=x + 0.01), dx, dy))
        assert piece.count() == 1, ref.cell.name
        for pad in device.top_pads + device.bottom_pads:
            assert (box(pad, dx, dy) - piece).is_empty(), ref.cell.name
        tied = ref.cell.name == "kt_pair_dummy" and pair_source(any_params) != "vss"    # no vss track in the row
        for strip in device.strips:
            assert piece.interacting(box(strip, dx, dy)).is_empty() != tied, ref.cell.name
        assert piece.interacting(taps).is_empty() != tied, ref.cell.name


def test_both_kits_hold_the_same_core(kit, params, ihp_kit, ihp_params, builds):
    """The same core on both kits, apart from the SKY130 trough lift: the trickle, the resistor's
    segments and the pair's sources on src above them."""
    cores = {}
    for k, p in ((kit, params), (ihp_kit, ihp_params)):
        core = read_core(k, p, builds(k.name))
        roles = {k.devices[role]: role for role in ("nmos", "pmos", "poly_resistor") if role in k.devices}
        lines = core["spice"].read_text().splitlines()
        instances = {}
        for line in lines:
            if line.startswith("X"):
                name, *nets, model = [word for word in line.split() if "=" not in word]
                instances[name] = (nets, roles[model])
        cores[k.name] = {
            "subcircuit": next(line for line in lines if line.startswith(".subckt")).split(),
            "instances": instances,
            "labels": {label.text for label in core["top"].labels},
            "cells": {r.cell.name for r in core["top"].references},
        }
    sky130, ihp = cores["sky130"], cores["ihp"]
    lift = [name for name in sky130["instances"] if name == "XMTR" or name.startswith("XRS")]
    assert lift == ["XMTR", *(f"XRS{k}" for k in range(params.source_resistor.segments))]
    assert {sky130["instances"][name][1] for name in lift} == {"pmos", "poly_resistor"}
    common = {name: (["vss" if net == "src" else net for net in nets], role)
              for name, (nets, role) in sky130["instances"].items() if name not in lift}
    assert ihp["subcircuit"] == sky130["subcircuit"]
    assert list(ihp["instances"]) == list(common)
    assert ihp["instances"] == common
    assert ihp["labels"] == sky130["labels"] == set(PORTS)
    assert sky130["cells"] == set(SCHEMATIC)
    assert ihp["cells"] == set(SCHEMATIC) - LIFT_CELLS


# DEVICE GENERATION AND READ-BACK

def test_magic_script_gencell_lines(kit, params):
    specs = device_specs(kit, params)
    lines = [line.split() for line in magic_script(kit, specs, "devices.gds").splitlines() if "gencell" in line]
    assert len(lines) == len(specs)
    for words, spec in zip(lines, specs):
        assert words[1] == f"sky130::{kit.devices[spec.role]}"
        assert words[2] == f"{spec.name}_0"
        values = dict(zip(words[3::2], words[4::2]))
        assert float(values["w"]) == spec.width
        assert float(values["l"]) == spec.length
        assert int(values["nx" if spec.role == "poly_resistor" else "nf"]) == spec.fingers
        assert values["guard"] == "0"
    assert {spec.role for spec in specs} == {"nmos", "pmos", "poly_resistor"}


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
    devices = generate(kit, device_specs(kit, short), tmp_path)
    with pytest.raises(LayoutError, match="fingers of 1.00 um hold no 3 tracks"):
        CoreLayout(kit, short, devices).build()


# IHP DEVICES

def test_klayout_script_pcell_parameters(ihp_kit, ihp_params):
    specs = device_specs(ihp_kit, ihp_params)
    script = klayout_script(ihp_kit, specs, "devices.gds")
    tree = ast.parse(script)
    loops = [n for n in ast.walk(tree) if isinstance(n, ast.Call) and getattr(n.func, "id", None) == "enumerate"]
    assert len(loops) == 1
    devices = ast.literal_eval(loops[0].args[0])
    assert [name for name, _, _ in devices] == [spec.name for spec in specs]
    for (_, pcell, values), spec in zip(devices, specs):
        assert pcell == ihp_kit.extras["pcells"][spec.role], spec.name
        assert set(values) == {"w", "l", "ng"}, spec.name
        assert all(isinstance(v, str) for v in values.values()), spec.name
        assert values["w"].endswith("u") and values["l"].endswith("u"), spec.name
        assert float(values["w"][:-1]) == pytest.approx(spec.width * spec.fingers), spec.name
        assert float(values["l"][:-1]) == pytest.approx(spec.length), spec.name
        assert values["ng"] == str(spec.fingers), spec.name
    pair = {name: values for name, _, values in devices}["kt_pair_unit"]
    assert pair == {"w": f"{ihp_params.pair.finger_w_um * ihp_params.pair.fingers:g}u",
                    "l": f"{ihp_params.pair.l_um:g}u", "ng": str(ihp_params.pair.fingers)}
    lines = [line.strip() for line in script.splitlines()]
    assert f"layout.technology_name = {ihp_kit.extras['technology']!r}" in lines
    assert f"variant = layout.create_cell(device, {ihp_kit.extras['pcell_library']!r}, parameters)" in lines
    assert "layout.write('devices.gds')" in lines


def test_gate_contacts_clear_strips_and_diffusion(ihp_kit, ihp_built):
    kit = ihp_kit
    layout = db.Layout()
    layout.read(str(ihp_built["gds"].parent / "devices" / "devices.gds"))

    def region(cell, layer: str) -> db.Region:
        index = layout.find_layer(*kit.layer(layer))
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    for name, device in ihp_built["devices"].items():
        cell = layout.cell(name)
        diffusion = region(cell, kit.role("diff"))
        gate_contacts = region(cell, kit.role("contact")).not_interacting(diffusion)
        top, bottom = boxes(device.top_pads), boxes(device.bottom_pads)
        pads, strips = top + bottom, boxes(device.strips)
        assert not top.is_empty() and not bottom.is_empty(), name
        assert gate_contacts.interacting(top).count() >= 1, name
        assert gate_contacts.interacting(bottom).count() >= 1, name
        assert (gate_contacts - pads).is_empty(), name

        assert (pads & strips).is_empty(), name
        assert pads.separation_check(strips, um(kit.rule("M1_b"))).is_empty(), name
        assert gate_contacts.separation_check(diffusion, um(kit.rule("Cnt_e"))).is_empty(), name

        gates = region(cell, kit.role("poly")) & diffusion
        assert gates.count() == device.spec.fingers, name
        for gate in gates.each():
            b = gate.bbox()
            for side in (device.top_pads, device.bottom_pads):
                assert any(um(p.x0) <= b.left and b.right <= um(p.x1) for p in side), (name, b)


def test_unknown_pcell_fails_naming_it(ihp_kit, ihp_params, tmp_path):
    unknown = replace(ihp_kit, extras={**ihp_kit.extras, "pcells": {"nmos": "nopcell", "pmos": "pmos"}})
    specs = [s for s in device_specs(ihp_kit, ihp_params) if s.role == "nmos"]
    with pytest.raises(LayoutError) as error:
        generate(unknown, specs, tmp_path)
    assert "nopcell" in str(error.value).replace(str(tmp_path), "")


def test_generate_for_unknown_kit_fails(ihp_kit, ihp_params, tmp_path):
    with pytest.raises(LayoutError, match="nokit"):
        generate(replace(ihp_kit, name="nokit"), device_specs(ihp_kit, ihp_params), tmp_path)


def test_gate_contacts_without_kit_rules_fail(ihp_kit, ihp_params, tmp_path):
    bare = replace(ihp_kit, gate_contact=None)
    with pytest.raises(LayoutError, match="ihp gives no rules for drawn gate contacts"):
        generate(bare, [s for s in device_specs(ihp_kit, ihp_params) if s.role == "nmos"], tmp_path)


def test_pcell_scratch_files_stay_in_the_run_folder(ihp_kit, ihp_params, tmp_path, monkeypatch):
    # The PCell library writes bondpad_code_pre.py into the temporary folder and deletes it after
    # loading; a folder of that name in the inherited temporary folder stops that write, so the
    # build passes only where KLayout is given a temporary folder of its own.
    shared = tmp_path / "shared_tmp"
    (shared / "bondpad_code_pre.py").mkdir(parents=True)
    monkeypatch.setenv("TMPDIR", str(shared))
    specs = [s for s in device_specs(ihp_kit, ihp_params) if s.role == "nmos"]
    devices = generate(ihp_kit, specs, tmp_path / "run")
    assert set(devices) == {s.name for s in specs}
    assert (tmp_path / "run" / "tmp").is_dir()


def test_klayout_temporary_folder_is_absolute_for_a_relative_run_folder(ihp_kit, tmp_path, monkeypatch):
    from kartank.layout.devices import klayout_env

    monkeypatch.chdir(tmp_path)
    env = klayout_env(ihp_kit, Path("build") / "ihp" / "devices")
    assert Path(env["TMPDIR"]).is_absolute() and Path(env["TMPDIR"]).is_dir()
    assert Path(env["TMPDIR"]) == tmp_path / "build" / "ihp" / "devices" / "tmp"
    assert Path(env["KLAYOUT_HOME"]).is_absolute()
