import copy
import json
import tomllib
from pathlib import Path

import pytest

from kartank.params import (
    GM_RP_MIN,
    MAX_BITS,
    MAX_FINGERS,
    MAX_SEGMENTS,
    MAX_UNITS,
    MAX_VARACTOR_FINGERS,
    Coarse,
    Device,
    ParamsError,
    SourceResistor,
    load_params,
)

COMMITTED = Path(__file__).parent.parent / "params" / "core.toml"



@pytest.fixture
def document():
    with COMMITTED.open("rb") as handle:
        return tomllib.load(handle)


def dump(document: dict) -> str:
    """TOML text of a two-level parameter document."""
    def value(item):
        if isinstance(item, bool):
            return "true" if item else "false"
        if isinstance(item, str):
            return json.dumps(item)
        return repr(item)

    def table(name, body):
        lines = [f"[{name}]"]
        lines += [f"{key} = {value(item)}" for key, item in body.items() if not isinstance(item, dict)]
        for key, item in body.items():
            if isinstance(item, dict):
                lines += ["", *table(f"{name}.{key}", item)]
        return lines

    lines = []
    for name, body in document.items():
        lines += table(name, body) if isinstance(body, dict) else [f"{name} = {value(body)}"]
        lines.append("")
    return "\n".join(lines)


def load(document, kit, tmp_path):
    path = tmp_path / "core.toml"
    path.write_text(dump(document))
    return load_params(path, kit)


def changed(document, dotted, item):
    variant = copy.deepcopy(document)
    *tables, key = dotted.split(".")
    target = variant
    for name in tables:
        target = target[name]
    target[key] = item
    return variant


# COMMITTED FILE
def test_committed_file_loads(kit):
    params = load_params(COMMITTED, kit)
    assert params.kit == "sky130"
    assert params.tail.out_units / params.tail.ref_units == pytest.approx(params.itail_ma / params.iref_ma)


def test_dump_round_trip(document, kit, tmp_path):
    assert load(document, kit, tmp_path) == load_params(COMMITTED, kit)


def test_committed_file_holds_the_trough_lift_on_sky130_only(kit, ihp_kit):
    sky130, ihp = load_params(COMMITTED, kit), load_params(COMMITTED, ihp_kit)
    assert isinstance(sky130.source_resistor, SourceResistor)
    assert isinstance(sky130.trickle, Device)
    assert ihp.source_resistor is None and ihp.trickle is None


def test_committed_file_holds_the_banks_on_sky130_only(document, kit, ihp_kit):
    sky130, ihp = load_params(COMMITTED, kit), load_params(COMMITTED, ihp_kit)
    assert sky130.varactor == Device(**document["sky130"]["varactor"])
    assert sky130.coarse == Coarse(**document["sky130"]["coarse"])
    bits = sky130.coarse.bits
    assert [sky130.coarse.units(bit) for bit in range(bits)] == [2 ** bit for bit in range(bits)]
    assert sky130.coarse.bands == [f"band{bit}" for bit in range(bits)]
    assert ihp.varactor is None and ihp.coarse is None


def test_totals(kit):
    params = load_params(COMMITTED, kit)
    assert params.side_fingers == 4 * params.pair.fingers
    assert params.dummy_fingers == 4 * params.dummy.fingers
    assert params.tail.ref_fingers == params.tail.ref_units * params.tail.fingers
    assert params.tail.out_fingers == params.tail.out_units * params.tail.fingers
    assert params.gm_min_s == pytest.approx(params.gm_rp_min / params.rp_ohm)


