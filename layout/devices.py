# ============================================================================
# devices.py  SKY130 device primitives for the drawn LNA cells
# ============================================================================
"""MOS finger rows, contacts, via stacks, taps, wells, res_high_po and pins."""

from dataclasses import dataclass, field

import gdstk

import layers

GRID = 0.005

# ---------------------------------------------------------------- cuts
# name: layer, size, spacing, metal below, metal above, enclosure
# The enclosure is the larger of each pair of rules, taken on every side.
CUTS = {
    "mcon": (layers.MCON, 0.17, 0.19, "li", "met1", 0.06),
    "via1": (layers.VIA1, 0.15, 0.17, "met1", "met2", 0.085),
    "via2": (layers.VIA2, 0.20, 0.20, "met2", "met3", 0.085),
    "via3": (layers.VIA3, 0.20, 0.20, "met3", "met4", 0.09),
}
METALS = ("li", "met1", "met2", "met3", "met4")
METAL_LAYER = {
    "li": layers.LI,
    "met1": layers.MET1,
    "met2": layers.MET2,
    "met3": layers.MET3,
    "met4": layers.MET4,
}
# smallest square pad that meets each metal's area rule
MIN_PAD = {"li": 0.24, "met1": 0.29, "met2": 0.26, "met3": 0.49, "met4": 0.49}
# pad between two cuts of a stack
VIA_PAD = {"met1": 0.32, "met2": 0.37, "met3": 0.49}

# ---------------------------------------------------------------- front end rules
LICON = 0.17            # contact to diff, tap and poly
LICON_SPACE = 0.17
LICON_GATE = 0.055      # diff contact to gate
DIFF_LICON = 0.06       # diff enclosure of contact at the finger ends
END = 0.29              # diff beyond the outer gates: gap, contact, enclosure
ENDCAP = 0.13           # poly beyond diff
IMPLANT = 0.125         # nsdm and psdm over diff and tap
LVTN_OVER = 0.18
WELL_OVER = 0.18        # n-well over p-diff and n-tap
TAP_WIDTH = 0.41        # contact plus 0.12 on each side
LI_OVER = 0.08          # li beyond a contact on the ends
STRIPE = 0.26           # met1 on each diff stripe, wide enough for via1
PAD_POLY_X = 0.27       # poly contact pad across the finger
PAD_POLY_Y = 0.33       # along the finger
PAD_GAP = 0.35          # diff edge to the first poly contact (licon.14 is 0.19)
LEVEL_PITCH = 0.5       # between gate strap levels
STRAP = 0.3             # met1 gate strap height
NPC_OVER = 0.1

# ---------------------------------------------------------------- res_high_po
RES_LICON = (0.19, 2.0)  # slotted contact of the precision resistor
RES_HEAD = 2.16          # poly beyond the body: contact plus 0.08 each side
RPM_OVER = 0.2
RPM_WIDTH = 1.27

KINDS = {
    "nfet_01v8": ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False),
}


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    """Adds a rectangle on (layer, datatype) snapped to the grid; returns its corners."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def grow(rect, dx, dy=None):
    dy = dx if dy is None else dy
    return (rect[0] - dx, rect[1] - dy, rect[2] + dx, rect[3] + dy)


def cut_array(cell, layer, size, space, x0, y0, x1, y1):
    """Fills a region with a centred array of square cuts; returns their count."""
    pitch = size + space
    columns = max(0, int((x1 - x0 + space) / pitch + 1e-6))
    rows = max(0, int((y1 - y0 + space) / pitch + 1e-6))
    left = snap((x0 + x1 - columns * pitch + space) / 2)
    bottom = snap((y0 + y1 - rows * pitch + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            cell.add(gdstk.rectangle((x, y), (x + size, y + size),
                                     layer=layer[0], datatype=layer[1]))
    return columns * rows


def pad_box(rect, metal):
    """Grows a rectangle about its centre to the metal's smallest legal pad."""
    side = MIN_PAD[metal]
    x0, y0, x1, y1 = rect
    dx = max(0.0, (side - (x1 - x0)) / 2)
    dy = max(0.0, (side - (y1 - y0)) / 2)
    return grow(rect, snap(dx + GRID / 2), snap(dy + GRID / 2))


def via_stack(cell, rect, bottom, top):
    """Metal on every level from bottom to top over rect, with cuts between."""
    low, high = METALS.index(bottom), METALS.index(top)
    for metal in METALS[low:high + 1]:
        box(cell, METAL_LAYER[metal], *pad_box(rect, metal))
    for name, (layer, size, space, below, _above, enclosure) in CUTS.items():
        if low <= METALS.index(below) < high:
            region = pad_box(rect, below)
            if cut_array(cell, layer, size, space, *grow(region, -enclosure)) == 0:
                raise ValueError(f"{name} does not fit in {rect}")
    return rect


