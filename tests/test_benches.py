import json
import re

import pytest

from kartank import benches, check_decks, measure, sizing, spice
from kartank.extract import ExtractError, schematic_ports
from kartank.kits import KitError
from kartank.netlist import write_core
from kartank.sizing import Point, SizingError
from kartank.spec import load_spec
from conftest import ROOT

SPEC = ROOT / "specs" / "ism_2g4.toml"


@pytest.fixture(scope="module")
def written(kit, params, sized, tmp_path_factory):
    """The default design's sizing record, core schematic, spiral model and benches in one build folder."""
    out = tmp_path_factory.mktemp("benches")
    record = sizing.write(sized(kit), kit, out)
    schematic = write_core(kit, params, out / "sky130" / "kartank_core.spice")
    paths = benches.build_benches("sky130", SPEC, ROOT / "params" / "spiral.toml", out)
    return {"record": record, "schematic": schematic, "model": paths[0], "tank": paths[1]}


def test_the_tank_bench_drives_the_core_by_name_with_the_load_and_the_filtered_vtune(written, kit, sized):
    deck = written["tank"].read_text()
    ports = list(schematic_ports(written["schematic"]))
    state = sized(kit).tank_bench
    assert re.search(rf"^Xcore {' '.join(benches.bench_nets(ports))} kartank_core$", deck, re.M)
    assert "Xcoil outp outn ctap kartank_spiral_model" in deck
    assert "Cloadp outp 0 50f" in deck and "Cloadn outn 0 50f" in deck
    assert f"Vtune tune 0 {state['vtune_v']:g}" in deck
    assert "Rtune tune vtune 10000" in deck and "Ctune vtune 0 1e-10" in deck
    assert "Iref ibias 0 dc 0.1m" in deck and "Ven en 0 {vdd}" in deck and "Vdd vdd 0 {vdd}" in deck
    for bit in range(3):
        level = "{vdd}" if state["code"] >> bit & 1 else "0"
        assert f"Vband{bit} band{bit} 0 {level}" in deck
    assert "set num_threads=1" in deck
    assert ".lib" not in deck and ".include" not in deck     # signoff supplies models, cells and the spiral


def test_the_spiral_model_carries_no_default_for_the_corner_parameters(written):
    text = written["model"].read_text()
    header = re.search(r"^\.subckt kartank_spiral_model (.*)$", text, re.M).group(1)
    assert header.split() == ["la", "lb", "lc"]
    assert "metal_res" in text and "metal_cap" in text


def test_the_engine_names_a_state_and_predicts_each_corner_signoff_runs(kit, sized):
    state = sized(kit).tank_bench
    assert 0 <= state["code"] < 8 and 0 <= state["vtune_v"] <= 1.8
    assert [(c["process"], c["metal_res"], c["metal_cap"], c["temp_c"], c["vdd"]) for c in state["corners"]] == \
        [("tt", 0, 0, 27.0, 1.8), ("ss", 1, 1, 27.0, 1.8), ("ff", -1, -1, 27.0, 1.8)]
    for corner in state["corners"]:
        assert 2.2 < corner["f_ac_ghz"] < 2.6


def test_benches_without_a_sizing_record_or_its_tank_state_are_refused(written, tmp_path):
    out = tmp_path / "out"
    (out / "sky130").mkdir(parents=True)
    (out / "sky130" / "kartank_core.spice").write_text(written["schematic"].read_text())
    with pytest.raises(SizingError, match="can't read sizing record"):
        benches.build_benches("sky130", SPEC, ROOT / "params" / "spiral.toml", out)
    record = json.loads(written["record"].read_text())
    del record["tank_bench"]
    (out / "sky130" / "sizing.json").write_text(json.dumps(record))
    with pytest.raises(SizingError, match="no tank bench state"):
        benches.build_benches("sky130", SPEC, ROOT / "params" / "spiral.toml", out)


def test_benches_without_a_built_core_or_for_a_kit_without_banks_are_refused(tmp_path, ihp_kit):
    with pytest.raises(ExtractError, match="no schematic at"):
        benches.build_benches("sky130", SPEC, ROOT / "params" / "spiral.toml", tmp_path)
    with pytest.raises(KitError, match="no benches are written for kit ihp"):
        benches.write_benches(ihp_kit, None, [], tmp_path / "sizing.json", None, tmp_path)


def test_a_code_past_the_core_bits_is_refused(kit, sized):
    design = sized(kit).evaluation.design
    spec = load_spec(SPEC, "sky130")
    with pytest.raises(SizingError, match="code 8 needs more than the core's 3 band bits"):
        benches.drive_lines(design, spec, ["outp", "band0", "band1", "band2"], 8, 0.0)


# SECOND SIMULATION
def bench_run(kit, written, folder, process="tt", extra=()):
    """The tank bench as signoff runs it, in plain ngspice: models and corner parameters first, then the
    spiral model and the core schematic, then the deck."""
    metal = sizing.PROCESS_METAL[process]
    title, body = written["tank"].read_text().split("\n", 1)
    head = [check_decks.model_lines(kit, Point(process, metal, 27.0, 1.8)), spice.corner_header(metal, metal).strip(),
            ".param vdd=1.8", f'.include "{written["model"]}"', f'.include "{written["schematic"]}"', *extra]
    return spice.run(f"{title}\n" + "\n".join(head) + "\n" + body, kit, "tank", folder)


def test_tank_f0_against_a_second_ac_run_of_the_same_netlist(kit, written, tmp_path):
    """The measure's resonance from the bench's sweep against ngspice's own zero-phase crossing in a second,
    finer sweep of the same netlist around it."""
    bench_run(kit, written, tmp_path / "bench")
    corner = {"process": "tt", "temp_c": 27.0, "vdd": 1.8, "metal_res": 0, "metal_cap": 0}
    figures = measure.tank_figures(tmp_path / "bench", json.loads(written["record"].read_text()), corner)
    f0 = figures["f0_ghz"] * 1e9

    title, body = written["tank"].read_text().split("\n", 1)
    fine = body.split(".control")[0] + "\n".join([
        ".control", "set num_threads=1",
        f"ac lin 401 {f0 * 0.9:g} {f0 * 1.1:g}",
        "let zi = imag(v(outp) - v(outn))",
        "meas ac f_zero when zi=0 cross=1",
        "quit", ".endc", ".end"]) + "\n"
    metal_lines = [check_decks.model_lines(kit, Point("tt", 0, 27.0, 1.8)), spice.corner_header(0, 0).strip(),
                   ".param vdd=1.8", f'.include "{written["model"]}"', f'.include "{written["schematic"]}"']
    output = spice.run(f"{title}\n" + "\n".join(metal_lines) + "\n" + fine, kit, "second", tmp_path / "second")
    second = float(re.search(r"^f_zero\s*=\s*([-+0-9.eE]+)", output, re.M).group(1))
    assert f0 == pytest.approx(second, rel=1e-3)
    assert figures["spiral_corner_error_pct"] < 0.01
