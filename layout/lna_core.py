# ============================================================================
# lna_core.py  layout of the folded-cascode LNA core
# ============================================================================
"""draw(library) returns the lna_core cell."""

from collections import defaultdict

import layers
from devices import (IMPLANT, TAP_WIDTH, box, guard_ring, mos_row, pin, res_high_po,
                     ring_sides, row_reach, row_width, via)
from matching import check_group

# ---------------------------------------------------------------- floor plan
RING_GAP = 0.6          # row wires to the inner edge of their ring
RING = RING_GAP + TAP_WIDTH
WELL = 0.18             # n-well beyond its ring
ROW_GAP = 0.8           # between rows in one ring
BLOCK_GAP = 1.5         # between rings; n-wells need 1.27
TRACK = 0.4             # met3 tracks and met4 runs
PITCH = 0.8
BUS = 0.5               # met2 buses of the large rows
EDGE = RING + WELL + IMPLANT    # a ring's outer edge to the diff inside

# ---------------------------------------------------------------- matched groups
# A for the inp or left device, B for the fb or right one
QUAD = ("BBBBAAAAAAAABBBB", "AAAABBBBBBBBAAAA")     # lower row, then upper
SINKS = "AABBBBAA"
SOURCES = "ABBA"


def fingers(pattern, devices, start, dummy=None):
    """Gate and stripe nets of a row.

    pattern holds one device letter per finger and devices maps a letter to its
    (gate, source, drain). The diffusion starts on net start and each finger crosses
    to the other terminal of its device. dummy, if given, is the gate net of a
    shorted dummy finger at each end.
    """
    gates, stripes = [], [start]
    for letter in pattern:
        gate, source, drain = devices[letter]
        left = stripes[-1]
        if left not in (source, drain):
            raise ValueError(f"finger {letter} cannot follow a {left} stripe")
        gates.append(gate)
        stripes.append(drain if left == source else source)
    if dummy:
        gates = [dummy] + gates + [dummy]
        stripes = [stripes[0]] + stripes + [stripes[-1]]
    return gates, stripes


