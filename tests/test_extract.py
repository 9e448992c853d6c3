import re
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from kartank import check_decks, extract, spice, spiral
from kartank.cli import main
from kartank.extract import ExtractError, LayoutMismatch
from kartank.sizing import Point

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG_FILES = ("vco_sky130.toml", "vco_sky130.limits.toml")

POINT = Point("tt", 0, 27.0, 1.8)
LOAD_F = 50e-15
VTUNE_V = 0.45
CODE = 4
BAND = re.compile(r"band(\d+)")
NODES = {"outp": "outp", "outn": "outn", "ctap": "ctap", "vtune": "vtune", "en": "vdd", "ibias": "ibias",
         "vdd": "vdd", "vss": "0"}
SAMPLES = 300
SPREAD_TOLERANCE = 0.15     # the sampling error of a ratio of two spreads is about 6% at SAMPLES


def project_root(folder: Path, build: Path) -> Path:
    """A project root for signoff extract: the SKY130 configuration beside a link to a build folder."""
    (folder / "signoff").mkdir(parents=True)
    for name in CONFIG_FILES:
        shutil.copy(ROOT / "signoff" / name, folder / "signoff" / name)
    (folder / "build").symlink_to(build)
    return folder


def header(ports: str = "outp outn ctap en ibias vdd vss") -> str:
    return f"* kartank_core, extracted by Magic\n.subckt kartank_core {ports}\n"


FINGER = "X0 outp outn src vss sky130_fd_pr__nfet_01v8 ad=0.429 pd=2.93 as=0.806 ps=5.82 w=2.6 l=0.15"


# PARSING

def test_fingers_case_parses(kit):
    netlist = extract.read(CASES / "extract_fingers.spice", kit)
    assert netlist.cell == "kartank_core"
    assert netlist.ports == ("outp", "outn", "ctap", "vtune", "en", "ibias", "vdd", "vss")
    assert (len(netlist.mos), len(netlist.passives), len(netlist.capacitors)) == (12, 5, 3)
    assert dict(netlist.passives[3].params) == {"l": "5.5", "w": "5.5"}
    assert netlist.capacitors[2].farads == pytest.approx(4.89354e-14)


@pytest.mark.parametrize("text, value", [("2.13056k", 2130.56), ("0.495", 0.495), ("1.2e-14", 1.2e-14),
                                         ("4MEG", 4e6), ("5.5u", 5.5e-6), ("-3", -3.0)])
def test_numbers_are_read_with_spice_scale_suffixes(text, value):
    assert extract.spice_number(text) == pytest.approx(value)


def test_unparsed_line_fails_naming_its_number(kit):
    with pytest.raises(ExtractError, match=r"extract_unparsed.spice line 5: can't parse 'R0 src vss 150'"):
        extract.read(CASES / "extract_unparsed.spice", kit)


@pytest.mark.parametrize("line, fault", [
    ("M0 outp outn src vss nmos w=2.6 l=0.15", "can't parse"),
    ("X1 outp outn src vss sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=0 ps=0 w=2.6 l=0.15", "unknown device model"),
    ("X1 outp outn src sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=2.6 l=0.15", "needs 4 nets, not 3"),
    ("X1 outp outn src vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=2.6 l=0.15 nf=2", "parameter 'nf'"),
    ("X1 outp outn src vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 w=2.6 l=0.15", "lacks its parameter 'ps'"),
    ("X1 outp outn src vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=2.6 l=0.15 l=0.15", "given twice"),
    ("X1 outp outn src vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=2.6x l=0.15", "not a number"),
    ("X1 outp outn src vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=0 l=0.15", "not positive"),
    ("X1 outp outn src vss sky130_fd_pr__nfet_01v8 ad=-1 pd=0 as=0 ps=0 w=2.6 l=0.15", "negative"),
    ("X1 outp outn src vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=2.6 l=0.15 m=1.5", "whole count"),
    ("X1 outp outn src vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=2.6 l=0.15 mult=2", "differs from m"),
    ("X1 w=2.6 l=0.15", "names no model"),
    ("X0 src vss vss sky130_fd_pr__res_high_po_5p73 l=0.78", "named twice"),
    ("X1 src vss vss sky130_fd_pr__res_high_po_5p73 l=0.78 m=2", "carries a multiplier"),
    ("X1 outp x sky130_fd_pr__cap_mim_m3_1 l=5.5 =5.5", "not a key=value"),
    ("Cw0 outp outn", "two nets and a value"),
    ("Cw0 outp outn 0", "not positive"),
    ("Cw0 outp outn 1fF", "not a number"),
    ("Cw0 outp outn 1e-15e3", "not a number"),
    ("Cw0 outp outn nan", "not finite"),
    (".subckt other a b", "a second .subckt"),
    (".ends other", "does not end kartank_core"),
])
def test_garbled_line_fails_naming_its_number(kit, line, fault):
    text = header() + FINGER + "\n" + line + "\n.ends kartank_core\n"
    with pytest.raises(ExtractError, match=rf"line 4: .*{re.escape(fault)}"):
        extract.parse(text, kit)


