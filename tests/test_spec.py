import re
from pathlib import Path

import pytest

from kartank.kits import load_kit
from kartank.params import ParamsError
from kartank.spec import LOAD_DEFAULT_FF, SpecError, load_spec, load_specs, parse_spec

DEFAULT = Path(__file__).resolve().parent.parent / "specs" / "ism_2g4.toml"
TEXT = DEFAULT.read_text()


# EDITS OF THE DEFAULT FILE
def _section(line: str, current: str) -> str:
    stripped = line.strip()
    return stripped[1:-1] if stripped.startswith("[") else current


def setting(text: str, dotted: str, value: str) -> str:
    """Text with the value of one key replaced, its comment kept."""
    table, _, key = dotted.rpartition(".")
    lines, current, found = [], "", False
    for line in text.splitlines():
        current = _section(line, current)
        match = re.match(rf"(\s*{key}\s*=\s*)([^#]*?)(\s*#.*)?$", line)
        if current == table and match:
            line = match.group(1) + value + (match.group(3) or "")
            found = True
        lines.append(line)
    assert found, dotted
    return "\n".join(lines) + "\n"


def dropping(text: str, dotted: str) -> str:
    """Text without one key's line, or without a whole table when dotted names one."""
    table, _, key = dotted.rpartition(".")
    lines, current = [], ""
    for line in text.splitlines():
        current = _section(line, current)
        if current == dotted or (current == table and re.match(rf"\s*{key}\s*=", line)):
            continue
        lines.append(line)
    assert len(lines) < len(text.splitlines()), dotted
    return "\n".join(lines) + "\n"


def adding(text: str, table: str, line: str) -> str:
    """Text with one line added at the start of a table, or at the top of the file for table ''."""
    lines = text.splitlines()
    at = 0 if not table else lines.index(f"[{table}]") + 1
    return "\n".join(lines[:at] + [line] + lines[at:]) + "\n"


def edited(text: str, edits: dict[str, str]) -> str:
    for dotted, value in edits.items():
        text = setting(text, dotted, value)
    return text


