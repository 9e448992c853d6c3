import json

import pytest

from kartank import cli, sizing
from conftest import ROOT
from test_spec import TEXT, setting


def test_committed_core_parameters_are_the_engines(kit, ihp_kit, sized):
    written = sizing.core_file([(sized(kit), kit), (sized(ihp_kit), ihp_kit)])
    assert (ROOT / "params" / "core.toml").read_text() == written


def test_every_point_reaches_past_the_band_with_its_margin(any_kit, sized):
    result = sized(any_kit)
    band = result.spec.band
    for figure in result.evaluation.figures:
        needed = figure.margin_needed_pct / 100
        assert figure.band_low_ghz <= band.low_ghz * (1 - needed), figure.point.name
        assert figure.band_high_ghz >= band.high_ghz * (1 + needed), figure.point.name
        assert figure.overlap >= sizing.OVERLAP_MIN, figure.point.name


def test_only_rows_allowed_open_may_be_unmet(any_kit, sized):
    evaluation = sized(any_kit).evaluation
    assert evaluation.binding_passed
    assert {row.name for row in evaluation.failed} <= sizing.OPEN_ROWS


def test_record_holds_sizes_rows_and_every_point(any_kit, sized, tmp_path):
    path = sizing.write(sized(any_kit), any_kit, tmp_path)
    record = json.loads(path.read_text())
    assert path == tmp_path / any_kit.name / "sizing.json"
    assert len(record["points"]) == 12
    assert {row["name"] for row in record["rows"]} >= {"band_low_margin", "gm_rp", "headroom", "oxide_stress", "area"}
    assert record["pair"]["width_um"] == sized(any_kit).evaluation.design.pair.width_um
    assert all(len(point["codes"]) == 8 for point in record["points"])


def test_tuning_sense_of_each_kit(kit, ihp_kit, sized):
    assert sizing._tuning_rises(sized(kit))
    assert not sizing._tuning_rises(sized(ihp_kit))


def test_current_limit_below_the_amplitude_row_fails_naming_it(tmp_path, capsys):
    path = tmp_path / "starved.toml"
    path.write_text(setting(TEXT, "current.max_ma", "0.3"))
    assert cli.main(["size", str(path), "--kit", "ihp", "--out", str(ROOT / "build")]) == 1
    error = capsys.readouterr().err
    assert "no design meets every row" in error
    assert "amplitude: best" in error and "at least 440 mV" in error and "at 0.2 mA" in error
    assert not (tmp_path / "ihp" / "sizing.json").exists()


def test_record_reads_back_as_the_design(any_kit, sized, tmp_path):
    from kartank import spiral

    result = sized(any_kit)
    path = sizing.write(result, any_kit, tmp_path)
    base = spiral.load_spiral(ROOT / "params" / "spiral.toml", any_kit.name)
    assert sizing.load_design(path, base) == result.evaluation.design


@pytest.mark.parametrize("text, fault", [("{", "garbled"), ('{"spiral": {}}', "garbled")])
def test_garbled_record_is_refused(any_kit, tmp_path, text, fault):
    from kartank import spiral

    path = tmp_path / "sizing.json"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=fault):
        sizing.load_design(path, spiral.load_spiral(ROOT / "params" / "spiral.toml", any_kit.name))


def test_missing_record_is_refused(any_kit, tmp_path):
    from kartank import spiral

    with pytest.raises(sizing.SizingError, match="can't read"):
        sizing.load_design(tmp_path / "absent.json", spiral.load_spiral(ROOT / "params" / "spiral.toml", any_kit.name))
