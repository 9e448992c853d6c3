import math
from dataclasses import replace

import pytest
from pytest import approx

from kartank import sizing, spiral, tank
from kartank.sizing import Banks, Design, Mirror, Pair, Point, PointFigures, Row, SizingError
from kartank.spec import load_spec
from conftest import ROOT

SPEC = ROOT / "specs" / "ism_2g4.toml"
SPIRALS = ROOT / "params" / "spiral.toml"


# WORST POINT
@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_takes_the_least_of_a_min_row_and_the_greatest_of_a_max_row(order):
    values = {"a": 2.5, "b": 3.5}
    ordered = {name: values[name] for name in order}
    assert sizing.worst(ordered, "min") == ("a", 2.5)
    assert sizing.worst(ordered, "max") == ("b", 3.5)


@pytest.mark.parametrize("values, sense, fault", [
    ({}, "min", "no values"),
    ({"a": float("nan")}, "min", "not a number"),
    ({"a": "3"}, "max", "not a number"),
    ({"a": 1.0}, "least", "neither min nor max"),
])
def test_worst_refuses_bad_input(values, sense, fault):
    with pytest.raises(SizingError, match=fault):
        sizing.worst(values, sense)


def test_an_infinite_figure_fails_its_row():
    assert not Row("phase_noise", math.inf, -105.0, "max", "p").passed
    assert not Row("amplitude", -math.inf, 440.0, "min", "p").passed


# ROWS JUST PAST EACH LIMIT
@pytest.fixture(scope="module")
def spec_and_design(kit):
    spec = load_spec(SPEC, "sky130")
    base = spiral.load_spiral(SPIRALS, "sky130")
    design = Design(base, 1.0, Pair(5.0, 2, 0.15), Mirror(4.0, 4, 1.0, 2, 20), Banks(100, 8.0, 10.0))
    return spec, design


def good_figures(spec) -> list[PointFigures]:
    return [PointFigures(point=point, vcm_op_v=0.8, vcm_run_v=0.7, headroom_v=0.4, gm_rp=4.0, rp_start_ohm=800.0,
                         rp_min_ohm=800.0, rp_max_ohm=1200.0, q_min=6.0, amplitude_min_v=0.6, amplitude_max_v=0.9,
                         stress_v=1.5, switch_trough_v=0.2, phase_noise_dbc=-115.0, startup_ns=30.0,
                         band_low_ghz=2.2, band_high_ghz=2.7, margin_low_pct=8.0, margin_high_pct=8.0,
                         margin_needed_pct=3.0, rfmode_pct=0.0, overlap=1.0)
            for point in sizing.points(spec)]


PUSHING = {"tt 27 C 1.8 V": 1.0, "ss 27 C 1.8 V": -2.0, "ff 27 C 1.8 V": 0.5}


def judged(kit, spec, design, point_name, **values):
    figures = good_figures(spec)
    for figure in figures:
        if figure.point.name == point_name:
            for name, value in values.items():
                setattr(figure, name, value)
    return {row.name: row for row in sizing.judge(kit, spec, design, figures, PUSHING)}


def test_good_figures_meet_every_row(kit, spec_and_design):
    spec, design = spec_and_design
    rows = judged(kit, spec, design, "none")
    assert all(row.passed for row in rows.values()), [row for row in rows.values() if not row.passed]


STEP = 1e-3
LIMITS = {      # figure -> (row, value at the limit, sense of the row, point it is judged at)
    "gm_rp": ("gm_rp", sizing.GM_RP_MIN, "min", "ss 125 C 1.62 V"),
    "headroom_v": ("headroom", sizing.HEADROOM_MIN_V, "min", "ss -40 C 1.62 V"),
    "overlap": ("code_overlap", sizing.OVERLAP_MIN, "min", "tt 125 C 1.98 V"),
    "stress_v": ("oxide_stress", 1.98 - sizing.STRESS_MARGIN_V, "max", "ff -40 C 1.98 V"),
    "amplitude_min_v": ("amplitude", 0.4 * sizing.AMPLITUDE_MARGIN, "min", "ss 125 C 1.62 V"),
    "phase_noise_dbc": ("phase_noise", -105.0, "max", "ss 125 C 1.98 V"),
    "switch_trough_v": ("switch_trough", sizing.SWITCH_TROUGH_MIN_V, "min", "ff -40 C 1.62 V"),
}


@pytest.mark.parametrize("figure", list(LIMITS))
@pytest.mark.parametrize("side", [-1, 1])
def test_row_just_past_its_limit(kit, spec_and_design, figure, side):
    spec, design = spec_and_design
    name, limit, sense, point = LIMITS[figure]
    value = limit + side * STEP
    row = judged(kit, spec, design, point, **{figure: value})[name]
    assert row.point == point
    assert row.passed == ((side > 0) == (sense == "min"))


