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
