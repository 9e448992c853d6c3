import ast
from collections import Counter
from dataclasses import replace
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from kartank.layout.core import (
    BANK_CELL,
    CELL,
    VARACTOR_FINGERS,
    PAIR_NETS,
    PAIR_ROWS,
    PORTS,
    STRAP_GAP,
    CoreLayout,
    MirroredColumn,
    bars_after,
    build_core,
    device_specs,
    least_finger_width,
    reference_places,
    tail_grid,
    varactor_split,
)
from kartank.layout.devices import (
    CapacitorDevice,
    Device,
    DeviceSpec,
    LayoutError,
    Rect,
    generate,
    klayout_script,
    magic_script,
    read_devices,
    snap_up,
)
from kartank.layout.draw import Drawing
from kartank.netlist import core_ports, pair_source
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
BANK_INSTANCES = ("XV", "XS", "XC", "XRB")              # the banks, SKY130 only, drawn in the bank cell
LABELS = {"sky130": ("met3.label", (70, 5)), "ihp": ("Metal3.text", (30, 25))}     # port text layer


def pair_letters(params) -> dict[tuple[str, str, str], str]:
    """Unit letter by (gate, source, drain)."""
    source = pair_source(params)
    return {("outn", source, "outp"): "A", ("outp", source, "outn"): "B", ("vss", "vss", "vss"): "D"}


def kit_cells(kit) -> set[str]:
    """Cells placed in kartank_core itself."""
    return set(SCHEMATIC) | {BANK_CELL} if kit.name == "sky130" else set(SCHEMATIC) - LIFT_CELLS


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

def test_port_labels_on_metal3(any_kit, any_params, built):
    kit, top = any_kit, built["top"]
    label_layer, numbers = LABELS[kit.name]
    assert label_layer == f"{kit.metal(3)}.{kit.label_purpose}"
    assert kit.layer(label_layer) == numbers
    expected = Counter(core_ports(any_params)) + (Counter({"vss": 1}) if any_params.coarse else Counter())
    assert Counter(label.text for label in top.labels) == expected      # with banks, a vss bus either side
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
        if name not in SCHEMATIC:
            continue
        instances = SCHEMATIC[name]
        assert len(device.strips) - 1 == device.spec.fingers, name
        assert device.diff.height == pytest.approx(device.spec.width), name
        assert counts[name] * device.spec.fingers == sum(schematic[i][1] for i in instances), name

    layout = CoreLayout(any_kit, any_params, built["devices"])
    placed = [p for block in (layout.pair_block(0.0), layout.tail_block(0.0)) for row in block.rows for p in row]
    assert Counter(p.device.spec.name for p in placed) == counts - Counter({"kt_source_resistor": 1, BANK_CELL: 2})
    for instance, (nets, fingers, width) in schematic.items():
        mine = [p.device for p in placed if (p.drain, p.gate, p.source) == nets]
        assert sum(d.spec.fingers for d in mine) == fingers, instance
        assert sum(d.spec.fingers * d.diff.height for d in mine) == pytest.approx(width), instance


def test_resistor_segments_match_schematic(kit, params, built_sky130):
    resistors = {name: r for name, r in schematic_resistors(built_sky130["spice"]).items() if name.startswith("XRS")}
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
        roles = {k.devices[role]: role for role in ("mim", "bias_resistor", "poly_resistor", "pmos", "nmos")
                 if role in k.devices}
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
    banks = [name for name in sky130["instances"] if name.startswith(BANK_INSTANCES)]
    assert {sky130["instances"][name][1] for name in banks} == {"nmos", "mim", "bias_resistor"}
    common = {name: (["vss" if net == "src" else net for net in nets], role)
              for name, (nets, role) in sky130["instances"].items() if name not in lift + banks}
    controls = ["vtune", *params.coarse.bands]
    assert ihp["subcircuit"] == [word for word in sky130["subcircuit"] if word not in controls]
    assert list(ihp["instances"]) == list(common)
    assert ihp["instances"] == common
    assert ihp["labels"] == set(PORTS)
    assert sky130["labels"] == set(PORTS) | set(controls)
    assert sky130["cells"] == set(SCHEMATIC) | {BANK_CELL}
    assert ihp["cells"] == set(SCHEMATIC) - LIFT_CELLS


# BANKS

