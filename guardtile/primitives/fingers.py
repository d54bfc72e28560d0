"""Drawing shared by the finger devices: one diffusion strip, its wiring, gate heads in rows, and a guard ring.

Every gate is contacted at both ends on a poly head, and a gate can pass
under another row's Metal1 bar, so two gate nets share one strip. A source
island carries its current on a Metal2 stripe down to a source bus below the
head rows. A drain island lifts its current through Via1 and Via2 rows along
the finger onto a Metal3 stripe, which alone leaves the strip, up to a drain
bus between a "low" top row and a "high" one, so no drain stripe crosses the
bar of a high gate, which is where the cascode puts its input. Each stripe is
as wide as the island's contacts can feed, the islands widen alike to keep
the stripes apart, and the device is rated by the least of its contacts,
vias, stripes, bars and buses.
"""

import math
from dataclasses import dataclass, field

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
# With a shield, the source rail lies one Metal1 space (M1.b) above the strip's bottom edge, so two
# spaces from the gate bar in row 0, and the drain columns start a wide space (M1.e) above the rail,
# since a drain column of several contact columns is wider than 0.3 um along it.
RAIL_OFF = tech.M1_SPACE
RAIL_LIFT = RAIL_OFF + tech.M1_WIDTH + tech.M1_WIDE_SPACE

# plan distance from a drain stripe to the fingers of a gate it must not face (the cascode's input)
DRAIN_CLEARANCE = 250

# The least drain current density every finger is rated for at 125 C, which covers the optimum noise
# density of the input devices raised by the bias reference at the slow hot corner. An island whose one
# contact column falls short of it gets more columns.
DENSITY_MIN_MA_UM = 0.2

EDGE = tech.CONT_ACTIV_ENCLOSE - tech.M1_ENDCAP
CONT_PITCH = tech.CONT_SIZE + tech.CONT_SPACE
VIA1_PITCH = tech.VIA1_SIZE + tech.VIA1_SPACE
CONT_M1_SIDE = (STRIPE - tech.CONT_SIZE) // 2


@dataclass
class Finger:
    net: str
    bottom: int = 0
    top: str = "high"


@dataclass
class Column:
    """The wiring of one contacted island: contact and Via1 columns under a Metal1 stripe and a Metal2 stripe.

    A drain island adds Via2 columns over its Via1 columns and a Metal3
    stripe; its Metal2 ends with the strip, so the current rises through the
    via rows where it enters and leaves on Metal3 alone. A strapped island
    has no vias and feeds its current along its Metal1 stripe, which
    continues as the strap to its gate's bar.
    """
    index: int
    net: str
    driven: int
    low: int
    contact_columns: int
    contacts: int
    strapped: bool = False
    via_columns: int = 0
    vias: int = 0
    metal1: int = STRIPE
    metal2: int = 0
    metal3: int = 0
    center: int = 0

    def limits_ma(self):
        """The current each part of the column carries, by name."""
        limits = {"contacts": self.contact_columns * self.contacts * tech.IMAX_CONT_MA}
        if self.strapped:
            limits["Metal1 strap"] = tech.metal1_capacity_ma(self.metal1)
        else:
            limits["Via1"] = self.via_columns * self.vias * tech.IMAX_VIA1_MA
            if self.metal3:
                limits["Via2"] = self.via_columns * self.vias * tech.IMAX_VIA2_MA
                limits["Metal3 stripe"] = tech.metal3_capacity_ma(self.metal3)
            else:
                limits["Metal2 stripe"] = tech.metal2_capacity_ma(self.metal2)
        return limits


@dataclass
class Rating:
    """The largest drain current the wiring carries at 125 C, the part that sets it, and every column."""
    current_ma: float
    limit: str
    columns: list = field(default_factory=list)


# a dummy finger, its top head in the low row and its bottom head in row 1, its gate tied to the nearest S island
DUMMY = Finger("dummy", bottom=1, top="low")
DUMMY_TIES = {"dummy": "S"}


def with_dummies(islands, gates):
    """Adds a dummy finger at each end of a strip, its gate and outer island on S, and returns the tie map."""
    return ["S", *islands, "S"], [DUMMY, *gates, DUMMY], DUMMY_TIES


