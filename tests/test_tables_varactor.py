import dataclasses
import itertools
import math

import numpy as np
import pytest

from kartank import spice
from kartank import tables_varactor as tv
from kartank.kits import KitError
from kartank.table_errors import TableError

PROCESS = "tt"
TEMP_C = 27.0
OMEGA = 2 * math.pi * 2.44e9
PLAN_COMMON_MODE_V = {"sky130": 0.7, "ihp": 0.5}
OUTPUTS: dict[str, str] = {}


def near(value, rel):
    """Relative tolerance alone; pytest's default absolute tolerance of 1e-12 would pass any C in F."""
    return pytest.approx(value, rel=rel, abs=0)


def table_output(kit) -> str:
    """What ngspice printed for the kit's table at tt, 27 C, run once per session."""
    if kit.name not in OUTPUTS:
        OUTPUTS[kit.name] = spice.run(tv.deck(kit, PROCESS, TEMP_C), kit=kit, name=f"varactor_{kit.name}")
    return OUTPUTS[kit.name]


@pytest.fixture(scope="module")
def table(any_kit):
    return tv.parse(table_output(any_kit), any_kit, PROCESS, TEMP_C)


def values(data, name):
    return np.asarray(data[name], dtype=float)


def grid(data):
    return {name: axis for name, axis in data["axes"]}


def slice_at(data, name, tank_v, vdd=1.2):
    """One quantity against vtune at a common mode, and at vdd where the table has that axis."""
    axes = grid(data)
    j = axes["tank_v"].index(tank_v)
    array = values(data, name)
    return array[:, j, axes["vdd_v"].index(vdd)] if "vdd_v" in axes else array[:, j]


# DECK
def test_deck_sizes_and_loss_settings(kit, ihp_kit):
    sky130 = tv.deck(kit, PROCESS, TEMP_C)
    assert "XPLAIN vtune gplain vtune 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1" in sky130
    assert "XLOSS vtune gloss vtune 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1" in sky130
    assert "alter @m.xloss.msky130_fd_pr__nfet_01v8[acnqsmod] = 1" in sky130

    ihp = tv.deck(ihp_kit, PROCESS, TEMP_C)
    assert "XPLAIN vtune gplain vtune well sg13_lv_pmos w=10u l=0.13u ng=4 m=1 rfmode=0" in ihp
    assert "XLOSS vtune gloss vtune well sg13_lv_pmos w=10u l=0.13u ng=4 m=1 rfmode=1" in ihp
    assert "acnqsmod" not in ihp

    for text, models in ((sky130, kit.spice_models(PROCESS)), (ihp, ihp_kit.spice_models(PROCESS))):
        lines = text.splitlines()
        assert models in lines and ".temp 27" in lines
        assert lines[lines.index(".control") + 1] == "set num_threads=1"


def test_grid(kit, ihp_kit):
    sky130 = tv.axes(kit)
    assert list(sky130) == ["vtune_v", "tank_v"]
    assert len(sky130["vtune_v"]) == 21 and sky130["vtune_v"][-1] == 1.98
    assert np.allclose(np.diff(sky130["vtune_v"]), 0.099)
    assert sky130["tank_v"] == [round(0.1 * k, 1) for k in range(21)]

    ihp = tv.axes(ihp_kit)
    assert list(ihp) == ["vtune_v", "tank_v", "vdd_v"]
    assert len(ihp["vtune_v"]) == 25 and ihp["vtune_v"][-1] == 1.32
    assert np.allclose(np.diff(ihp["vtune_v"]), 0.055)
    assert ihp["tank_v"] == [round(0.05 * k, 2) for k in range(29)]
    assert ihp["vdd_v"] == [1.08, 1.2, 1.32]


def test_unknown_kit_refused(kit):
    other = dataclasses.replace(kit, name="nokit")
    with pytest.raises(KitError, match="nokit"):
        tv.deck(other, PROCESS, TEMP_C)
    with pytest.raises(KitError, match="nokit"):
        tv.parse("", other, PROCESS, TEMP_C)


# TABLE AT TT, 27 C
def test_table_fills_every_point(table):
    shape = tuple(len(axis) for _, axis in table["axes"])
    for name in tv.STORED:
        array = values(table, name)
        assert array.shape == shape
        assert np.all(np.isfinite(array)) and np.all(array > 0)
    summary = tv.span(table)
    assert 0 < summary["c_min_f"] < summary["c_max_f"] and 0 < summary["q_min"] < summary["q_max"]


