"""Spiral path check: the TopMetal2, TopVia2 and TopMetal1 of every spiral form exactly one path from LA to LB.

The kit's LVS deck drops TopMetal1 and TopMetal2 inside the IND marker from its
connectivity, so a missing or stray TopVia2, or TopMetal2 bridging two turns,
passes DRC, LVS and simulation. For each IND marker that holds the text
inductor2 we merge the metal inside it into pieces, group the TopVia2 cuts by
the patch of TopMetal1 and TopMetal2 overlap they sit in, and join the pieces
through the groups. The graph must be one chain from the piece under the LA pin
to the piece under the LB pin, alternating TopMetal2 and TopMetal1, with no
loop, branch, stray piece or piece with a hole, and with as many TopMetal2
pieces as the turns of TopMetal2 that each ray from the marker's centre to its
left and right edges crosses.

    python3 -m guardtile.rules.spiral_path GDS TOP
"""

import sys
from dataclasses import dataclass

import klayout.db as kdb

from guardtile.rules.common import CannotJudge, Report, count, layer_index, main as run, read, region, span

MODEL = "inductor2"
PORTS = ("LA", "LB")
UPPER, LOWER = "TopMetal2", "TopMetal1"


@dataclass
class Piece:
    layer: str
    polygon: kdb.Polygon

    def name(self, dbu):
        return f"the {self.layer} piece {span(self.polygon.bbox(), dbu)}"


@dataclass
class Group:
    cuts: list
    pieces: list

    def bbox(self):
        box = kdb.Box()
        for cut in self.cuts:
            box += cut.bbox()
        return box

    def name(self, dbu):
        return f"the TopVia2 group {span(self.bbox(), dbu)}"


def texts(layout, top, name):
    """The texts of one layer under top, as (string, position) in top's coordinates."""
    index = layer_index(layout, name)
    if index is None:
        return []
    shapes = top.begin_shapes_rec(index)
    shapes.shape_flags = kdb.Shapes.STexts
    found = []
    while not shapes.at_end():
        text = shapes.shape().text.transformed(shapes.trans())
        found.append((text.string, kdb.Point(text.x, text.y)))
        shapes.next()
    return found


def markers(layout, top):
    names = [place for string, place in texts(layout, top, "TEXT") if string == MODEL]
    return [marker for marker in region(layout, top, "IND").merged().each()
            if any(marker.inside(place) for place in names)]


def components(size, neighbours):
    """The connected components of a graph of size nodes, each as a list of nodes in breadth-first order."""
    seen = [False] * size
    found = []
    for start in range(size):
        if seen[start]:
            continue
        seen[start] = True
        order = [start]
        for node in order:
            for other in neighbours[node]:
                if not seen[other]:
                    seen[other] = True
                    order.append(other)
        found.append(order)
    return found


def tree(neighbours, start):
    """Breadth-first parents from start, and the first edge outside the tree that closes a loop, if any."""
    parent = {start: None}
    order = [start]
    closing = None
    for node in order:
        for other in neighbours[node]:
            if other not in parent:
                parent[other] = node
                order.append(other)
            elif closing is None and other != parent[node] and parent[other] != node:
                closing = (node, other)
    return parent, closing


def up(parent, node):
    chain = []
    while node is not None:
        chain.append(node)
        node = parent[node]
    return chain


def loop_through(parent, closing):
    first, second = up(parent, closing[0]), up(parent, closing[1])
    shared = set(first) & set(second)
    meet = next(node for node in first if node in shared)
    return first[:first.index(meet) + 1] + second[:second.index(meet)][::-1]


def ray_crossings(upper, marker):
    """Turns of TopMetal2 on the rays from the marker's centre to its left and right edges."""
    box = marker.bbox()
    centre = box.center()
    found = []
    for x in (box.left, box.right):
        ray = kdb.Edges([kdb.Edge(centre, kdb.Point(x, centre.y))])
        found.append((ray & upper).merged().count())
    return found