def bank_devices(built) -> dict[str, list]:
    """Devices referenced in the bank cell, by cell name."""
    cells = {c.name: c for c in gdstk.read_gds(str(built["gds"])).cells}
    found = {}
    for ref in cells[BANK_CELL].references:
        found.setdefault(ref.cell.name, []).append(ref)
    return found


def check_bank_sizes(kit, params, built) -> None:
    """Each bank holds the side's varactor fingers in a few devices, each bit's switch with 2^k units of
    fingers as wide as the schematic's, each bit's MIM column of 2^k units, and one resistor segment a unit;
    both banks are the same cell."""
    varactor, coarse = params.varactor, params.coarse
    devices = built["devices"]
    refs = bank_devices(built)
    assert [r.cell.name for r in built["top"].references].count(BANK_CELL) == 2

    varactors = [devices[r.cell.name] for name in refs if name.startswith("kt_varactor") for r in refs[name]]
    assert sum(d.spec.fingers for d in varactors) == varactor.fingers
    assert len(varactors) == len(varactor_split(varactor.fingers)) < varactor.fingers
    for device in varactors:
        assert device.spec.role == "varactor" and device.spec.length == varactor.l_um
        assert device.diff.height == pytest.approx(varactor.finger_w_um)
        assert len(device.strips) == device.spec.fingers + 1

    for bit in range(coarse.bits):
        (switch,) = refs[f"kt_switch{bit}"]
        device = devices[switch.cell.name]
        assert device.spec.fingers == coarse.switch_fingers * 2 ** bit
        assert device.spec.length == coarse.switch_l_um
        assert device.diff.height == pytest.approx(coarse.switch_finger_w_um)
        assert len(device.strips) == device.spec.fingers + 1
        (column,) = refs[f"kt_mim{bit}"]
        mim = devices[column.cell.name]
        assert len(mim.plates) == len(mim.top) == 2 ** bit
        assert (mim.spec.width, mim.spec.length) == (coarse.mim_side_um, coarse.mim_side_um)

    (resistor,) = refs["kt_bias_resistor"]
    device = devices["kt_bias_resistor"]
    assert len(device.segments) == 2 ** coarse.bits - 1
    assert device.spec.length == coarse.bias_l_um
    assert all(segment.width == pytest.approx(kit.limits["bias_resistor"].min_width) for segment in device.segments)


def test_banks_take_their_sizes_from_the_parameters(kit, params, built_sky130):
    check_bank_sizes(kit, params, built_sky130)


@pytest.mark.parametrize("fingers, split", [
    (156, [39, 39, 39, 39]),
    (VARACTOR_FINGERS, [VARACTOR_FINGERS]),
    (VARACTOR_FINGERS + 1, [21, 20]),
    (157, [40, 39, 39, 39]),
    (1, [1]),
])
def test_varactor_split(fingers, split):
    assert varactor_split(fingers) == split
    assert sum(split) == fingers and max(split) <= VARACTOR_FINGERS and max(split) - min(split) <= 1


def pair_axis(built) -> int:
    """x of the pair's axis in database units: the middle of the pair units' diffusion."""
    refs = placed_refs(built["top"], ("kt_pair_unit",))
    diff = built["devices"]["kt_pair_unit"].diff
    return um((min(r.origin[0] for r in refs) + max(r.origin[0] for r in refs) + diff.x0 + diff.x1) / 2)


def label_shape(kit, built, name: str) -> db.Box:
    """The top cell's own metal3 rectangle under a port's label."""
    (x, y) = next(label.origin for label in built["top"].labels if label.text == name)
    layer = kit.layer(f"{kit.metal(3)}.drawing")
    (shape,) = [p for p in built["top"].polygons if (p.layer, p.datatype) == layer and p.contain((x, y))]
    (x0, y0), (x1, y1) = shape.bounding_box()
    return db.Box(um(x0), um(y0), um(x1), um(y1))