@pytest.mark.parametrize("edge", ["low", "high"])
@pytest.mark.parametrize("side", [-1, 1])
def test_band_edge_just_past_the_needed_margin(kit, spec_and_design, edge, side):
    spec, design = spec_and_design
    margin = 4.0 + side * STEP
    reached = spec.band.low_ghz * (1 - margin / 100) if edge == "low" else spec.band.high_ghz * (1 + margin / 100)
    row = judged(kit, spec, design, "ff 125 C 1.62 V", margin_needed_pct=4.0,
                 **{f"margin_{edge}_pct": margin, f"band_{edge}_ghz": reached})[f"band_{edge}"]
    assert row.point == "ff 125 C 1.62 V"
    assert row.value == approx(reached, rel=1e-12, abs=0)
    assert row.passed == (side > 0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_band_row_takes_the_point_with_the_least_reach_past_its_margin(kit, spec_and_design, order):
    """Two points short of the low edge by unequal amounts, in either order: the row names the one further
    short, even where its margin is smaller."""
    spec, design = spec_and_design
    figures = good_figures(spec)
    chosen = [figures[2], figures[9]]
    cases = [(1.0, 2.0), (0.5, 3.0)]                # (margin reached, margin needed): short by 1.0 and 2.5
    for figure, (reached, needed) in zip([chosen[k] for k in order], cases):
        figure.margin_low_pct, figure.margin_needed_pct = reached, needed
        figure.band_low_ghz = spec.band.low_ghz * (1 - reached / 100)
    rows = {row.name: row for row in sizing.judge(kit, spec, design, figures, PUSHING)}
    assert rows["band_low"].point == [chosen[k] for k in order][1].point.name
    assert not rows["band_low"].passed


@pytest.mark.parametrize("side", [-1, 1])
def test_area_just_past_the_limit(kit, spec_and_design, side):
    spec, design = spec_and_design
    area_mm2 = sizing.area_um2(design.spiral) / 1e6
    limited = replace(spec, area_max_mm2=area_mm2 + side * STEP)
    row = judged(kit, limited, design, "none")["area"]
    assert row.passed == (side > 0)


@pytest.mark.parametrize("side", [-1, 1])
def test_current_just_past_the_limit(kit, spec_and_design, side):
    spec, design = spec_and_design
    limited = replace(spec, current_max_ma=design.current_ma + side * STEP)
    assert judged(kit, limited, design, "none")["core_current"].passed == (side > 0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_point_of_two_failing_points_in_either_order(kit, spec_and_design, order):
    spec, design = spec_and_design
    figures = good_figures(spec)
    chosen = [figures[3], figures[7]]
    for figure, value in zip([chosen[k] for k in order], (1.99, 2.05)):
        figure.stress_v = value
    rows = {row.name: row for row in sizing.judge(kit, spec, design, figures, PUSHING)}
    worst = [chosen[k] for k in order][1]
    assert rows["oxide_stress"].point == worst.point.name
    assert rows["oxide_stress"].value == 2.05


def test_pushing_row_takes_the_magnitude(kit, spec_and_design):
    spec, design = spec_and_design
    rows = {row.name: row for row in sizing.judge(kit, spec, design, good_figures(spec),
                                                   {"a": -21.0, "b": 5.0})}
    assert rows["pushing"].value == 21.0 and not rows["pushing"].passed


# KINDS, WORDING AND RANK OF THE ROWS
KIND_OF_ROW = {"band_low": "binding", "band_high": "binding", "code_overlap": "binding", "gm_rp": "binding",
               "headroom": "binding", "amplitude": "binding", "phase_noise": "binding", "core_current": "binding",
               "area": "binding", "oxide_stress": "own", "switch_trough": "own", "pushing": "stretch"}


def test_every_row_has_its_kind(kit, spec_and_design):
    spec, design = spec_and_design
    rows = judged(kit, spec, design, "none")
    assert {name: row.kind for name, row in rows.items()} == KIND_OF_ROW


def test_a_stretch_miss_reads_as_the_specification_names_it():
    row = Row("pushing", 23.4, 20.0, "max", "ss 27 C 1.2 V", " MHz/V", "stretch")
    assert row.describe() == "pushing: 23.4 MHz/V at ss 27 C 1.2 V, at most 20 MHz/V (stretch)"


def test_a_binding_miss_names_what_its_limit_holds():
    row = Row("amplitude", 336.4, 440.0, "min", "ss 125 C 1.08 V", " mV", about="400 mV and a 10% margin")
    assert row.describe() == "amplitude: 336.4 mV at ss 125 C 1.08 V, at least 440 mV (400 mV and a 10% margin)"


FAILING = {     # figure -> value that fails its row, at the point named in LIMITS (band at ff 125 C 1.62 V)
    "gm_rp": 2.0, "headroom_v": 0.01, "overlap": 0.1, "stress_v": 2.1, "amplitude_min_v": 0.3,
    "phase_noise_dbc": -100.0, "switch_trough_v": -0.5,
}


@pytest.mark.parametrize("figure", list(FAILING))
def test_each_miss_names_its_row_figure_unit_point_limit_and_kind(kit, spec_and_design, figure):
    spec, design = spec_and_design
    name, _, sense, point = LIMITS[figure]
    row = judged(kit, spec, design, point, **{figure: FAILING[figure]})[name]
    text = row.describe()
    bound = "at least" if sense == "min" else "at most"
    assert not row.passed
    assert text.startswith(f"{name}: {row.value:.4g}{row.unit} at {point}, {bound} {row.limit:.4g}{row.unit}")
    assert text.endswith(f" ({row.kind})") == (row.kind != "binding")


@pytest.mark.parametrize("edge", ["low", "high"])
def test_a_band_miss_names_the_edge_and_its_margin(kit, spec_and_design, edge):
    spec, design = spec_and_design
    reached = 2.39 if edge == "low" else 2.49
    figures = {f"margin_{edge}_pct": 0.4, f"band_{edge}_ghz": reached}
    row = judged(kit, spec, design, "ff 125 C 1.62 V", margin_needed_pct=2.5, **figures)[f"band_{edge}"]
    edge_ghz = spec.band.low_ghz if edge == "low" else spec.band.high_ghz
    needed = edge_ghz * (1 - 0.025) if edge == "low" else edge_ghz * (1 + 0.025)
    bound = "at most" if edge == "low" else "at least"
    joined = "less" if edge == "low" else "and"
    assert row.describe() == (f"band_{edge}: {reached:.4g} GHz at ff 125 C 1.62 V, {bound} {needed:.4g} GHz "
                              f"({edge_ghz:g} GHz {joined} a 2.50% margin)")


def test_core_current_and_area_misses_read_plainly(kit, spec_and_design):
    spec, design = spec_and_design
    rows = judged(kit, replace(spec, current_max_ma=0.5, area_max_mm2=0.01), design, "none")
    assert rows["core_current"].describe() == f"core_current: {design.current_ma:.4g} mA at every point, at most 0.5 mA"
    assert rows["area"].describe().startswith("area: ") and "at layout estimate, at most 0.01 mm2" in rows["area"].describe()


def evaluation_with(rows: list[Row]) -> sizing.Evaluation:
    return sizing.Evaluation(design=None, figures=[], rows=rows, pushing={}, doubt_pct=0.0)


BINDING_MISS = Row("amplitude", 430.0, 440.0, "min", "p", " mV")
OWN_MISS = Row("oxide_stress", 2.1, 1.98, "max", "p", " V", "own")
STRETCH_MISS = Row("pushing", 60.0, 20.0, "max", "p", " MHz/V", "stretch")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("better, worse", [
    ([OWN_MISS, STRETCH_MISS], [BINDING_MISS]),             # a binding miss ranks last, however small
    ([STRETCH_MISS], [OWN_MISS]),                           # an own miss ranks after a stretch miss
    ([replace(BINDING_MISS, value=435.0)], [BINDING_MISS]), # the nearer binding miss ranks first
])
def test_rank_orders_designs_by_binding_then_own_then_stretch_rows(order, better, worse):
    pair = [evaluation_with(better), evaluation_with(worse)]
    first, second = (pair[k] for k in order)
    assert (min(first, second, key=lambda e: e.rank).rows == better)


def test_a_design_that_does_not_oscillate_ranks_after_any_that_does():
    dead = Row("phase_noise", math.inf, -105.0, "max", "p", " dBc/Hz")
    assert dead.shortfall == math.inf
    assert evaluation_with([dead]).rank > evaluation_with([replace(dead, value=-60.0)]).rank


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_smaller_of_two_large_stretch_misses_ranks_first(order):
    near, far = replace(STRETCH_MISS, value=45.0), replace(STRETCH_MISS, value=61.0)
    pair = [evaluation_with([near]), evaluation_with([far])]
    assert min((pair[k] for k in order), key=lambda e: e.rank).rows == [near]


@pytest.mark.parametrize("side", [-1, 1])
def test_shortfall_just_past_the_limit(side):
    row = Row("amplitude", 440.0 + side * STEP, 440.0, "min", "p", " mV")
    assert (row.shortfall > 0) == (side < 0)
    assert row.shortfall == approx(STEP / 440.0 if side < 0 else 0.0, rel=1e-9, abs=0)


# TANK PARTS
def test_high_metal_corner_lowers_q_and_rp(any_kit):
    base = spiral.load_spiral(SPIRALS, any_kit.name)
    figures = {}
    for metal in (-1, 0, 1):
        coil = sizing.coil_at(base, any_kit, Point("tt", metal, 125.0, any_kit.supply.nominal))
        model = tank.Tank(coil.inductance_h, coil.series_ohm, 1e-12)
        figures[metal] = (tank.quality(model), tank.parallel_resistance(model))
    assert figures[1][0] < figures[0][0] < figures[-1][0]
    assert figures[1][1] < figures[0][1] < figures[-1][1]


def test_load_lowers_f0_by_its_share_of_the_capacitance(any_kit, typical):
    spec = load_spec(SPEC, any_kit.name)
    base = spiral.load_spiral(SPIRALS, any_kit.name)
    design = Design(base, 1.0, Pair(5.0, 2, any_kit.limits["nmos"].min_length),
                    Mirror(4.0, 4, max(d.l_um for d in sizing.mos_devices(any_kit) if d.role == "tail"), 2, 20),
                    Banks(40, 8.0, 10.0))
    point = Point("tt", 0, 27.0, any_kit.supply.nominal)
    devices = sizing.Devices.at(typical(any_kit), any_kit, point, design)
    coil = sizing.coil_at(base, any_kit, point)
    grids = {load: sizing.frequency_grid(any_kit, design, devices, coil, point, replace(spec, load_ff=load), 0.6, 0.0)
             for load in (0.0, 50.0)}
    added = grids[50.0]["c"] - grids[0.0]["c"]
    assert added == approx(25e-15, rel=1e-9, abs=0)
    share = grids[50.0]["f"] / grids[0.0]["f"] - 1
    expected = (1 / (1 + added / grids[0.0]["c"])) ** 0.5 - 1
    assert share == approx(expected, rel=0.02, abs=0)
    assert (share < -0.004).all()


def test_pair_current_hand_cases(kit, typical):
    curve = typical(kit).mos("pair", kit.limits["nmos"].min_length, "tt", 27)
    vgs = 0.9
    on = curve.at_vgs(vgs)
    assert sizing.pair_current(curve, 10.0, vgs, vgs) == approx(10 * on["id_a_per_um"], rel=1e-9, abs=0)
    assert sizing.pair_current(curve, 10.0, vgs, 0.0) == 0.0
    assert sizing.pair_current(curve, 10.0, vgs, -0.05) < 0


def test_small_swing_fundamental_by_hand(kit, typical):
    """A 1 mV swing leaves the pair linear. Each gate falls as its drain rises, so the differential current
    is (gm - gds) / 2 times the swing."""
    curve = typical(kit).mos("pair", kit.limits["nmos"].min_length, "tt", 27)
    width, current = 40.0, 1e-3
    op = curve.at_current(current / 2 / width)
    first, common = sizing.fundamental(curve, width, current, 1e-3, 1.8)
    assert first == approx((op["gm_s_per_um"] - op["gds_s_per_um"]) * width / 2 * 1e-3, rel=0.01, abs=0)
    assert common == approx(curve.at_current(current / 2 / width)["vgs_v"], abs=1e-3, rel=0)


def test_amplitude_is_zero_below_the_start(kit, typical):
    curve = typical(kit).mos("pair", kit.limits["nmos"].min_length, "tt", 27)
    op = curve.at_current(0.5e-3 / 40.0)
    below = 1.5 / (op["gm_s_per_um"] * 40.0)                # gm Rp = 1.5
    assert sizing.amplitude(curve, 40.0, 1e-3, below, 1.8)[0] == 0.0
    above = 6.0 / (op["gm_s_per_um"] * 40.0)
    assert sizing.amplitude(curve, 40.0, 1e-3, above, 1.8)[0] > 0.2


def test_spec_with_temperatures_off_the_tables_is_refused():
    spec = load_spec(SPEC, "ihp")
    with pytest.raises(SizingError, match="temperature.low_c"):
        sizing.points(replace(spec, temperature=replace(spec.temperature, low_c=-20.0)))


def test_ihp_spirals_keep_five_um_spaces_and_360_um(ihp_kit):
    spec = load_spec(SPEC, "ihp")
    candidates = sizing.spiral_candidates(spiral.load_spiral(SPIRALS, "ihp"), ihp_kit, spec)
    assert candidates
    assert all(item.geometry.space_um == 5.0 and item.geometry.outer_um <= 360.0 for _, item in candidates)
    assert all(sizing.area_um2(item) <= spec.area_max_mm2 * 1e6 for _, item in candidates)
    rps = [rp for rp, _ in candidates]
    assert rps == sorted(rps, reverse=True)