def test_nqs_leaves_c_and_gives_finite_q(kit):
    data = tv.parse(table_output(kit), kit, PROCESS, TEMP_C)
    plain, loss = values(data, "c_f"), values(data, "c_loss_f")
    assert np.max(np.abs(loss / plain - 1)) < 0.01
    q, q_plain = values(data, "q"), values(data, "q_plain")
    assert np.all(np.isfinite(q)) and np.all(q > 0)
    assert np.all(q <= q_plain * 1.001)
    assert np.min(q / q_plain) < 0.1           # the channel resistance shows at the inversion edge


def test_ihp_rfmode_changes_c_and_gives_finite_q(ihp_kit):
    data = tv.parse(table_output(ihp_kit), ihp_kit, PROCESS, TEMP_C)
    plain = slice_at(data, "c_f", PLAN_COMMON_MODE_V["ihp"])
    loss = slice_at(data, "c_loss_f", PLAN_COMMON_MODE_V["ihp"])
    # The kit trial saw about 23% more C at vtune 0 with rfmode=1.
    assert 0.15 < loss[0] / plain[0] - 1 < 0.35
    q, q_plain = values(data, "q"), values(data, "q_plain")
    assert np.all(np.isfinite(q)) and np.all(q > 0)
    assert np.all(q < q_plain)


# TUNING SENSE
# The design review note, section "Tuning sense", ran other units at common modes 0.8 and 0.6 V:
# on SKY130 an accumulation cap_var_lvt (w 5, l 0.5), whose C falls from 21.39 to 4.26 fF, and on
# IHP an sg13_lv_pmos of w 5 um, l 0.5 um, ng 1 with its well on vdd, whose C rises from 8.53 to
# 30.00 fF over 0 to vdd. Only the direction and a bound on the ratio compare: the short channels
# here leave overlap a larger share of C, so their ratio must be smaller.
DESIGN_REVIEW = {"sky130": (21.39e-15, 4.26e-15), "ihp": (8.53e-15, 30.00e-15)}


def test_tuning_sense(table):
    kit = table["kit"]
    curve = slice_at(table, "c_f", PLAN_COMMON_MODE_V[kit])
    first, last = DESIGN_REVIEW[kit]
    steps = np.diff(curve)
    if kit == "sky130":
        assert first > last and curve[0] > curve[-1]
        assert np.all(steps < 1e-3 * curve[1:])
    else:
        assert first < last and curve[0] < curve[-1]
        assert np.all(steps > 0)
    ratio = max(curve) / min(curve)
    assert 1.2 < ratio < max(first, last) / min(first, last)


def test_ihp_deck_repeats_design_review_table(ihp_kit):
    """The design review's own IHP unit through this deck: C at vtune 0 and the ratio up to 1.2 V."""
    unit = tv.Unit("pmos", 5.0, 0.5, 1, "vdd", "rfmode=1")
    output = spice.run(tv.deck(ihp_kit, PROCESS, TEMP_C, unit), kit=ihp_kit, name="varactor_review")
    lookup = tv.VaractorTable(tv.parse(output, ihp_kit, PROCESS, TEMP_C, unit))
    low, high = (lookup.capacitance(vtune, 0.6, 1.2) for vtune in (0.0, 1.2))
    first, last = DESIGN_REVIEW["ihp"]
    assert low == near(first, rel=0.005)
    assert high / low == near(last / first, rel=0.01)


# SECOND CHECK
# Plain decks apart from the table's deck. C of the plain unit from a slow triangular gate ramp:
# the current at the common mode on the way up and down differs by 2 C dv/dt, and any DC gate
# current cancels. Q and C of the lossy unit from an ac current drive, the gate biased through
# 1 H: Y = 1/Z - 1/(j omega L).
RAMP_V = 0.02
RAMP_S = 2e-9
BIAS_H = 1.0
FREQUENCIES_HZ = (1.22e9, 2.44e9, 4.88e9)
CHECK_POINTS = {"sky130": (0.297, 0.7, None), "ihp": (0.99, 0.5, 1.2)}


