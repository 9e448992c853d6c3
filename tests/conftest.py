import re
from pathlib import Path

import pytest

from kartank.cli import build
from kartank.kits import load_kit, pdk_root
from kartank.params import load_params

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "params" / "core.toml"
KIT_FIXTURES = {"sky130": "kit", "ihp": "ihp_kit"}


@pytest.fixture(scope="session")
def kit():
    return load_kit("sky130")


@pytest.fixture(scope="session")
def params(kit):
    return load_params(COMMITTED, kit)


@pytest.fixture(scope="session")
def ihp_kit():
    return load_kit("ihp")


@pytest.fixture(scope="session")
def ihp_params(ihp_kit):
    return load_params(COMMITTED, ihp_kit)


# EITHER KIT

@pytest.fixture(scope="session", params=list(KIT_FIXTURES))
def any_kit(request):
    return request.getfixturevalue(KIT_FIXTURES[request.param])


@pytest.fixture(scope="session")
def any_params(any_kit):
    return load_params(COMMITTED, any_kit)


# BUILDS OF THE COMMITTED PARAMETERS

@pytest.fixture(scope="session")
def builds(tmp_path_factory):
    """Schematic, GDS and LEF of a kit's core by kit name, each built once per session on first use."""
    done = {}

    def get(name: str) -> list[Path]:
        if name not in done:
            done[name] = build(name, COMMITTED, tmp_path_factory.mktemp(f"build_{name}"))
        return done[name]
    return get


# KITS WITH ONE FILE EDITED OR MISSING

def make_fake_kit(tmp_path: Path, folder: str, files: dict[str, str], **edits) -> Path:
    """A PDK root whose kit `folder` links every file of `files` to the real kit, except those named in
    `edits`: None leaves the file out, a function writes the edited text in its place."""
    for key, relative in files.items():
        original = pdk_root() / folder / relative
        target = tmp_path / folder / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        if key not in edits:
            target.symlink_to(original)
        elif edits[key] is not None:
            target.write_text(edits[key](original.read_text()))
    return tmp_path


def drop_line(pattern: str):
    """An edit for make_fake_kit that removes every line matching pattern."""
    return lambda text: "\n".join(line for line in text.splitlines() if not re.search(pattern, line))


# DEVICE TABLES AT TT, 27 C

@pytest.fixture(scope="session")
def typical(tmp_path_factory):
    """Every kind of a kit's device tables at tt, 27 C, built once per session."""
    from kartank import tables

    folder = tmp_path_factory.getbasetemp() / "kartank_tables"
    done = {}

    def get(kit):
        if kit.name not in done:
            done[kit.name] = tables.build_tables(kit, ("tt",), (27,), folder, jobs=2)
        return done[kit.name]
    return get


# DEVICE TABLES AT EVERY CORNER AND THE SIZED DESIGN

@pytest.fixture(scope="session")
def all_tables():
    """Every table of a kit, built into the project's build folder or reused from it, as `make tables`
    leaves them."""
    from kartank import tables

    done = {}

    def get(kit):
        if kit.name not in done:
            done[kit.name] = tables.build_tables(kit, folder=ROOT / "build", jobs=2)
        return done[kit.name]
    return get


@pytest.fixture(scope="session")
def sized(all_tables):
    """The engine's design of the default specification for a kit, sized once per session."""
    from kartank import sizing, spiral, wiring
    from kartank.spec import load_spec

    done = {}

    def get(kit):
        if kit.name not in done:
            spec = load_spec(ROOT / "specs" / "ism_2g4.toml", kit.name)
            base = spiral.load_spiral(ROOT / "params" / "spiral.toml", kit.name)
            done[kit.name] = sizing.size(kit, all_tables(kit), spec, base,
                                         wiring.load(ROOT / "params" / "wiring.toml", kit.name))
        return done[kit.name]
    return get
