import json
import subprocess
from dataclasses import replace

import pytest

from kartank import cli, sizing, spiral
from kartank.spec import load_spec
from conftest import ROOT

CASES = ROOT / "tests" / "cases"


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


def test_default_designs_meet_every_binding_row(any_kit, sized):
    evaluation = sized(any_kit).evaluation
    assert evaluation.unmet("binding") == []
    assert all(row.kind in sizing.KINDS for row in evaluation.rows)


def test_record_holds_sizes_rows_and_every_point(any_kit, sized, tmp_path):
    path = sizing.write(sized(any_kit), any_kit, tmp_path)
    record = json.loads(path.read_text())
    assert path == tmp_path / any_kit.name / "sizing.json"
    assert len(record["points"]) == 12
    assert {row["name"] for row in record["rows"]} >= {"band_low", "gm_rp", "headroom", "oxide_stress", "area"}
    assert record["unmet"] == [row.describe() for row in sized(any_kit).evaluation.failed]
    assert set(record["left_to_signoff"]) >= {"resonance_agreement", "noise_crosscheck", "mismatch_startup",
                                              "mismatch_amplitude"}
    assert record["pair"]["width_um"] == sized(any_kit).evaluation.design.pair.width_um
    assert all(len(point["codes"]) == 8 for point in record["points"])


def test_tuning_sense_of_each_kit(kit, ihp_kit, sized):
    assert sizing._tuning_rises(sized(kit))
    assert not sizing._tuning_rises(sized(ihp_kit))


def linked_tables(tmp_path, kit_name: str):
    """A build folder whose kit tables are the project's, so a sizing writes nothing into the project."""
    out = tmp_path / "out"
    (out / kit_name).mkdir(parents=True)
    (out / kit_name / "tables").symlink_to(ROOT / "build" / kit_name / "tables")
    return out


def sized_from(case: str, kit_name: str, tmp_path):
    """`kartank size` of a specification under tests/cases, its tables taken from the project's build
    folder: exit status, printed text and the written record."""
    out = linked_tables(tmp_path, kit_name)
    status = cli.main(["size", str(CASES / case), "--kit", kit_name, "--out", str(out),
                       "--core", str(tmp_path / "core.toml")])
    return status, json.loads((out / kit_name / "sizing.json").read_text())


def test_a_starved_current_writes_its_best_design_and_names_the_misses(ihp_kit, all_tables, tmp_path, capsys):
    all_tables(ihp_kit)
    status, record = sized_from("starved.toml", "ihp", tmp_path)
    printed = capsys.readouterr()
    assert status == cli.UNMET_STATUS
    unmet = {row["name"] for row in record["rows"] if not row["passed"]}
    assert {"amplitude", "gm_rp"} <= unmet
    assert any(line.startswith("amplitude: 0 mV at ") and line.endswith("at least 440 mV (400 mV and a 10% margin)")
               for line in record["unmet"])
    assert "ihp amplitude: 0 mV at " in printed.err
    assert record["itail_ma"] == 0.2 and record["iref_ma"] == 0.1
    assert (tmp_path / "core.toml").exists()


