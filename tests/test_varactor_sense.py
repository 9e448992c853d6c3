import importlib.util
import re
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "study" / "varactor_sense.py"


def load_study():
    spec = importlib.util.spec_from_file_location("varactor_sense", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


study = load_study()
GOOD = "".join(f"C_FF {k} {20 - k}.5\n" for k in range(study.STEPS + 1))


def signs(points):
    return "".join({-1: "-", 0: "0", 1: "+"}[sign] for sign in study.slope_signs(points))


# DESIGN REVIEW, TUNING SENSE
def test_tuning_sense(tmp_path):
    results = study.run(tmp_path)
    assert set(results) == set(study.COLUMNS)
    assert all(len(points) == study.STEPS + 1 for points in results.values())

    assert re.fullmatch(r"-+0*", signs(results["sky130"]))
    on_vdd = [c for _, c in results["ihp_well_on_vdd"]]
    assert all(after > before for before, after in zip(on_vdd, on_vdd[1:]))
    assert study.sign_changes(results["ihp_well_on_vtune"]) == [(0.72, 0.84)]


# SLOPES
@pytest.mark.parametrize(
    "step, sign",
    [
        (study.FLAT_FF - 0.001, "0"),
        (study.FLAT_FF + 0.001, "+"),
        (-study.FLAT_FF + 0.001, "0"),
        (-study.FLAT_FF - 0.001, "-"),
    ],
)
def test_flat_limit(step, sign):
    assert signs([(0.0, 10.0), (0.1, 10.0 + step)]) == sign


def test_flat_steps_do_not_count_as_sign_change():
    points = [(0.0, 3.0), (0.1, 2.0), (0.2, 2.01), (0.3, 1.0)]
    assert study.sign_changes(points) == []
    assert study.sign_changes(points[:3] + [(0.3, 3.0)]) == [(0.2, 0.3)]


# PARSER
def test_parse_reads_every_value():
    assert study.parse_output(GOOD, study.STEPS + 1) == [20.5 - k for k in range(study.STEPS + 1)]


GARBLED = ["C_FF 3 17.5.1", "C_FF 3", "C_FF x 17.5", "C_FF 3 nan", "C_FF 11 17.5", "C_FF 2 1.0"]


@pytest.mark.parametrize("line", GARBLED)
def test_garbled_line_fails(line):
    with pytest.raises(study.StudyError, match="garbled|not a number"):
        study.parse_output(GOOD + line + "\n", study.STEPS + 1)


def test_missing_value_fails():
    text = "".join(line + "\n" for line in GOOD.splitlines() if not line.startswith("C_FF 4 "))
    with pytest.raises(study.StudyError, match="no C for step 4"):
        study.parse_output(text, study.STEPS + 1)


def test_error_line_fails():
    with pytest.raises(study.StudyError, match="no such variable"):
        study.parse_output("Error: &c0: no such variable.\n" + GOOD, study.STEPS + 1)


# ENVIRONMENT
def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(study.StudyError, match="PDK_ROOT is not set"):
        study.run(tmp_path)


def test_missing_spiceinit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(study.StudyError, match="start-up file missing"):
        study.run(tmp_path / "run")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(study.StudyError, match="ngspice not found"):
        study.run(tmp_path)
