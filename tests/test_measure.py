import json
import math

import numpy as np
import pytest

from kartank import benches, measure, spice
from kartank.measure import MeasureError

# IDEAL TANK
R_OHM, L_H, C_F = 1000.0, 10e-9, 0.4e-12
F0_HZ = 1 / (2 * math.pi * math.sqrt(L_H * C_F))        # 2.5165 GHz
Q = R_OHM / (2 * math.pi * F0_HZ * L_H)                 # 6.3246
CORNER = {"process": "ss", "temp_c": 27.0, "vdd": 1.8, "metal_res": 1, "metal_cap": 1}


def ideal_tank_run(folder, r_ohm=R_OHM, points=benches.AC_POINTS):
    """The tank bench's ac and output files on an ideal parallel RLC between the outputs."""
    deck = "\n".join([
        "* ideal tank",
        f"R1 outp outn {r_ohm:g}", f"L1 outp outn {L_H:g}", f"C1 outp outn {C_F:g}", "Rref outn 0 1e9",
        "Iin outn outp dc 0 ac 1",
        ".control", "set num_threads=1",
        f"ac lin {points} {benches.AC_START_HZ:g} {benches.AC_STOP_HZ:g}",
        "let zr = real(v(outp) - v(outn))", "let zi = imag(v(outp) - v(outn))",
        f"wrdata {measure.IMPEDANCE_FILE} zr zi",
        "quit", ".endc", ".end",
    ]) + "\n"
    spice.run(deck, None, "ideal", folder)
    (folder / measure.SPIRAL_FILE).write_text("spiral_r_ohm = 2.444320e+01\nspiral_c_ff = 6.625954e+02\n")
    return folder


def record(f_ac_ghz=F0_HZ / 1e9, series_ohm=24.4432, oxide_ff=662.5954, corner=CORNER):
    entry = dict(corner) | {"f_ac_ghz": f_ac_ghz, "spiral_series_ohm": series_ohm, "spiral_oxide_ff": oxide_ff}
    return {"tank_bench": {"code": 0, "vtune_v": 0.225, "corners": [entry]}}


def test_ideal_tank_reads_its_hand_resonance_and_q(tmp_path):
    f, z = measure.read_impedance(ideal_tank_run(tmp_path) / measure.IMPEDANCE_FILE)
    f0, q = measure.resonance(f, z)
    assert f0 == pytest.approx(F0_HZ, rel=2e-4)
    assert q == pytest.approx(Q, rel=5e-3)


def test_tank_figures_of_an_ideal_tank(tmp_path):
    figures = measure.tank_figures(ideal_tank_run(tmp_path), record(), CORNER)
    assert figures["f0_ghz"] == pytest.approx(F0_HZ / 1e9, rel=2e-4)
    assert figures["f0_error_pct"] < 0.05
    assert figures["rp_tank_ohm"] == pytest.approx(R_OHM, rel=1e-3)
    assert figures["spiral_corner_error_pct"] < 1e-3


@pytest.mark.parametrize("sign", [1, -1])
def test_a_resonance_just_past_the_goal_on_either_side_reads_past_it(tmp_path, sign):
    """The measured resonance sits 2.01% above or below the prediction, then 1.99%; the error is a magnitude."""
    ideal_tank_run(tmp_path)
    f0, _ = measure.resonance(*measure.read_impedance(tmp_path / measure.IMPEDANCE_FILE))
    past = measure.tank_figures(tmp_path, record(f_ac_ghz=f0 / 1e9 / (1 + sign * 0.0201)), CORNER)
    assert past["f0_error_pct"] == pytest.approx(2.01, abs=1e-9)
    inside = measure.tank_figures(tmp_path, record(f_ac_ghz=f0 / 1e9 / (1 + sign * 0.0199)), CORNER)
    assert inside["f0_error_pct"] == pytest.approx(1.99, abs=1e-9)


@pytest.mark.parametrize("quantity", ["spiral_series_ohm", "spiral_oxide_ff"])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_spiral_figure_just_past_one_percent_on_either_side_reads_past_it(quantity, sign):
    """The resolved figure sits 1.01% above or below the engine's, then 0.99%."""
    base = record()["tank_bench"]["corners"][0]
    for error, outside in ((0.0101, True), (0.0099, False)):
        entry = base | {quantity: base[quantity] / (1 + sign * error)}
        figure = measure.spiral_corner_error_pct(24.4432, 662.5954, entry)
        assert (figure > 1.0) is outside
        assert figure == pytest.approx(error * 100, abs=1e-9)


def test_the_larger_spiral_error_is_taken_in_either_order():
    base = record()["tank_bench"]["corners"][0]
    first = measure.spiral_corner_error_pct(24.4432 * 1.03, 662.5954 * 1.005, base)
    second = measure.spiral_corner_error_pct(24.4432 * 1.005, 662.5954 * 1.03, base)
    assert first == pytest.approx(3.0, rel=1e-6)
    assert second == pytest.approx(3.0, rel=1e-6)