# DEVICE LIMITS
DIMENSIONS = [
    ("sky130.pair.finger_w_um", "nmos", "min_width"),
    ("sky130.pair.l_um", "nmos", "min_length"),
    ("sky130.tail.finger_w_um", "pmos", "min_width"),
    ("sky130.tail.l_um", "pmos", "min_length"),
    ("sky130.enable.finger_w_um", "pmos", "min_width"),
    ("sky130.enable.l_um", "pmos", "min_length"),
    ("sky130.trickle.finger_w_um", "pmos", "min_width"),
    ("sky130.trickle.l_um", "pmos", "min_length"),
    ("sky130.source_resistor.l_um", "poly_resistor", "min_length"),
    ("sky130.varactor.finger_w_um", "nmos", "min_width"),
    ("sky130.varactor.l_um", "nmos", "min_length"),
    ("sky130.coarse.switch_finger_w_um", "nmos", "min_width"),
    ("sky130.coarse.switch_l_um", "nmos", "min_length"),
    ("sky130.coarse.bias_l_um", "bias_resistor", "min_length"),
]


@pytest.mark.parametrize("dotted, role, limit", DIMENSIONS)
def test_dimension_below_kit_minimum_fails(document, kit, tmp_path, dotted, role, limit):
    minimum = getattr(kit.limits[role], limit)
    with pytest.raises(ParamsError, match=dotted.replace(".", r"\.")):
        load(changed(document, dotted, minimum - 0.01), kit, tmp_path)


@pytest.mark.parametrize("dotted, role, limit", DIMENSIONS)
def test_dimension_at_kit_minimum_passes(document, kit, tmp_path, dotted, role, limit):
    minimum = getattr(kit.limits[role], limit)
    load(changed(document, dotted, minimum), kit, tmp_path)


FINGERS = ["sky130.pair.fingers", "sky130.dummy.fingers", "sky130.tail.fingers", "sky130.enable.fingers",
           "sky130.trickle.fingers", "sky130.coarse.switch_fingers"]


@pytest.mark.parametrize("dotted", FINGERS)
@pytest.mark.parametrize("count", [0, MAX_FINGERS + 1])
def test_fingers_out_of_range_fail(document, kit, tmp_path, dotted, count):
    with pytest.raises(ParamsError, match=dotted.replace(".", r"\.")):
        load(changed(document, dotted, count), kit, tmp_path)


@pytest.mark.parametrize("dotted", FINGERS)
@pytest.mark.parametrize("count", [1, MAX_FINGERS])
def test_fingers_at_range_ends_pass(document, kit, tmp_path, dotted, count):
    load(changed(document, dotted, count), kit, tmp_path)


@pytest.mark.parametrize("count", [0, MAX_SEGMENTS + 1])
def test_segments_out_of_range_fail(document, kit, tmp_path, count):
    with pytest.raises(ParamsError, match=r"sky130\.source_resistor\.segments"):
        load(changed(document, "sky130.source_resistor.segments", count), kit, tmp_path)


@pytest.mark.parametrize("count", [1, MAX_SEGMENTS])
def test_segments_at_range_ends_pass(document, kit, tmp_path, count):
    params = load(changed(document, "sky130.source_resistor.segments", count), kit, tmp_path)
    assert params.source_resistor.segments == count


@pytest.mark.parametrize("dotted, count", [
    ("sky130.varactor.fingers", 0),
    ("sky130.varactor.fingers", MAX_VARACTOR_FINGERS + 1),
    ("sky130.coarse.bits", 0),
    ("sky130.coarse.bits", MAX_BITS + 1),
])
def test_bank_counts_out_of_range_fail(document, kit, tmp_path, dotted, count):
    with pytest.raises(ParamsError, match=dotted.replace(".", r"\.")):
        load(changed(document, dotted, count), kit, tmp_path)


@pytest.mark.parametrize("dotted, count", [
    ("sky130.varactor.fingers", 1),
    ("sky130.varactor.fingers", MAX_VARACTOR_FINGERS),
    ("sky130.coarse.bits", 1),
    ("sky130.coarse.bits", MAX_BITS),
])
def test_bank_counts_at_range_ends_pass(document, kit, tmp_path, dotted, count):
    params = load(changed(document, dotted, count), kit, tmp_path)
    table, key = dotted.split(".")[1:]
    assert getattr(getattr(params, table), key) == count


def test_varactor_count_past_the_finger_maximum_passes(document, kit, tmp_path):
    assert MAX_VARACTOR_FINGERS > MAX_FINGERS
    params = load(changed(document, "sky130.varactor.fingers", MAX_FINGERS + 1), kit, tmp_path)
    assert params.varactor.fingers == MAX_FINGERS + 1