def head_overhang(length):
    """How far a poly head reaches past its finger on each side, on the grid."""
    return max(0, (HEAD - length) // 2 // tech.GRID * tech.GRID)


def bare_island_width(length):
    """A middle island wide enough for a gate to pass its neighbour's head."""
    return tech.snap_up(head_overhang(length) + tech.GAT_SPACE)


def cuts_along(size, space, y0, y1):
    """How many cuts of a column fit between y0 and y1, as Cell.cut_row places them."""
    return max(0, (y1 - y0 + space) // (size + space))


def contacts_along(width, low):
    return cuts_along(tech.CONT_SIZE, tech.CONT_SPACE, low + tech.M1_ENDCAP, width - tech.CONT_ACTIV_ENCLOSE)


def vias_along(width, low):
    return cuts_along(tech.VIA1_SIZE, tech.VIA1_SPACE, low + tech.VIA1_M1_ENDCAP,
                      width - EDGE - tech.VIA1_M1_ENDCAP)


def even_width(width_nm):
    """A width rounded up to 10 nm, so a stripe centred on the grid has both edges on it."""
    return -(-width_nm // (2 * tech.GRID)) * 2 * tech.GRID


def metal1_width_for(current_ma):
    """The narrowest Metal1 line that carries current_ma at 125 C."""
    if current_ma <= tech.IMAX_M1_NARROW_MA:
        return STRIPE
    return even_width(max(tech.M1_NARROW + 1, math.ceil(1000 * current_ma / tech.JMAX_M1_MA_UM - 1e-6)))


def metal2_width_for(current_ma):
    """The narrowest Metal2 (or Metal3) line that carries current_ma at 125 C."""
    if current_ma <= tech.IMAX_M2_NARROW_MA:
        return STRIPE
    return even_width(max(tech.M2_NARROW + 1, math.ceil(1000 * current_ma / tech.JMAX_M2_MA_UM - 1e-6)))


def offsets(count, pitch):
    """Centres of count columns at pitch, about zero."""
    return [(2 * k - (count - 1)) * pitch // 2 for k in range(count)]


def metal1_space(width_a, width_b):
    return tech.M1_WIDE_SPACE if max(width_a, width_b) > tech.M1_WIDE else tech.M1_SPACE


def metal2_space(width_a, width_b):
    return tech.MN_WIDE_SPACE if max(width_a, width_b) > tech.MN_WIDE else tech.MN_SPACE


def plan_columns(islands, gates, width, tied, strapped, drain_net, lift):
    """Contact columns of every contacted island: one, or as many as its fingers need at DENSITY_MIN_MA_UM."""
    columns = []
    for index, net in enumerate(islands):
        if net.islower():
            continue
        driven = sum(1 for g in (index - 1, index) if 0 <= g < len(gates) and gates[g].net not in tied)
        low = EDGE + (lift if net == drain_net else 0)
        contacts = contacts_along(width, low)
        if contacts == 0:
            raise ValueError(f"a {width / 1000} um finger leaves no room for a contact on island {index} ({net})")
        needed = DENSITY_MIN_MA_UM * width / 1000 * driven
        count = max(1, math.ceil(needed / (contacts * tech.IMAX_CONT_MA) - 1e-9))
        columns.append(Column(index, net, driven, low, count, contacts, strapped=net in strapped))
    return columns


def size_columns(columns, width, finger_ma, drain_net):
    """Via columns and stripe widths for each column to carry its fingers at finger_ma, the contacts' limit."""
    for column in columns:
        current = finger_ma * column.driven
        contact_metal1 = tiler.contact_span(column.contact_columns) + 2 * CONT_M1_SIDE
        if column.strapped:
            column.metal1 = max(contact_metal1, metal1_width_for(current))
            continue
        column.vias = vias_along(width, column.low)
        if column.vias == 0:
            raise ValueError(f"island {column.index} ({column.net}) leaves no room for a Via1 on its column")
        column.via_columns = max(column.contact_columns,
                                 math.ceil(current / (column.vias * tech.IMAX_VIA1_MA) - 1e-9))
        via_span = (column.via_columns - 1) * VIA1_PITCH + tech.VIA1_SIZE
        column.metal1 = max(contact_metal1, via_span + 2 * tech.VIA1_M1_ENCLOSE)
        via_metal = via_span + 2 * tech.MN_ENCLOSE_VIA
        if column.net == drain_net:
            # the drain's Metal2 ends with the strip, so it must hold the least Metal2 area (Mn.d) there
            length = width - EDGE - column.low
            column.metal2 = max(STRIPE, via_metal, even_width(-(-tech.MN_AREA // length)))
            column.metal3 = max(STRIPE, via_metal, metal2_width_for(current))
        else:
            column.metal2 = max(STRIPE, via_metal, metal2_width_for(current))


def contact_center(span, first, last, columns=1):
    half = tiler.contact_span(columns) // 2
    if first:
        return span.x0 + tech.CONT_ACTIV_ENCLOSE + half
    if last:
        return span.x1 - tech.CONT_ACTIV_ENCLOSE - half
    return span.center


def place_columns(columns, islands, gates, length, bare_width, clear_of=None):
    """Places the strip with every island widened alike until neighbouring stripes keep their spaces.

    clear_of: a gate net whose fingers every drain stripe keeps DRAIN_CLEARANCE from in plan.
    """
    counts = {column.index: column.contact_columns for column in columns}

    def centre(spans, column):
        return contact_center(spans[column.index], column.index == 0, column.index == len(islands) - 1,
                              column.contact_columns)

    spans, _ = tiler.strip(islands, [g.net for g in gates], length, bare_width, counts)
    extra = 0
    for a, b in zip(columns, columns[1:]):
        needed = (a.metal1 + b.metal1) // 2 + metal1_space(a.metal1, b.metal1)
        if a.metal2 and b.metal2:
            needed = max(needed, (a.metal2 + b.metal2) // 2 + metal2_space(a.metal2, b.metal2))
        extra = max(extra, needed - (centre(spans, b) - centre(spans, a)))
    # and the Metal3 stripes of neighbouring drains, which every island between them moves apart
    drains = [c for c in columns if c.metal3]
    for a, b in zip(drains, drains[1:]):
        needed = (a.metal3 + b.metal3) // 2 + metal2_space(a.metal3, b.metal3)
        islands_between = sum(1 for c in columns if a.index <= c.index < b.index)
        extra = max(extra, -(-(needed - (centre(spans, b) - centre(spans, a))) // islands_between))
    extra = -(-extra // (2 * tech.GRID)) * 2 * tech.GRID
    while True:
        island_spans, gate_spans = tiler.strip(islands, [g.net for g in gates], length, bare_width, counts, extra)
        for column in columns:
            column.center = centre(island_spans, column)
        # Widening every island by extra moves a drain's neighbouring gates half of it further away.
        deficit = 0
        for column in drains if clear_of else ():
            half = max(column.metal1, column.metal2, column.metal3) // 2 + DRAIN_CLEARANCE
            for finger, span in zip(gates, gate_spans):
                if finger.net == clear_of:
                    gap = max(span.x0 - column.center, column.center - span.x1)
                    deficit = max(deficit, half - gap)
        if deficit <= 0:
            return island_spans, gate_spans
        extra += -(-2 * deficit // (2 * tech.GRID)) * 2 * tech.GRID


class Rows:
    """Head rows as y bands: the bottom rows below the diffusion, then the low row, bus and high row above it.

    The bar of row 0 is bar0 wide, widened downwards where a strapped net
    feeds its current along it, and the rows below it move down to match.
    """

    def __init__(self, width, bus_width, bar0=BAR):
        self.width = width
        self.bus_width = bus_width
        self.bar0 = bar0
        self.bus_y0 = width + HEAD_GAP + HEAD + BUS_GAP
        self.bus_y1 = self.bus_y0 + bus_width

    def bottom(self, row):
        near = HEAD_GAP + row * ROW_PITCH + (self.bar0 - BAR if row else 0)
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

    def bars(self, finger):
        """The Metal1 bars over a finger's head rows, kept clear of the diffusion's Metal1."""
        (top0, top1), (bottom0, bottom1) = self.heads(finger)
        bottom_bar = self.bar0 if finger.bottom == 0 else BAR
        return [(top0 + tech.CONT_POLY_ENCLOSE, top1), (bottom1 - tech.CONT_POLY_ENCLOSE - bottom_bar,
                                                       bottom1 - tech.CONT_POLY_ENCLOSE)]


def least_limit(limits):
    """The name of the least of the limits; on a tie the contacts are named, since the wiring is drawn for them."""
    if not limits:
        raise ValueError("no limit to judge the wiring by")
    least = min(limits.values())
    return next(name for name in sorted(limits, key=lambda name: not name.startswith("contacts"))
                if limits[name] <= least + 1e-9)


def budgets(width, lowest_row):
    """The room for a bus above the strip, and for a bus and a widened bar in row 0 below it, that keeps
    every point of the strip within LU.b of its guard ring."""
    above = HEAD_GAP + HEAD + 2 * BUS_GAP + HEAD + RING_MARGIN
    below = HEAD_GAP + lowest_row * ROW_PITCH + HEAD + BUS_GAP + RING_MARGIN
    room = tech.LU_B - width // 2
    return room - above, room - below


def draw_columns(cell, columns, width):
    """Contacts, Metal1 stripe and vias of every island, from the bottom of its column to the strip's top."""
    for column in columns:
        for offset in offsets(column.contact_columns, CONT_PITCH):
            x0 = column.center + offset - tech.CONT_SIZE // 2
            cell.cut_row("Cont", tech.CONT_SIZE, tech.CONT_SPACE, x0, column.low + tech.M1_ENDCAP,
                         x0 + tech.CONT_SIZE, width - tech.CONT_ACTIV_ENCLOSE)
        cell.box("Metal1", column.center - column.metal1 // 2, column.low, column.center + column.metal1 // 2,
                 width - EDGE)
        for offset in offsets(column.via_columns, VIA1_PITCH):
            x0 = column.center + offset - tech.VIA1_SIZE // 2
            cell.cut_row("Via1", tech.VIA1_SIZE, tech.VIA1_SPACE, x0, column.low + tech.VIA1_M1_ENDCAP,
                         x0 + tech.VIA1_SIZE, width - EDGE - tech.VIA1_M1_ENDCAP)
            if column.metal3:
                cell.cut_row("Via2", tech.VN_SIZE, tech.VN_SPACE, x0, column.low + tech.VN_ENDCAP,
                             x0 + tech.VN_SIZE, width - EDGE - tech.VN_ENDCAP)
        if column.metal3:
            cell.box("Metal2", column.center - column.metal2 // 2, column.low, column.center + column.metal2 // 2,
                     width - EDGE)


def draw_heads(cell, rows, gates, gate_spans, length):
    """Every gate finger with a contacted poly head at each end; returns the heads of each gate net."""
    overhang = head_overhang(length)
    heads = {}
    for finger, span in zip(gates, gate_spans):
        top, bottom = rows.heads(finger)
        hx0 = span.x0 - overhang
        hx1 = max(hx0 + HEAD, span.x1)
        cell.box("GatPoly", span.x0, bottom[0], span.x1, top[1])
        for y0, y1 in (top, bottom):
            cell.box("GatPoly", hx0, y0, hx1, y1)
            cell.cut_row("Cont", tech.CONT_SIZE, tech.CONT_SPACE, hx0 + tech.CONT_POLY_ENCLOSE, y0 + tech.CONT_POLY_ENCLOSE,
                         hx1 - tech.CONT_POLY_ENCLOSE, y0 + tech.CONT_POLY_ENCLOSE + tech.CONT_SIZE)
        heads.setdefault(finger.net, []).append((hx0, hx1, finger))
    return heads


def draw_bars(cell, rows, heads, connectors, sides):
    """The Metal1 bar over each gate net's head rows, joined at the sides that connectors names; returns the ports."""
    bar_trim = tech.CONT_POLY_ENCLOSE - tech.M1_ENDCAP
    ports = {}
    for net, side in connectors.items():
        bands = rows.bars(heads[net][0][2])
        x0 = sides["left"][0] if side in ("left", "both") else min(h[0] for h in heads[net]) + bar_trim
        x1 = sides["right"][1] if side in ("right", "both") else max(h[1] for h in heads[net]) - bar_trim
        for y0, y1 in bands:
            cell.box("Metal1", x0, y0, x1, y1)
        for name, (cx0, cx1) in sides.items():
            if side in (name, "both"):
                cell.box("Metal1", cx0, bands[1][0], cx1, bands[0][1])
                ports.setdefault(net, (cx0, 0, cx1, rows.width))
    return ports


def draw_ties(cell, rows, heads, tied, columns):
    """Dummy gates tied to an island: by Metal1 at the top, by Via1 to its stripe in the bottom row."""
    bar_trim = tech.CONT_POLY_ENCLOSE - tech.M1_ENDCAP
    lowest = {}
    for net, island_net in tied.items():
        for hx0, hx1, finger in heads.get(net, []):
            candidates = [c for c in columns if c.net == island_net and not c.strapped]
            nearest = min(candidates, key=lambda c: abs(c.center - (hx0 + hx1) // 2))
            center = nearest.center
            px0 = min(hx0 + bar_trim, center - tech.VIA1_SIZE // 2 - tech.VIA1_M1_ENDCAP)
            px1 = max(hx1 - bar_trim, center + tech.VIA1_SIZE // 2 + tech.VIA1_M1_ENDCAP)
            (top0, top1), (bottom0, bottom1) = rows.bars(finger)
            cell.box("Metal1", px0, top0, px1, top1)
            cell.box("Metal1", center - STRIPE // 2, rows.width - EDGE, center + STRIPE // 2, top0)
            cell.box("Metal1", px0, bottom0, px1, bottom1)
            vy0 = bottom0 + (bottom1 - bottom0 - tech.VIA1_SIZE) // 2 // tech.GRID * tech.GRID
            cell.box("Via1", center - tech.VIA1_SIZE // 2, vy0, center + tech.VIA1_SIZE // 2, vy0 + tech.VIA1_SIZE)
            lowest[nearest.index] = min(lowest.get(nearest.index, 0), vy0 - tech.MN_ENDCAP)
    return lowest


def draw_stripes_and_buses(cell, columns, rows, drain_net, source_net, sides, source_y1):
    """The Metal3 stripe of every drain up to the drain bus, the Metal2 stripe of every source down to the
    source bus, and both buses."""
    drains = [c for c in columns if c.net == drain_net and not c.strapped]
    drain_x0 = min(c.center - c.metal3 // 2 for c in drains)
    ports = {drain_net: cell.box("Metal3", drain_x0, rows.bus_y0, sides["right"][1], rows.bus_y1)}
    source_y0 = source_y1 - rows.bus_width
    ports[source_net] = cell.box("Metal2", sides["left"][0], source_y0, sides["right"][1], source_y1)
    for column in columns:
        if column.strapped:
            continue
        if column.net == drain_net:
            cell.box("Metal3", column.center - column.metal3 // 2, column.low, column.center + column.metal3 // 2,
                     rows.bus_y1)
        elif column.net == source_net:
            cell.box("Metal2", column.center - column.metal2 // 2, source_y0, column.center + column.metal2 // 2,
                     rows.width - EDGE)
        else:
            raise ValueError(f"{cell.name}: island net {column.net} has no bus")
    return ports


def draw(cell, islands, gates, width, length, connectors, drain_net, source_net, paths,
         tied=None, bare_width=None, strapped=None, shield=None):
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
    Returns the port boxes by net and the Rating of the wiring.
    """
    tied = tied or {}
    strapped = strapped or {}
    for island_net, gate_net in strapped.items():
        rows_used = {g.bottom for g in gates if g.net == gate_net}
        if gate_net not in connectors or rows_used != {0}:
            raise ValueError(f"{cell.name}: island net {island_net} is strapped to {gate_net}, "
                             "which has no bar of its own in row 0")

    # contact columns, and the current per finger that they carry
    lift = RAIL_LIFT if shield is not None else 0
    columns = plan_columns(islands, gates, width, tied, strapped, drain_net, lift)
    driven = [c for c in columns if c.driven]
    finger_ma = min(c.contact_columns * c.contacts * tech.IMAX_CONT_MA / c.driven for c in driven)
    size_columns(columns, width, finger_ma, drain_net)
    clear_of = next((g.net for g in gates if shield is not None and g.net != shield), None)
    island_spans, gate_spans = place_columns(columns, islands, gates, length, bare_width, clear_of)
    cell.box("Activ", 0, 0, island_spans[-1].x1, width)
    draw_columns(cell, columns, width)

    # limits per finger: each column, the strapped bar and connectors, then the buses
    limits = {}
    for column in driven:
        for part, capacity in column.limits_ma().items():
            limits[f"{part} of island {column.index} ({column.net})"] = capacity / column.driven
    # The bar in row 0 may take half the room below the strip, the bus the rest; past that they rate the device.
    lowest_row = max(g.bottom for g in gates)
    above, below = budgets(width, lowest_row)
    strap_fingers = sum(c.driven for c in columns if c.strapped)
    bar0 = BAR
    connector_width = CONNECTOR
    if strap_fingers:
        wanted = metal1_width_for(finger_ma * strap_fingers)
        bar0 = max(BAR, min(wanted, BAR + below // 2 // (2 * tech.GRID) * 2 * tech.GRID))
        connector_width = max(CONNECTOR, wanted)
        limits["Metal1 bar in row 0"] = tech.metal1_capacity_ma(bar0) / strap_fingers
        limits["Metal1 gate connector"] = tech.metal1_capacity_ma(connector_width) / strap_fingers
    bus_max = min(above, below - (bar0 - BAR)) // tech.GRID * tech.GRID
    if bus_max < BUS_MIN:
        raise ValueError(f"{cell.name}: a {width / 1000} um finger leaves no room for a {BUS_MIN / 1000} um bus "
                         f"within LU.b ({tech.LU_B / 1000} um) of the guard ring")
    needed = max(BUS_MIN, metal2_width_for(finger_ma * paths))
    rows = Rows(width, min(needed, bus_max), bar0)
    limits["buses"] = tech.metal2_capacity_ma(rows.bus_width) / paths
    limit = least_limit(limits)
    rating = Rating(limits[limit] * paths, limit, columns)

    heads = draw_heads(cell, rows, gates, gate_spans, length)

    # gate bars and side connectors
    all_heads = [h for hs in heads.values() for h in hs]
    # The connectors keep clear of the stripes on every metal, so a parent can land Metal2 on them.
    inner_left = min(min(c.center - max(c.metal1, c.metal2, c.metal3) // 2 for c in columns),
                     min(h[0] for h in all_heads))
    inner_right = max(max(c.center + max(c.metal1, c.metal2, c.metal3) // 2 for c in columns),
                      max(h[1] for h in all_heads))
    space = max(tech.M1_WIDE_SPACE, tech.MN_WIDE_SPACE)
    sides = {
        "left": (inner_left - space - connector_width, inner_left - space),
        "right": (inner_right + space, inner_right + space + connector_width),
    }
    ports = draw_bars(cell, rows, heads, connectors, sides)

    # a low row's bar widened into a plate up to the drain bus's top, over every gate that passes under the bus
    if shield is not None:
        low_fingers = [h[2] for h in heads.get(shield, []) if h[2].top == "low"]
        if shield not in connectors or not low_fingers:
            raise ValueError(f"{cell.name}: the shield {shield} has no bar in the low row")
        plate_y0 = rows.bars(low_fingers[0])[0][0]
        plate_x1 = sides["right"][1] if connectors[shield] in ("right", "both") else inner_right
        plate_x0 = sides["left"][0] if connectors[shield] in ("left", "both") else inner_left
        cell.box("Metal1", plate_x0, plate_y0, plate_x1, rows.bus_y1)
        # and the source rail near the strip's bottom edge, between the drain columns and the bar in row 0
        sources = [c for c in columns if c.net == source_net]
        rail_y0 = EDGE + RAIL_OFF
        cell.box("Metal1", min(c.center - c.metal1 // 2 for c in sources), rail_y0,
                 max(c.center + c.metal1 // 2 for c in sources), rail_y0 + tech.M1_WIDTH)

    # diode straps down to the gate bar, each as wide as its column's Metal1
    for column in columns:
        if column.strapped:
            bar_bottom = rows.bars(Finger(strapped[column.net], bottom=0))[1][0]
            cell.box("Metal1", column.center - column.metal1 // 2, bar_bottom, column.center + column.metal1 // 2, EDGE)

    lowest = draw_ties(cell, rows, heads, tied, columns)

    # stripes and buses
    reach = -min(min(lowest.values(), default=0), rows.bottom(lowest_row)[0], rows.bars(Finger("", bottom=0))[1][0])
    ports.update(draw_stripes_and_buses(cell, columns, rows, drain_net, source_net, sides, -reach - BUS_GAP))
    return ports, rating


def ring_box(cell, kind):
    """The box that the bulk ring leaves clear, so its diffusion lies RING_MARGIN outside everything drawn."""
    bbox = cell.top.bbox()
    grow = RING_MARGIN - guard_ring.enclosure(kind)
    return (bbox.left - grow, bbox.bottom - grow, bbox.right + grow, bbox.top + grow)


def finish(cell, boxes, current_ma, kind="ptap", rated="drain current", buses=(("D", "Metal3"), ("S", "Metal2"))):
    """Closes a finger device: the guard ring as B, every port labelled, the boundary and the current rating.

    buses: the ports on a bus and the bus's metal; every other port is on Metal1.
    """
    cell.params["imax_ma"] = round(current_ma, 4)
    cell.subckt.comment = f"wiring carries at most {current_ma:.3g} mA of {rated} {tech.RATING}"
    ring = guard_ring.draw(cell, ring_box(cell, kind), guard_ring.WIDTH_MIN, kind, well_inside=kind == "ntap")
    boxes = dict(boxes, B=ring.port)
    for port in cell.subckt.ports:
        layer = dict(buses).get(port, "Metal1")
        cell.port(port, layer, *boxes[port])
    cell.boundary()