def check_deck(kit, vtune, tank_v, vdd):
    if kit.name == "sky130":
        units = ["Xplain tune gp tune 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15",
                 "Xloss tune gl tune 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15"]
        setup = ["alter @m.xloss.msky130_fd_pr__nfet_01v8[acnqsmod] = 1"]
    else:
        units = ["Xplain tune gp tune well sg13_lv_pmos w=10u l=0.13u ng=4 rfmode=0",
                 "Xloss tune gl tune well sg13_lv_pmos w=10u l=0.13u ng=4 rfmode=1",
                 f"Vwell well 0 {vdd}"]
        setup = []
    low, high = tank_v - RAMP_V, tank_v + RAMP_V
    start = 1e-9
    lines = [
        "* varactor second check",
        kit.spice_models(PROCESS),
        ".temp 27",
        f"Vtune tune 0 {vtune}",
        f"Vramp gp 0 pwl(0 {low} {start} {low} {start + RAMP_S} {high} {start + 2 * RAMP_S} {low})",
        f"Vbias bias 0 {tank_v}",
        f"Lbias bias gl {BIAS_H}",
        "Idrive 0 gl dc 0 ac 1",
        *units,
        ".control",
        "set num_threads=1",
        *setup,
        f"tran 1p {start + 2 * RAMP_S} 0 1p",
        f"meas tran iup find i(vramp) at={start + RAMP_S / 2}",
        f"meas tran idown find i(vramp) at={start + 1.5 * RAMP_S}",
        f"let c_ramp = (idown - iup) / (2 * {2 * RAMP_V / RAMP_S})",
        "print c_ramp",
    ]
    for k, frequency in enumerate(FREQUENCIES_HZ):
        lines += [f"ac lin 1 {frequency} {frequency}", f"let zr{k} = real(v(gl))", f"let zi{k} = imag(v(gl))",
                  f"print zr{k} zi{k}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def test_second_check(table, any_kit):
    vtune, tank_v, vdd = CHECK_POINTS[any_kit.name]
    axes = grid(table)
    assert vtune in axes["vtune_v"] and tank_v in axes["tank_v"]
    output = spice.run(check_deck(any_kit, vtune, tank_v, vdd), kit=any_kit, name="varactor_check")
    printed = spice.printed(output, ["c_ramp", *(f"z{part}{k}" for k in range(3) for part in "ri")])
    lookup = tv.VaractorTable(table)

    assert printed["c_ramp"] == near(lookup.capacitance(vtune, tank_v, vdd), rel=0.02)
    for k, frequency in enumerate(FREQUENCIES_HZ):
        omega = 2 * math.pi * frequency
        y = 1 / complex(printed[f"zr{k}"], printed[f"zi{k}"]) - 1 / (1j * omega * BIAS_H)
        q = lookup.q(vtune, tank_v, vdd, frequency)
        assert y.imag / y.real == near(q, rel=0.01 if frequency == 2.44e9 else 0.02)
        if frequency == 2.44e9:
            assert y.imag / omega == near(lookup.capacitance_loss(vtune, tank_v, vdd), rel=0.01)
            assert (1 / y).real == near(lookup.resistance(vtune, tank_v, vdd), rel=0.01)


# PARSE
def synthetic(kit, process=PROCESS, temp_c=TEMP_C, g=1e-7, b=1e-5):
    """An output in the form the deck prints, one analysis line and one point line per grid point."""
    labels = [[f"{value:.3f}" for value in axis] for axis in tv.axes(kit).values()]
    lines = [f"VARACTOR_TABLE {kit.name} {process} {temp_c:g}"]
    for point in itertools.product(*labels):
        lines += [f"Doing analysis at TEMP = {temp_c:f} and TNOM = 27.000000",
                  f"VARACTOR_POINT {' '.join(point)} {g:.6g} {b:.6g} {g:.6g} {b:.6g}"]
    if kit.name == "sky130":
        lines.append("nqs = 1.000000e+00")
    return "\n".join(lines) + "\n"


def test_parse_series_rc_by_hand(any_kit):
    # 10 ohm in series with 10 fF at 2.44 GHz: Q = 1 / (omega R C) = 652.3
    y = 1 / (10 + 1 / (1j * OMEGA * 10e-15))
    data = tv.parse(synthetic(any_kit, g=y.real, b=y.imag), any_kit, PROCESS, TEMP_C)
    assert values(data, "r_ohm") == near(10, rel=1e-5)
    assert values(data, "q") == near(652.3, rel=1e-4)
    assert values(data, "c_f") == near(10e-15, rel=1e-5)


def first_point(text):
    return next(line for line in text.splitlines() if line.startswith("VARACTOR_POINT"))


def last_point(text):
    return [line for line in text.splitlines() if line.startswith("VARACTOR_POINT")][-1]


GARBLED = {
    "truncated": lambda text: text.replace(last_point(text) + "\n", ""),
    "point twice": lambda text: text + first_point(text) + "\n",
    "field missing": lambda text: text.replace(first_point(text), first_point(text).rsplit(" ", 1)[0]),
    "not a number": lambda text: text.replace(first_point(text), first_point(text).rsplit(" ", 1)[0] + " 1.0e-5x"),
    "not finite": lambda text: text.replace(first_point(text), first_point(text).rsplit(" ", 1)[0] + " nan"),
    "off the grid": lambda text: text.replace("VARACTOR_POINT 0.000 ", "VARACTOR_POINT 0.050 ", 1),
    "other process": lambda text: text.replace(f" {PROCESS} 27\n", " ss 27\n", 1),
    "no header": lambda text: "\n".join(line for line in text.splitlines() if "VARACTOR_TABLE" not in line),
    "other temperature": lambda text: text.replace("TEMP = 27.000000", "TEMP = 125.000000", 1),
    "no analysis": lambda text: text.replace("Doing analysis", "Did analysis"),
    "error line": lambda text: "Error: no such device or model name\n" + text,
    "negative capacitance": lambda text: text.replace(first_point(text),
                                                      first_point(text).replace(" 1e-05", " -1e-05")),
    "no loss": lambda text: text.replace(first_point(text), first_point(text).replace(" 1e-07", " 0", 1)),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_parse_refuses(any_kit, case):
    good = synthetic(any_kit)
    tv.parse(good, any_kit, PROCESS, TEMP_C)
    with pytest.raises(TableError):
        tv.parse(GARBLED[case](good), any_kit, PROCESS, TEMP_C)


@pytest.mark.parametrize("nqs", ["nqs = 0.000000e+00\n", ""])
def test_parse_refuses_sky130_without_nqs(kit, nqs):
    text = synthetic(kit).replace("nqs = 1.000000e+00\n", nqs)
    with pytest.raises(TableError, match="acnqsmod"):
        tv.parse(text, kit, PROCESS, TEMP_C)


def test_parse_refuses_cut_run(any_kit):
    output = table_output(any_kit)
    cut = output[:output.index(last_point(output))]
    with pytest.raises(TableError):
        tv.parse(cut, any_kit, PROCESS, TEMP_C)


# LOOKUP
def linear_table(kit):
    """C, R and Q linear in every axis, which PCHIP and the linear vdd step must repeat exactly."""
    axes = tv.axes(kit)
    mesh = np.meshgrid(*axes.values(), indexing="ij")
    vdd = mesh[2] if len(mesh) == 3 else 0.0
    c = 1e-15 * (5 - 2 * mesh[0] + 3 * mesh[1] + 0.5 * vdd)
    return {
        "kit": kit.name,
        "frequency_hz": 2.44e9,
        "axes": [[name, axis] for name, axis in axes.items()],
        "c_f": c.tolist(),
        "c_loss_f": (1.2 * c).tolist(),
        "r_ohm": (100 + 10 * mesh[0] - 5 * mesh[1] + 2 * vdd).tolist(),
        "q": (150 - 20 * mesh[0] + 10 * mesh[1] - 4 * vdd).tolist(),
    }


def test_lookup_between_points_by_hand(any_kit):
    lookup = tv.VaractorTable(linear_table(any_kit))
    vtune, tank_v, vdd = 0.4567, 0.5432, 1.1234
    extra = vdd if any_kit.name == "ihp" else 0.0
    assert lookup.capacitance(vtune, tank_v, vdd) == near(
        1e-15 * (5 - 2 * vtune + 3 * tank_v + 0.5 * extra), rel=1e-9)
    assert lookup.capacitance_loss(vtune, tank_v, vdd) == near(
        1.2e-15 * (5 - 2 * vtune + 3 * tank_v + 0.5 * extra), rel=1e-9)
    assert lookup.resistance(vtune, tank_v, vdd) == near(
        100 + 10 * vtune - 5 * tank_v + 2 * extra, rel=1e-9)
    q = 150 - 20 * vtune + 10 * tank_v - 4 * extra
    assert lookup.q(vtune, tank_v, vdd) == near(q, rel=1e-9)
    assert lookup.q(vtune, tank_v, vdd, 1.22e9) == near(2 * q, rel=1e-9)


def test_lookup_at_grid_points_is_the_table(table):
    lookup = tv.VaractorTable(table)
    axes = grid(table)
    c, q = values(table, "c_f"), values(table, "q")
    for i, j in ((0, 0), (3, 2), (len(axes["vtune_v"]) - 1, len(axes["tank_v"]) - 1)):
        point = (axes["vtune_v"][i], axes["tank_v"][j])
        if "vdd_v" in axes:
            assert lookup.capacitance(*point, 1.32) == near(c[i, j, 2], rel=1e-12)
            assert lookup.q(*point, 1.08) == near(q[i, j, 0], rel=1e-12)
        else:
            assert lookup.capacitance(*point) == near(c[i, j], rel=1e-12)
            assert lookup.q(*point) == near(q[i, j], rel=1e-12)


def edge_cases(name):
    top = {"sky130": 1.98, "ihp": 1.32}[name]
    modes = {"sky130": (0.0, 2.0), "ihp": (0.0, 1.4)}[name]
    cases = [
        ((0.0, modes[0]), "vtune_v", -0.001),
        ((top, modes[0]), "vtune_v", top + 0.001),
        ((0.5, modes[0]), "tank_v", modes[0] - 0.001),
        ((0.5, modes[1]), "tank_v", modes[1] + 0.001),
    ]
    if name == "ihp":
        cases += [((0.5, 0.5, 1.08), "vdd_v", 1.079), ((0.5, 0.5, 1.32), "vdd_v", 1.321)]
    return cases


@pytest.mark.parametrize("name", ["sky130", "ihp"])
def test_lookup_refuses_outside_grid(name, kit, ihp_kit):
    lookup = tv.VaractorTable(linear_table(kit if name == "sky130" else ihp_kit))
    for inside, axis, past in edge_cases(name):
        point = list(inside) + ([1.2] if name == "ihp" and len(inside) == 2 else [])
        lookup.capacitance(*point)
        k = ["vtune_v", "tank_v", "vdd_v"].index(axis)
        point[k] = past
        with pytest.raises(TableError, match=axis):
            lookup.capacitance(*point)


def test_lookup_vdd_rules(kit, ihp_kit):
    with pytest.raises(TableError, match="needs vdd"):
        tv.VaractorTable(linear_table(ihp_kit)).capacitance(0.5, 0.5)
    sky130 = tv.VaractorTable(linear_table(kit))
    assert sky130.capacitance(0.5, 0.7, 1.62) == sky130.capacitance(0.5, 0.7, 1.98) == sky130.capacitance(0.5, 0.7)


def test_lookup_refuses_bad_frequency(kit):
    lookup = tv.VaractorTable(linear_table(kit))
    for frequency in (0.0, -1e9, math.nan):
        with pytest.raises(TableError, match="frequency"):
            lookup.q(0.5, 0.7, None, frequency)


def too_few_modes(data):
    data["axes"][1][1] = data["axes"][1][1][:3]
    for name in tv.QUANTITIES:
        data[name] = [row[:3] for row in data[name]]


BAD_TABLES = {
    "three common modes": too_few_modes,
    "axis names": lambda data: data["axes"][0].__setitem__(0, "vgate_v"),
    "axis not rising": lambda data: data["axes"][1].__setitem__(1, list(reversed(data["axes"][1][1]))),
    "shape": lambda data: data.__setitem__("q", data["q"][:-1]),
    "not finite": lambda data: data["c_f"][0].__setitem__(0, math.nan),
    "missing quantity": lambda data: data.pop("r_ohm"),
    "no frequency": lambda data: data.pop("frequency_hz"),
}


@pytest.mark.parametrize("case", list(BAD_TABLES))
def test_lookup_refuses_garbled_table(kit, case):
    data = linear_table(kit)
    BAD_TABLES[case](data)
    with pytest.raises(TableError):
        tv.VaractorTable(data)


# SPAN
@pytest.mark.parametrize("order", [1, -1])
def test_span_picks_least_and_greatest(order):
    c = [[3e-15, 1e-15], [4e-15, 2e-15]]
    q = [[20.0, 90.0], [10.0, 40.0]]
    flip = (lambda rows: [row[::-1] for row in rows[::-1]]) if order < 0 else (lambda rows: rows)
    summary = tv.span({"c_f": flip(c), "q": flip(q)})
    assert summary == {"c_min_f": 1e-15, "c_max_f": 4e-15, "q_min": 10.0, "q_max": 90.0}


@pytest.mark.parametrize("data", [
    {"c_f": [[1e-15, math.nan]], "q": [[10.0, 20.0]]},
    {"c_f": [[1e-15, 2e-15]]},
    {"c_f": [[1e-15, 2e-15]], "q": [[10.0, 0.0]]},
    {"c_f": [], "q": [[10.0]]},
    {"c_f": [["a", 2e-15]], "q": [[10.0, 20.0]]},
])
def test_span_refuses_garbled(data):
    with pytest.raises(TableError):
        tv.span(data)
