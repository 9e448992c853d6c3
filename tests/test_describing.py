import numpy as np
import pytest

from kartank import sizing
from kartank.sizing import SizingError

AMPLITUDE_TOLERANCE_V = 1e-3
COMMON_TOLERANCE_V = 2e-3
PAIR = {"sky130": (25.68, 0.8e-3), "ihp": (11.68, 0.5e-3)}     # width a side (um), tail current (A)


@pytest.fixture(scope="module")
def pair_table(any_kit, typical):
    curve = typical(any_kit).mos("pair", any_kit.limits["nmos"].min_length, "tt", 27)
    width, current = PAIR[any_kit.name]
    return curve, width, current, sizing.Describing(curve, width, current)


def rp_for(table: sizing.Describing, amplitude_v: float) -> float:
    """The Rp at which the table's balance crosses zero at this amplitude."""
    table.reach(amplitude_v)
    return amplitude_v / float(np.interp(amplitude_v, table.amplitudes, table.current))


def swing_limit(table: sizing.Describing) -> float:
    """The amplitude where the pair's fundamental first falls to zero, which no Rp reaches."""
    table.reach(sizing.SWING_MAX_V)
    return float(table.amplitudes[np.argmax(table.current <= 0)])


@pytest.mark.parametrize("share", [0.25, 0.5, 0.75])
@pytest.mark.parametrize("fraction", [0.25, 0.5, 0.7, 0.9])
def test_table_agrees_with_the_direct_solve_between_its_nodes(any_kit, pair_table, fraction, share):
    curve, width, current, table = pair_table
    target = fraction * swing_limit(table)
    node = sizing.SMALL_SWING_V + round((target - sizing.SMALL_SWING_V) / sizing.SWING_STEP_V) * sizing.SWING_STEP_V
    rp = rp_for(table, node + share * sizing.SWING_STEP_V)
    vdd = any_kit.supply.nominal
    direct_a, direct_common = sizing.direct_amplitude(curve, width, current, rp, vdd)
    a, common = table(rp, vdd)
    assert abs(float(a) - direct_a) <= AMPLITUDE_TOLERANCE_V
    assert abs(float(common) - direct_common) <= COMMON_TOLERANCE_V


def test_below_the_start_the_table_gives_no_swing_and_the_resting_ctap(any_kit, pair_table):
    curve, width, current, table = pair_table
    op = curve.at_current(current / 2 / width)
    rp = 1.5 / (op["gm_s_per_um"] * width)                 # gm Rp = 1.5
    vdd = any_kit.supply.nominal
    a, common = table(rp, vdd)
    assert float(a) == 0.0 == sizing.direct_amplitude(curve, width, current, rp, vdd)[0]
    assert float(common) == pytest.approx(sizing.running_common_mode(curve, width, current, 0.0, vdd), abs=1e-4, rel=0)


def test_table_takes_an_array_of_rp_in_its_shape(any_kit, pair_table):
    *_, table = pair_table
    rp = np.array([[rp_for(table, 0.4), rp_for(table, 0.8)], [rp_for(table, 1.2), rp_for(table, 0.3)]])
    a, common = table(rp, any_kit.supply.nominal)
    assert a.shape == common.shape == (2, 2)
    assert a[0, 0] < a[0, 1] < a[1, 0] and a[1, 1] < a[0, 0]


@pytest.mark.parametrize("side, refused", [(-1, False), (1, True)])
def test_amplitude_just_past_the_solved_range_is_refused(pair_table, side, refused):
    """The solved range ends at SWING_RANGE vdd. The pairs of both kits stop short of it at their own
    supplies, so the case takes a supply whose range ends at half the pair's largest swing: 1% more Rp
    than that edge needs is refused, 1% less is answered."""
    *_, table = pair_table
    edge = swing_limit(table) / 2
    vdd = edge / sizing.SWING_RANGE
    rp = rp_for(table, edge) * (1 + side * 0.01)
    if refused:
        with pytest.raises(SizingError, match="past 4 vdd"):
            table(rp, vdd)
    else:
        a, _ = table(rp, vdd)
        assert 0.95 * edge < float(a) < edge


@pytest.mark.parametrize("end", ["low", "high"])
@pytest.mark.parametrize("side", [-1, 1])
def test_rp_just_past_the_amplitude_curve_is_refused(any_kit, pair_table, end, side):
    curve, width, current, table = pair_table
    low, high = rp_for(table, 0.3), rp_for(table, 0.9)
    solve = sizing.AmplitudeCurve(curve, width, current, any_kit.supply.nominal, low, high)
    edge = low if end == "low" else high
    outward = -1 if end == "low" else 1
    rp = edge * (1 + side * outward * 1e-6)
    if side > 0:
        with pytest.raises(SizingError, match="outside the solved"):
            solve(rp)
    else:
        assert float(solve(rp)[0]) > 0


def test_table_grows_only_as_far_as_its_lookups(any_kit, pair_table, monkeypatch):
    curve, width, current, full = pair_table
    monkeypatch.setattr(sizing, "SWING_CHUNK", 50)          # nodes to 0.5 V a chunk
    table = sizing.Describing(curve, width, current)
    assert len(table.amplitudes) == 50
    table(rp_for(full, 0.3), any_kit.supply.nominal)
    assert len(table.amplitudes) == 50
    far_v = 0.9 * swing_limit(full)
    a, common = table(rp_for(full, far_v), any_kit.supply.nominal)
    assert 50 < len(table.amplitudes) < len(table.nodes)
    expected = full(rp_for(full, far_v), any_kit.supply.nominal)
    assert (float(a), float(common)) == (float(expected[0]), float(expected[1]))


@pytest.mark.parametrize("rp", [0.0, -50.0, float("nan"), float("inf")])
def test_rp_that_is_not_a_positive_number_is_refused(any_kit, pair_table, rp):
    *_, table = pair_table
    with pytest.raises(SizingError, match="not a positive number"):
        table(rp, any_kit.supply.nominal)


def test_one_table_for_each_pair_and_current_on_a_curve(any_kit, pair_table):
    curve, width, current, _ = pair_table
    assert sizing.describing(curve, width, current) is sizing.describing(curve, width, current)
    assert sizing.describing(curve, width, current) is not sizing.describing(curve, width, current * 1.5)
