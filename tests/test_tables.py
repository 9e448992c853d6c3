import json
import math
import re
from dataclasses import replace

import numpy as np
import pytest

from kartank import spice, tables
from kartank.kits import KitError
from kartank.table_errors import TableError

SHARED = "kartank_tables"       # the build folder of the typical fixture in conftest


@pytest.fixture(scope="session")
def corners(tmp_path_factory):
    """The mos tables of a kit at ss and ff, 27 C."""
    folder = tmp_path_factory.getbasetemp() / SHARED
    done = {}

    def get(kit):
        if kit.name not in done:
            done[kit.name] = tables.build_tables(kit, ("ss", "ff"), (27,), folder, jobs=2, kinds=("mos",))
        return done[kit.name]
    return get


def pair_l(kit):
    return kit.limits["nmos"].min_length


def refuse_runs(monkeypatch):
    def run(*args, **kwargs):
        raise AssertionError("ngspice ran")
    monkeypatch.setattr(tables, "run_deck", run)


def count_runs(monkeypatch):
    runs = []
    real = tables.run_deck

    def run(*args, **kwargs):
        runs.append(args[1:4])
        return real(*args, **kwargs)
    monkeypatch.setattr(tables, "run_deck", run)
    return runs


# CACHE
def test_cache_file_records_its_build(any_kit, typical):
    built = typical(any_kit)
    for kind in tables.KINDS:
        entry = built.entry(kind, "tt", 27)
        assert re.fullmatch(rf"{kind}_tt_27C_[0-9a-f]{{16}}\.json", entry.path.name)
        assert entry.path.parent == entry.path.parents[2] / any_kit.name / "tables"
        record = json.loads(entry.path.read_text())
        assert {name: record[name] for name in ("kit", "kind", "process", "temp_c")} == {
            "kit": any_kit.name, "kind": kind, "process": "tt", "temp_c": 27.0}
        assert tables.key_hash(record["model_hash"], record["deck_hash"]) == entry.path.stem[-16:]
        assert record["seconds"] > 0
        assert record["data"] == entry.data


def test_second_build_reuses_without_ngspice(any_kit, typical, monkeypatch):
    first = typical(any_kit)
    folder = first.entry("mos", "tt", 27).path.parents[2]
    refuse_runs(monkeypatch)
    again = tables.build_tables(any_kit, ("tt",), (27,), folder, jobs=2)
    assert (again.built, again.reused) == (0, len(tables.KINDS))
    for key, entry in again.entries.items():
        assert entry.data == first.entries[key].data


@pytest.fixture
def fake_models(tmp_path, monkeypatch):
    model = tmp_path / "model.lib"
    model.write_text("* first\n")
    monkeypatch.setattr(tables, "model_files", lambda kit: [model])
    return model


def test_changed_model_file_rebuilds(ihp_kit, tmp_path, fake_models, monkeypatch):
    runs = count_runs(monkeypatch)
    first = tables.build_tables(ihp_kit, ("tt",), (27,), tmp_path, jobs=1, kinds=("mos",))
    tables.build_tables(ihp_kit, ("tt",), (27,), tmp_path, jobs=1, kinds=("mos",))
    assert len(runs) == 1

    fake_models.write_text("* second\n")
    second = tables.build_tables(ihp_kit, ("tt",), (27,), tmp_path, jobs=1, kinds=("mos",))
    assert len(runs) == 2 and second.built == 1
    old, new = first.entry("mos", "tt", 27), second.entry("mos", "tt", 27)
    assert old.model_hash != new.model_hash and old.path != new.path


def test_missing_cache_file_rebuilds(ihp_kit, tmp_path, fake_models, monkeypatch):
    runs = count_runs(monkeypatch)
    first = tables.build_tables(ihp_kit, ("tt",), (27,), tmp_path, jobs=1, kinds=("mos",))
    first.entry("mos", "tt", 27).path.unlink()
    again = tables.build_tables(ihp_kit, ("tt",), (27,), tmp_path, jobs=1, kinds=("mos",))
    assert len(runs) == 2 and again.built == 1
    assert again.entry("mos", "tt", 27).path.is_file()


def edit_record(name, value):
    def edit(text):
        record = json.loads(text)
        record[name] = value
        return json.dumps(record)
    return edit


def drop_field(name):
    def edit(text):
        record = json.loads(text)
        del record[name]
        return json.dumps(record)
    return edit


