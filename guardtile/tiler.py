"""Placement arithmetic: fingers on a shared diffusion strip, and rows and columns of cells.

A strip is written as a sequence of islands and gates, for example S g D g S
for two fingers or S g1 x g2 D for one cascode pair. Contacted islands are
as wide as their contact column needs, bare ones (a cascode middle node) as
narrow as the caller allows, and the primitive does the drawing.
"""

from dataclasses import dataclass

from guardtile import tech


@dataclass(frozen=True)
class Span:
    net: str
    x0: int
    x1: int
    contacted: bool = True

    @property
    def center(self):
        return (self.x0 + self.x1) // 2

    @property
    def width(self):
        return self.x1 - self.x0


def contact_span(columns):
    """Width of the contacts of an island with this many contact columns side by side."""
    return columns * tech.CONT_SIZE + (columns - 1) * tech.CONT_SPACE


def contacted_island(inner, columns=1, extra=0):
    """Width of a contacted island between two gates, or at an end of the strip.

    extra widens an island between two gates; an end island takes half of it
    on its gate side, so the contact columns of neighbouring islands move apart by extra.
    """
    if extra % (2 * tech.GRID):
        raise ValueError(f"an island's extra width of {extra} nm does not halve onto the 5 nm grid")
    if inner:
        return 2 * tech.CONT_TO_GATE + contact_span(columns) + extra
    return tech.CONT_ACTIV_ENCLOSE + contact_span(columns) + tech.CONT_TO_GATE + extra // 2


def strip(islands, gates, length, bare_width=None, columns=None, extra=0):
    """Places a diffusion strip from x = 0.

    islands: net names, one more than gates; a name in lower case is a bare
    island with no contact. gates: the gate net of each finger. columns: the
    contact columns of each island (one where not given). extra: the width
    that contacted_island adds. Returns the island spans and the gate spans.
    """
    if len(islands) != len(gates) + 1:
        raise ValueError(f"a strip of {len(gates)} gates needs {len(gates) + 1} islands, not {len(islands)}")
    if length < tech.GAT_LENGTH_MIN:
        raise ValueError(f"l = {length / 1000} um is below {tech.GAT_LENGTH_MIN / 1000} um")
    if bare_width is None:
        bare_width = tech.GAT_SPACE

    island_spans, gate_spans = [], []
    x = 0
    for index, net in enumerate(islands):
        bare = net.islower()
        end = index in (0, len(islands) - 1)
        if bare and end:
            raise ValueError("a bare island cannot end a strip")
        if bare:
            width = max(bare_width, tech.GAT_SPACE)
        else:
            width = contacted_island(not end, (columns or {}).get(index, 1), extra)
        island_spans.append(Span(net, x, x + width, not bare))
        x += width
        if index < len(gates):
            gate_spans.append(Span(gates[index], x, x + length))
            x += length
    return island_spans, gate_spans


def row(widths, space, x0=0):
    """Left edges of cells of the given widths placed left to right with a fixed space."""
    edges = []
    x = x0
    for width in widths:
        if width <= 0:
            raise ValueError(f"a cell of width {width} cannot be placed")
        edges.append(x)
        x += width + space
    return edges


def grid(rows, columns, pitch_x, pitch_y, x0=0, y0=0):
    """Lower-left corners of a rows x columns array, row by row from the bottom."""
    if rows < 1 or columns < 1:
        raise ValueError(f"an array needs at least one row and column, not {rows} x {columns}")
    return [(x0 + c * pitch_x, y0 + r * pitch_y) for r in range(rows) for c in range(columns)]


def strap(spans, y0, y1):
    """A bar across a set of spans, from the first one's left edge to the last one's right edge."""
    if not spans:
        raise ValueError("a strap needs at least one span")
    return (min(s.x0 for s in spans), y0, max(s.x1 for s in spans), y1)