def via_point(cell, x, y, bottom, top):
    """Smallest stack from bottom to top centred on (x, y)."""
    half = 0.25 if top in ("met3", "met4") else 0.16
    rect = (snap(x - half), snap(y - half), snap(x + half), snap(y + half))
    return via_stack(cell, rect, bottom, top)


def via(cell, x, y, bottom, top):
    """One cut of each kind from bottom to top centred on (x, y).

    Pads are drawn on the metals in between only: the caller's wires on bottom and top
    must enclose the cuts (0.085 round via1 and via2, 0.09 round via3).
    """
    low, high = METALS.index(bottom), METALS.index(top)
    for name, (layer, size, _space, below, _above, _enclosure) in CUTS.items():
        level = METALS.index(below)
        if low <= level < high:
            half = size / 2
            box(cell, layer, x - half, y - half, x + half, y + half)
            if level > low:
                side = VIA_PAD[below] / 2
                box(cell, METAL_LAYER[below], x - side, y - side, x + side, y + side)


def _contacts(start, end):
    """First position and span of the licon cuts that fit centred between start and end."""
    count = int((end - start + LICON_SPACE) / (LICON + LICON_SPACE) + 1e-6)
    span = count * (LICON + LICON_SPACE) - LICON_SPACE
    return snap((start + end - span) / 2), count, span


def contact_column(cell, x, y0, y1):
    """Contacts down a diff or tap stripe centred on x, li over them; returns the li box."""
    bottom, count, span = _contacts(y0, y1)
    if count < 1:
        raise ValueError(f"no contact fits between {y0} and {y1}")
    left = snap(x - LICON / 2)
    for index in range(count):
        y = bottom + index * (LICON + LICON_SPACE)
        box(cell, layers.LICON, left, y, left + LICON, y + LICON)
    return box(cell, layers.LI, left, bottom - LI_OVER, left + LICON, bottom + span + LI_OVER)


# ---------------------------------------------------------------- MOS rows
@dataclass
class Row:
    """A drawn finger row: diff box, stripe and gate centres, buses and straps by net."""
    diff: tuple
    stripes: list
    gates: list
    bus: dict = field(default_factory=dict)
    strap: dict = field(default_factory=dict)
    bounds: tuple = ()


def pitch_of(length):
    return max(snap(length + 2 * LICON_GATE + LICON), PAD_POLY_X + 0.21)


def row_width(fingers, length):
    """Diff width of a row of fingers."""
    return snap(2 * END + fingers * length + (fingers - 1) * (pitch_of(length) - length))


def row_reach(gates, stripes, buses=None, bus_width=0.4):
    """Extent of a row below its diff's bottom and above its top (before flip)."""
    bus_count = len(buses) if buses else len(set(stripes))
    levels = len(set(gates))
    below = 0.6 + bus_count * bus_width + (bus_count - 1) * 0.2
    above = PAD_GAP + LICON / 2 + (levels - 1) * LEVEL_PITCH + STRAP / 2
    return snap(below), snap(above)