@pytest.mark.parametrize("text, fault", [
    (FINGER + "\n" + header() + ".ends kartank_core\n", "line 1: .* lies outside the subcircuit"),
    (header() + FINGER + "\n.ends kartank_core\n.end\n", "line 5: .* lies outside the subcircuit"),
    (header() + FINGER + "\n", "has no .ends"),
    ("* title only\n", "no .subckt"),
    (header("outp outp") + FINGER + "\n.ends\n", "port is listed twice"),
    ("+ w=2.6\n", "line 1: a continuation with no line"),
    ("* title\n+ w=2.6\n", "line 2: a continuation with no line"),
    (header("outp outn w=1") + FINGER + "\n.ends\n", "line 2: a subcircuit parameter"),
])
def test_garbled_netlist_fails(kit, text, fault):
    with pytest.raises(ExtractError, match=fault):
        extract.parse(text, kit)


def test_missing_netlist_fails(kit, tmp_path):
    with pytest.raises(ExtractError, match="no netlist at"):
        extract.read(tmp_path / "kartank_core.spice", kit)


@pytest.mark.parametrize("text", ["", " \n\n"])
def test_empty_netlist_fails(kit, tmp_path, text):
    path = tmp_path / "kartank_core.spice"
    path.write_text(text)
    with pytest.raises(ExtractError, match="is empty"):
        extract.read(path, kit)


def test_netlist_without_devices_fails(kit):
    with pytest.raises(ExtractError, match="holds no devices"):
        extract.read(CASES / "extract_empty.spice", kit)


# MERGING

@pytest.fixture(scope="module")
def fingers(kit):
    full = extract.read(CASES / "extract_fingers.spice", kit)
    return full, extract.merge(full)


def test_parallel_fingers_merge_into_one_instance_each(fingers):
    full, merged = fingers
    assert [(mos.name, mos.m) for mos in merged.mos] == [("X0", 3), ("X3", 2), ("X5", 2), ("X7", 2), ("X9", 1),
                                                         ("X10", 1), ("X11", 1)]
    assert len(full.mos) == sum(mos.m for mos in merged.mos)


def test_fingers_drawn_the_other_way_exchange_drain_and_source(fingers):
    by_name = {mos.name: mos for mos in fingers[1].mos}
    pair_a, pair_b, varactor, tail = by_name["X0"], by_name["X3"], by_name["X5"], by_name["X7"]
    assert (pair_a.drain, pair_a.source) == ("outp", "src")
    assert pair_a.diffusion == pytest.approx({"ad": 0.429, "pd": 2.93, "as": 1.612 / 3, "ps": 11.64 / 3})
    assert (pair_b.drain, pair_b.source) == ("src", "outn")
    assert pair_b.diffusion == pytest.approx({"ad": 0.806, "pd": 5.82, "as": 0.429, "ps": 2.93})
    assert varactor.diffusion == pytest.approx({"ad": 1.305 / 2, "pd": 9.87 / 2, "as": 0.435 / 2, "ps": 3.29 / 2})
    assert tail.diffusion == pytest.approx({"ad": 0.84245, "pd": 6.1, "as": 1.6849, "ps": 12.2})


def test_each_group_keeps_its_total_width(fingers):
    full, merged = fingers
    assert merged.total_w() == pytest.approx(full.total_w())
    assert full.total_w()[("sky130_fd_pr__pfet_01v8", 1.0, "ibias", "vdd", ("ctap", "vdd"))] == pytest.approx(15.62)


