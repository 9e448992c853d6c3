from __future__ import annotations

import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from kartank.kits import KitError

MAP_DRAWING = {"NET", "SPNET", "VIA"}
MAP_PIN = {"PIN", "LEFPIN"}


def read_text(path: Path, kit: str) -> str:
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"can't read {kit} kit file {path}: {error}") from None


def check_files(paths: dict[str, Path], kit: str) -> None:
    for path in paths.values():
        if not path.is_file():
            raise KitError(f"{kit} kit file missing: {path}")


# LAYERS

def read_layers(map_path: Path, properties_path: Path, kit: str,
                map_required: tuple[str, ...], properties_required: tuple[str, ...]) -> dict[str, tuple[int, int]]:
    """Layer numbers from the stream layer map and the KLayout layer properties. The map wins where
    both name a layer; a required name on which they disagree fails, any other such name is left out,
    so nothing is drawn on a number that one kit file contradicts."""
    from_map = map_layers(map_path, kit)
    for name in map_required:
        if name not in from_map:
            raise KitError(f"layer map {map_path} has no layer {name}")

    from_properties = property_layers(properties_path, kit)
    layers = dict(from_properties)
    layers.update(from_map)
    for name, number in from_map.items():
        other = from_properties.get(name, number)
        if other != number:
            if name in map_required or name in properties_required:
                raise KitError(f"{map_path} and {properties_path} disagree on layer {name}: {number} against {other}")
            del layers[name]

    for name in properties_required:
        if name not in layers:
            raise KitError(f"layer properties {properties_path} have no layer {name}")
    return layers


def map_layers(path: Path, kit: str) -> dict[str, tuple[int, int]]:
    layers: dict[str, tuple[int, int]] = {}
    for number, line in enumerate(read_text(path, kit).splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 4 or not (fields[2].isdigit() and fields[3].isdigit()):
            raise KitError(f"layer map {path} line {number} is garbled: {line.strip()!r}")
        layer, purposes, gds = fields[0], fields[1].split(","), (int(fields[2]), int(fields[3]))

        names = []
        if layer == "NAME":
            names = [item.split("/")[0] + ".label" for item in purposes if item.endswith("/LABEL")]
        elif MAP_DRAWING.intersection(purposes):
            names = [f"{layer}.drawing"]
        elif MAP_PIN.intersection(purposes):
            names = [f"{layer}.pin"]

        for name in names:
            if layers.setdefault(name, gds) != gds:
                raise KitError(f"layer map {path} line {number} gives {name} as {gds}, earlier {layers[name]}")
    return layers


def property_layers(path: Path, kit: str) -> dict[str, tuple[int, int]]:
    try:
        tree = ElementTree.fromstring(read_text(path, kit))
    except ElementTree.ParseError as error:
        raise KitError(f"can't parse layer properties {path}: {error}") from None

    layers: dict[str, tuple[int, int]] = {}
    for entry in tree.iter("properties"):
        name = (entry.findtext("name") or "").split(" - ")[0].strip()
        source = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", entry.findtext("source") or "")
        if re.fullmatch(r"\w+\.\w+", name) and source:
            layers.setdefault(name, (int(source.group(1)), int(source.group(2))))
    return layers