class Spiral:
    """The metal, cuts and pins inside one IND marker, and the graph of pieces and via groups."""

    def __init__(self, layout, top, marker):
        self.marker = marker
        self.dbu = layout.dbu
        inside = kdb.Region(marker)
        upper = (region(layout, top, UPPER) & inside).merged()
        lower = (region(layout, top, LOWER) & inside).merged()
        self.pieces = ([Piece(UPPER, polygon) for polygon in upper.each()]
                       + [Piece(LOWER, polygon) for polygon in lower.each()])
        self.cuts = list((region(layout, top, "TopVia2") & inside).merged().each())
        self.lower_cuts = list((region(layout, top, "TopVia1") & inside).interacting(lower).each())
        self.patches = list((upper & lower).merged().each())
        self.rays = ray_crossings(upper, marker)
        self.pins = {port: [] for port in PORTS}
        boxes = list((region(layout, top, "IND.pin") & inside).merged().each())
        for string, place in texts(layout, top, "IND.text"):
            if string in self.pins:
                self.pins[string] += [box for box in boxes if box.inside(place) and box not in self.pins[string]]

        self.touched = [[index for index, piece in enumerate(self.pieces) if piece.polygon.touches(cut)]
                        for cut in self.cuts]
        self.groups = self.group_cuts()

        # nodes: the pieces, then the groups that join two or more pieces
        self.joining = [group for group in self.groups if len(group.pieces) > 1]
        self.neighbours = [set() for _ in range(len(self.pieces) + len(self.joining))]
        for number, group in enumerate(self.joining, start=len(self.pieces)):
            for index in group.pieces:
                self.neighbours[number].add(index)
                self.neighbours[index].add(number)

    def group_cuts(self):
        """Cuts in one patch of TopMetal1 and TopMetal2 overlap form one group; a cut in no patch forms its own."""
        links = [set() for _ in range(len(self.cuts) + len(self.patches))]
        for number, cut in enumerate(self.cuts):
            for patch_number, patch in enumerate(self.patches, start=len(self.cuts)):
                if patch.touches(cut):
                    links[number].add(patch_number)
                    links[patch_number].add(number)
        groups = []
        for members in components(len(links), links):
            cuts = sorted(node for node in members if node < len(self.cuts))
            if cuts:
                pieces = sorted({index for cut in cuts for index in self.touched[cut]})
                groups.append(Group([self.cuts[cut] for cut in cuts], pieces))
        return groups

    def node_name(self, node):
        if node < len(self.pieces):
            return self.pieces[node].name(self.dbu)
        return self.joining[node - len(self.pieces)].name(self.dbu)

    def layers(self, indices):
        return [self.pieces[index].layer for index in indices]

    # ---- faults

    def via_faults(self):
        found = []
        for cut, touched in zip(self.cuts, self.touched):
            layers = set(self.layers(touched))
            if layers == {UPPER, LOWER}:
                continue
            if not layers:
                reach = "neither TopMetal1 nor TopMetal2"
            elif UPPER in layers:
                reach = "TopMetal2 but no TopMetal1"
            else:
                reach = "TopMetal1 but no TopMetal2"
            found.append(f"via: the TopVia2 cut {span(cut.bbox(), self.dbu)} touches {reach}")
        for group in self.groups:
            layers = self.layers(group.pieces)
            if layers.count(UPPER) > 1 or layers.count(LOWER) > 1:
                found.append(f"via: {group.name(self.dbu)} of {count(len(group.cuts), 'cut')} touches "
                             f"{count(layers.count(UPPER), 'TopMetal2 piece')} and "
                             f"{count(layers.count(LOWER), 'TopMetal1 piece')}, not one of each")
        for cut in self.lower_cuts:
            found.append(f"via: the TopVia1 cut {span(cut.bbox(), self.dbu)} ties TopMetal1 inside the marker to "
                         "the metal below it, which this check does not trace")
        return found

    def hole_faults(self):
        found = []
        for piece in self.pieces:
            for number in range(piece.polygon.holes()):
                hole = kdb.Polygon(list(piece.polygon.each_point_hole(number)))
                found.append(f"hole: {piece.name(self.dbu)} closes a loop around {span(hole.bbox(), self.dbu)}, "
                             "which shorts the turn that it encloses")
        return found

    def pin_pieces(self):
        """The piece under each of LA and LB, or a fault for each pin that is missing or not on one piece."""
        ends, found = {}, []
        for port, boxes in self.pins.items():
            if not boxes:
                found.append(f"pin: no IND pin with the text {port} lies in the marker "
                             f"{span(self.marker.bbox(), self.dbu)}")
                continue
            under = sorted({index for box in boxes for index, piece in enumerate(self.pieces)
                            if piece.layer == UPPER and piece.polygon.touches(box)})
            places = ", ".join(span(box.bbox(), self.dbu) for box in boxes)
            if len(under) == 1:
                ends[port] = under[0]
            else:
                found.append(f"pin: the IND pin {port} {places} lies on {count(len(under), 'TopMetal2 piece')}, "
                             "not on one")
        return ends, found

    def loop_fault(self, members):
        edges = sum(len(self.neighbours[node]) for node in members) // 2
        if edges < len(members):
            return None
        parent, closing = tree(self.neighbours, members[0])
        loop = loop_through(parent, closing)
        pieces = [node for node in loop if node < len(self.pieces)]
        groups = [node for node in loop if node >= len(self.pieces)]
        extra = edges - len(members) + 1
        more = f" (and {count(extra - 1, 'other loop')})" if extra > 1 else ""
        if len(pieces) == 2:
            text = (f"{self.node_name(pieces[0])} and {self.node_name(pieces[1])} are joined by 2 via groups, "
                    f"{' and '.join(self.node_name(node) for node in groups)}")
        else:
            text = (f"{count(len(pieces), 'piece')} close a loop through "
                    f"{', '.join(self.node_name(node) for node in groups)}")
        return f"loop: {text}{more}, which shorts the turns inside it"

    def ends_of(self, members, pin):
        """The pieces where a part of the path stops: its leaves other than the pin's piece."""
        leaves = [node for node in members if node < len(self.pieces) and node != pin
                  and len(self.neighbours[node]) <= 1]
        return leaves or [pin]

    def judge(self):
        """Returns the faults, and the chain from LA to LB when it is one clean path."""
        faults = self.via_faults() + self.hole_faults()
        ends, pin_faults = self.pin_pieces()
        faults += pin_faults

        parts = components(len(self.neighbours), self.neighbours)
        looped = set()
        for members in parts:
            fault = self.loop_fault(members)
            if fault:
                faults.append(fault)
                looped.update(members)

        turns = self.rays[0]
        if self.rays[0] != self.rays[1]:
            faults.append(f"turns: the ray from the marker's centre to its left edge crosses "
                          f"{count(self.rays[0], 'turn')} of TopMetal2 and the ray to its right edge "
                          f"{count(self.rays[1], 'turn')}")
        if len(ends) < len(PORTS):
            return faults, None
        start, finish = ends["LA"], ends["LB"]
        if start == finish and turns > 1:
            faults.append(f"short: LA and LB lie on one piece, {self.node_name(start)}, which bypasses "
                          f"{count(turns - 1, 'turn')}")

        part = {node: number for number, members in enumerate(parts) for node in members}
        for number, members in enumerate(parts):
            if number not in (part[start], part[finish]) and any(node < len(self.pieces) for node in members):
                pieces = [node for node in members if node < len(self.pieces)]
                where = ", ".join(self.node_name(node) for node in pieces)
                faults.append(f"stray: {where} {'is' if len(pieces) == 1 else 'are'} joined to neither LA nor LB")
        if part[start] != part[finish]:
            faults.append(f"open: no path from LA to LB; LA's side stops at "
                          f"{', '.join(self.node_name(node) for node in self.ends_of(parts[part[start]], start))} "
                          f"and LB's side at "
                          f"{', '.join(self.node_name(node) for node in self.ends_of(parts[part[finish]], finish))}")
            return faults, None
        if start in looped:
            return faults, None

        parent, _ = tree(self.neighbours, start)
        chain = up(parent, finish)[::-1]
        on_chain = set(chain)
        for node in parts[part[start]]:
            if node < len(self.pieces) and node not in on_chain:
                joint = next(other for other in up(parent, node) if other in on_chain)
                faults.append(f"branch: {self.node_name(node)} hangs off the path from LA to LB at "
                              f"{self.node_name(joint)}")
        pieces = [node for node in chain if node < len(self.pieces)]
        for first, second in zip(pieces, pieces[1:]):
            if self.pieces[first].layer == self.pieces[second].layer:
                faults.append(f"order: the path runs from {self.node_name(first)} to {self.node_name(second)} "
                              f"with no {LOWER if self.pieces[first].layer == UPPER else UPPER} between them")
        upper = self.layers(pieces).count(UPPER)
        if upper != turns and self.rays[0] == self.rays[1]:
            faults.append(f"turns: the path from LA to LB holds {count(upper, 'TopMetal2 piece')}, but each ray "
                          f"from the marker's centre to its left and right edges crosses {count(turns, 'turn')} "
                          "of TopMetal2")
        return faults, chain

    def describe(self, chain):
        pieces = [node for node in chain if node < len(self.pieces)]
        layers = self.layers(pieces)
        return (f"one path from LA to LB over {count(layers.count(UPPER), 'TopMetal2 piece')}, "
                f"{count(layers.count(LOWER), 'TopMetal1 piece')} and "
                f"{count(len(chain) - len(pieces), 'via group')}, and each ray from the IND marker's centre to its "
                f"left and right edges crosses {count(self.rays[0], 'turn')} of TopMetal2")


def judge(path, top_name):
    layout, top = read(path, top_name)
    dbu = layout.dbu
    found = markers(layout, top)
    if not found:
        raise CannotJudge(f"no IND marker under {top.name} holds the text {MODEL} on TEXT, so there is no spiral "
                          "to judge")

    violations, texts_of, failed = [], [], 0
    for marker in sorted(found, key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        spiral = Spiral(layout, top, marker)
        faults, chain = spiral.judge()
        violations += faults
        failed += bool(faults)
        if not faults:
            prefix = f"spiral {span(marker.bbox(), dbu)}: " if len(found) > 1 else ""
            texts_of.append(prefix + spiral.describe(chain))

    if failed:
        text = (f"{failed} of {count(len(found), 'spiral')} not one path from LA to LB through every turn "
                f"({count(len(violations), 'fault')})")
    else:
        text = "; ".join(texts_of)
    return Report("spiral_path", top.name, text, violations)


def cli(argv):
    return run("spiral_path", lambda options: judge(options.gds, options.top), lambda parser: None, argv)


if __name__ == "__main__":
    sys.exit(cli(sys.argv[1:]))