def test_low_and_high_spiral_corners_swapped_fail_the_row(tmp_path, kit, sized):
    """The spiral model resolved by ngspice at the low corner against the engine's figures at the high one."""
    from kartank import spiral

    design = sized(kit).evaluation.design
    model = tmp_path / "spiral.spice"
    model.write_text(spiral.subcircuit(design.spiral, kit))
    deck = "\n".join([
        "* spiral probes", spice.corner_header(-1, -1).strip(), f'.include "{model}"', ".temp 27",
        f"Xrprobe rp 0 rc {spiral.SUBCIRCUIT}", f"Vrprobe rp 0 dc {benches.SPIRAL_PROBE_V:g}",
        f"Xcprobe cp cp cp {spiral.SUBCIRCUIT}", "Vcprobe cp 0 dc 0 ac 1",
        ".control", "set num_threads=1", "op",
        f"let spiral_r_ohm = {benches.SPIRAL_PROBE_V:g} / (-i(vrprobe))", "print spiral_r_ohm > spiral.txt",
        "ac lin 3 1e9 2e9",
        "let spiral_c_ff = imag(-i(vcprobe))[0] / (2 * pi * real(frequency[0])) * 1e15",
        "print spiral_c_ff >> spiral.txt", "quit", ".endc", ".end"]) + "\n"
    spice.run(deck, kit, "probes", tmp_path / "run")
    probes = measure.read_printed(tmp_path / "run" / measure.SPIRAL_FILE, ("spiral_r_ohm", "spiral_c_ff"))
    low, high = (spiral.series_resistance(design.spiral, kit, corner) for corner in (-1, 1))
    assert probes["spiral_r_ohm"] == pytest.approx(low, rel=1e-4)
    entry = {"spiral_series_ohm": high,
             "spiral_oxide_ff": spiral.capacitance(design.spiral, kit, 1).total_f * 1e15}
    assert measure.spiral_corner_error_pct(probes["spiral_r_ohm"], probes["spiral_c_ff"], entry) > 1.0


# MISSING AND GARBLED OUTPUT
def test_a_missing_impedance_file_fails(tmp_path):
    (tmp_path / measure.SPIRAL_FILE).write_text("spiral_r_ohm = 1\nspiral_c_ff = 1\n")
    with pytest.raises(MeasureError, match="can't read"):
        measure.tank_figures(tmp_path, record(), CORNER)


@pytest.mark.parametrize("text, message", [
    ("1e9 2.0 1e9\n" * 30, "expected 4"),
    ("1e9 2.0 1e9 x\n", "not a row of numbers"),
    ("1e9 nan 1e9 1\n" * 30, "finite"),
    ("", "fewer than"),
])
def test_a_garbled_impedance_file_fails(tmp_path, text, message):
    path = tmp_path / measure.IMPEDANCE_FILE
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_impedance(path)


def test_frequencies_that_do_not_rise_fail(tmp_path):
    rows = [f"{f:g} 1 {f:g} 0\n" for f in np.linspace(2e9, 1e9, 30)]
    path = tmp_path / measure.IMPEDANCE_FILE
    path.write_text("".join(rows))
    with pytest.raises(MeasureError, match="do not rise"):
        measure.read_impedance(path)


def test_a_resonance_outside_the_sweep_fails(tmp_path):
    ideal_tank_run(tmp_path, points=41)
    f, z = measure.read_impedance(tmp_path / measure.IMPEDANCE_FILE)
    with pytest.raises(MeasureError, match="sweep's end"):
        measure.resonance(f[f < 2.0e9], z[f < 2.0e9])


@pytest.mark.parametrize("text, message", [
    ("spiral_r_ohm = 21.1\n", "no value of spiral_c_ff"),
    ("spiral_r_ohm = 21.1\nspiral_c_ff = abc\n", "not a number"),
    ("spiral_r_ohm = 21.1\nspiral_c_ff 559\n", "not a 'name = number'"),
    ("spiral_r_ohm = inf\nspiral_c_ff = 559\n", "is inf"),
])
def test_a_missing_or_garbled_probe_value_fails(tmp_path, text, message):
    path = tmp_path / measure.SPIRAL_FILE
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_printed(path, ("spiral_r_ohm", "spiral_c_ff"))


def test_a_corner_the_engine_did_not_predict_fails():
    with pytest.raises(MeasureError, match="predicts nothing at ss 27 C 1.8 V, metal_res -1"):
        measure.bench_corner(record(), CORNER | {"metal_res": -1})
    with pytest.raises(MeasureError, match="no tank bench section"):
        measure.bench_corner({}, CORNER)


def test_main_prints_figures_and_fails_without_its_inputs(tmp_path, monkeypatch, capsys):
    ideal_tank_run(tmp_path)
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps(record()))
    for key, variable in measure.ENVIRONMENT.items():
        monkeypatch.setenv(variable, str(CORNER[key]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["tank", "--sizing", str(sizing)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"f0_ghz", "f0_error_pct", "q_tank", "rp_tank_ohm", "spiral_r_ohm", "spiral_c_ff",
                            "spiral_corner_error_pct"}
    assert float(printed["f0_ghz"]) == pytest.approx(F0_HZ / 1e9, rel=2e-4)

    monkeypatch.delenv("SIGNOFF_METAL_RES")
    assert measure.main(["tank", "--sizing", str(sizing)]) == 1
    assert "SIGNOFF_METAL_RES is not set" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_METAL_RES", "1")
    assert measure.main(["tank", "--sizing", str(tmp_path / "none.json")]) == 1
    assert "can't read sizing record" in capsys.readouterr().err
