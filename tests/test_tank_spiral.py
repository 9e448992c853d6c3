import math
from pathlib import Path

import pytest

from kartank import spice, spiral, tank
from kartank.kits import KITS, load_kit
from kartank.tank import Tank

SPIRALS = Path(__file__).resolve().parent.parent / "params" / "spiral.toml"
TOTAL_F = {"sky130": 0.68e-12, "ihp": 0.85e-12}     # the plan's tank capacitance
TEMP_C = 125.0
OFFSET_HZ = 1e6


def db(ratio: float) -> float:
    return 10 * math.log10(ratio)


def spiral_tank(name: str) -> tuple:
    """The plan's spiral closed by an ideal capacitor to the plan's tank capacitance, typical metal."""
    kit = load_kit(name)
    loaded = spiral.load_spiral(SPIRALS, name)
    own = spiral.capacitance(loaded, kit).differential_f
    model = Tank(inductance_h=spiral.inductance(loaded.geometry),
                 series_ohm=spiral.series_resistance(loaded, kit, 0, TEMP_C),
                 capacitance_f=TOTAL_F[name])
    return kit, loaded, model, TOTAL_F[name] - own


def noise_deck(kit, loaded, model: Tank, added_f: float) -> str:
    f0 = tank.resonance_hz(model)
    return (
        "kartank spiral tank noise\n" + spice.corner_header(0, 0) + spiral.subcircuit(loaded, kit)
        + f"X1 la lb lc kartank_spiral_model\nVlc lc 0 0\nCtank la lb {added_f:.12e}\nIin lb la dc 0 ac 1\n"
        + f".temp {TEMP_C:g}\n.control\nset numdgt=12\n"
        + f"noise v(la, lb) Iin lin 2 {f0:.12e} {f0 + OFFSET_HZ:.12e}\nsetplot noise1\n"
        + "let d_centre = onoise_spectrum[0]\nlet d_above = onoise_spectrum[1]\nprint d_centre d_above\n"
        + ".endc\n.end\n")


@pytest.fixture(scope="module", params=KITS)
def simulated(request):
    kit, loaded, model, added = spiral_tank(request.param)
    output = spice.run(noise_deck(kit, loaded, model, added), name=f"spiral_tank_{request.param}")
    return model, spice.printed(output, ["d_centre", "d_above"])


def test_spiral_tank_noise_against_the_model(simulated):
    model, values = simulated
    f0 = tank.resonance_hz(model)
    for name, frequency in (("d_centre", f0), ("d_above", f0 + OFFSET_HZ)):
        density = tank.noise_density(model, frequency, TEMP_C)
        assert abs(db(values[name] ** 2 / density)) < 0.25, name


def test_spiral_tank_reads_4ktrp_at_1mhz(simulated):
    model, values = simulated
    rp = tank.parallel_resistance(model)
    kelvin = TEMP_C + 273.15
    assert db(values["d_above"] ** 2 / (4 * 1.380649e-23 * kelvin * rp)) == pytest.approx(0, abs=0.25)
