from pathlib import Path

import pytest

from kartank.kits import load_kit
from kartank.params import load_params

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "params" / "core.toml"


@pytest.fixture(scope="session")
def kit():
    return load_kit("sky130")


@pytest.fixture(scope="session")
def params(kit):
    return load_params(COMMITTED, kit)
