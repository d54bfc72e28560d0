"""A stack of metal pads and via arrays between two metals, drawn into a cell over one box."""

from guardtile import tech

# each via layer: the metal below it, its cut size and array space, and its enclosure by the metals below and above
VIAS = {
    "Via1": ("Metal1", tech.VIA1_SIZE, tech.VIA1_ARRAY_SPACE, tech.VIA1_M1_ENDCAP, tech.VN_ENDCAP),
    "Via2": ("Metal2", tech.VN_SIZE, tech.VN_ARRAY_SPACE, tech.VN_ENDCAP, tech.VN_ENDCAP),
    "Via3": ("Metal3", tech.VN_SIZE, tech.VN_ARRAY_SPACE, tech.VN_ENDCAP, tech.VN_ENDCAP),
    "Via4": ("Metal4", tech.VN_SIZE, tech.VN_ARRAY_SPACE, tech.VN_ENDCAP, tech.VN_ENDCAP),
    "TopVia1": ("Metal5", tech.TV1_SIZE, tech.TV1_SPACE, tech.TV1_M5_ENCLOSE, tech.TV1_TM1_ENCLOSE),
    "TopVia2": ("TopMetal1", tech.TV2_SIZE, tech.TV2_SPACE, tech.TV2_ENCLOSE, tech.TV2_ENCLOSE),
}


def draw(cell, box, bottom, top):
    """Covers box (nm) with every metal from bottom to top and fills it with each via between them.

    Every cut keeps the larger of its two enclosures on all four sides, so
    the endcap rules hold whichever way the pads are later joined. Returns
    the number of cuts of each via layer.
    """
    order = list(tech.METALS)
    if bottom not in order or top not in order or order.index(bottom) >= order.index(top):
        raise ValueError(f"a via stack runs from a lower metal to a higher one, not from {bottom} to {top}")
    metals = order[order.index(bottom):order.index(top) + 1]
    x0, y0, x1, y1 = box
    for metal in metals:
        least = tech.METAL_WIDTH_MIN[metal]
        if min(x1 - x0, y1 - y0) < least:
            raise ValueError(f"a {(x1 - x0) / 1000} x {(y1 - y0) / 1000} um via stack is narrower than "
                             f"the least {metal} width of {least / 1000} um")
        cell.box(metal, x0, y0, x1, y1)

    cuts = {}
    for via, (below, size, space, enclose_below, enclose_above) in VIAS.items():
        if below not in metals[:-1]:
            continue
        inset = max(enclose_below, enclose_above)
        cuts[via] = cell.cut_row(via, size, space, x0 + inset, y0 + inset, x1 - inset, y1 - inset)
    return cuts
