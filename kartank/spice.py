from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from kartank.kits import Kit

TIMEOUT_S = 120
METAL_CORNERS = (-1, 0, 1)      # metal_res and metal_cap: low, typical, high
PRINTED = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
CAUSE = re.compile(r"error|unknown|undefined|can't|cannot|not found", re.I)    # lines that name a failure


class SpiceError(RuntimeError):
    """ngspice is missing, failed, ran too long, or did not print a value."""


def corner_header(metal_res: int, metal_cap: int) -> str:
    """The global parameters that signoff sets from a locked corner, for own decks."""
    for name, value in (("metal_res", metal_res), ("metal_cap", metal_cap)):
        if isinstance(value, bool) or value not in METAL_CORNERS:
            raise SpiceError(f"{name} must be -1, 0 or 1, not {value!r}")
    return f".param metal_res={metal_res} metal_cap={metal_cap}\n"


def run(deck: str, kit: Kit | None = None, name: str = "deck", folder: Path | None = None,
        timeout_s: float = TIMEOUT_S) -> str:
    """Run one deck in batch mode on one thread and return what ngspice printed. The run folder is
    temporary unless given, and holds a .spiceinit with the kit's lines."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise SpiceError("ngspice not found on PATH")
    if folder is not None:
        folder.mkdir(parents=True, exist_ok=True)
        return _run(binary, deck, kit, name, folder, timeout_s)
    with tempfile.TemporaryDirectory(prefix=f"kartank_{name}_") as scratch:
        return _run(binary, deck, kit, name, Path(scratch), timeout_s)


def _run(binary: str, deck: str, kit: Kit | None, name: str, folder: Path, timeout_s: float) -> str:
    init = kit.spice_init if kit is not None else ""
    (folder / ".spiceinit").write_text(f"{init}\nset num_threads=1\nset rndseed=1\n")
    (folder / f"{name}.sp").write_text(deck)
    env = {**os.environ, **(kit.spice_env if kit is not None else {})}
    try:
        result = subprocess.run([binary, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout_s, env=env)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran longer than {timeout_s:g} s on {name}") from None
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines()
        causes = [line.strip() for line in lines if CAUSE.search(line)][:5]
        detail = "\n".join(dict.fromkeys(causes + [line.strip() for line in lines[-3:]]))
        raise SpiceError(f"ngspice failed on {name} with exit code {result.returncode}:\n{detail}")
    return result.stdout + result.stderr


def printed(output: str, names: tuple[str, ...] | list[str]) -> dict[str, float]:
    """Values that the deck printed as 'name = value', each one required and finite."""
    found = dict(PRINTED.findall(output))
    values = {}
    for name in names:
        if name not in found:
            detail = "\n".join(line for line in output.splitlines() if "rror" in line)[:500]
            raise SpiceError(f"ngspice printed no value for {name}" + (f":\n{detail}" if detail else ""))
        try:
            value = float(found[name])
        except ValueError:
            raise SpiceError(f"ngspice printed {name} = {found[name]!r}, not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"ngspice printed {name} = {found[name]}")
        values[name] = value
    return values