@pytest.mark.parametrize("side", [0.0, -5.5, 1.99])
def test_mim_side_below_the_generators_least_fails(document, kit, tmp_path, side):
    """The kit module reads the MIM's least side, 2 um, from the kit's Magic generator."""
    assert kit.limits["mim"].min_width == 2.0
    with pytest.raises(ParamsError, match=r"sky130\.coarse\.mim_side_um"):
        load(changed(document, "sky130.coarse.mim_side_um", side), kit, tmp_path)


def test_mim_side_at_the_generators_least_passes(document, kit, tmp_path):
    assert load(changed(document, "sky130.coarse.mim_side_um", 2.0), kit, tmp_path).coarse.mim_side_um == 2.0


def units(document, ref_units, out_units):
    """The mirror's unit counts, with the tail current they mirror from the reference."""
    variant = changed(document, "sky130.tail.ref_units", ref_units)
    variant = changed(variant, "sky130.tail.out_units", out_units)
    if ref_units > 0 and out_units > 0:
        variant = changed(variant, "sky130.itail_ma", document["sky130"]["iref_ma"] * out_units / ref_units)
    return variant


@pytest.mark.parametrize("ref_units, out_units, key", [
    (0, 50, "ref_units"),
    (MAX_UNITS + 1, 50, "ref_units"),
    (2, 0, "out_units"),
    (8, MAX_UNITS + 1, "out_units"),
])
def test_units_out_of_range_fail(document, kit, tmp_path, ref_units, out_units, key):
    with pytest.raises(ParamsError, match=rf"sky130\.tail\.{key}"):
        load(units(document, ref_units, out_units), kit, tmp_path)


@pytest.mark.parametrize("ref_units, out_units", [(1, 25), (8, MAX_UNITS)])
def test_units_at_range_ends_pass(document, kit, tmp_path, ref_units, out_units):
    load(units(document, ref_units, out_units), kit, tmp_path)


# CURRENTS
@pytest.mark.parametrize("iref_ma", [0.1011, 0.0989])
def test_mirror_ratio_off_by_more_than_one_percent_fails(document, kit, tmp_path, iref_ma):
    with pytest.raises(ParamsError, match=r"sky130\.tail\.out_units"):
        load(changed(document, "sky130.iref_ma", iref_ma), kit, tmp_path)


@pytest.mark.parametrize("iref_ma", [0.1009, 0.0991])
def test_mirror_ratio_within_one_percent_passes(document, kit, tmp_path, iref_ma):
    load(changed(document, "sky130.iref_ma", iref_ma), kit, tmp_path)


def core_current(document, itail_ma, iref_ma):
    """Tail and reference currents with a 25:1 mirror between them."""
    variant = changed(units(document, 2, 50), "sky130.itail_ma", itail_ma)
    return changed(variant, "sky130.iref_ma", iref_ma)


def test_core_current_past_the_specification_loads(document, kit, tmp_path):
    """The writers judge no row of the specification: the sizing engine reports the current row."""
    itail_ma = 2.885                    # mirror 25:1, itail + iref = 3.0004 mA, past the default 3 mA
    params = load(core_current(document, itail_ma, itail_ma / 25), kit, tmp_path)
    assert params.itail_ma + params.iref_ma > 3.0


@pytest.mark.parametrize("key", ["iref_ma", "itail_ma"])
def test_zero_current_fails(document, kit, tmp_path, key):
    with pytest.raises(ParamsError, match=rf"sky130\.{key}"):
        load(changed(document, f"sky130.{key}", 0.0), kit, tmp_path)


# TANK AND MARGIN
def test_gm_rp_min_below_margin_fails(document, kit, tmp_path):
    with pytest.raises(ParamsError, match=r"sky130\.gm_rp_min"):
        load(changed(document, "sky130.gm_rp_min", GM_RP_MIN - 0.01), kit, tmp_path)


