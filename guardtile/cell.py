"""The Cell that every primitive returns: a KLayout cell, its ports and its subcircuit.

A primitive draws into a fresh layout through the helpers here, which take
integer nanometres and refuse anything off the 5 nm grid. Ports are data
(name, layer, box), and each is drawn as a pin shape with its label on the
metal's pin and text layers, so the kit's tools and `signoff` both find it.
"""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from guardtile import netlist, tech


@dataclass
class Port:
    name: str
    layer: str
    box: tuple

    @property
    def center(self):
        x0, y0, x1, y1 = self.box
        return ((x0 + x1) // 2, (y0 + y1) // 2)


@dataclass
class Cell:
    name: str
    layout: kdb.Layout
    top: kdb.Cell
    subckt: netlist.Subckt
    ports: dict = field(default_factory=dict)
    params: dict = field(default_factory=dict)
    model: netlist.Subckt | None = None
    children: list = field(default_factory=list)
    rating: object = None

    @classmethod
    def new(cls, name, ports, **params):
        layout = kdb.Layout()
        layout.dbu = tech.DBU_UM
        top = layout.create_cell(name)
        return cls(name, layout, top, netlist.Subckt(name, tuple(ports)), params=params)

    def layer(self, name):
        number, datatype = tech.LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, layer, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            if not tech.on_grid(value):
                raise ValueError(f"{self.name}: {layer} edge at {value} nm is off the 5 nm grid")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {layer} box {x0},{y0},{x1},{y1}")
        self.top.shapes(self.layer(layer)).insert(kdb.Box(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def polygon(self, layer, points):
        """A polygon whose vertices lie on the 5 nm grid and whose edges run at 0, 45 or 90 degrees."""
        for x, y in points:
            if not (tech.on_grid(x) and tech.on_grid(y)):
                raise ValueError(f"{self.name}: {layer} vertex at {x},{y} nm is off the 5 nm grid")
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            dx, dy = x1 - x0, y1 - y0
            if (dx, dy) == (0, 0) or (dx and dy and abs(dx) != abs(dy)):
                raise ValueError(f"{self.name}: {layer} edge {x0},{y0} to {x1},{y1} nm is not at 0, 45 or 90 degrees")
        self.top.shapes(self.layer(layer)).insert(kdb.Polygon([kdb.Point(x, y) for x, y in points]))

    def region(self, layer, polygons):
        """Inserts a region's merged polygons, each checked as polygon() checks it."""
        for piece in polygons.merged().each():
            if piece.holes():
                raise ValueError(f"{self.name}: a {layer} piece with a hole cannot be written as one polygon here")
            self.polygon(layer, [(p.x, p.y) for p in piece.each_point_hull()])

    def cut_row(self, layer, size, space, x0, y0, x1, y1):
        """Fills a box with a row or column of square cuts, centred, and returns their count."""
        columns = max(1, (x1 - x0 + space) // (size + space))
        rows = max(1, (y1 - y0 + space) // (size + space))
        if size > x1 - x0 or size > y1 - y0:
            raise ValueError(f"{self.name}: no room for a {layer} cut in {x0},{y0},{x1},{y1}")
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * space
        left = x0 + (x1 - x0 - span_x) // 2 // tech.GRID * tech.GRID
        bottom = y0 + (y1 - y0 - span_y) // 2 // tech.GRID * tech.GRID
        for i in range(columns):
            for j in range(rows):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.box(layer, x, y, x + size, y + size)
        return columns * rows

    def port(self, name, layer, x0, y0, x1, y1):
        if name not in self.subckt.ports:
            raise ValueError(f"{self.name}: {name} is not a port of the subcircuit")
        if layer not in tech.METALS:
            raise ValueError(f"{self.name}: port {name} must be on metal, not {layer}")
        self.box(layer + ".pin", x0, y0, x1, y1)
        x, y = [(low + high) // 2 // tech.GRID * tech.GRID for low, high in ((x0, x1), (y0, y1))]
        text = kdb.Text(name, kdb.Trans(kdb.Point(x, y)))
        self.top.shapes(self.layer(layer + ".pin")).insert(text)
        self.top.shapes(self.layer(layer + ".text")).insert(text)
        self.ports[name] = Port(name, layer, (x0, y0, x1, y1))

    def place(self, child, x, y):
        """Places another cell's layout as an instance at (x, y) nm and returns its ports moved there.

        The child's subcircuit is written before this cell's own, so the
        schematic holds every subcircuit that its instances name. A child
        placed again becomes a second instance of the same cell.
        """
        if not (tech.on_grid(x) and tech.on_grid(y)):
            raise ValueError(f"{self.name}: {child.name} placed at {x},{y} nm, off the 5 nm grid")
        # a cell's name follows from its parameters, so a second placement repeats the first cell
        target = self.layout.cell(child.name)
        if target is None:
            target = self.layout.create_cell(child.name)
            target.copy_tree(child.top)
        self.top.insert(kdb.CellInstArray(target.cell_index(), kdb.Trans(kdb.Point(x, y))))
        for subckt in [*child.children, child.subckt]:
            if all(known.name != subckt.name for known in self.children):
                self.children.append(subckt)
        return {name: Port(name, port.layer, (port.box[0] + x, port.box[1] + y, port.box[2] + x, port.box[3] + y))
                for name, port in child.ports.items()}

    def boundary(self):
        bbox = self.top.bbox()
        self.top.shapes(self.layer("prBoundary")).insert(bbox)
        return bbox

    def shapes(self, layer):
        """The boxes of one layer, merged, as (x0, y0, x1, y1) tuples."""
        region = kdb.Region(self.top.begin_shapes_rec(self.layer(layer)))
        return [(b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in region.merged().each())]

    def write_gds(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))

    def write_spice(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        netlist.write(path, [*self.children, self.subckt], f"{self.name}, written by guardtile from {self.params}")

    def write_model(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        netlist.write(path, [self.model], f"{self.name} model view, written by guardtile from {self.params}")