def shorten_column(text):
    record = json.loads(text)
    device = next(iter(record["data"]["devices"].values()))
    device["gm_s_per_um"] = device["gm_s_per_um"][:-1]
    return json.dumps(record)


def zero_capacitance(text):
    record = json.loads(text)
    device = next(iter(record["data"]["devices"].values()))
    device["cdb_f_per_um"][3] = 0.0
    return json.dumps(record)


@pytest.mark.parametrize("edit, fault", [
    (lambda text: text[: len(text) // 2], "can't be read as JSON"),
    (lambda text: "", "can't be read as JSON"),
    (lambda text: "[1, 2]", "does not hold a JSON object"),
    (drop_field("data"), "lacks data"),
    (drop_field("deck_hash"), "lacks deck_hash"),
    (edit_record("model_hash", "0" * 64), "records model_hash"),
    (edit_record("process", "ss"), "records process"),
    (edit_record("seconds", "fast"), "records seconds"),
    (shorten_column, "holds a garbled table"),
    (zero_capacitance, "holds a garbled table"),
])
def test_garbled_cache_file_is_refused(any_kit, typical, tmp_path, monkeypatch, edit, fault):
    source = typical(any_kit).entry("mos", "tt", 27).path
    copy = tmp_path / any_kit.name / "tables" / source.name
    copy.parent.mkdir(parents=True)
    copy.write_text(edit(source.read_text()))
    refuse_runs(monkeypatch)
    with pytest.raises(TableError, match=f"cache file .*{re.escape(source.name)} {fault}"):
        tables.build_tables(any_kit, ("tt",), (27,), tmp_path, jobs=1, kinds=("mos",))


def test_garbled_varactor_cache_file_is_refused(ihp_kit, typical, tmp_path, monkeypatch):
    source = typical(ihp_kit).entry("varactor", "tt", 27).path
    copy = tmp_path / "ihp" / "tables" / source.name
    copy.parent.mkdir(parents=True)
    record = json.loads(source.read_text())
    record["data"]["q"] = record["data"]["q"][:-1]
    copy.write_text(json.dumps(record))
    refuse_runs(monkeypatch)
    with pytest.raises(TableError, match="holds a garbled table"):
        tables.build_tables(ihp_kit, ("tt",), (27,), tmp_path, jobs=1, kinds=("varactor",))


def test_cache_file_under_another_hash_is_refused(ihp_kit, typical, tmp_path, monkeypatch):
    """A file whose recorded hashes are those of another deck, renamed to this deck's hash."""
    source = typical(ihp_kit).entry("mos", "tt", 27).path
    record = json.loads(source.read_text())
    record["deck_hash"] = "1" * 64
    copy = tmp_path / "ihp" / "tables" / source.name
    copy.parent.mkdir(parents=True)
    copy.write_text(json.dumps(record))
    refuse_runs(monkeypatch)
    with pytest.raises(TableError, match="records deck_hash"):
        tables.build_tables(ihp_kit, ("tt",), (27,), tmp_path, jobs=1, kinds=("mos",))


def test_model_files_of_each_kit(any_kit):
    paths = tables.model_files(any_kit)
    names = {path.name for path in paths}
    assert {"sky130": "sky130.lib.spice", "ihp": "psp103.osdi"}[any_kit.name] in names
    assert all(path.is_file() for path in paths)


def test_missing_model_folder_names_it(ihp_kit, tmp_path):
    moved = replace(ihp_kit, root=tmp_path / "ihp-sg13g2")
    with pytest.raises(KitError, match="model folder missing: .*libs.tech/ngspice/models"):
        tables.model_files(moved)


# CORNERS AND KINDS
@pytest.mark.parametrize("processes, temperatures, fault", [
    (("typ",), (27,), "unknown process 'typ'"),
    (("tt", "sf"), (27,), "unknown process 'sf'"),
    (("tt",), (30,), "unknown temperature 30 C"),
    (("tt",), (27, -41), "unknown temperature -41 C"),
])
def test_unknown_corner_fails_naming_it(ihp_kit, tmp_path, monkeypatch, processes, temperatures, fault):
    refuse_runs(monkeypatch)
    with pytest.raises(TableError, match=fault):
        tables.build_tables(ihp_kit, processes, temperatures, tmp_path)


def test_unknown_kind_fails_naming_it(ihp_kit, tmp_path):
    with pytest.raises(TableError, match="unknown table kind 'noise'"):
        tables.build_tables(ihp_kit, ("tt",), (27,), tmp_path, kinds=("noise",))


def test_corner_not_built_fails_naming_it(ihp_kit, typical):
    built = typical(ihp_kit)
    with pytest.raises(TableError, match="no mos table at ss, 125 C"):
        built.mos("pair", pair_l(ihp_kit), "ss", 125)
    with pytest.raises(TableError, match="unknown temperature 26"):
        built.mos("pair", pair_l(ihp_kit), "tt", 26)


# RUNNER
def test_spiceinit_resolves_the_kit_paths(ihp_kit):
    init = tables.spice_init(ihp_kit)
    assert "$PDK" not in init
    assert f"osdi  '{ihp_kit.root}/libs.tech/ngspice/osdi/psp103.osdi'" in init
    assert init.rstrip().endswith("set num_threads=1\nset rndseed=1")


def test_spicelib_defaults_break_the_model_lines_and_plain_run_matches_ngspice(ihp_kit, tmp_path):
    """spicelib adds -D ngbehavior=kiltpsa, which reads `.lib FILE SECTION` the PSPICE way. Without it,
    the runner's numbers equal those of plain `ngspice -b`."""
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    deck = tables.mos_deck(ihp_kit, "tt", 27)
    folder = tmp_path / "defaults"
    folder.mkdir()
    (folder / ".spiceinit").write_text(tables.spice_init(ihp_kit))
    (folder / "mos.sp").write_text(deck)
    assert NGspiceSimulator._compatibility_mode == "kiltpsa"
    code = NGspiceSimulator.run(folder / "mos.sp", timeout=60, cwd=folder, exe_log=True)
    assert code != 0 and "Could not find include file mos_tt" in (folder / "mos.log").read_text()

    ours = tables.run_deck(ihp_kit, "mos", "tt", 27, deck, tmp_path / "ours")
    plain = spice.run(deck, ihp_kit, name="plain", folder=tmp_path / "plain")
    assert tables.mos_parse(ours, ihp_kit, "tt", 27) == tables.mos_parse(plain, ihp_kit, "tt", 27)


def test_failed_run_names_kit_kind_corner_and_cause(ihp_kit, tmp_path):
    deck = "* broken\nXM1 d d 0 0 nosuchmodel w=1u l=1u\nVd d 0 1\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(TableError, match=r"(?s)ihp mos table at tt, 27 C: ngspice failed with exit code 1:.*nosuchmod"):
        tables.run_deck(ihp_kit, "mos", "tt", 27, deck, tmp_path)


def test_run_past_the_limit_fails(ihp_kit, tmp_path):
    deck = "* long\nR1 a 0 1k\nC1 a 0 1n\nV1 a 0 sin(0 1 1g)\n.control\ntran 1p 10u\nquit\n.endc\n.end\n"
    with pytest.raises(TableError, match="ihp switch table at ff, -40 C: ngspice ran longer than 0.5 s"):
        tables.run_deck(ihp_kit, "switch", "ff", -40, deck, tmp_path, timeout_s=0.5)


def test_run_without_ngspice_fails(ihp_kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(TableError, match="ihp mos table at tt, 27 C: ngspice not found"):
        tables.run_deck(ihp_kit, "mos", "tt", 27, "* empty\n.end\n", tmp_path)


# GARBLED OUTPUT
@pytest.fixture(scope="session")
def outputs(typical):
    """What ngspice printed for each kind at tt, 27 C, read back from the run folders."""
    def get(kit, kind):
        entry = typical(kit).entry(kind, "tt", 27)
        folder = entry.path.parent / "runs" / entry.path.stem
        return "\n".join((folder / f"{kind}{suffix}").read_text() for suffix in (".exe.log", ".log"))
    return get


def replace_value(output, name):
    line = next(line for line in output.splitlines() if line.startswith(f"table {name} "))
    fields = line.split()
    return output.replace(line, " ".join(fields[:4] + ["1.2.3"] + fields[5:]))


@pytest.mark.parametrize("kind, edit, fault", [
    ("mos", lambda out, kit: re.sub(r"^table pair_\S+ gm .*$", "", out, flags=re.M), r"printed no pair_\S+ gm"),
    ("mos", lambda out, kit: replace_value(out, "tail_0.5 cdb"), "tail_0.5 cdb holds '1.2.3'"),
    ("mos", lambda out, kit: re.sub(r"^(table sweep vgs .*) \S+$", r"\1", out, flags=re.M),
     r"printed \d+ values of sweep vgs"),
    ("mos", lambda out, kit: re.sub(r"^(table tail_1 cgd .*) \S+$", r"\1 0", out, flags=re.M), "at or below zero"),
    ("mos", lambda out, kit: out + "\ntable sweep vgs 1\n", "printed sweep vgs twice"),
    ("switch", lambda out, kit: re.sub(r"^table switch ron .*$", "table switch ron 1 2", out, flags=re.M),
     "printed 2 values of switch ron"),
    ("switch", lambda out, kit: re.sub(r"^table switch coff .*$", "", out, flags=re.M), "printed no switch coff"),
    ("switch", lambda out, kit: re.sub(r"^(table switch ron) \S+", r"\1 nan", out, flags=re.M), "not finite"),
    ("switch", lambda out, kit: "", "printed no switch ron"),
])
def test_garbled_output_fails_naming_the_table(any_kit, outputs, tmp_path, monkeypatch, kind, edit, fault):
    garbled = edit(outputs(any_kit, kind), any_kit)
    monkeypatch.setattr(tables, "run_deck", lambda *args, **kwargs: garbled)
    monkeypatch.setattr(tables, "model_files", lambda kit: [])
    with pytest.raises(TableError, match=f"{any_kit.name} {kind} table at tt, 27 C: .*{fault}"):
        tables.build_tables(any_kit, ("tt",), (27,), tmp_path, jobs=1, kinds=(kind,))
    assert not list(tmp_path.rglob("*.json"))


def test_first_failure_stops_the_build(ihp_kit, tmp_path, monkeypatch):
    def run(kit, kind, process, temp_c, deck, folder):
        if process == "ss":
            raise TableError(f"{kit.name} {kind} table at {process}, {temp_c:g} C: planted failure")
        return "no table here\n"
    monkeypatch.setattr(tables, "run_deck", run)
    with pytest.raises(TableError, match="ihp mos table at (tt|ss), 27 C"):
        tables.build_tables(ihp_kit, ("tt", "ss", "ff"), (27,), tmp_path, jobs=1, kinds=("mos",))
    assert not list(tmp_path.rglob("*.json"))


def test_rows_without_channel_current_are_dropped():
    floor = tables.ID_FLOOR_A_PER_UM
    current = np.array([0.5, 0.999, 1.0, 2.0, 4.0, 8.0]) * floor
    rising = np.ones(6)
    assert tables.usable_from(current, rising, rising) == 2
    assert tables.usable_from(current * 2, rising, rising) == 0
    gm = np.array([0.0, 0.0, 0.0, 1.0, 1.0, 1.0])
    assert tables.usable_from(current * 2, gm, rising) == 3
    gds = np.array([1.0, 1.0, 1.0, 1.0, -1e-15, 1.0])
    assert tables.usable_from(current * 2, rising, gds) == 5


def test_table_starts_above_the_rows_without_channel_current(ihp_kit, outputs):
    output = outputs(ihp_kit, "mos")
    line = next(line for line in output.splitlines() if line.startswith("table tail_1 gm "))
    fields = line.split()
    cleared = output.replace(line, " ".join(fields[:3] + ["0"] * 5 + fields[8:]))
    data = tables.mos_parse(cleared, ihp_kit, "tt", 27)
    points = tables.sweep_points(ihp_kit)
    assert data["devices"]["tail_1"]["vgs_v"][0] == pytest.approx(points[5])
    assert data["devices"]["tail_0.5"]["vgs_v"][0] == pytest.approx(points[0])

    late = output.replace(line, " ".join(fields[:-tables.MIN_ROWS] + ["0"] + fields[1 - tables.MIN_ROWS:]))
    with pytest.raises(TableError, match=f"tail_1 holds {tables.MIN_ROWS - 1} rows above"):
        tables.mos_parse(late, ihp_kit, "tt", 27)


def test_garbled_varactor_output_fails_naming_the_table(ihp_kit, tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "run_deck", lambda *args, **kwargs: "no table here\n")
    with pytest.raises(TableError, match="ihp varactor table at tt, 27 C"):
        tables.build_tables(ihp_kit, ("tt",), (27,), tmp_path, jobs=1, kinds=("varactor",))


# LOOKUPS
@pytest.fixture
def pair(any_kit, typical):
    return typical(any_kit).mos("pair", pair_l(any_kit), "tt", 27)


def test_lookup_between_grid_points(pair):
    currents = pair.columns["id_a_per_um"]
    k = int(np.searchsorted(currents, 10e-6))
    middle = math.sqrt(currents[k - 1] * currents[k])
    found = pair.at_current(middle)
    assert pair.vgs[k - 1] < found["vgs_v"] < pair.vgs[k]
    low, high = sorted(pair.columns["gm_id_per_v"][k - 1:k + 1])
    assert low < found["gm_id_per_v"] < high
    assert found["id_a_per_um"] == middle

    # Log-linear in Vgs, so the geometric mean of two neighbours falls half way between them
    assert found["vgs_v"] == pytest.approx((pair.vgs[k - 1] + pair.vgs[k]) / 2, abs=1e-9)
    between = pair.at_vgs(found["vgs_v"])
    assert between["gm_s_per_um"] == pytest.approx((pair.columns["gm_s_per_um"][k - 1]
                                                    + pair.columns["gm_s_per_um"][k]) / 2)


def test_lookup_at_a_grid_point_returns_the_row(pair):
    k = 40
    found = pair.at_current(pair.columns["id_a_per_um"][k])
    assert found["vgs_v"] == pytest.approx(pair.vgs[k], abs=1e-12)
    for name, column in pair.columns.items():
        assert found[name] == pytest.approx(column[k], rel=1e-12, abs=0)


def test_lookup_at_both_ends_and_just_past_them(pair):
    currents = pair.columns["id_a_per_um"]
    assert pair.at_current(currents[0])["vgs_v"] == pytest.approx(pair.vgs[0])
    assert pair.at_current(currents[-1])["vgs_v"] == pytest.approx(pair.vgs[-1])
    for current in (currents[0] * 0.999, currents[-1] * 1.001, float("nan")):
        with pytest.raises(TableError, match="lies outside"):
            pair.at_current(current)
    for vgs in (pair.vgs[0] - 1e-6, pair.vgs[-1] + 1e-6):
        with pytest.raises(TableError, match=f"Vgs {vgs:g} V lies outside"):
            pair.at_vgs(vgs)


def test_lookup_of_a_length_not_in_the_table(ihp_kit, typical):
    with pytest.raises(TableError, match=r"no tail device at L 0.8 um \(they hold L 0.5, 1\)"):
        typical(ihp_kit).mos("tail", 0.8, "tt", 27)


def test_switch_lookups(any_kit, typical):
    switch = typical(any_kit).switch("tt", 27)
    supply = any_kit.supply
    values = [switch.ron_ohm_um(gate) for gate in (supply.minimum, supply.nominal, supply.maximum)]
    assert values[0] > values[1] > values[2] > 0
    with pytest.raises(TableError, match="not 1.5 V"):
        switch.ron_ohm_um(1.5)
    with pytest.raises(TableError, match=f"not {supply.maximum + 0.001:g} V"):
        switch.ron_ohm_um(supply.maximum + 0.001)
    between = (supply.minimum + supply.nominal) / 2
    assert switch.ron_ohm_um(between) == pytest.approx((values[0] + values[1]) / 2, rel=1e-12, abs=0)

    drains = switch.data["drain_v"]
    middle = (drains[0] + drains[1]) / 2
    low, high = sorted(switch.data["coff_f_per_um"][:2])
    assert low <= switch.coff_f_per_um(middle) <= high
    for drain in (drains[0] - 0.001, drains[-1] + 0.001):
        with pytest.raises(TableError, match="lies outside"):
            switch.coff_f_per_um(drain)


# PHYSICS
@pytest.mark.parametrize("role", ["pair", "tail"])
def test_gm_over_id_falls_as_current_density_rises(any_kit, typical, role):
    built = typical(any_kit)
    lengths = [pair_l(any_kit)] if role == "pair" else tables.TAIL_LENGTHS_UM[any_kit.name]
    # The long SKY130 PMOS tops out near 30 uA/um at the highest supply
    currents = (1, 3, 10, 30) if role == "pair" else (0.3, 1, 3, 10)
    for l_um in lengths:
        row = built.mos(role, l_um, "tt", 27)
        values = [row.at_current(current * 1e-6)["gm_id_per_v"] for current in currents]
        assert all(a > b for a, b in zip(values, values[1:])), (l_um, values)
        assert 5 < values[0] < 40


def test_slow_gives_less_current_than_fast(any_kit, corners):
    built = corners(any_kit)
    for device in tables.mos_devices(any_kit):
        slow = built.mos(device.role, device.l_um, "ss", 27)
        fast = built.mos(device.role, device.l_um, "ff", 27)
        low = max(slow.vgs[0], fast.vgs[0])
        for vgs in (low, (low + any_kit.supply.maximum) / 2, any_kit.supply.maximum):
            assert slow.at_vgs(vgs)["id_a_per_um"] < fast.at_vgs(vgs)["id_a_per_um"], (device.name, vgs)


def test_every_capacitance_is_above_zero(any_kit, typical):
    data = typical(any_kit).entry("mos", "tt", 27).data
    assert data["reference"] == {"finger_w_um": 5.0, "fingers": 2, "w_um": 10.0}
    for name, device in data["devices"].items():
        for column in ("cgg_f_per_um", "cgs_f_per_um", "cgd_f_per_um", "cdb_f_per_um"):
            assert min(device[column]) > 0, (name, column)


def test_tail_gate_capacitance_scales_with_length(any_kit, typical):
    """In strong inversion the gate holds Cox W L plus fixed overlaps, so doubling L less than doubles
    cgg, and by more than half."""
    built = typical(any_kit)
    top = any_kit.supply.maximum
    short, long = (built.mos("tail", l_um, "tt", 27).at_vgs(top)["cgg_f_per_um"] for l_um in (0.5, 1.0))
    assert 1.5 < long / short < 2.0


def test_switch_off_capacitance_below_its_on_gate_cap(any_kit, typical):
    """The off drain sees overlap and junction only, far below the gate capacitance of the on device."""
    built = typical(any_kit)
    gate = built.mos("pair", pair_l(any_kit), "tt", 27).at_vgs(any_kit.supply.nominal)["cgg_f_per_um"]
    for value in built.switch("tt", 27).data["coff_f_per_um"]:
        assert 0.05 * gate < value < gate


# SUMMARY
def test_summary_reports_each_table(any_kit, typical):
    built = typical(any_kit)
    text = tables.summary(built)
    pair = built.mos("pair", pair_l(any_kit), "tt", 27)
    row = next(line for line in text.splitlines() if line.startswith("| tt 27 C | ") and "uA/um" not in line)
    assert row.split("|")[3].strip() == f"{pair.at_current(3e-6)['gm_id_per_v']:.1f}"
    assert "## Tail" in text and "## Coarse switch" in text and "## Varactor unit" in text
    switch = built.switch("tt", 27)
    assert f"| {switch.ron_ohm_um(any_kit.supply.nominal):.0f} |" in text
    assert re.search(r"\d+ tables built and \d+ reused, [\d.]+ core-seconds", text)
    assert "reference device" in text


def test_varactor_lookup_from_the_tables(any_kit, typical):
    table = typical(any_kit).varactor("tt", 27)
    tank_v = {"sky130": 0.7, "ihp": 0.5}[any_kit.name]
    low, high = (table.capacitance(vtune, tank_v, any_kit.supply.nominal) for vtune in (0.0, 0.99))
    assert (high < low) if any_kit.name == "sky130" else (high > low)


def test_ihp_varactor_supply_slope_against_its_tuning_slope(ihp_kit, typical):
    """The well sits on vdd, so the supply moves C against the tuning sense, by less than vtune does."""
    table = typical(ihp_kit).varactor("tt", 27)
    by_vdd = (table.capacitance(0.99, 0.5, 1.32) - table.capacitance(0.99, 0.5, 1.08)) / 0.24
    by_vtune = (table.capacitance(1.045, 0.5, 1.2) - table.capacitance(0.935, 0.5, 1.2)) / 0.11
    assert by_vdd < 0 < by_vtune
    assert abs(by_vdd) < 0.5 * by_vtune
    print(f"IHP unit at tt, 27 C, common mode 0.5 V: dC/dvdd {by_vdd * 1e15:.2f} fF/V, "
          f"dC/dvtune {by_vtune * 1e15:.2f} fF/V")