def written(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


def fails(path: Path, kit: str, message: str) -> str:
    with pytest.raises(SpecError) as caught:
        load_spec(path, kit)
    text = str(caught.value)
    assert message in text
    assert str(path) in text
    return text


# DEFAULT FILE
def test_default_file_parses_for_both_kits():
    sky130, ihp = load_specs(DEFAULT)
    assert (sky130.kit, ihp.kit) == ("sky130", "ihp")
    for spec in (sky130, ihp):
        assert (spec.band.low_ghz, spec.band.high_ghz) == (2.40, 2.48)
        assert spec.supply.tolerance_pct == 10.0
        assert (spec.temperature.low_c, spec.temperature.high_c) == (-40.0, 125.0)
        assert spec.current_max_ma == 3.0
        assert spec.area_max_mm2 == 0.3
        assert (spec.phase_noise.max_dbc_hz, spec.phase_noise.offset_mhz) == (-105.0, 1.0)
        assert spec.load_ff == 50.0
    assert (sky130.supply.nominal_v, sky130.supply.low_v, sky130.supply.high_v) == (1.8, 1.62, 1.98)
    assert (ihp.supply.nominal_v, ihp.supply.low_v, ihp.supply.high_v) == (1.2, 1.08, 1.32)


def test_one_kit_matches_the_list():
    assert load_spec(DEFAULT, "sky130") == load_specs(DEFAULT)[0]
    assert load_spec(DEFAULT, "ihp") == load_specs(DEFAULT)[1]


@pytest.mark.parametrize("name", ["sky130", "ihp"])
def test_default_supply_ends_are_the_kit_range(name):
    kit = load_kit(name).supply
    spec = load_spec(DEFAULT, name)
    assert (spec.supply.low_v, spec.supply.high_v) == (kit.minimum, kit.maximum)


def test_supply_ends_against_hand_values(tmp_path):
    # 1.75 V less and plus 5%: 1.6625 and 1.8375 V
    text = edited(TEXT, {"supply.nominal_v.sky130": "1.75", "supply.tolerance_pct": "5.0"})
    supply = load_spec(written(tmp_path, text), "sky130").supply
    assert supply.low_v == pytest.approx(1.6625, abs=1e-12)
    assert supply.high_v == pytest.approx(1.8375, abs=1e-12)


def test_band_figures_against_hand_values():
    # 2.40 to 2.48 GHz: centre 2.44 GHz, width 0.08 / 2.44 = 3.279%
    band = load_spec(DEFAULT, "sky130").band
    assert band.centre_ghz == pytest.approx(2.44, abs=1e-12)
    assert band.width_fraction == pytest.approx(0.0327869, abs=1e-7)


def test_kit_order_follows_the_file(tmp_path):
    path = written(tmp_path, setting(TEXT, "kits", '["ihp", "sky130"]'))
    assert [spec.kit for spec in load_specs(path)] == ["ihp", "sky130"]


def test_spec_error_is_a_params_error():
    assert issubclass(SpecError, ParamsError)


# KEYS
@pytest.mark.parametrize("table, line, message", [
    ("", 'colour = "red"', "unknown key 'colour'"),
    ("band", "centre_ghz = 2.44", "unknown key 'band.centre_ghz'"),
    ("supply.nominal_v", "nokit = 1.0", "unknown key 'supply.nominal_v.nokit'"),
    ("load", "wire_ff = 10.0", "unknown key 'load.wire_ff'"),
])
def test_unknown_key(tmp_path, table, line, message):
    fails(written(tmp_path, adding(TEXT, table, line)), "sky130", message)


@pytest.mark.parametrize("dotted", [
    "kits", "band.high_ghz", "temperature", "supply.tolerance_pct", "supply.nominal_v.ihp", "current.max_ma",
    "area", "phase_noise.offset_mhz",
])
def test_missing_key(tmp_path, dotted):
    # The ihp nominal is needed for either kit, because the file lists ihp.
    fails(written(tmp_path, dropping(TEXT, dotted)), "sky130", f"missing key '{dotted}'")


@pytest.mark.parametrize("dotted, value, message", [
    ("band.low_ghz", '"2.4"', "'band.low_ghz' must be a number, got '2.4'"),
    ("current.max_ma", "true", "'current.max_ma' must be a number, got True"),
    ("supply.nominal_v.sky130", '"1.8 V"', "'supply.nominal_v.sky130' must be a number"),
    ("supply.tolerance_pct", "false", "'supply.tolerance_pct' must be a number"),
    ("temperature.low_c", "nan", "'temperature.low_c' must be a number, got nan"),
    ("phase_noise.max_dbc_hz", "-inf", "'phase_noise.max_dbc_hz' must be a number"),
    ("load.capacitance_ff", '"50 fF"', "'load.capacitance_ff' must be a number"),
    ("kits", '"sky130"', "'kits' must be a list of kit names"),
    ("kits", "[]", "'kits' must be a list of kit names"),
    ("kits", '["sky130", 1]', "'kits' must be a list of kit names"),
])
def test_wrong_type(tmp_path, dotted, value, message):
    fails(written(tmp_path, setting(TEXT, dotted, value)), "sky130", message)


def test_value_where_a_table_belongs(tmp_path):
    text = adding(dropping(TEXT, "band"), "", "band = 2.44")
    fails(written(tmp_path, text), "sky130", "'band' must be a table")


# RANGES
FIELDS = {
    "band.low_ghz": lambda spec: spec.band.low_ghz,
    "band.high_ghz": lambda spec: spec.band.high_ghz,
    "supply.nominal_v.sky130": lambda spec: spec.supply.nominal_v,
    "supply.nominal_v.ihp": lambda spec: spec.supply.nominal_v,
    "supply.tolerance_pct": lambda spec: spec.supply.tolerance_pct,
    "temperature.low_c": lambda spec: spec.temperature.low_c,
    "temperature.high_c": lambda spec: spec.temperature.high_c,
    "current.max_ma": lambda spec: spec.current_max_ma,
    "area.max_mm2": lambda spec: spec.area_max_mm2,
    "phase_noise.max_dbc_hz": lambda spec: spec.phase_noise.max_dbc_hz,
    "phase_noise.offset_mhz": lambda spec: spec.phase_noise.offset_mhz,
    "load.capacitance_ff": lambda spec: spec.load_ff,
}
EDGE = "is outside the sizable 1.5 to 6 GHz"
WIDTH = "of its centre, wider than the sizable 20%"
SKY130_SUPPLY = "outside the sky130 core device range of 1.62 to 1.98 V"
IHP_SUPPLY = "outside the ihp core device range of 1.08 to 1.32 V"
TEMPERATURE = "is outside the sizable -40 to 125 C"
CURRENT = "is outside the sizable range, above 0 and at most 20 mA"
AREA = "is outside the sizable range, above 0 and at most 4 mm2"
NOISE = "is outside the sizable -160 to -60 dBc/Hz"
OFFSET = "is outside the sizable range, above 0 and at most 100 MHz"
LOAD = "is outside the sizable 0 to 1000 fF"

RANGE_CASES = [    # kit, edits, message or None where the file is accepted
    # band edges
    ("sky130", {"band.low_ghz": "1.49", "band.high_ghz": "1.6"}, f"'band.low_ghz' = 1.49 GHz {EDGE}"),
    ("sky130", {"band.low_ghz": "1.5", "band.high_ghz": "1.6"}, None),
    ("sky130", {"band.low_ghz": "6.01"}, f"'band.low_ghz' = 6.01 GHz {EDGE}"),
    ("sky130", {"band.low_ghz": "5.99", "band.high_ghz": "6.0"}, None),
    ("sky130", {"band.high_ghz": "1.49"}, f"'band.high_ghz' = 1.49 GHz {EDGE}"),
    ("sky130", {"band.low_ghz": "5.9", "band.high_ghz": "6.01"}, f"'band.high_ghz' = 6.01 GHz {EDGE}"),
    ("sky130", {"band.low_ghz": "5.9", "band.high_ghz": "6.0"}, None),
    # band width, 20% of the centre at 1.8 to 2.2 GHz
    ("sky130", {"band.low_ghz": "1.8", "band.high_ghz": "2.2"}, None),
    ("sky130", {"band.low_ghz": "2.0", "band.high_ghz": "2.44"}, None),
    ("sky130", {"band.low_ghz": "2.0", "band.high_ghz": "2.45"}, f"is 20.2% {WIDTH}"),
    # supply, 1.8 V and 1.2 V +/-10% sit exactly on the kits' ends
    ("sky130", {"supply.tolerance_pct": "9.99"}, None),
    ("sky130", {"supply.tolerance_pct": "10.01"}, f"spans 1.61982 to 1.98018 V, {SKY130_SUPPLY}"),
    ("sky130", {"supply.nominal_v.sky130": "1.79"}, f"'supply.nominal_v.sky130' = 1.79 V with "
                                                    f"'supply.tolerance_pct' = 10 % spans 1.611 to 1.969 V"),
    ("sky130", {"supply.nominal_v.sky130": "1.81"}, f"spans 1.629 to 1.991 V, {SKY130_SUPPLY}"),
    ("ihp", {"supply.nominal_v.ihp": "1.19"}, f"'supply.nominal_v.ihp' = 1.19 V"),
    ("ihp", {"supply.nominal_v.ihp": "1.21"}, f"spans 1.089 to 1.331 V, {IHP_SUPPLY}"),
    ("ihp", {"supply.nominal_v.ihp": "1.2", "supply.tolerance_pct": "9.99"}, None),
    ("ihp", {"supply.tolerance_pct": "10.01"}, IHP_SUPPLY),
    ("sky130", {"supply.tolerance_pct": "0"}, "'supply.tolerance_pct' = 0 % must be above 0"),
    ("sky130", {"supply.tolerance_pct": "-10"}, "'supply.tolerance_pct' = -10 % must be above 0"),
    # temperature
    ("sky130", {"temperature.low_c": "-40.1"}, f"'temperature.low_c' = -40.1 C {TEMPERATURE}"),
    ("sky130", {"temperature.low_c": "-39.9"}, None),
    ("sky130", {"temperature.low_c": "125.1"}, f"'temperature.low_c' = 125.1 C {TEMPERATURE}"),
    ("sky130", {"temperature.high_c": "125.1"}, f"'temperature.high_c' = 125.1 C {TEMPERATURE}"),
    ("sky130", {"temperature.high_c": "124.9"}, None),
    ("sky130", {"temperature.high_c": "-40.1"}, f"'temperature.high_c' = -40.1 C {TEMPERATURE}"),
    # current
    ("sky130", {"current.max_ma": "0"}, f"'current.max_ma' = 0 mA {CURRENT}"),
    ("sky130", {"current.max_ma": "-3.0"}, f"'current.max_ma' = -3 mA {CURRENT}"),
    ("sky130", {"current.max_ma": "0.001"}, None),
    ("sky130", {"current.max_ma": "20.0"}, None),
    ("sky130", {"current.max_ma": "20.01"}, f"'current.max_ma' = 20.01 mA {CURRENT}"),
    # area
    ("sky130", {"area.max_mm2": "0"}, f"'area.max_mm2' = 0 mm2 {AREA}"),
    ("sky130", {"area.max_mm2": "-0.3"}, f"'area.max_mm2' = -0.3 mm2 {AREA}"),
    ("sky130", {"area.max_mm2": "0.001"}, None),
    ("sky130", {"area.max_mm2": "4.0"}, None),
    ("sky130", {"area.max_mm2": "4.01"}, f"'area.max_mm2' = 4.01 mm2 {AREA}"),
    # phase noise and its offset
    ("sky130", {"phase_noise.max_dbc_hz": "-160.1"}, f"'phase_noise.max_dbc_hz' = -160.1 dBc/Hz {NOISE}"),
    ("sky130", {"phase_noise.max_dbc_hz": "-160.0"}, None),
    ("sky130", {"phase_noise.max_dbc_hz": "-60.0"}, None),
    ("sky130", {"phase_noise.max_dbc_hz": "-59.9"}, f"'phase_noise.max_dbc_hz' = -59.9 dBc/Hz {NOISE}"),
    ("sky130", {"phase_noise.offset_mhz": "0"}, f"'phase_noise.offset_mhz' = 0 MHz {OFFSET}"),
    ("sky130", {"phase_noise.offset_mhz": "-1.0"}, f"'phase_noise.offset_mhz' = -1 MHz {OFFSET}"),
    ("sky130", {"phase_noise.offset_mhz": "0.001"}, None),
    ("sky130", {"phase_noise.offset_mhz": "100.0"}, None),
    ("sky130", {"phase_noise.offset_mhz": "100.1"}, f"'phase_noise.offset_mhz' = 100.1 MHz {OFFSET}"),
    # load
    ("sky130", {"load.capacitance_ff": "-0.1"}, f"'load.capacitance_ff' = -0.1 fF {LOAD}"),
    ("sky130", {"load.capacitance_ff": "0"}, None),
    ("sky130", {"load.capacitance_ff": "1000.0"}, None),
    ("sky130", {"load.capacitance_ff": "1000.1"}, f"'load.capacitance_ff' = 1000.1 fF {LOAD}"),
]


@pytest.mark.parametrize("kit, edits, message", RANGE_CASES)
def test_range(tmp_path, kit, edits, message):
    path = written(tmp_path, edited(TEXT, edits))
    if message is not None:
        fails(path, kit, message)
        return
    spec = load_spec(path, kit)
    for dotted, value in edits.items():
        assert FIELDS[dotted](spec) == float(value)


@pytest.mark.parametrize("low, high", [("2.44", "2.44"), ("2.48", "2.40")])
def test_band_low_not_below_high(tmp_path, low, high):
    path = written(tmp_path, edited(TEXT, {"band.low_ghz": low, "band.high_ghz": high}))
    fails(path, "sky130", f"'band.low_ghz' = {float(low):g} GHz must be below 'band.high_ghz' = {float(high):g} GHz")


@pytest.mark.parametrize("low, high", [("27.0", "27.0"), ("125.0", "-40.0")])
def test_temperature_low_not_below_high(tmp_path, low, high):
    path = written(tmp_path, edited(TEXT, {"temperature.low_c": low, "temperature.high_c": high}))
    fails(path, "sky130", f"'temperature.low_c' = {float(low):g} C must be below")


# LOAD DEFAULT
def test_load_defaults_without_its_table(tmp_path):
    assert load_spec(written(tmp_path, dropping(TEXT, "load")), "sky130").load_ff == LOAD_DEFAULT_FF == 50.0


def test_load_defaults_without_its_key(tmp_path):
    assert load_spec(written(tmp_path, dropping(TEXT, "load.capacitance_ff")), "ihp").load_ff == 50.0


def test_load_of_zero_is_kept(tmp_path):
    assert load_spec(written(tmp_path, setting(TEXT, "load.capacitance_ff", "0.0")), "sky130").load_ff == 0.0


# KITS
def test_unknown_kit_in_the_file(tmp_path):
    text = adding(setting(TEXT, "kits", '["sky130", "nokit"]'), "supply.nominal_v", "nokit = 1.0")
    path = written(tmp_path, text)
    message = fails(path, "sky130", "'kits' names nokit, which is not on this machine")
    assert "kits here: sky130, ihp" in message
    with pytest.raises(SpecError, match="'kits' names nokit"):
        load_specs(path)


def test_unknown_kit_asked_for():
    fails(DEFAULT, "nokit", "kit 'nokit' is not on this machine")


def test_kit_listed_twice(tmp_path):
    fails(written(tmp_path, setting(TEXT, "kits", '["sky130", "sky130"]')), "sky130", "'kits' lists a kit twice")


def test_kit_not_listed(tmp_path):
    text = dropping(setting(TEXT, "kits", '["sky130"]'), "supply.nominal_v.ihp")
    path = written(tmp_path, text)
    assert [spec.kit for spec in load_specs(path)] == ["sky130"]
    fails(path, "ihp", "'kits' does not list ihp (it lists sky130)")


def test_nominal_of_an_unlisted_kit_is_unknown(tmp_path):
    fails(written(tmp_path, setting(TEXT, "kits", '["sky130"]')), "sky130", "unknown key 'supply.nominal_v.ihp'")


@pytest.mark.parametrize("name, folder", [("sky130", "sky130A"), ("ihp", "ihp-sg13g2")])
def test_kit_missing_under_pdk_root(tmp_path, monkeypatch, name, folder):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    message = fails(DEFAULT, name, f"'kits' names {name}, which can't be loaded")
    assert str(tmp_path / folder) in message
    with pytest.raises(SpecError, match="can't be loaded"):
        load_specs(DEFAULT)


# FILES
def test_missing_file(tmp_path):
    with pytest.raises(SpecError, match=f"can't read specification {re.escape(str(tmp_path))}/none.toml"):
        load_spec(tmp_path / "none.toml", "sky130")
    with pytest.raises(SpecError, match="can't read specification"):
        load_specs(tmp_path / "none.toml")


def test_garbled_file(tmp_path):
    path = written(tmp_path, TEXT.replace("[band]", "[band", 1))
    with pytest.raises(SpecError, match=f"specification {re.escape(str(path))} is not valid TOML"):
        load_spec(path, "sky130")


def test_parse_names_its_source():
    with pytest.raises(SpecError, match="^inline: missing key 'kits'"):
        parse_spec({}, "sky130", "inline")
