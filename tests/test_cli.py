from pathlib import Path

import pytest

from kartank import spiral
from kartank.cli import main
from kartank.kits import load_kit

SPIRALS = Path(__file__).resolve().parent.parent / "params" / "spiral.toml"


def test_spiral_command_writes_the_subcircuit(tmp_path, capsys):
    assert main(["spiral", "--kit", "sky130", "--spirals", str(SPIRALS), "--out", str(tmp_path)]) == 0
    written = tmp_path / "sky130" / "kartank_spiral_model.spice"
    expected = spiral.subcircuit(spiral.load_spiral(SPIRALS, "sky130"), load_kit("sky130"))
    assert written.read_text() == expected
    printed = capsys.readouterr().out
    assert "L current sheet 6.229 nH" in printed
    assert sum(line.startswith("|") for line in printed.splitlines()) == 8   # header, rule, 3 corners x 2 temperatures


def test_spiral_command_names_a_bad_key(tmp_path, capsys):
    bad = tmp_path / "spiral.toml"
    bad.write_text(SPIRALS.read_text().replace("turns = 4", "turns = 3", 1))
    assert main(["spiral", "--kit", "sky130", "--spirals", str(bad), "--out", str(tmp_path)]) == 1
    assert "turns = 3 must be an even count" in capsys.readouterr().err
    assert not (tmp_path / "sky130").exists()


def test_spiral_command_refuses_an_unknown_kit(capsys):
    with pytest.raises(SystemExit):
        main(["spiral", "--kit", "nokit"])
    assert "nokit" in capsys.readouterr().err


# SPEC
SPEC = Path(__file__).resolve().parent.parent / "specs" / "ism_2g4.toml"


def test_spec_command_prints_both_kits(capsys):
    assert main(["spec", str(SPEC)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "| quantity | sky130 | ihp |"
    assert "| supply (V) | 1.8 +/-10%, 1.62 to 1.98 | 1.2 +/-10%, 1.08 to 1.32 |" in printed
    assert "| band (GHz) | 2.4 to 2.48 | 2.4 to 2.48 |" in printed
    assert "| phase noise (dBc/Hz) | at most -105 at 1 MHz | at most -105 at 1 MHz |" in printed
    assert "| load on each output (fF) | 50 | 50 |" in printed
    assert "| amplitude (mV) | at least 400, differential peak | at least 400, differential peak |" in printed
    assert printed[-1] == "| kit | sky130 | ihp |"
    assert len(printed) == 11       # header, rule, nine rows


def test_spec_command_prints_one_kit(capsys):
    assert main(["spec", str(SPEC), "--kit", "ihp"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "| quantity | ihp |"
    assert "| temperature (C) | -40 to 125 |" in printed


def test_spec_command_names_a_bad_key(tmp_path, capsys):
    bad = tmp_path / "spec.toml"
    bad.write_text(SPEC.read_text().replace("max_mm2 = 0.3", "max_mm2 = 0", 1))
    assert main(["spec", str(bad)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"kartank: {bad}: 'area.max_mm2' = 0 mm2 is outside")


def test_spec_command_refuses_an_unknown_kit(capsys):
    assert main(["spec", str(SPEC), "--kit", "nokit"]) == 1
    err = capsys.readouterr().err
    assert err.startswith("kartank: ")
    assert "kit 'nokit' is not on this machine" in err


# TABLES
def test_tables_command_builds_then_reuses(tmp_path, capsys):
    """The IHP tables at every corner: a few seconds of ngspice, then none."""
    assert main(["tables", "--kit", "ihp", "--out", str(tmp_path), "--jobs", "2"]) == 0
    first = capsys.readouterr().out
    assert "27 tables built and 0 reused" in first
    for heading in ("## Pair, sg13_lv_nmos", "## Tail, sg13_lv_pmos", "## Coarse switch", "## Varactor unit"):
        assert heading in first
    assert sum(line.startswith("| ss 125 C |") for line in first.splitlines()) == 4

    assert main(["tables", "--kit", "ihp", "--out", str(tmp_path), "--jobs", "2"]) == 0
    second = capsys.readouterr().out
    assert "0 tables built and 27 reused" in second
    tables_only = [[line for line in text.splitlines() if "tables built" not in line] for text in (first, second)]
    assert tables_only[0] == tables_only[1]


def test_tables_command_with_a_relative_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["tables", "--kit", "ihp", "--out", "build", "--jobs", "2"]) == 0
    assert "27 tables built and 0 reused" in capsys.readouterr().out
    assert len(list((tmp_path / "build" / "ihp" / "tables").glob("*.json"))) == 27


def test_tables_command_refuses_no_workers(tmp_path, capsys):
    assert main(["tables", "--kit", "ihp", "--out", str(tmp_path), "--jobs", "0"]) == 1
    assert "jobs must be at least 1" in capsys.readouterr().err