def bounds(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def middle(rect):
    return (rect[1] + rect[3]) / 2


class Wiring:
    """Horizontal wires by net, joined by vertical met3 tracks."""

    def __init__(self, cell):
        self.cell = cell
        self.wires = defaultdict(list)

    def add(self, net, metal, rect):
        self.wires[net].append((metal, rect))
        return rect

    def register(self, row):
        for net, rect in row.bus.items():
            self.add(net, "met2", rect)
        for net, rect in row.strap.items():
            self.add(net, "met1", rect)
        return row

    def row(self, kind, x, bottom, w, l, nets, flip=False, **options):
        """A row with its diff's left end at x and its lowest wire at bottom."""
        gates, stripes = nets
        below, above = row_reach(gates, stripes, options.get("buses"),
                                 options.get("bus_width", 0.4))
        y = bottom + (above if flip else below)
        drawn = mos_row(self.cell, kind, x, y, w, l, gates, stripes, flip=flip, **options)
        return self.register(drawn)

    def ring(self, polarity, net, rows, extra=()):
        """Guard ring round the rows; returns its outer box (the well's, for n)."""
        inner = bounds([row.bounds for row in rows] + list(extra))
        inner = (inner[0] - RING_GAP, inner[1] - RING_GAP, inner[2] + RING_GAP, inner[3] + RING_GAP)
        for side in ring_sides(*inner).values():
            self.add(net, "met1", side)
        return guard_ring(self.cell, polarity, *inner)

    def run(self, net, y, x0, x1):
        """met4 from x0 to x1, joined to the net's tracks that cross it."""
        rect = box(self.cell, layers.MET4, x0, y - TRACK / 2, x1, y + TRACK / 2)
        return self.add(net, "met4", rect)

    def track(self, net, x, window, ends=()):
        """met3 at x with a via to every wire of net that it crosses between window's y."""
        crossed = [(metal, rect) for metal, rect in self.wires[net]
                   if metal != "met3" and rect[0] + 0.25 <= x <= rect[2] - 0.25
                   and window[0] <= middle(rect) <= window[1]]
        if len(crossed) + len(ends) < 2:
            raise ValueError(f"the {net} track at x={x} joins nothing")
        for metal, rect in crossed:
            if metal == "met4":
                via(self.cell, x, middle(rect), "met3", "met4")
            else:
                via(self.cell, x, middle(rect), metal, "met3")
        heights = [middle(rect) for _, rect in crossed] + list(ends)
        low, high = min(heights) - 0.25, max(heights) + 0.25
        if high - low < 0.7:
            low, high = (low + high) / 2 - 0.35, (low + high) / 2 + 0.35
        rect = box(self.cell, layers.MET3, x - TRACK / 2, low, x + TRACK / 2, high)
        return self.add(net, "met3", rect)


def draw(library):
    check_group("input quad", QUAD, "AB")
    check_group("folding sinks", (SINKS,), "AB")
    check_group("top sources m7 and m8", (SOURCES,), "AB")
    cell = library.new_cell("lna_core")
    wiring = Wiring(cell)
    row, track, run = wiring.row, wiring.track, wiring.run

    # ---------------------------------------------------------------- columns
    # Above, left to right: the input quad, m9 under m10, and the VDDA block (mtail
    # over m7/m8 and the small PMOS). Below them: the sinks under the first two
    # columns with m5 and m6 under m9 and m10, and the small NMOS under the block.
    quad_x = EDGE
    cascode_x = quad_x + row_width(18, 0.25) + 2 * EDGE + BLOCK_GAP
    block_x = cascode_x + row_width(10, 0.5) + 2 * EDGE + BLOCK_GAP
    column = (block_x - IMPLANT, block_x + row_width(18, 0.5) + IMPLANT)
    lane = [column[0] + 0.6 + k * PITCH for k in range(6)]
    shared = [block_x + 6.5 + k * PITCH for k in range(9)]

    # ---------------------------------------------------------------- sinks and NMOS cascodes
    sink = {"A": ("mir", "VSSA", "fold_l"), "B": ("mir", "VSSA", "fold_r")}
    sinks = row("nfet_01v8", quad_x - 0.1, RING + WELL, 24, 2,
                fingers(SINKS, sink, "VSSA", "VSSA"),
                buses=["VSSA", "fold_l", "fold_r"], bus_width=BUS)
    upper = sinks.bounds[3] + ROW_GAP
    # m5 and m6 have no dummies: a shorted dummy would hang its gate on a folding node.
    m5 = row("nfet_01v8", cascode_x, upper, 24, 0.5,
             fingers("AA", {"A": ("vcn", "fold_l", "mir")}, "fold_l"),
             buses=["fold_l", "mir"], bus_width=BUS, span=(cascode_x - IMPLANT, cascode_x + 3.55))
    m6 = row("nfet_01v8", cascode_x + 4.4, upper, 24, 0.5,
             fingers("AA", {"A": ("vcn_r", "fold_r", "out")}, "fold_r"),
             buses=["fold_r", "out"], bus_width=BUS, span=(cascode_x + 4.3, cascode_x + 7.97))

    # replica resistors over the sinks' left half, each end on a met1 tab
    rcn_x, rcp_x = quad_x + 3.0, quad_x + 6.5
    rcn = res_high_po(cell, rcn_x, upper + 2.6, 28)
    rcp = res_high_po(cell, rcp_x, upper + 5.1, 23.7)
    for net, end, reach in (("VSSA", rcn[0], 1.5), ("cn_r", rcn[1], 1.5),
                            ("cp_r", rcp[0], 2.6), ("VDDA", rcp[1], 1.5)):
        wiring.add(net, "met1", box(cell, layers.MET1, end[0], middle(end) - 0.15,
                                    end[2] + reach, middle(end) + 0.15))
    nmos = wiring.ring("p", "VSSA", [sinks, m5, m6],
                       extra=[(rcn_x - 1.0, upper, rcp_x + 1.0, rcn[1][3] + 2.0)])

    # ---------------------------------------------------------------- small NMOS and replicas
    bottom = RING + WELL
    small_n = []
    for w, l, nets in (
        (2, 1, fingers("AAAAAAA", {"A": ("vbn", "VSSA", "ref_t")}, "VSSA")),
        (4, 0.15, fingers("A", {"A": ("en", "ref_t", "vg_tail")}, "ref_t")),
        (4, 1, fingers("A", {"A": ("vbn", "VSSA", "ref_p")}, "VSSA")),
        (1, 0.15, fingers("A", {"A": ("en", "ref_p", "vcp")}, "ref_p")),
        (1, 0.15, fingers("PD", {"P": ("pre_lna", "VSSA", "pre_b"),
                                 "D": ("pre_lna", "VSSA", "vcn_r")}, "pre_b")),
        (2, 0.15, fingers("A", {"A": ("pre_b", "vcp", "vcp_r")}, "vcp")),
        (2, 0.15, fingers("A", {"A": ("pre_b", "vcn", "vcn_r")}, "vcn")),
        (4.8, 0.5, fingers("A", {"A": ("vcn", "cn_r", "vcn")}, "cn_r")),
    ):
        small_n.append(row("nfet_01v8", block_x + 0.7, bottom, w, l, nets, span=column))
        bottom = small_n[-1].bounds[3] + ROW_GAP
    bias = wiring.ring("p", "VSSA", small_n)
    mcp = row("pfet_01v8", block_x + 0.7, bias[3] + BLOCK_GAP + RING + WELL, 8, 0.5,
              fingers("AA", {"A": ("vcp", "cp_r", "vcp")}, "cp_r", "cp_r"), span=column)
    replica = wiring.ring("n", "cp_r", [mcp])

    # ---------------------------------------------------------------- input quad
    # The lower row is mirrored so that the drain buses of both rows meet in the
    # middle, where their fold_r buses coincide. The drain stripes stay on li,
    # which halves their coupling to the tail stripes beside them.
    pair = {"A": ("inp", "tail", "fold_l"), "B": ("fb", "tail", "fold_r")}
    options = dict(buses=["tail", "fold_l", "fold_r"], bus_width=BUS,
                   li_stripes=("fold_l", "fold_r"))
    quad_bottom = max(nmos[3], replica[3]) + BLOCK_GAP + RING + WELL
    lower = row("pfet_01v8", quad_x, quad_bottom, 23.5, 0.25,
                fingers(QUAD[0], pair, "tail", "tail"), flip=True, **options)
    higher = mos_row(cell, "pfet_01v8", quad_x, lower.diff[3] + 2.0 + 5 * BUS, 23.5, 0.25,
                     *fingers(QUAD[1], pair, "tail", "tail"), **options)
    wiring.register(higher)
    quad = wiring.ring("n", "tail", [lower, higher])

    # ---------------------------------------------------------------- PMOS cascodes
    m9 = row("pfet_01v8", cascode_x, quad_bottom, 20, 0.5,
             fingers("A" * 8, {"A": ("vcp", "src_l", "mir")}, "src_l", "src_l"), bus_width=BUS)
    well_l = wiring.ring("n", "src_l", [m9])
    m10 = row("pfet_01v8", cascode_x, well_l[3] + BLOCK_GAP + RING + WELL, 20, 0.5,
              fingers("A" * 8, {"A": ("vcp_r", "src_r", "out")}, "src_r", "src_r"), bus_width=BUS)
    well_r = wiring.ring("n", "src_r", [m10])

    # ---------------------------------------------------------------- VDDA block
    # m7 and m8 as ABBA with their drains outside, so the dummies sit on src_l.
    source = {"A": ("vg_tail", "VDDA", "src_l"), "B": ("vg_tail", "VDDA", "src_r")}
    sources = row("pfet_01v8", block_x, quad_bottom, 26, 0.5,
                  fingers(SOURCES, source, "src_l", "src_l"),
                  buses=["VDDA", "src_l", "src_r"], bus_width=BUS)
    small_column = (sources.bounds[2] + ROW_GAP, column[1])
    small_p = []
    bottom = quad_bottom
    for w, l, nets in (
        (2, 0.15, fingers("A", {"A": ("pre_lna", "vcn", "vcn_r")}, "vcn")),
        (2, 0.15, fingers("A", {"A": ("pre_lna", "vcp", "vcp_r")}, "vcp")),
        (2, 0.15, fingers("A", {"A": ("pre_lna", "VDDA", "pre_b")}, "VDDA")),
        (1, 0.15, fingers("UC", {"U": ("en", "VDDA", "vg_tail"), "C": ("pre_b", "VDDA", "vcp_r")},
                          "vg_tail")),
        (4.6, 0.5, fingers("A", {"A": ("vg_tail", "VDDA", "vcn")}, "VDDA")),
        (8, 0.5, fingers("AA", {"A": ("vg_tail", "VDDA", "vg_tail")}, "VDDA")),
    ):
        small_p.append(row("pfet_01v8", small_column[0] + 0.8, bottom, w, l, nets,
                           span=small_column))
        bottom = small_p[-1].bounds[3] + ROW_GAP
    mtail = row("pfet_01v8", block_x, max(sources.bounds[3], bottom) + ROW_GAP, 24, 0.5,
                fingers("A" * 16, {"A": ("vg_tail", "VDDA", "tail")}, "VDDA", "VDDA"),
                buses=["VDDA", "tail"], bus_width=BUS)
    block = wiring.ring("n", "VDDA", [sources, mtail] + small_p)
    top = max(quad[3], well_r[3], block[3]) + 0.5

    # ---------------------------------------------------------------- runs between columns
    channel = [m5.bounds[3] + 0.8 + k * PITCH for k in range(5)]
    run("vcn", channel[0], cascode_x + 1.2, shared[7] + 0.3)
    run("vcn_r", channel[1], cascode_x + 5.4, shared[8] + 0.3)
    run("VDDA", channel[2], rcp_x + 0.7, shared[0] + 0.3)
    run("cp_r", channel[3], rcp_x + 1.8, lane[5] + 0.3)
    run("cn_r", channel[4], rcn_x + 0.7, lane[4] + 0.3)
    run("VSSA", WELL + TAP_WIDTH / 2, cascode_x + 7.0, lane[0] + 0.3)
    run("tail", middle(mtail.bus["tail"]), quad_x + 2.4, lane[5] + 0.3)
    run("src_l", middle(m9.bus["src_l"]), cascode_x + 1.7, lane[3] + 0.3)
    run("src_r", middle(m10.bus["src_r"]), cascode_x + 1.7, lane[4] + 0.3)
    run("vcp", middle(m9.strap["vcp"]), cascode_x + 2.5, shared[5] + 0.3)
    run("vcp_r", middle(m10.strap["vcp_r"]), cascode_x + 2.5, shared[6] + 0.3)

    # ---------------------------------------------------------------- tracks and ports
    # Ports leave on met3 at the cell's edges: inp, fb, out and VDDA at the top,
    # towards the capacitors, VSSA and the controls at the bottom.
    split = (max(nmos[3], replica[3]) + quad_bottom - RING) / 2
    low, high, whole = (0.0, split), (split, top), (0.0, top)
    ports = {}

    def port(net, x, window, edge):
        track(net, x, window, ends=[edge])
        ports[net] = (x, edge)

    # quad, with fold_r kept apart from fold_l
    track("fold_l", quad_x + 0.3, whole)
    port("inp", quad_x + 1.1, high, top)
    port("fb", quad_x + 1.9, high, top)
    track("tail", quad_x + 2.7, high)
    track("fold_r", quad_x + 5.6, whole)
    # resistors
    track("VSSA", rcn_x + 1.0, (0.0, upper + 2.6))
    track("cn_r", rcn_x + 1.0, (upper + 2.6, split))
    track("VDDA", rcp_x + 1.0, low)
    track("cp_r", rcp_x + 2.1, low)
    # cascodes
    track("mir", cascode_x + 0.7, whole)
    for net, x in (("vcn", 1.5), ("fold_l", 2.3), ("vcn_r", 5.7), ("fold_r", 6.5)):
        track(net, cascode_x + x, low)
    port("out", cascode_x + 4.9, whole, top)
    port("VSSA", cascode_x + 7.3, low, 0.0)
    for net, x in (("src_l", 2.0), ("vcp", 2.8), ("src_r", 2.0), ("vcp_r", 2.8)):
        track(net, cascode_x + x, high)
    # VDDA block
    port("VDDA", lane[1], high, top)
    for net, x in zip(("vg_tail", "src_l", "src_r", "tail"), lane[2:]):
        track(net, x, high)
    # bias column: small PMOS above, small NMOS below
    for net, x in zip(("VDDA", "vg_tail", "en", "pre_lna", "pre_b", "vcp", "vcp_r", "vcn", "vcn_r"),
                      shared):
        if net in ("en", "pre_lna"):
            port(net, x, whole, 0.0)
        else:
            track(net, x, whole)
    for net, x in zip(("VSSA", "vbn", "ref_t", "ref_p", "cn_r", "cp_r"), lane):
        if net == "vbn":
            port(net, x, low, 0.0)
        else:
            track(net, x, low)

    for net, (x, edge) in ports.items():
        inner = edge - 0.5 if edge == top else edge + 0.5
        pin(cell, net, "met3", x - TRACK / 2, min(edge, inner), x + TRACK / 2, max(edge, inner))
    box(cell, layers.BOUNDARY, 0.0, 0.0, column[1] + EDGE, top)
    return cell
