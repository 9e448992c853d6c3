from dataclasses import replace
from pathlib import Path

import pytest

from kartank.bias import (
    HEADROOM_MIN_V,
    VALUES,
    BiasError,
    OperatingPoint,
    headroom_margin,
    operating_point,
    pair_gm,
    parse_output,
)
from kartank.kits import KitError

COMMITTED = Path(__file__).parent.parent / "params" / "core.toml"
ENABLE_DROP_MAX_V = 0.05
MIRROR_ERROR_MAX = 0.03




# COMMITTED SIZING
@pytest.fixture(scope="module")
def hot(any_kit, any_params):
    return operating_point(any_kit, any_params, "ss", 125, any_kit.supply.minimum)


def test_start_margin_hot_slow_low_supply(any_params, hot):
    assert hot.gm_rp >= any_params.gm_rp_min
    assert hot.pair_gm >= any_params.gm_min_s
    assert hot.enable_drop <= ENABLE_DROP_MAX_V


def test_headroom_hot_slow_low_supply(hot):
    assert hot.headroom_margin >= HEADROOM_MIN_V


def test_headroom_cold_slow_low_supply(any_kit, any_params):
    assert headroom_margin(any_kit, any_params, "ss", -40, any_kit.supply.minimum) >= HEADROOM_MIN_V


def test_mirror_current_typical(any_kit, any_params):
    point = operating_point(any_kit, any_params, "tt", 27, any_kit.supply.nominal)
    assert point.tail_current_ma == pytest.approx(any_params.itail_ma, rel=MIRROR_ERROR_MAX)
    assert point.tail_vsd > point.tail_vdsat


def test_quarter_width_pair_misses_start_margin(any_kit, any_params):
    pair = any_params.pair
    quarter = replace(any_params, pair=replace(pair, finger_w_um=pair.finger_w_um / 4))
    gm = pair_gm(any_kit, quarter, "ss", 125, any_kit.supply.minimum)
    assert gm * quarter.rp_ohm < any_params.gm_rp_min


@pytest.mark.parametrize("source_v", [0.0, 0.1])
def test_headroom_margin_arithmetic(source_v):
    point = OperatingPoint(
        process="ss", temp=-40, vdd=1.62, pair_vgs=0.9, pair_gm=0.01, source_v=source_v, gm_rp=4.5, ref_vsg=1.3,
        tail_vdsat=0.25, tail_vsd=0.72 - source_v, tail_current_ma=2.45, enable_drop=0.03,
    )
    assert point.headroom_margin == pytest.approx(1.62 - 0.9 - source_v - 0.25)


def test_source_voltage_is_the_tail_current_through_rs(kit, params):
    """The operating point's source voltage against I Rs from the kit's own resistor at ss, 125 C."""
    point = operating_point(kit, params, "ss", 125, kit.supply.minimum)
    source = params.source_resistor
    rs = kit.extras["poly_resistor"].resistance(source.l_um, source.segments, 1, "ss", 125)
    assert point.source_v == pytest.approx(params.itail_ma * 1e-3 * rs, rel=1e-3)


# FAULTS
def test_missing_ngspice_fails(kit, params, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(BiasError, match="ngspice not found"):
        operating_point(kit, params, "ss", 125, kit.supply.minimum)


def test_failing_ngspice_fails(kit, params):
    broken = replace(kit, devices={**kit.devices, "nmos": "nokit_nfet"})
    with pytest.raises(BiasError, match="exit code"):
        operating_point(broken, params, "ss", 125, kit.supply.minimum)


def test_unknown_kit_fails(kit, params):
    with pytest.raises(KitError, match="nokit"):
        operating_point(replace(kit, name="nokit"), params, "ss", 125, kit.supply.minimum)


def printed(values: dict[str, str]) -> str:
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def test_parse_reads_every_value():
    values = parse_output(printed({name: f"{k + 1}.0e-01" for k, name in enumerate(VALUES)}))
    assert values == {name: pytest.approx((k + 1) / 10) for k, name in enumerate(VALUES)}


@pytest.mark.parametrize("name", VALUES)
def test_value_not_printed_fails(name):
    text = printed({other: "1.0e-01" for other in VALUES if other != name})
    with pytest.raises(BiasError, match=f"no value for {name}"):
        parse_output(text)


@pytest.mark.parametrize("bad", ["nan", "inf", "-nan"])
def test_value_not_finite_fails(bad):
    text = printed({name: (bad if name == "pair_gm" else "1.0e-01") for name in VALUES})
    with pytest.raises(BiasError, match="pair_gm"):
        parse_output(text)