def test_other_length_model_or_finger_width_stays_apart(kit, fingers):
    lengths = sorted(mos.l for mos in fingers[1].mos if mos.gate == "ibias")
    assert lengths == [0.5, 1.0, 1.0]
    text = header() + FINGER + "\n" + FINGER.replace("X0", "X1").replace("nfet", "pfet") + "\n.ends\n"
    assert [mos.model for mos in extract.merge(extract.parse(text, kit)).mos] == [
        "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"]


def test_every_capacitor_resistor_and_mim_is_kept_as_a_line(fingers):
    full, merged = fingers
    assert merged.capacitors == full.capacitors
    assert merged.passives == full.passives


def test_merged_line_counts_fingers_with_m_and_mult(fingers):
    line = extract.mos_line(fingers[1].mos[0])
    assert line.startswith("X0 outp outn src vss sky130_fd_pr__nfet_01v8 ad=0.429 pd=2.93 ")
    assert line.endswith(" w=2.6 l=0.15 mult=3 m=3")


def test_merging_a_merged_netlist_changes_nothing(kit, fingers):
    full, merged = fingers
    text = extract.render(merged, full.ports, "merged")
    again = extract.merge(extract.parse(text, kit))
    assert extract.render(again, full.ports, "merged") == text


def test_merged_netlist_takes_the_schematic_port_order(fingers):
    full, merged = fingers
    order = ("vss", "vdd", "ibias", "en", "vtune", "ctap", "outn", "outp")
    assert f".subckt kartank_core {' '.join(order)}\n" in extract.render(merged, order, "merged")
    with pytest.raises(ExtractError, match="differ from the schematic"):
        extract.render(merged, order[1:], "merged")


def test_schematic_ports_need_one_subckt_line(tmp_path):
    path = tmp_path / "kartank_core.spice"
    with pytest.raises(ExtractError, match="no schematic"):
        extract.schematic_ports(path)
    path.write_text("* no subcircuit\n")
    with pytest.raises(ExtractError, match="0 .subckt lines"):
        extract.schematic_ports(path)


# SIGNOFF EXTRACT

@pytest.mark.parametrize("kit_name", ["nokit", "ihp"])
def test_kit_without_merged_extraction_is_refused(kit_name, tmp_path):
    with pytest.raises(ExtractError, match=f"no merged extraction for kit {kit_name}"):
        extract.extract(kit_name, tmp_path)


def test_cli_refuses_a_kit_without_merged_extraction(tmp_path, capsys):
    assert main(["extract", "--kit", "ihp", "--out", str(tmp_path)]) == 1
    assert "no merged extraction for kit ihp" in capsys.readouterr().err


def test_missing_signoff_fails(builds, tmp_path, monkeypatch):
    schematic, _, _ = builds("sky130")
    root = project_root(tmp_path / "root", schematic.parent.parent)
    monkeypatch.setenv("PATH", "")
    with pytest.raises(ExtractError, match="signoff not found"):
        extract.extract("sky130", root / "build", root)


@pytest.fixture(scope="module")
def extraction(builds, tmp_path_factory):
    schematic, _, _ = builds("sky130")
    root = project_root(tmp_path_factory.mktemp("extract_root"), schematic.parent.parent)
    return extract.extract("sky130", root / "build", root), schematic


def test_core_extraction_keeps_capacitors_and_widths(kit, extraction):
    done, schematic = extraction
    full, merged = extract.read(done.full, kit), extract.read(done.merged, kit)
    assert merged.ports == extract.schematic_ports(schematic)
    assert merged.capacitors == full.capacitors
    assert done.wiring_ff == pytest.approx(sum(c.farads for c in full.capacitors) * 1e15)
    assert merged.passives == full.passives
    assert merged.total_w() == pytest.approx(full.total_w())
    assert len(merged.mos) == len(full.total_w()) < len(full.mos) == done.fingers


def copy_build(builds, folder: Path, drop: str) -> Path:
    """The SKY130 core's GDS with its schematic less the lines that start with drop."""
    schematic, gds, _ = builds("sky130")
    build = folder / "build"
    (build / "sky130").mkdir(parents=True)
    shutil.copy(gds, build / "sky130" / gds.name)
    lines = [line for line in schematic.read_text().splitlines() if not (drop and line.startswith(drop))]
    (build / "sky130" / schematic.name).write_text("\n".join(lines) + "\n")
    return build


