import tomllib
from pathlib import Path

import pytest

from kartank.kits import KitError, load_kit
from kartank.kits.ihp import oxide_rating
from kartank.sizing import OVERLAP_MIN

ROOT = Path(__file__).resolve().parent.parent
KITS = ("sky130", "ihp")
OXIDE_ROWS = ("oxide_stress", "oxide_stress_startup")


def rows(kit_name: str) -> dict[str, dict]:
    with (ROOT / "signoff" / f"vco_{kit_name}.toml").open("rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle).get("spec", [])}


# OWN ROWS

@pytest.mark.parametrize("kit_name", KITS)
def test_own_rows_at_every_point(kit_name):
    own = rows(kit_name)
    assert own["tuning_sense"]["figure"] == "sweep.sense_errors" and own["tuning_sense"]["max"] == 0
    assert own["oxide_stress"]["figure"] == "tuning.stress_v"
    assert own["oxide_stress_startup"]["figure"] == "startup.stress_v"
    assert own["code_overlap"]["figure"] == "tuning.overlap_min" and own["code_overlap"]["min"] == OVERLAP_MIN
    supply = load_kit(kit_name).supply
    for name in ("tuning_sense", "code_overlap", *OXIDE_ROWS):
        assert own[name]["at"] == {"temp": [-40, 125], "vdd": [supply.minimum, supply.maximum]}, name


@pytest.mark.parametrize("kit_name, rating", [("sky130", 1.98), ("ihp", 1.6)])
def test_oxide_rows_hold_the_kit_rating(kit_name, rating):
    assert load_kit(kit_name).extras["oxide_rating_v"] == rating
    for name in OXIDE_ROWS:
        assert rows(kit_name)[name]["max"] == rating, name


# MODEL RATING READER

@pytest.mark.parametrize("text, expected", [
    ("+ VGS_MAX = 1.6 VGD_MAX = 1.7 VGB_MAX = 1.8\n", 1.6),
    ("+ VGS_MAX = 1.8 VGD_MAX = 1.7 VGB_MAX = 1.6\n", 1.6),
    ("+ VGS_MAX = 1.6\n+ vgs_max = 1.55\n", 1.55),
    ("+ VGS_MAX = 1.55\n+ VGS_MAX = 1.6\n", 1.55),
])
def test_rating_takes_the_least(tmp_path, text, expected):
    path = tmp_path / "parm.lib"
    path.write_text(text)
    assert oxide_rating(path) == expected


@pytest.mark.parametrize("text", ["+ VTH0 = 0.4\n", "+ VGS_MAX = high\n", ""])
def test_rating_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "parm.lib"
    path.write_text(text)
    with pytest.raises(KitError, match="no VGS_MAX"):
        oxide_rating(path)