def check_bank_mirror(kit, built) -> None:
    """Every shape on the outp bank's side of the outp bus, read flat from the built GDS, has its mirror image
    about the pair's axis beyond the outn bus, and the two tank buses are mirror images too."""
    layout = db.Layout()
    layout.read(str(built["gds"]))
    top = layout.top_cell()
    axis = pair_axis(built)
    mirror = db.Trans(db.Trans.M90, db.Vector(2 * axis, 0))
    left, right = sorted((inst.bbox() for inst in top.each_inst() if inst.cell.name == BANK_CELL),
                         key=lambda box: box.left)
    assert left.right < axis < right.left
    assert left.transformed(mirror) == right

    buses = {name: label_shape(kit, built, name) for name in ("outp", "outn")}
    assert buses["outp"].transformed(mirror) == buses["outn"]
    assert left.left < buses["outp"].left < left.right
    outp_side = db.Region(db.Box(left.left, left.bottom, buses["outp"].left, left.top))
    outn_side = db.Region(db.Box(buses["outn"].right, right.bottom, right.right, right.top))

    compared = 0
    for index in layout.layer_indexes():
        shapes = db.Region(top.begin_shapes_rec(index)).merged()
        mine, theirs = shapes & outp_side, shapes & outn_side
        assert (mine.transformed(mirror) ^ theirs).is_empty(), layout.get_info(index)
        compared += not mine.is_empty()
    assert compared >= 10


def test_banks_mirror_about_the_pair_axis(kit, built_sky130):
    check_bank_mirror(kit, built_sky130)


def check_control_lines(kit, params, built) -> None:
    """vtune and each band are labelled on one metal3 line above both banks, centred on the pair's axis."""
    axis = pair_axis(built)
    layout = db.Layout()
    layout.read(str(built["gds"]))
    left, right = sorted((inst.bbox() for inst in layout.top_cell().each_inst() if inst.cell.name == BANK_CELL),
                         key=lambda box: box.left)
    for name in ["vtune", *params.coarse.bands]:
        box = label_shape(kit, built, name)
        assert left.left <= box.left < left.right and right.left < box.right <= right.right, name
        assert box.left + box.right == 2 * axis and box.bottom > max(left.top, right.top), name


def test_control_lines_span_both_banks(kit, params, built_sky130):
    check_control_lines(kit, params, built_sky130)


# BANKS AWAY FROM THE COMMITTED SIZES

# Varactor units a side, MIM side, switch finger width and fingers a unit, pair finger width and source
# resistor length. The first two are banks the sizing engine wrote.
OTHER_BANKS = {
    "engine_latest": (76, 6.0, 5.17, 9, 3.21, 0.66),
    "engine_earlier": (84, 5.0, 4.69, 7, 3.21, 0.56),
    "small": (41, 4.0, 4.0, 3, 2.6, 0.78),
    "large": (200, 8.0, 5.2, 12, 3.6, 0.66),
    "tall_units_narrow_switches": (40, 8.0, 4.0, 12, 3.6, 0.56),
}


def bank_params(params, case: str):
    varactors, side, switch_width, switch_fingers, pair_width, source_length = OTHER_BANKS[case]
    return replace(
        params,
        pair=replace(params.pair, finger_w_um=pair_width),
        source_resistor=replace(params.source_resistor, l_um=source_length),
        varactor=replace(params.varactor, fingers=varactors),
        coarse=replace(params.coarse, mim_side_um=side, switch_finger_w_um=switch_width,
                       switch_fingers=switch_fingers),
    )


@pytest.fixture(scope="module", params=list(OTHER_BANKS))
def other_bank(request, kit, params, tmp_path_factory):
    """The SKY130 core built with one bank of OTHER_BANKS, its parameters and the read-back devices."""
    changed = bank_params(params, request.param)
    folder = tmp_path_factory.mktemp(f"bank_{request.param}")
    gds = build_core(kit, changed, folder)
    top = {c.name: c for c in gdstk.read_gds(str(gds)).cells}[CELL]
    devices = read_devices(kit, folder / "devices" / "devices.gds", device_specs(kit, changed))
    return changed, {"gds": gds, "top": top, "devices": devices}


def test_other_banks_take_their_sizes(kit, other_bank):
    changed, built = other_bank
    check_bank_sizes(kit, changed, built)


def test_other_banks_mirror_about_the_pair_axis(kit, other_bank):
    check_bank_mirror(kit, other_bank[1])


def test_other_banks_span_the_control_lines(kit, other_bank):
    check_control_lines(kit, *other_bank)