def test_make_size_reports_a_predicted_miss_and_goes_on(ihp_kit, all_tables, tmp_path):
    all_tables(ihp_kit)
    out = linked_tables(tmp_path, "ihp")
    run = subprocess.run(["make", "--no-print-directory", "size", f"SPEC={CASES / 'starved.toml'}", f"OUT={out}",
                          f"CORE={tmp_path / 'core.toml'}"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr
    assert "make size: rows predicted unmet (listed above); the build goes on" in run.stdout
    assert "ihp amplitude: 0 mV at " in run.stderr
    assert (out / "ihp" / "sizing.json").exists() and (tmp_path / "core.toml").exists()


def test_make_size_stops_on_an_error(tmp_path):
    run = subprocess.run(["make", "--no-print-directory", "size", f"SPEC={tmp_path / 'absent.toml'}",
                          f"OUT={tmp_path}", f"CORE={tmp_path / 'core.toml'}"], cwd=ROOT, capture_output=True,
                         text=True, timeout=600)
    assert run.returncode != 0
    assert "absent.toml" in run.stderr and not (tmp_path / "core.toml").exists()


def test_a_stretch_miss_alone_writes_the_design_and_exits_cleanly(ihp_kit, all_tables, tmp_path, capsys):
    all_tables(ihp_kit)
    status, record = sized_from("wifi_5g.toml", "ihp", tmp_path)
    printed = capsys.readouterr()
    assert status == 0
    assert [(row["name"], row["kind"]) for row in record["rows"] if not row["passed"]] == [("pushing", "stretch")]
    assert [line for line in printed.out.splitlines() if line.startswith("- ")][0].startswith("- pushing: ")
    assert record["unmet"][0].endswith("at most 20 MHz/V (stretch)")


def test_an_area_no_spiral_fits_writes_the_smallest_spiral_with_the_area_row_unmet(ihp_kit, all_tables):
    spec = replace(load_spec(ROOT / "specs" / "ism_2g4.toml", "ihp"), area_max_mm2=0.05)
    base = spiral.load_spiral(ROOT / "params" / "spiral.toml", "ihp")
    result = sizing.size(ihp_kit, all_tables(ihp_kit), spec, base)
    area = {row.name: row for row in result.evaluation.rows}["area"]
    smallest = min(sizing.area_um2(item) for _, item in sizing.spiral_candidates(base, ihp_kit, spec, area_limit=False))
    assert not area.passed and area.value == pytest.approx(smallest / 1e6, rel=1e-12, abs=0)
    assert area.describe().startswith("area: ") and area.describe().endswith("at most 0.05 mm2")


def test_a_spec_that_feeds_no_tail_current_is_refused_naming_the_key(ihp_kit, all_tables):
    spec = load_spec(CASES / "starved.toml", "ihp")
    base = spiral.load_spiral(ROOT / "params" / "spiral.toml", "ihp")
    with pytest.raises(sizing.SizingError, match="'current.max_ma' = 0.15 mA leaves no tail current"):
        sizing.size(ihp_kit, all_tables(ihp_kit), replace(spec, current_max_ma=0.15), base)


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


# WRITERS FROM A WEAKENED SIZING OUTPUT
def quartered(pair: sizing.Pair) -> sizing.Pair:
    if pair.fingers % 4 == 0:
        return replace(pair, fingers=pair.fingers // 4)
    if pair.fingers % 2 == 0:
        return replace(pair, fingers=pair.fingers // 2, finger_w_um=pair.finger_w_um / 2)
    return replace(pair, finger_w_um=pair.finger_w_um / 4)


@pytest.fixture(scope="module")
def quarter_core(tmp_path_factory):
    """The core parameter file of the engine's default design with the pair at a quarter of its width."""
    def get(kit, result):
        design = result.evaluation.design
        weak = replace(design, pair=quartered(design.pair))
        assert weak.pair.width_um == pytest.approx(design.pair.width_um / 4, rel=1e-12, abs=0)
        path = tmp_path_factory.mktemp(f"quarter_{kit.name}") / "core.toml"
        path.write_text(sizing.core_file([(replace(result, evaluation=replace(result.evaluation, design=weak)), kit)]))
        return path
    return get


def test_schematic_writer_takes_a_quarter_width_pair(any_kit, sized, quarter_core, tmp_path):
    from kartank.netlist import write_core
    from kartank.params import load_params

    params = load_params(quarter_core(any_kit, sized(any_kit)), any_kit)
    design = sized(any_kit).evaluation.design
    assert params.side_fingers * params.pair.finger_w_um == pytest.approx(design.pair.width_um / 4, rel=1e-9, abs=0)
    assert write_core(any_kit, params, tmp_path / "kartank_core.spice").stat().st_size > 0


@pytest.mark.xfail(strict=True, reason="kartank:miss:quarter_width_pair_layout in signoff/pending")
def test_layout_writer_takes_a_quarter_width_pair(any_kit, sized, quarter_core, tmp_path):
    from kartank.layout.core import build_core
    from kartank.params import load_params

    params = load_params(quarter_core(any_kit, sized(any_kit)), any_kit)
    assert build_core(any_kit, params, tmp_path).exists()
