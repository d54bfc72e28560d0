"""Drawing shared by the finger devices: one diffusion strip, gate heads in rows, straps and a guard ring.

Every gate is contacted at both ends on a poly head, and a gate can pass
under another row's Metal1 bar, so two gate nets share one strip. Sources
fall on Metal2 stripes to a source bus below the head rows. Drains rise to a
drain bus that sits between a "low" top row and a "high" one, so no drain
stripe crosses the bar of a high gate, which is where the cascode puts its
input.
"""

from dataclasses import dataclass

from guardtile import tech, tiler
from guardtile.primitives import guard_ring, params

HEAD = tech.CONT_SIZE + 2 * tech.CONT_POLY_ENCLOSE
HEAD_GAP = 90
ROW_PITCH = HEAD + tech.GAT_SPACE
BAR = HEAD - tech.CONT_POLY_ENCLOSE
STRIPE = params.STRIPE
CONNECTOR = 280
RING_MARGIN = 300
BUS_GAP = 300
BUS_MIN = 1000
# the widest bus, which keeps the strip within 20 um of its guard ring above and below (LU.b)
BUS_MAX = 10000
# With a shield, the source rail lies one Metal1 space (M1.b) above the strip's bottom edge, so two
# spaces from the gate bar in row 0, and the drain columns start a further space above the rail.
RAIL_OFF = tech.M1_SPACE
RAIL_LIFT = RAIL_OFF + tech.M1_WIDTH + tech.M1_SPACE


@dataclass
class Finger:
    net: str
    bottom: int = 0
    top: str = "high"


def with_dummies(islands, gates):
    """Adds a dummy finger at each end of a strip, its gate and outer island on S, and returns the tie map."""
    dummy = Finger("dummy", bottom=1, top="low")
    return ["S", *islands, "S"], [dummy, *gates, dummy], {"dummy": "S"}