def column_of_plates(plates: list[tuple[float, float]]) -> MirroredColumn:
    """A MIM column of bottom plates 4 um wide at the given heights, placed unmoved."""
    rects = [Rect(0.0, y0, 4.0, y1) for y0, y1 in plates]
    box = Rect(0.0, plates[0][0], 5.0, plates[-1][1])
    device = CapacitorDevice(DeviceSpec("kt_mim_test", "mim", 4.0, 4.0, len(plates)), gdstk.Cell("kt_mim_test"),
                             rects, rects, Rect(4.5, box.y0, 5.0, box.y1), box)
    return MirroredColumn(device, 0.0, 0.0)


@pytest.mark.parametrize("least, height", [
    (2.0, 2.0),             # on the first plate
    (-1.0, 0.2),            # below the column: the first plate's lowest place
    (4.8, 4.8),             # the first plate's highest place
    (4.805, 6.4),           # just past it: the second plate
    (5.5, 6.4),             # in the gap between two units
    (11.0, 11.0),           # the second plate's highest place
    (11.1, 12.6),           # on the second plate's top edge: the third plate
    (17.2, 17.2),           # the last plate's highest place
    (17.3, 17.6),           # just past it: wholly above the column
    (25.0, 25.0),
])
def test_landing_height_keeps_vias_off_the_gaps(least, height):
    column = column_of_plates([(0.0, 5.0), (6.2, 11.2), (12.4, 17.4)])
    assert column.landing_height(least, 0.2) == pytest.approx(height)


@pytest.mark.parametrize("width", [round(10 + 0.005 * k, 3) for k in range(12)])
def test_tap_ring_cuts_keep_their_pitch(kit, width):
    """Cuts along a ring piece keep one pitch whatever the ring's size on the grid, so that a first cut on
    the half grid does not round the spacing below the rule."""
    cell = gdstk.Cell("ring")
    Drawing(kit, cell).tap_ring(Rect(0.0, 0.0, width, width + 0.005), 0.5, "p")
    for cut, _ in kit.tap.contacts:
        layer = kit.layer(cut.layer)
        pitch = um(snap_up(cut.size + cut.space))
        rows: dict[tuple[str, int], list[int]] = {}
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) == layer:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                rows.setdefault(("y", um(y0)), []).append(um(x0))
                rows.setdefault(("x", um(x0)), []).append(um(y0))
        runs = [sorted(starts) for starts in rows.values() if len(starts) > 2]
        assert runs, cut.layer
        for starts in runs:
            assert {b - a for a, b in zip(starts, starts[1:])} == {pitch}, cut.layer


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
        if spec.role == "mim":          # a column of units, plates joined along it
            assert (values["nx"], int(values["ny"])) == ("1", spec.fingers)
            continue
        assert int(values["nx" if spec.role.endswith("resistor") else "nf"]) == spec.fingers
        assert values["guard"] == "0"
    assert {spec.role for spec in specs} == {"nmos", "pmos", "poly_resistor", "varactor", "mim", "bias_resistor"}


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


def fake_column(kit, path: Path, units: int) -> Path:
    """A MIM column: a metal3 bottom plate and a metal4 top plate a unit, and the bottom plates' strip."""
    cell = gdstk.Cell("kt_fake_mim")
    met3, met4 = kit.layer("met3.drawing"), kit.layer("met4.drawing")
    for k in range(units):
        y = 7.1 * k
        cell.add(gdstk.rectangle((0, y), (7.36, y + 5.9), layer=met3[0], datatype=met3[1]))
        cell.add(gdstk.rectangle((0.4, y + 0.4), (5.5, y + 5.5), layer=met4[0], datatype=met4[1]))
    cell.add(gdstk.rectangle((6.84, 0), (7.36, 7.1 * units - 1.2), layer=met4[0], datatype=met4[1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def test_read_capacitor_column(kit, tmp_path):
    gds = fake_column(kit, tmp_path / "fake.gds", 2)
    column = read_devices(kit, gds, [DeviceSpec("kt_fake_mim", "mim", 5.5, 5.5, 2)])["kt_fake_mim"]
    assert len(column.plates) == len(column.top) == 2
    assert column.strip.x0 == pytest.approx(6.84)
    with pytest.raises(LayoutError, match="kt_fake_mim: 2 bottom plates for 4 units"):
        read_devices(kit, gds, [DeviceSpec("kt_fake_mim", "mim", 5.5, 5.5, 4)])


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
