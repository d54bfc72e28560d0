"""Drawing shared by the finger devices: one diffusion strip, gate heads in rows, straps and a ptap ring.

The strip runs along x with the fingers vertical. Every gate is contacted at
both ends, on a poly head in row 0 (next to the diffusion) or row 1 (beyond
it); a row-1 gate passes under the row-0 Metal1 bar without touching it, so
two gate nets can share one strip. Sources and drains rise on Via1 to Metal2
stripes that run down to the source bus and up to the drain bus. Each gate
net's Metal1 bars are joined by a connector at the left or right side.
"""

from dataclasses import dataclass

from guardtile import tech, tiler

HEAD = tech.CONT_SIZE + 2 * tech.CONT_POLY_ENCLOSE
HEAD_GAP = 90
ROW_PITCH = HEAD + tech.GAT_SPACE
STRIPE = 210
CONNECTOR = 280
RING = tech.CONT_SIZE + 2 * tech.CONT_ACTIV_ENCLOSE
RING_MARGIN = 300
BUS_GAP = 300


@dataclass
class Finger:
    net: str
    row: int


def head_overhang(length):
    """How far a poly head reaches past its finger on each side, on the grid."""
    return max(0, (HEAD - length) // 2 // tech.GRID * tech.GRID)


def bare_island_width(length):
    """A middle island wide enough for a row-1 gate to pass a row-0 head."""
    return tech.snap_up(head_overhang(length) + tech.GAT_SPACE)


def head_offsets(row):
    """Distance of a head row's near and far edges from the diffusion edge."""
    near = HEAD_GAP + row * ROW_PITCH
    return near, near + HEAD


def contact_center(span, first, last):
    if first:
        return span.x0 + tech.CONT_ACTIV_ENCLOSE + tech.CONT_SIZE // 2
    if last:
        return span.x1 - tech.CONT_ACTIV_ENCLOSE - tech.CONT_SIZE // 2
    return span.center


def mirrored(width, near, far):
    """The same band above the diffusion and below it."""
    return [(width + near, width + far), (-far, -near)]


def draw(cell, islands, gates, width, length, connectors, drain_net, source_net,
         tied=None, bus_width=1000, bare_width=None):
    """Draws the strip and its wiring into cell, with the diffusion from y = 0 to width.

    gates: one Finger per gate. connectors: gate net -> "left", "right" or
    "both". tied: gate net -> island net, for dummies whose gates are tied to
    an island (their heads sit in row 1). Returns the port boxes by net.
    """
    tied = tied or {}
    island_spans, gate_spans = tiler.strip(islands, [g.net for g in gates], length, bare_width)
    cell.box("Activ", 0, 0, island_spans[-1].x1, width)

    # source and drain columns
    edge = tech.CONT_ACTIV_ENCLOSE - tech.M1_ENDCAP
    stripes = {}
    for index, span in enumerate(island_spans):
        if not span.contacted:
            continue
        center = contact_center(span, index == 0, index == len(island_spans) - 1)
        x0 = center - tech.CONT_SIZE // 2
        cell.cut_row("Cont", tech.CONT_SIZE, tech.CONT_SPACE,
                     x0, tech.CONT_ACTIV_ENCLOSE, x0 + tech.CONT_SIZE, width - tech.CONT_ACTIV_ENCLOSE)
        cell.box("Metal1", center - STRIPE // 2, edge, center + STRIPE // 2, width - edge)
        cell.cut_row("Via1", tech.VIA1_SIZE, tech.VIA1_SPACE, center - tech.VIA1_SIZE // 2, edge + tech.VIA1_M1_ENDCAP,
                     center + tech.VIA1_SIZE // 2, width - edge - tech.VIA1_M1_ENDCAP)
        stripes[index] = [span.net, center, edge, width - edge]

    # gate fingers and heads
    overhang = head_overhang(length)
    heads = {}
    for finger, span in zip(gates, gate_spans):
        near, far = head_offsets(finger.row)
        hx0 = span.x0 - overhang
        hx1 = max(hx0 + HEAD, span.x1)
        cell.box("GatPoly", span.x0, -far, span.x1, width + far)
        for y0, y1 in mirrored(width, near, far):
            cell.box("GatPoly", hx0, y0, hx1, y1)
            cell.cut_row("Cont", tech.CONT_SIZE, tech.CONT_SPACE, hx0 + tech.CONT_POLY_ENCLOSE, y0 + tech.CONT_POLY_ENCLOSE,
                         hx1 - tech.CONT_POLY_ENCLOSE, y0 + tech.CONT_POLY_ENCLOSE + tech.CONT_SIZE)
        heads.setdefault(finger.net, []).append((hx0, hx1, finger.row))

    # gate bars and side connectors
    all_heads = [h for hs in heads.values() for h in hs]
    inner_left = min(min(s[1] for s in stripes.values()) - STRIPE // 2, min(h[0] for h in all_heads))
    inner_right = max(max(s[1] for s in stripes.values()) + STRIPE // 2, max(h[1] for h in all_heads))
    sides = {
        "left": (inner_left - tech.M1_WIDE_SPACE - CONNECTOR, inner_left - tech.M1_WIDE_SPACE),
        "right": (inner_right + tech.M1_WIDE_SPACE, inner_right + tech.M1_WIDE_SPACE + CONNECTOR),
    }
    bar_trim = tech.CONT_POLY_ENCLOSE - tech.M1_ENDCAP
    ports = {}
    for net, side in connectors.items():
        near, far = head_offsets(heads[net][0][2])
        x0 = sides["left"][0] if side in ("left", "both") else min(h[0] for h in heads[net]) + bar_trim
        x1 = sides["right"][1] if side in ("right", "both") else max(h[1] for h in heads[net]) - bar_trim
        for y0, y1 in mirrored(width, near + tech.CONT_POLY_ENCLOSE, far):
            cell.box("Metal1", x0, y0, x1, y1)
        for name, (cx0, cx1) in sides.items():
            if side in (name, "both"):
                cell.box("Metal1", cx0, -far, cx1, width + far)
                ports.setdefault(net, (cx0, 0, cx1, width))

    # dummy gates tied to an island
    for net, island_net in tied.items():
        for hx0, hx1, row in heads[net]:
            candidates = [i for i, s in stripes.items() if s[0] == island_net]
            nearest = min(candidates, key=lambda i: abs(stripes[i][1] - (hx0 + hx1) // 2))
            center = stripes[nearest][1]
            near, far = head_offsets(row)
            px0 = min(hx0 + bar_trim, center - tech.VIA1_SIZE // 2 - tech.VIA1_M1_ENDCAP)
            px1 = max(hx1 - bar_trim, center + tech.VIA1_SIZE // 2 + tech.VIA1_M1_ENDCAP)
            for y0, y1 in mirrored(width, near + tech.CONT_POLY_ENCLOSE, far):
                cell.box("Metal1", px0, y0, px1, y1)
                vy0 = y0 + (y1 - y0 - tech.VIA1_SIZE) // 2 // tech.GRID * tech.GRID
                cell.box("Via1", center - tech.VIA1_SIZE // 2, vy0, center + tech.VIA1_SIZE // 2, vy0 + tech.VIA1_SIZE)
                stripes[nearest][2] = min(stripes[nearest][2], vy0 - tech.MN_ENDCAP)
                stripes[nearest][3] = max(stripes[nearest][3], vy0 + tech.VIA1_SIZE + tech.MN_ENDCAP)

    # Metal2 stripes and buses
    reach = max(max(s[3] for s in stripes.values()) - width, head_offsets(max(g.row for g in gates))[1])
    bus_x0, bus_x1 = sides["left"][0], sides["right"][1]
    bus_y = width + reach + BUS_GAP
    ports[drain_net] = cell.box("Metal2", bus_x0, bus_y, bus_x1, bus_y + bus_width)
    ports[source_net] = cell.box("Metal2", bus_x0, -reach - BUS_GAP - bus_width, bus_x1, -reach - BUS_GAP)
    for net, center, y0, y1 in stripes.values():
        x0, x1 = center - STRIPE // 2, center + STRIPE // 2
        if net == drain_net:
            cell.box("Metal2", x0, y0, x1, bus_y + bus_width)
        elif net == source_net:
            cell.box("Metal2", x0, -reach - BUS_GAP - bus_width, x1, y1)
        else:
            raise ValueError(f"{cell.name}: island net {net} has no bus")
    return ports


def ptap_ring(cell, margin=RING_MARGIN):
    """A closed ptap ring around everything drawn so far; returns its left side as the port box."""
    bbox = cell.top.bbox()
    x0, y0 = bbox.left - margin - RING, bbox.bottom - margin - RING
    x1, y1 = bbox.right + margin + RING, bbox.top + margin + RING
    x0, y0 = -tech.snap_up(-x0), -tech.snap_up(-y0)
    x1, y1 = tech.snap_up(x1), tech.snap_up(y1)
    sides = [
        (x0, y0, x1, y0 + RING),
        (x0, y1 - RING, x1, y1),
        (x0, y0 + RING, x0 + RING, y1 - RING),
        (x1 - RING, y0 + RING, x1, y1 - RING),
    ]
    for sx0, sy0, sx1, sy1 in sides:
        cell.box("Activ", sx0, sy0, sx1, sy1)
        cell.box("Metal1", sx0, sy0, sx1, sy1)
    for sx0, sy0, sx1, sy1 in sides[:2]:
        cell.cut_row("Cont", tech.CONT_SIZE, tech.CONT_SPACE, sx0 + tech.CONT_ACTIV_ENCLOSE, sy0 + tech.CONT_ACTIV_ENCLOSE,
                     sx1 - tech.CONT_ACTIV_ENCLOSE, sy1 - tech.CONT_ACTIV_ENCLOSE)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        cell.cut_row("Cont", tech.CONT_SIZE, tech.CONT_SPACE, sx0 + tech.CONT_ACTIV_ENCLOSE, sy0 + tech.CONT_SPACE,
                     sx1 - tech.CONT_ACTIV_ENCLOSE, sy1 - tech.CONT_SPACE)
    grow = tech.PSD_ENCLOSE_ACTIV
    cell.box("pSD", x0 - grow, y0 - grow, x1 + grow, y0 + RING + grow)
    cell.box("pSD", x0 - grow, y1 - RING - grow, x1 + grow, y1 + grow)
    cell.box("pSD", x0 - grow, y0 + RING + grow, x0 + RING + grow, y1 - RING - grow)
    cell.box("pSD", x1 - RING - grow, y0 + RING + grow, x1 + grow, y1 - RING - grow)
    return sides[2]
