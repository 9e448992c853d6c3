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


def kit_paths(kit_root: Path, relative: dict[str, str], kit: str) -> dict[str, Path]:
    """Every file a kit module reads, by key, each of which must exist."""
    paths = {key: (kit_root / name).absolute() for key, name in relative.items()}
    for path in paths.values():
        if not path.is_file():
            raise KitError(f"{kit} kit file missing: {path}")
    return paths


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


# MAGIC EXTRACTION RULES

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def number(text: str, what: str, source: str) -> float:
    if not NUMBER.fullmatch(text):
        raise KitError(f"{source}: {what} is not a number: {text!r}")
    return float(text)


def check_corners(values: dict[int, float], what: str, source: str) -> dict[int, float]:
    """Refuse corner values that don't rise from -1 through 0 to 1, which is how a swapped low and
    high shows."""
    if not values[-1] < values[0] < values[1]:
        raise KitError(f"{source}: {what} must rise from low through typical to high, "
                       f"got {values[-1]}, {values[0]}, {values[1]}")
    return values


class MagicExtraction:
    """The extract section of a Magic technology file, as blocks of lines by the variants they apply
    to. Lines before the first `variants` line and under `variants *` apply to every variant."""

    EVERY = frozenset("*")

    def __init__(self, path: Path, kit: str):
        self.path = path
        lines = read_text(path, kit).splitlines()
        starts = [index for index, line in enumerate(lines) if line.split("#", 1)[0].split() == ["extract"]]
        if not starts:
            raise KitError(f"Magic technology file {path} has no extract section")
        self.blocks: list[tuple[frozenset[str], int, list[str]]] = []
        variants = self.EVERY
        for line_number, line in enumerate(lines[starts[0] + 1:], starts[0] + 2):
            fields = line.split("#", 1)[0].split()
            if fields == ["end"]:
                break
            if fields[:1] == ["variants"]:
                variants = self._variants(" ".join(fields[1:]), line_number)
            elif fields:
                self.blocks.append((variants, line_number, fields))
        else:
            raise KitError(f"extract section of {path} has no end")

    def _variants(self, text: str, line: int) -> frozenset[str]:
        if text == "*":
            return self.EVERY
        names = re.fullmatch(r"\(\w*\)(?:,\(\w*\))*", text)
        if not names:
            raise KitError(f"{self.path} line {line}: garbled variants {text!r}")
        return frozenset(re.findall(r"\((\w*)\)", text))

    @staticmethod
    def label(variants: tuple[str, ...]) -> str:
        return ",".join(f"({name})" for name in variants)

    def values(self, keyword: str, fields: tuple[str, ...], count: int,
               variants: tuple[str, ...] | None = None) -> tuple[float, ...]:
        """The numbers that follow `keyword fields` on its one line, in the block of exactly these
        variants, or in any block where variants is None."""
        wanted = None if variants is None else frozenset(variants)
        where = f"variants {self.label(variants)}" if variants is not None else "the extract section"
        if wanted is not None and not any(block == wanted for block, _, _ in self.blocks):
            raise KitError(f"extract section of {self.path} has no block 'variants {self.label(variants)}'")

        head = [keyword, *fields]
        what = " ".join(head)
        found = [(line, tokens) for block, line, tokens in self.blocks
                 if (wanted is None or block == wanted) and tokens[:len(head)] == head]
        if not found:
            raise KitError(f"{where} of {self.path} has no '{what}'")
        if len(found) > 1:
            lines = ", ".join(str(line) for line, _ in found)
            raise KitError(f"{where} of {self.path} gives '{what}' on more than one line ({lines})")
        line, tokens = found[0]
        if len(tokens) != len(head) + count:
            raise KitError(f"{self.path} line {line}: '{what}' must have {count} value(s): {' '.join(tokens)!r}")
        return tuple(number(token, f"line {line} '{what}'", str(self.path)) for token in tokens[len(head):])

    def corners(self, keyword: str, fields: tuple[str, ...], variants: dict[int, tuple[str, ...]]) -> dict[int, float]:
        """One value at each corner (-1 minimum, 0 nominal, 1 maximum), which must rise in that order."""
        values = {corner: self.values(keyword, fields, 1, names)[0] for corner, names in variants.items()}
        return check_corners(values, f"'{' '.join((keyword, *fields))}'", str(self.path))