def test_layout_that_fails_lvs_leaves_no_netlist(builds, tmp_path, capsys):
    build = copy_build(builds, tmp_path, "XMEN ")
    root = project_root(tmp_path / "root", build)
    stale = extract.outputs(build, "sky130")
    for path in stale:
        path.write_text("stale\n")
    assert extract.command(["sky130"], root / "build", root) == extract.MISMATCH_STATUS
    assert not any(path.exists() for path in stale)
    assert "does not match the schematic" in capsys.readouterr().err
    with pytest.raises(LayoutMismatch):
        extract.extract("sky130", root / "build", root)


def test_failed_extraction_of_a_good_layout_is_an_error(builds, tmp_path, capsys):
    build = copy_build(builds, tmp_path, "")
    (build / "sky130" / "kartank_core.gds").unlink()
    root = project_root(tmp_path / "root", build)
    assert extract.command(["sky130"], root / "build", root) == 1
    assert "there is no file build/sky130/kartank_core.gds" in capsys.readouterr().err


# MERGED AGAINST FULL IN SIMULATION

def bench_lines(kit, design, netlist: Path) -> list[str]:
    """The oscillator at POINT around one core netlist: the spiral model, the loads, vtune through 10 kohm
    with 100 pF, band bits at CODE, en on vdd and the reference current sunk from ibias."""
    ports = extract.schematic_ports(netlist)
    nodes = []
    for port in ports:
        if not (BAND.fullmatch(port) or port in NODES):
            pytest.fail(f"no bench node for the core's port {port}")
        nodes.append(port if BAND.fullmatch(port) else NODES[port])
    lines = [
        check_decks.model_lines(kit, POINT),
        spice.corner_header(POINT.metal, POINT.metal).strip(),
        spiral.subcircuit(design.spiral, kit).strip(),
        f'.include "{netlist.resolve()}"',
        f".temp {POINT.temp_c:g}",
        f"Vdd vdd 0 {POINT.vdd:g}",
        "Iref ibias 0 dc 0.1m",
        "Xcoil outp outn ctap kartank_spiral_model",
        f"Cloadp outp 0 {LOAD_F:g}",
        f"Cloadn outn 0 {LOAD_F:g}",
        f"Xcore {' '.join(nodes)} kartank_core",
    ]
    if "vtune" in ports:
        lines += [f"Vtune tune 0 {VTUNE_V:g}", "Rtune tune vtune 10k", "Ctune vtune 0 100p"]
    for port in ports:
        if BAND.fullmatch(port):
            bit = int(BAND.fullmatch(port).group(1))
            lines.append(f"V{port} {port} 0 {POINT.vdd if CODE >> bit & 1 else 0:g}")
    return lines


def resonance_hz(kit, design, netlist: Path) -> float:
    deck = ["* kartank_core merged against full, tank ac", *bench_lines(kit, design, netlist),
            "Iin outn outp dc 0 ac 1",
            ".control", "set num_threads=1", "ac lin 4001 1g 8g",
            "let zr = real(v(outp) - v(outn))", "let zi = imag(v(outp) - v(outn))", "let fr = real(frequency)",
            "echo series f $&fr", "echo series zr $&zr", "echo series zi $&zi", "quit", ".endc", ".end"]
    output = spice.run("\n".join(deck) + "\n", kit, "tank_ac", timeout_s=600)
    return check_decks.resonance(check_decks.read_series(output))[0]


def oscillation(kit, design, netlist: Path, stop_ns: float, start_ns: float, cycles: int = 20) -> dict[str, float]:
    """Differential amplitude and frequency from start_ns on, after a kick of 0.5 pC across the tank."""
    deck = ["* kartank_core merged against full, oscillator", *bench_lines(kit, design, netlist),
            "Ikick outn outp pulse(0 5m 0 10p 10p 100p 1)",
            ".control", "set num_threads=1", f"tran 2p {stop_ns:g}n 0 2p", "let vd = v(outp) - v(outn)",
            f"meas tran diff_max max vd from={start_ns:g}n to={stop_ns:g}n",
            f"meas tran diff_min min vd from={start_ns:g}n to={stop_ns:g}n",
            f"meas tran cross_first when vd=0 rise=1 from={start_ns:g}n",
            f"meas tran cross_last when vd=0 rise={cycles + 1} from={start_ns:g}n",
            "let amplitude = (diff_max - diff_min) / 2", f"let frequency = {cycles} / (cross_last - cross_first)",
            "print amplitude frequency", "quit", ".endc", ".end"]
    output = spice.run("\n".join(deck) + "\n", kit, "oscillator", timeout_s=1200)
    return spice.printed(output, ["amplitude", "frequency"])


