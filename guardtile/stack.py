"""The metal and dielectric stack, read from the kit's interconnect file at run time.

The file lists its layers from the top down. A conductor is embedded in the
dielectric listed just above it, with both bottoms level, so the height of
each conductor follows from the thicknesses below it. Any line that is not a
comment, the technology name or a layer record is refused, as is a layer
record without the values that its kind needs.
"""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

ITF_NAME = "sg13g2_typ.itf"

RECORD = re.compile(r"^(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^{}]*)\}\s*$")
TECHNOLOGY = re.compile(r"^TECHNOLOGY\s*=\s*\w+\s*$")
SETTING = re.compile(r"^(\w+)=(\S+)$")
NEEDED = {"DIELECTRIC": ("THICKNESS", "ER"), "CONDUCTOR": ("THICKNESS", "RPSQ"), "VIA": ("FROM", "TO")}


class StackError(ValueError):
    pass


@dataclass(frozen=True)
class Layer:
    kind: str
    name: str
    values: dict
    line: int

    @property
    def thickness_um(self):
        return self.values["THICKNESS"]


@dataclass
class Stack:
    source: str
    layers: list
    bottoms: dict = field(default_factory=dict)

    def conductor(self, name):
        for layer in self.layers:
            if layer.kind == "CONDUCTOR" and layer.name == name:
                return layer
        raise StackError(f"{self.source}: no conductor {name}")

    def sheet_resistance(self, name):
        return self.conductor(name).values["RPSQ"]

    def thickness(self, name):
        return self.conductor(name).thickness_um

    def least_width(self, name):
        return self.conductor(name).values.get("WMIN")

    def bottom(self, name):
        self.conductor(name)
        return self.bottoms[name]

    def top(self, name):
        return self.bottom(name) + self.thickness(name)

    def gap(self, upper, lower):
        """Height of upper's bottom over lower's top in um, and the series permittivity of the oxide between."""
        low = self.top(lower)
        high = self.bottom(upper)
        if high <= low:
            raise StackError(f"{self.source}: {upper} does not lie above {lower}")
        return high - low, self.series(low, high, f"the gap from {lower} to {upper}")

    def over_substrate(self, name):
        """Height of a conductor's bottom over the substrate in um, and the series permittivity of the oxide below it."""
        high = self.bottom(name)
        return high, self.series(0.0, high, f"the oxide under {name}")

    def series(self, low, high, what):
        """The series permittivity of the dielectric slabs from height low to high, which must fill it."""
        slabs = []
        for bottom, layer in self.dielectrics():
            overlap = min(high, bottom + layer.thickness_um) - max(low, bottom)
            if overlap > 0:
                slabs.append((overlap, layer.values["ER"]))
        covered = sum(thickness for thickness, _ in slabs)
        if abs(covered - (high - low)) > 1e-9:
            raise StackError(f"{self.source}: the dielectrics do not fill {what}")
        return covered / sum(thickness / permittivity for thickness, permittivity in slabs)

    def via_resistance(self, name):
        for layer in self.layers:
            if layer.kind == "VIA" and layer.name == name:
                if "RPV" not in layer.values:
                    raise StackError(f"{self.source}: via {name} has no RPV")
                return layer.values["RPV"]
        raise StackError(f"{self.source}: no via {name}")

    def dielectrics(self):
        """Each dielectric with the height of its bottom, from the bottom up."""
        placed = []
        bottom = 0.0
        for layer in reversed(self.layers):
            if layer.kind == "DIELECTRIC":
                placed.append((bottom, layer))
                bottom += layer.thickness_um
        return placed


def default_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StackError("PDK_ROOT is not set, so the kit's interconnect file cannot be found")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf" / ITF_NAME


def read(path=None):
    path = Path(path) if path is not None else default_path()
    if not path.is_file():
        raise StackError(f"interconnect file {path} not found")
    layers = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.strip()
        if not text or text.startswith("$") or TECHNOLOGY.match(text):
            continue
        layers.append(parse_record(path.name, number, text))
    return place(path.name, layers)


def parse_record(source, number, text):
    match = RECORD.match(text)
    if not match:
        raise StackError(f"{source}, line {number}: cannot read {text!r}")
    kind, name, body = match.groups()
    values = {}
    for word in body.split():
        setting = SETTING.match(word)
        if not setting:
            raise StackError(f"{source}, line {number}: cannot read {word!r} in {name}")
        key, value = setting.groups()
        if key in ("FROM", "TO", "LAYER_TYPE"):
            values[key] = value
            continue
        try:
            values[key] = float(value)
        except ValueError:
            raise StackError(f"{source}, line {number}: {key} = {value!r} in {name} is not a number") from None
    missing = [key for key in NEEDED[kind] if key not in values]
    if missing:
        raise StackError(f"{source}, line {number}: {name} has no {', '.join(missing)}")
    for key in ("THICKNESS", "ER"):
        if key in values and values[key] <= 0:
            raise StackError(f"{source}, line {number}: {key} of {name} must be positive")
    return Layer(kind, name, values, number)


def place(source, layers):
    """Puts each conductor's bottom at the bottom of the dielectric listed just above it."""
    stack = Stack(source, layers)
    if not any(layer.kind == "CONDUCTOR" for layer in layers):
        raise StackError(f"{source}: no conductor in the file")
    bottoms_of_dielectrics = {id(layer): bottom for bottom, layer in stack.dielectrics()}
    above = None
    for layer in layers:
        if layer.kind == "DIELECTRIC":
            above = layer
        elif layer.kind == "CONDUCTOR":
            if above is None:
                raise StackError(f"{source}, line {layer.line}: conductor {layer.name} lies under no dielectric")
            if layer.name in stack.bottoms:
                raise StackError(f"{source}, line {layer.line}: conductor {layer.name} given twice")
            stack.bottoms[layer.name] = bottoms_of_dielectrics[id(above)]
    return stack
