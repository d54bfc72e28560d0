"""SPICE subcircuits for the primitives, written from the same parameters as their layout."""

from dataclasses import dataclass, field


@dataclass
class Instance:
    name: str
    nodes: tuple
    model: str
    params: dict = field(default_factory=dict)

    def line(self):
        if "m" in self.params:
            raise ValueError(f"{self.name}: m= is never written; repeat the instance")
        words = [self.name, *self.nodes, self.model]
        words += [f"{key}={format_value(value)}" for key, value in self.params.items()]
        return " ".join(words)


@dataclass
class Subckt:
    name: str
    ports: tuple
    instances: list = field(default_factory=list)
    comment: str = ""

    def add(self, name, nodes, model, **params):
        if not name.upper().startswith("X"):
            name = "X" + name
        if any(instance.name == name for instance in self.instances):
            raise ValueError(f"{self.name}: instance {name} written twice")
        self.instances.append(Instance(name, tuple(nodes), model, dict(params)))

    def element(self, name, nodes, value):
        """An ideal R, L or C, for a model view only: a signed-off subcircuit never holds one."""
        if name[:1].upper() not in ("R", "L", "C") or len(nodes) != 2:
            raise ValueError(f"{self.name}: {name} is not a two-terminal R, L or C")
        if not value > 0:
            raise ValueError(f"{self.name}: {name} = {value} must be positive")
        if any(instance.name == name for instance in self.instances):
            raise ValueError(f"{self.name}: element {name} written twice")
        self.instances.append(Instance(name, tuple(nodes), f"{value:.6g}"))

    def nets(self):
        names = set(self.ports)
        for instance in self.instances:
            names.update(instance.nodes)
        return names

    def text(self):
        lines = []
        if self.comment:
            lines.append(f"* {self.comment}")
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        lines += [instance.line() for instance in self.instances]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def format_value(value):
    """Writes a length in um with the u suffix, and plain numbers as they are."""
    if isinstance(value, Micron):
        text = f"{value.um:.4f}".rstrip("0").rstrip(".")
        return text + "u"
    if isinstance(value, float):
        return f"{value:g}"
    return str(value)


@dataclass(frozen=True)
class Micron:
    um: float


def um(nm):
    return Micron(nm / 1000)


def write(path, subckts, title):
    with open(path, "w") as handle:
        handle.write(f"* {title}\n")
        for subckt in subckts:
            handle.write(subckt.text())