def head_overhang(length):
    """How far a poly head reaches past its finger on each side, on the grid."""
    return max(0, (HEAD - length) // 2 // tech.GRID * tech.GRID)


def bare_island_width(length):
    """A middle island wide enough for a gate to pass its neighbour's head."""
    return tech.snap_up(head_overhang(length) + tech.GAT_SPACE)


def shield_width_min():
    """The least finger width whose drain column, lifted above the source rail of a shielded strip, is a whole
    column; a primitive that draws a shield refuses a narrower finger."""
    return params.DRAWN_W_MIN + RAIL_LIFT


def column_capacity_ma(contacts, vias, stripe2):
    """The current one island's column carries: the least of its contacts, its vias and its Metal2 stripe."""
    return min(contacts * tech.IMAX_CONT_MA, vias * tech.IMAX_VIA1_MA, tech.metal2_capacity_ma(stripe2))


def contact_center(span, first, last):
    if first:
        return span.x0 + tech.CONT_ACTIV_ENCLOSE + tech.CONT_SIZE // 2
    if last:
        return span.x1 - tech.CONT_ACTIV_ENCLOSE - tech.CONT_SIZE // 2
    return span.center


class Rows:
    """Head rows as y bands: the bottom rows below the diffusion, then the low row, bus and high row above it."""

    def __init__(self, width, bus_width):
        self.width = width
        self.bus_width = bus_width
        self.bus_y0 = width + HEAD_GAP + HEAD + BUS_GAP
        self.bus_y1 = self.bus_y0 + bus_width

    def bottom(self, row):
        near = HEAD_GAP + row * ROW_PITCH
        return -near - HEAD, -near

    def top(self, kind):
        if kind == "low":
            y0 = self.width + HEAD_GAP
        elif kind == "high":
            y0 = self.bus_y1 + BUS_GAP
        else:
            raise ValueError(f"a top head is low or high, not {kind!r}")
        return y0, y0 + HEAD

    def heads(self, finger):
        return [self.top(finger.top), self.bottom(finger.bottom)]


def bar(y0, y1):
    """The Metal1 bar over a head row's contacts, kept clear of the diffusion's Metal1."""
    if y0 >= 0:
        return y0 + tech.CONT_POLY_ENCLOSE, y1
    return y0, y1 - tech.CONT_POLY_ENCLOSE


def draw(cell, islands, gates, width, length, connectors, drain_net, source_net, paths,
         tied=None, bare_width=None, strapped=None, shield=None, stripe2=STRIPE):
    """Draws the strip and its wiring into cell, with the diffusion from y = 0 to width.

    gates: one Finger per gate. paths: the parallel drain-to-source paths,
    each carrying one finger's current. connectors: gate net -> "left", "right" or
    "both". tied: gate net -> island net, for dummies whose gates are tied to
    the nearest island of that net (their top heads are low, their bottom
    heads in row 1). strapped: island net -> gate net, for drain islands
    joined on Metal1 to that gate's bar in row 0 (a diode connection), with
    no Via1 or Metal2. shield: a gate net at AC ground whose gates have their
    top heads in the low row; its bar there widens into a Metal1 plate under
    the drain bus, a Metal1 rail on the source runs along the strip near its
    bottom edge, and the drain columns start a space above the rail, so no
    drain metal faces a gate that passes under the bus or the bar in row 0.
    stripe2: the width of the Metal2 stripes. Returns the port boxes by net
    and the largest drain current in mA that the wiring carries within the
    current limits of tech at the specification's top temperature.
    """
    tied = tied or {}
    strapped = strapped or {}
    for island_net, gate_net in strapped.items():
        rows_used = {g.bottom for g in gates if g.net == gate_net}
        if gate_net not in connectors or rows_used != {0}:
            raise ValueError(f"{cell.name}: island net {island_net} is strapped to {gate_net}, "
                             "which has no bar of its own in row 0")
    island_spans, gate_spans = tiler.strip(islands, [g.net for g in gates], length, bare_width)
    cell.box("Activ", 0, 0, island_spans[-1].x1, width)

    # source and drain columns
    edge = tech.CONT_ACTIV_ENCLOSE - tech.M1_ENDCAP
    lift = RAIL_LIFT if shield is not None else 0
    stripes = {}
    straps = {}
    strap_fingers = {}
    finger_limits = []
    for index, span in enumerate(island_spans):
        if not span.contacted:
            continue
        center = contact_center(span, index == 0, index == len(island_spans) - 1)
        x0 = center - tech.CONT_SIZE // 2
        low = edge + (lift if span.net == drain_net else 0)
        contacts = cell.cut_row("Cont", tech.CONT_SIZE, tech.CONT_SPACE, x0, low + tech.M1_ENDCAP,
                                x0 + tech.CONT_SIZE, width - tech.CONT_ACTIV_ENCLOSE)
        cell.box("Metal1", center - STRIPE // 2, low, center + STRIPE // 2, width - edge)
        driven = sum(1 for g in (index - 1, index) if 0 <= g < len(gates) and gates[g].net not in tied)
        if span.net in strapped:
            straps[index] = center
            gate_net = strapped[span.net]
            strap_fingers[gate_net] = strap_fingers.get(gate_net, 0) + driven
            capacity = min(contacts * tech.IMAX_CONT_MA, tech.metal1_capacity_ma(STRIPE))
        else:
            vias = cell.cut_row("Via1", tech.VIA1_SIZE, tech.VIA1_SPACE, center - tech.VIA1_SIZE // 2,
                                low + tech.VIA1_M1_ENDCAP, center + tech.VIA1_SIZE // 2,
                                width - edge - tech.VIA1_M1_ENDCAP)
            stripes[index] = [span.net, center, low, width - edge]
            # Contacts and vias alternate along the Metal1 stripe, so it carries only local current.
            capacity = column_capacity_ma(contacts, vias, stripe2)
        if driven:
            finger_limits.append(capacity / driven)

    # Every strapped island of a gate net feeds its current along that net's one Metal1 bar in row 0.
    for gate_net, count in strap_fingers.items():
        if count:
            finger_limits.append(tech.metal1_capacity_ma(BAR) / count)

    # buses wide enough for every finger at its limit, up to BUS_MAX, which then limits the rating
    current_ma = min(finger_limits) * paths
    needed = tech.snap_up(round(1000 * current_ma / tech.JMAX_M2_MA_UM))
    if needed > BUS_MAX:
        needed, current_ma = BUS_MAX, BUS_MAX / 1000 * tech.JMAX_M2_MA_UM
    rows = Rows(width, max(BUS_MIN, needed))

    # gate fingers and heads
    overhang = head_overhang(length)
    heads = {}
    for finger, span in zip(gates, gate_spans):
        top, bottom = rows.heads(finger)
        hx0 = span.x0 - overhang
        hx1 = max(hx0 + HEAD, span.x1)
        cell.box("GatPoly", span.x0, bottom[0], span.x1, top[1])
        for y0, y1 in rows.heads(finger):
            cell.box("GatPoly", hx0, y0, hx1, y1)
            cell.cut_row("Cont", tech.CONT_SIZE, tech.CONT_SPACE, hx0 + tech.CONT_POLY_ENCLOSE, y0 + tech.CONT_POLY_ENCLOSE,
                         hx1 - tech.CONT_POLY_ENCLOSE, y0 + tech.CONT_POLY_ENCLOSE + tech.CONT_SIZE)
        heads.setdefault(finger.net, []).append((hx0, hx1, finger))

    # gate bars and side connectors
    all_heads = [h for hs in heads.values() for h in hs]
    columns = [s[1] for s in stripes.values()] + list(straps.values())
    inner_left = min(min(columns) - STRIPE // 2, min(h[0] for h in all_heads))
    inner_right = max(max(columns) + STRIPE // 2, max(h[1] for h in all_heads))
    sides = {
        "left": (inner_left - tech.M1_WIDE_SPACE - CONNECTOR, inner_left - tech.M1_WIDE_SPACE),
        "right": (inner_right + tech.M1_WIDE_SPACE, inner_right + tech.M1_WIDE_SPACE + CONNECTOR),
    }
    bar_trim = tech.CONT_POLY_ENCLOSE - tech.M1_ENDCAP
    ports = {}
    for net, side in connectors.items():
        finger = heads[net][0][2]
        bands = [bar(*band) for band in rows.heads(finger)]
        x0 = sides["left"][0] if side in ("left", "both") else min(h[0] for h in heads[net]) + bar_trim
        x1 = sides["right"][1] if side in ("right", "both") else max(h[1] for h in heads[net]) - bar_trim
        for y0, y1 in bands:
            cell.box("Metal1", x0, y0, x1, y1)
        for name, (cx0, cx1) in sides.items():
            if side in (name, "both"):
                cell.box("Metal1", cx0, bands[1][0], cx1, bands[0][1])
                ports.setdefault(net, (cx0, 0, cx1, width))

    # a low row's bar widened into a plate up to the drain bus's top, over every gate that passes under the bus
    if shield is not None:
        low_fingers = [h[2] for h in heads.get(shield, []) if h[2].top == "low"]
        if shield not in connectors or not low_fingers:
            raise ValueError(f"{cell.name}: the shield {shield} has no bar in the low row")
        plate_y0 = bar(*rows.top("low"))[0]
        plate_y1 = rows.bus_y1
        plate_x1 = sides["right"][1] if connectors[shield] in ("right", "both") else inner_right
        plate_x0 = sides["left"][0] if connectors[shield] in ("left", "both") else inner_left
        cell.box("Metal1", plate_x0, plate_y0, plate_x1, plate_y1)
        # and the source rail near the strip's bottom edge, between the drain columns and the bar in row 0
        sources = [s[1] for s in stripes.values() if s[0] == source_net]
        rail_y0 = edge + RAIL_OFF
        cell.box("Metal1", min(sources) - STRIPE // 2, rail_y0, max(sources) + STRIPE // 2, rail_y0 + tech.M1_WIDTH)

    # diode straps down to the gate bar
    bottom0, _ = bar(*rows.bottom(0))
    for center in straps.values():
        cell.box("Metal1", center - STRIPE // 2, bottom0, center + STRIPE // 2, edge)

    # dummy gates tied to an island: by Metal1 at the top, by Via1 to its stripe at the bottom
    for net, island_net in tied.items():
        for hx0, hx1, finger in heads[net]:
            candidates = [i for i, s in stripes.items() if s[0] == island_net]
            nearest = min(candidates, key=lambda i: abs(stripes[i][1] - (hx0 + hx1) // 2))
            center = stripes[nearest][1]
            px0 = min(hx0 + bar_trim, center - tech.VIA1_SIZE // 2 - tech.VIA1_M1_ENDCAP)
            px1 = max(hx1 - bar_trim, center + tech.VIA1_SIZE // 2 + tech.VIA1_M1_ENDCAP)
            (top0, top1), (bottom0, bottom1) = [bar(*band) for band in rows.heads(finger)]
            cell.box("Metal1", px0, top0, px1, top1)
            cell.box("Metal1", center - STRIPE // 2, width - edge, center + STRIPE // 2, top0)
            cell.box("Metal1", px0, bottom0, px1, bottom1)
            vy0 = bottom0 + (bottom1 - bottom0 - tech.VIA1_SIZE) // 2 // tech.GRID * tech.GRID
            cell.box("Via1", center - tech.VIA1_SIZE // 2, vy0, center + tech.VIA1_SIZE // 2, vy0 + tech.VIA1_SIZE)
            stripes[nearest][2] = min(stripes[nearest][2], vy0 - tech.MN_ENDCAP)

    # Metal2 stripes and buses
    reach = -min(min(s[2] for s in stripes.values()), rows.bottom(max(g.bottom for g in gates))[0])
    drain_x0 = min(s[1] for s in stripes.values() if s[0] == drain_net) - stripe2 // 2
    ports[drain_net] = cell.box("Metal2", drain_x0, rows.bus_y0, sides["right"][1], rows.bus_y1)
    source_y1 = -reach - BUS_GAP
    source_y0 = source_y1 - rows.bus_width
    ports[source_net] = cell.box("Metal2", sides["left"][0], source_y0, sides["right"][1], source_y1)
    for net, center, y0, y1 in stripes.values():
        x0, x1 = center - stripe2 // 2, center + stripe2 // 2
        if net == drain_net:
            cell.box("Metal2", x0, y0, x1, rows.bus_y1)
        elif net == source_net:
            cell.box("Metal2", x0, source_y0, x1, y1)
        else:
            raise ValueError(f"{cell.name}: island net {net} has no bus")
    return ports, current_ma


def ring_box(cell, kind):
    """The box that the bulk ring leaves clear, so its diffusion lies RING_MARGIN outside everything drawn."""
    bbox = cell.top.bbox()
    grow = RING_MARGIN - guard_ring.enclosure(kind)
    return (bbox.left - grow, bbox.bottom - grow, bbox.right + grow, bbox.top + grow)


def finish(cell, boxes, current_ma, kind="ptap", rated="drain current", metal2=("D", "S")):
    """Closes a finger device: the guard ring as B, every port labelled, the boundary and the current rating."""
    cell.params["imax_ma"] = round(current_ma, 4)
    cell.subckt.comment = f"wiring carries at most {current_ma:.3g} mA of {rated} {tech.RATING}"
    ring = guard_ring.draw(cell, ring_box(cell, kind), guard_ring.WIDTH_MIN, kind, well_inside=kind == "ntap")
    boxes = dict(boxes, B=ring.port)
    for port in cell.subckt.ports:
        layer = "Metal2" if port in metal2 else "Metal1"
        cell.port(port, layer, *boxes[port])
    cell.boundary()