def mos_row(cell, kind, x, y, w, l, gates, stripes, buses=None, bus_width=0.4, flip=False,
            span=None, li_stripes=()):
    """Draws a row of fingers with shared diffusion, left end of its diff at (x, y).

    gates names the net of each finger's gate and stripes the net of each of the
    len(gates) + 1 diffusion stripes; a dummy is a finger whose gate and both stripes
    share one net. Every stripe is contacted on met1 and joined by via1 to a met2 bus
    of its net below the row, every gate is contacted at its own level to a met1 strap
    of its net above the row (flip mirrors both). buses orders the buses, nearest first;
    span, a pair of x, carries buses and straps past the row's ends. Stripes of the
    nets in li_stripes stay on li and meet met1 only at their bus end, which keeps
    the coupling of a high-impedance drain to its neighbours low.
    """
    polarity, low_vt = KINDS[kind]
    if len(stripes) != len(gates) + 1:
        raise ValueError("a row needs one more stripe than gates")
    if w < 0.42 or l < 0.15:
        raise ValueError(f"{kind} w={w} l={l} is below the kit's minimum")
    pitch = pitch_of(l)
    space = pitch - l
    top = y + w

    def flipped(x0, y0, x1, y1):
        if flip:
            return (x0, 2 * y + w - y1, x1, 2 * y + w - y0)
        return (x0, y0, x1, y1)

    def add(layer, x0, y0, x1, y1):
        return box(cell, layer, *flipped(x0, y0, x1, y1))

    gate_left = [snap(x + END + index * pitch) for index in range(len(gates))]
    right = snap(gate_left[-1] + l + END)
    centres = [snap(gate_left[0] - LICON_GATE - LICON / 2)]
    centres += [snap(left - space / 2) for left in gate_left[1:]]
    centres += [snap(gate_left[-1] + l + LICON_GATE + LICON / 2)]

    # diffusion, implant, threshold
    diff = box(cell, layers.DIFF, x, y, right, top)
    implant = layers.NSDM if polarity == "n" else layers.PSDM
    box(cell, implant, *grow(diff, IMPLANT))
    if low_vt:
        box(cell, layers.LVTN, *grow(diff, LVTN_OVER))

    # gate levels, in order of first appearance
    levels = list(dict.fromkeys(gates))
    bus_order = list(buses) if buses else list(dict.fromkeys(stripes))
    pad_centre = [top + PAD_GAP + LICON / 2 + k * LEVEL_PITCH for k in range(len(levels))]
    row_left, row_right = span if span else (x - IMPLANT, right + IMPLANT)
    cut = LICON / 2
    for left, net in zip(gate_left, gates):
        centre = pad_centre[levels.index(net)]
        middle = left + l / 2
        half, tall = max(l, PAD_POLY_X) / 2, PAD_POLY_Y / 2
        add(layers.POLY, left, y - ENDCAP, left + l, centre + tall)
        add(layers.POLY, middle - half, centre - tall, middle + half, centre + tall)
        add(layers.LICON, middle - cut, centre - cut, middle + cut, centre + cut)
        add(layers.LI, middle - cut, centre - cut - LI_OVER, middle + cut, centre + cut + LI_OVER)
        add(layers.MCON, middle - cut, centre - cut, middle + cut, centre + cut)
    add(layers.NPC, x - IMPLANT, pad_centre[0] - cut - NPC_OVER,
        right + IMPLANT, pad_centre[-1] + cut + NPC_OVER)
    row = Row(diff=diff, stripes=centres, gates=[left + l / 2 for left in gate_left])
    for net, centre in zip(levels, pad_centre):
        row.strap[net] = add(layers.MET1, row_left, centre - STRAP / 2,
                             row_right, centre + STRAP / 2)

    # stripes down to their buses
    bus_centre = {net: y - 0.6 - bus_width / 2 - k * (bus_width + 0.2)
                  for k, net in enumerate(bus_order)}
    for net, centre in bus_centre.items():
        row.bus[net] = add(layers.MET2, row_left, centre - bus_width / 2,
                           row_right, centre + bus_width / 2)
    # The contact columns are symmetric about the row's middle, so flip leaves them.
    for centre, net in zip(centres, stripes):
        li = contact_column(cell, centre, y + DIFF_LICON, top - DIFF_LICON)
        if net in li_stripes:
            reach = li[1] + 0.53
            for bottom in (li[1], li[1] + 0.36):
                add(layers.MCON, centre - cut, bottom, centre + cut, bottom + LICON)
        else:
            reach = li[3]
            cut_array(cell, layers.MCON, 0.17, 0.19, *li)
        ymid = bus_centre[net]
        add(layers.MET1, centre - STRIPE / 2, ymid - 0.16, centre + STRIPE / 2, reach + 0.06)
        add(layers.VIA1, centre - 0.075, ymid - 0.075, centre + 0.075, ymid + 0.075)

    lowest = min(bus_centre.values()) - bus_width / 2
    highest = pad_centre[-1] + STRAP / 2
    row.bounds = flipped(row_left, lowest, row_right, highest)
    return row


# ---------------------------------------------------------------- taps, rings, wells
def tap(cell, polarity, x0, y0, x1, y1, metal=True, reach=0.0):
    """A straight tap contacted along its length, li and met1 on its centre line.

    reach carries the li and met1 past both ends, as a ring's corners need; an n tap
    needs a well drawn over it.
    """
    rect = box(cell, layers.TAP, x0, y0, x1, y1)
    box(cell, layers.NSDM if polarity == "n" else layers.PSDM, *grow(rect, IMPLANT))
    vertical = (y1 - y0) > (x1 - x0)
    if vertical:
        contact_column(cell, (x0 + x1) / 2, y0 + 0.12, y1 - 0.12)
        band = (snap((x0 + x1 - LICON) / 2), y0 - reach, snap((x0 + x1 + LICON) / 2), y1 + reach)
    else:
        _contact_line(cell, x0 + 0.12, x1 - 0.12, (y0 + y1) / 2)
        band = (x0 - reach, snap((y0 + y1 - LICON) / 2), x1 + reach, snap((y0 + y1 + LICON) / 2))
    li = box(cell, layers.LI, *band)
    if metal:
        if vertical:
            cut_array(cell, layers.MCON, 0.17, 0.19, li[0], y0 + 0.1, li[2], y1 - 0.1)
        else:
            cut_array(cell, layers.MCON, 0.17, 0.19, x0 + 0.1, li[1], x1 - 0.1, li[3])
        box(cell, layers.MET1, *(grow(li, 0.06, 0.0) if vertical else grow(li, 0.0, 0.06)))
    return rect