@pytest.fixture(scope="module")
def design(kit, sized):
    return sized(kit).evaluation.design


def test_merged_core_resonates_with_the_full_one(kit, design, extraction):
    done, _ = extraction
    full, merged = resonance_hz(kit, design, done.full), resonance_hz(kit, design, done.merged)
    assert merged == pytest.approx(full, rel=1e-3)


def test_merged_core_oscillates_with_the_full_one(kit, design, extraction):
    done, _ = extraction
    full = oscillation(kit, design, done.full, 25, 15, 15)
    merged = oscillation(kit, design, done.merged, 25, 15, 15)
    assert full["amplitude"] > 0.1
    assert merged["frequency"] == pytest.approx(full["frequency"], rel=1e-3)
    assert merged["amplitude"] == pytest.approx(full["amplitude"], rel=1e-2)


# MISMATCH

def mismatch_deck(kit, full_text: str, merged_text: str) -> str:
    """Drain currents of the case's finger groups, of the merged groups and of one finger of each, over
    SAMPLES draws of the kit's mismatch (tt_mm)."""
    names = ("full_n", "merged_n", "one_n", "full_p", "merged_p", "one_p")
    lines = [
        "* kartank merged fingers against fingers, mismatch",
        f'.lib "{kit.model_lib}" tt_mm',
        full_text, merged_text,
        "Vdd vdd 0 1.8", "Vgn gn 0 0.9", "Vgp gp 0 0.6",
        *(f"V{name} d_{name} 0 0.9" for name in names),
        "Xfull d_full_n gn d_full_p gp vdd 0 full_groups",
        "Xmerged d_merged_n gn d_merged_p gp vdd 0 merged_groups",
        f"Xone_n d_one_n gn 0 0 {kit.devices['nmos']} w=2.6 l=0.15",
        f"Xone_p d_one_p gp vdd vdd {kit.devices['pmos']} w=5.81 l=1",
        ".control", "set num_threads=1",
        *(f"let {name} = vector({SAMPLES})" for name in names),
        "let k = 0",
        f"while k < {SAMPLES}",
        "op",
        *(f"let {name}[k] = abs(i(v{name}))" for name in names),
        "mc_source",
        "let k = k + 1",
        "end",
        *(f"echo series {name} $&{name}" for name in names),
        "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def spread(values: np.ndarray) -> float:
    return float(np.std(values, ddof=1) / np.mean(values))


def test_merged_fingers_spread_like_fingers_in_parallel(kit):
    full = extract.read(CASES / "extract_mismatch.spice", kit)
    merged = replace(extract.merge(full), cell="merged_groups")
    full_text = (CASES / "extract_mismatch.spice").read_text().replace("finger_groups", "full_groups")
    deck = mismatch_deck(kit, full_text, extract.render(merged, full.ports, "merged_groups"))
    output = spice.run(deck, kit, "mismatch", timeout_s=1200)
    names = ("full_n", "merged_n", "one_n", "full_p", "merged_p", "one_p")
    currents = check_decks.read_series(output, names)
    assert {len(values) for values in currents.values()} == {SAMPLES}
    for kind in ("n", "p"):
        fingers, one = spread(currents[f"full_{kind}"]), spread(currents[f"one_{kind}"])
        assert np.mean(currents[f"merged_{kind}"]) == pytest.approx(np.mean(currents[f"full_{kind}"]), rel=0.01)
        assert spread(currents[f"merged_{kind}"]) == pytest.approx(fingers, rel=SPREAD_TOLERANCE)
        # eight fingers in parallel spread as one finger over sqrt(8), which shows the mismatch is drawn
        assert one / fingers == pytest.approx(np.sqrt(8), rel=0.25)
