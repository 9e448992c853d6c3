from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from kartank.layout.devices import Rect
from kartank.layout.draw import Drawing
from kartank.layout.lef import LefError, PortSpec, write_lef

ROOT = Path(__file__).resolve().parent.parent
METALS = {
    "sky130": ["li1", "met1", "met2", "met3", "met4", "met5"],
    "ihp": ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"],
}
PORTS = [PortSpec("outp", "OUTPUT", "SIGNAL"), PortSpec("vss", "INOUT", "GROUND")]
PINS = {"outp": Rect(0, 0, 2, 10), "vss": Rect(4, 0, 6, 10)}
OTHER = [                   # unlabelled metal by number: an L on 1, a bar under both pins, a lone shape on 3
    (1, Rect(8, 1, 12, 3)),
    (1, Rect(10, 2, 14.25, 6.5)),
    (2, Rect(0, 12, 6, 13)),
    (2, Rect(1, 4, 5, 5)),
    (3, Rect(8, 8, 10, 14)),
]



def write_cell(kit, path: Path, extra=None) -> Path:
    cell = gdstk.Cell("lef_cell")
    draw = Drawing(kit, cell)
    for name, r in PINS.items():
        draw.port(name, kit.metal(3), r)
    for n, r in OTHER:
        draw.metal(kit.metal(n), r)
    if extra:
        extra(draw)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def label(name: str, x: float, y: float):
    def add(draw):
        kit = draw.kit
        lay, dt = kit.layer(f"{kit.metal(3)}.{kit.label_purpose}")
        draw.cell.add(gdstk.Label(name, (x, y), layer=lay, texttype=dt))
    return add


def parse_lef(text: str) -> tuple[tuple[float, float], dict, list]:
    size, pins, obs = None, {}, []
    pin, layer, in_obs = None, None, False
    for line in text.splitlines():
        words = line.replace(";", "").split()
        if not words:
            continue
        key = words[0]
        if key == "SIZE":
            size = (float(words[1]), float(words[3]))
        elif key == "PIN":
            pin = pins.setdefault(words[1], {"rects": []})
        elif key in ("DIRECTION", "USE") and pin is not None:
            pin[key] = words[1]
        elif key == "OBS":
            in_obs, pin = True, None
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT":
            box = (layer, tuple(float(w) for w in words[1:5]))
            (obs if in_obs else pin["rects"]).append(box)
        elif key == "END" and len(words) == 1 and in_obs:
            in_obs = False
    return size, pins, obs


def region(boxes) -> db.Region:
    out = db.Region()
    for x0, y0, x1, y1 in boxes:
        out.insert(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    return out.merged()


# ABSTRACT OF A SMALL CELL

def test_pins_size_and_obstructions(any_kit, tmp_path):
    kit, metals = any_kit, METALS[any_kit.name]
    assert metals == list(kit.stack_metals)
    gds = write_cell(kit, tmp_path / "cell.gds")
    lef = write_lef(kit, gds, "lef_cell", PORTS, tmp_path / "cell.lef", metals)
    size, pins, obs = parse_lef(lef.read_text())

    assert size == (14.25, 14.0)
    assert set(pins) == {"outp", "vss"}
    for port in PORTS:
        r = PINS[port.name]
        pin = pins[port.name]
        assert pin["DIRECTION"] == port.direction
        assert pin["USE"] == port.use
        assert pin["rects"] == [(kit.metal(3), (r.x0, r.y0, r.x1, r.y1))]

    pin_region = region((r.x0, r.y0, r.x1, r.y1) for r in PINS.values())
    for metal in metals:
        drawn = region((r.x0, r.y0, r.x1, r.y1) for n, r in OTHER if kit.metal(n) == metal)
        listed = region(box for m, box in obs if m == metal)
        assert (drawn ^ listed).is_empty(), metal
        if metal == kit.metal(3):
            assert (listed & pin_region).is_empty()
    assert {m for m, _ in obs} == {kit.metal(1), kit.metal(2), kit.metal(3)}


# FAULTY CELLS

@pytest.mark.parametrize("extra, ports, match", [
    (None, [*PORTS, PortSpec("en", "INPUT", "SIGNAL")], r"no labelled shape for port\(s\) en"),
    (label("stray", 1, 5), PORTS, "label 'stray' on {metal3} is not a port of lef_cell"),
    (label("vss", 20, 20), PORTS, "label 'vss' on {metal3} is not on one drawn shape"),
    (lambda draw: draw.metal(draw.kit.metal(1), Rect(-1, 2, 0.5, 3)), PORTS, "lef_cell does not start at the origin"),
    (label("vss", 1, 5), PORTS, "one {metal3} shape is labelled both 'outp' and 'vss'"),
])
def test_faulty_cell_fails(any_kit, tmp_path, extra, ports, match):
    gds = write_cell(any_kit, tmp_path / "cell.gds", extra)
    with pytest.raises(LefError, match=match.format(metal3=any_kit.metal(3))):
        write_lef(any_kit, gds, "lef_cell", ports, tmp_path / "cell.lef", METALS[any_kit.name])
    assert not (tmp_path / "cell.lef").exists()


def test_repeated_label_gives_one_rect(any_kit, tmp_path):
    gds = write_cell(any_kit, tmp_path / "cell.gds", label("outp", 1, 8))
    lef = write_lef(any_kit, gds, "lef_cell", PORTS, tmp_path / "cell.lef", METALS[any_kit.name])
    _, pins, _ = parse_lef(lef.read_text())
    assert pins["outp"]["rects"] == [(any_kit.metal(3), (0.0, 0.0, 2.0, 10.0))]


def test_missing_cell_fails(kit, tmp_path):
    gds = write_cell(kit, tmp_path / "cell.gds")
    with pytest.raises(LefError, match="has no cell nocell"):
        write_lef(kit, gds, "nocell", PORTS, tmp_path / "cell.lef", METALS["sky130"])


def test_missing_gds_fails(kit, tmp_path):
    with pytest.raises(RuntimeError, match="absent.gds"):
        write_lef(kit, tmp_path / "absent.gds", "lef_cell", PORTS, tmp_path / "cell.lef", METALS["sky130"])


# COMMITTED ABSTRACT

def test_committed_lef_matches_build(any_kit, builds):
    _, _, lef = builds(any_kit.name)
    assert lef.read_text() == (ROOT / "lef" / any_kit.name / "kartank_core.lef").read_text()


def test_sky130_abstract_has_the_bank_pins(kit, params, builds):
    _, _, lef = builds("sky130")
    _, pins, _ = parse_lef(lef.read_text())
    for name in ["vtune", *params.coarse.bands]:
        assert pins[name]["DIRECTION"] == "INPUT" and pins[name]["USE"] == "SIGNAL", name
        assert {layer for layer, _ in pins[name]["rects"]} == {kit.metal(3)}, name
    assert len(pins["vss"]["rects"]) == 2                # a bus either side of the pair
    assert list(pins) == ["outp", "outn", "ctap", "vtune", *params.coarse.bands, "en", "ibias", "vdd", "vss"]