def _contact_line(cell, x0, x1, y):
    left, count, _span = _contacts(x0, x1)
    bottom = snap(y - LICON / 2)
    for index in range(count):
        xc = left + index * (LICON + LICON_SPACE)
        box(cell, layers.LICON, xc, bottom, xc + LICON, bottom + LICON)


def guard_ring(cell, polarity, x0, y0, x1, y1, metal="lrbt"):
    """Tap ring whose inner edge is (x0, y0, x1, y1); an n ring gets its n-well.

    The ring is joined all round in li; metal names the sides (left, right, bottom,
    top) that also carry met1, so that the others can be crossed in met1.
    Returns the outer box (the well's box for an n ring).
    """
    t = TAP_WIDTH
    tap(cell, polarity, x0 - t, y0 - t, x1 + t, y0, metal="b" in metal)
    tap(cell, polarity, x0 - t, y1, x1 + t, y1 + t, metal="t" in metal)
    tap(cell, polarity, x0 - t, y0, x0, y1, metal="l" in metal, reach=t / 2)
    tap(cell, polarity, x1, y0, x1 + t, y1, metal="r" in metal, reach=t / 2)
    outer = (x0 - t, y0 - t, x1 + t, y1 + t)
    if polarity == "n":
        return box(cell, layers.NWELL, *grow(outer, WELL_OVER))
    return outer


def ring_sides(x0, y0, x1, y1):
    """The met1 band of each side of guard_ring(..., x0, y0, x1, y1), by side letter."""
    t = TAP_WIDTH
    half = LICON / 2 + 0.06
    return {
        "b": (x0 - t, y0 - t / 2 - half, x1 + t, y0 - t / 2 + half),
        "t": (x0 - t, y1 + t / 2 - half, x1 + t, y1 + t / 2 + half),
        "l": (x0 - t / 2 - half, y0 - t / 2, x0 - t / 2 + half, y1 + t / 2),
        "r": (x1 + t / 2 - half, y0 - t / 2, x1 + t / 2 + half, y1 + t / 2),
    }


def nwell(cell, x0, y0, x1, y1):
    return box(cell, layers.NWELL, x0, y0, x1, y1)


# ---------------------------------------------------------------- res_high_po
def res_high_po(cell, x, y, length, width=0.35):
    """Vertical p+ poly resistor, body from (x, y) up; returns the (bottom, top) met1 boxes."""
    head = RES_HEAD
    poly = box(cell, layers.POLY, x, y - head, x + width, y + length + head)
    box(cell, layers.POLY_RES, x, y, x + width, y + length)
    outline = grow(poly, max(RPM_OVER, (RPM_WIDTH - width) / 2), RPM_OVER)
    box(cell, layers.RPM, *outline)
    box(cell, layers.PSDM, *outline)
    box(cell, layers.NPC, *outline)
    terminals = []
    middle = x + width / 2
    for bottom in (y - head + LI_OVER, y + length + LI_OVER):
        contact = box(cell, layers.LICON, middle - RES_LICON[0] / 2, bottom,
                      middle + RES_LICON[0] / 2, bottom + RES_LICON[1])
        li = box(cell, layers.LI, *grow(contact, LI_OVER))
        cut_array(cell, layers.MCON, 0.17, 0.19, *li)
        terminals.append(box(cell, layers.MET1, *li))
    return tuple(terminals)


# ---------------------------------------------------------------- ports
def pin(cell, net, metal, x0, y0, x1, y1):
    """Port shape on the metal's pin purpose with its label at the centre."""
    rect = box(cell, layers.PIN[metal], x0, y0, x1, y1)
    layer, texttype = layers.LABEL[metal]
    centre = (snap((rect[0] + rect[2]) / 2), snap((rect[1] + rect[3]) / 2))
    cell.add(gdstk.Label(net, centre, layer=layer, texttype=texttype))
    return rect