def test_gm_rp_min_at_margin_passes(document, kit, tmp_path):
    assert load(changed(document, "sky130.gm_rp_min", GM_RP_MIN), kit, tmp_path).gm_rp_min == GM_RP_MIN


@pytest.mark.parametrize("rp_ohm", [0.0, -450.0])
def test_rp_not_positive_fails(document, kit, tmp_path, rp_ohm):
    with pytest.raises(ParamsError, match=r"sky130\.rp_ohm"):
        load(changed(document, "sky130.rp_ohm", rp_ohm), kit, tmp_path)


def test_rp_just_above_zero_passes(document, kit, tmp_path):
    load(changed(document, "sky130.rp_ohm", 0.001), kit, tmp_path)


# FILE FAULTS
@pytest.mark.parametrize("dotted", ["sky130.pair.finger_width_um", "sky130.extra", "nokit", "sky130.coarse.units",
                                    "sky130.varactor.finger_width_um"])
def test_unknown_key_fails(document, kit, tmp_path, dotted):
    item = {"rp_ohm": 450.0} if dotted == "nokit" else 1
    with pytest.raises(ParamsError, match=rf"unknown key '{dotted}'"):
        load(changed(document, dotted, item), kit, tmp_path)


@pytest.mark.parametrize("dotted", ["sky130.tail.out_units", "sky130.rp_ohm", "sky130.enable", "sky130",
                                    "sky130.source_resistor", "sky130.trickle", "sky130.source_resistor.segments",
                                    "sky130.trickle.l_um", "sky130.varactor", "sky130.coarse", "sky130.varactor.fingers",
                                    "sky130.coarse.bias_l_um", "sky130.coarse.mim_side_um"])
def test_missing_key_fails(document, kit, tmp_path, dotted):
    variant = copy.deepcopy(document)
    *tables, key = dotted.split(".")
    target = variant
    for name in tables:
        target = target[name]
    del target[key]
    with pytest.raises(ParamsError, match=rf"missing key '{dotted}'"):
        load(variant, kit, tmp_path)


@pytest.mark.parametrize("dotted, item, kind", [
    ("sky130.pair.fingers", 2.0, "integer"),
    ("sky130.tail.out_units", True, "integer"),
    ("sky130.pair.finger_w_um", "5", "number"),
    ("sky130.rp_ohm", "450", "number"),
    ("sky130.pair", 3, "table"),
    ("sky130.source_resistor.segments", 2.0, "integer"),
    ("sky130.source_resistor.l_um", "1.4", "number"),
    ("sky130.trickle", 1, "table"),
    ("sky130.varactor", 1, "table"),
    ("sky130.varactor.fingers", 156.0, "integer"),
    ("sky130.coarse.bits", True, "integer"),
    ("sky130.coarse.mim_side_um", "5.5", "number"),
    ("sky130.coarse.bias_l_um", [54.26], "number"),
])
def test_wrong_type_fails(document, kit, tmp_path, dotted, item, kind):
    with pytest.raises(ParamsError, match=rf"'{dotted}' must be an? {kind}"):
        load(changed(document, dotted, item), kit, tmp_path)


# TROUGH LIFT AND BANKS ON IHP
@pytest.mark.parametrize("table", ["source_resistor", "trickle", "varactor", "coarse"])
def test_trough_lift_table_on_ihp_fails(document, ihp_kit, tmp_path, table):
    variant = changed(document, f"ihp.{table}", copy.deepcopy(document["sky130"][table]))
    with pytest.raises(ParamsError, match=rf"unknown key 'ihp\.{table}'"):
        load(variant, ihp_kit, tmp_path)


def test_garbled_file_names_file_and_line(kit, tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[sky130]\nrp_ohm = 450.0\ngm_rp_min = = 3.0\n")
    with pytest.raises(ParamsError, match=r"garbled\.toml.*line 3"):
        load_params(path, kit)


def test_missing_file_fails(kit, tmp_path):
    with pytest.raises(ParamsError, match=r"absent\.toml"):
        load_params(tmp_path / "absent.toml", kit)
