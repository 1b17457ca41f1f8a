# ============================================================================
# precharge.py  reset switches of the held nodes
# ============================================================================
"""NMOS below in a VSSA ring, PMOS above in a VDDA ring."""

import devices
import layers
from devices import box, via

# ---------------------------------------------------------------- rules (um)
SHORT        = 0.15    # switch and inverter length
SWITCH_WIDTH = 1.0
INVERTER_N   = 0.42
INVERTER_P   = 0.84
PITCH        = 1.70    # between device columns
HALF_SPAN    = 0.665   # buses and straps about the column's middle
TRACK        = 0.40    # from the column's middle to each met3 track
WIRE         = 0.40    # met3 tracks
STRAP        = 0.30    # met1 strap extensions
CLEAR        = 0.20    # ring's inner edge beyond the outermost wire
RING_GAP     = 0.30    # VSSA ring to the VDDA well (difftap.11 asks 0.13)
PIN          = 0.40    # pin length along a port wire

TAP_WIDTH = devices.TAP_WIDTH
WELL_OVER = devices.WELL_OVER
STRIPE    = devices.STRIPE

# ---------------------------------------------------------------- placement
# NMOS_Y and FIRST put the lower left corner of the cell at (0, 0). The PMOS row
# sits just far enough up for its well to clear the VSSA ring.
NMOS_Y = 1.32
BUS_REACH = devices.row_reach(["gate"], ["one", "two"])[0]
PMOS_Y = NMOS_Y + SWITCH_WIDTH + 2 * (BUS_REACH + CLEAR + TAP_WIDTH) + WELL_OVER + RING_GAP
FIRST = HALF_SPAN + CLEAR + TAP_WIDTH + WELL_OVER


def middle(index):
    """Centre of the diffusion in column index."""
    return FIRST + index * PITCH


def column_x(index):
    return middle(index) - devices.row_width(1, SHORT) / 2


def span(index):
    return (middle(index) - HALF_SPAN, middle(index) + HALF_SPAN)


def nmos(cell, index, kind, width, gate, stripes):
    """Flipped NMOS: gate strap below, buses above."""
    return devices.mos_row(cell, kind, column_x(index), NMOS_Y, width, SHORT, [gate], stripes,
                           flip=True, span=span(index))


def pmos(cell, index, width, gate, stripes):
    return devices.mos_row(cell, "pfet_01v8", column_x(index), PMOS_Y, width, SHORT, [gate], stripes,
                           span=span(index))


def extend(cell, layer, rect, x0, x1):
    """The rectangle's band carried from x0 to x1."""
    return box(cell, layer, min(x0, rect[0]), rect[1], max(x1, rect[2]), rect[3])


def centre_y(rect):
    return (rect[1] + rect[3]) / 2


def riser(cell, x, stops, reach=None):
    """met3 track at x through a via at each (y, metal) stop; reach carries it on to a port."""
    heights = [y for y, _metal in stops] + ([reach] if reach is not None else [])
    for y, metal in stops:
        via(cell, x, y, metal, "met3")
    return box(cell, layers.MET3, x - WIRE / 2, min(heights) - WIRE / 2,
               x + WIRE / 2, max(heights) + WIRE / 2)


def draw(library):
    cell = library.new_cell("precharge")

    # ------------------------------------------------------------ devices
    # Columns: 0 drvin, 1 drive inverter, 2 LNA inverter, 3 out, 4 inp, 5 fb.
    drvn = nmos(cell, 0, "nfet_01v8_lvt", SWITCH_WIDTH, "pre_drv", ["drvin", "vdrv"])
    drvp = pmos(cell, 0, SWITCH_WIDTH, "pre_drv_b", ["drvin", "vdrv"])
    drive_n = nmos(cell, 1, "nfet_01v8", INVERTER_N, "pre_drv", ["pre_drv_b", "VSSA"])
    drive_p = pmos(cell, 1, INVERTER_P, "pre_drv", ["pre_drv_b", "VDDA"])
    lna_n = nmos(cell, 2, "nfet_01v8", INVERTER_N, "pre_lna", ["pre_lna_b", "VSSA"])
    lna_p = pmos(cell, 2, INVERTER_P, "pre_lna", ["pre_lna_b", "VDDA"])
    outn = nmos(cell, 3, "nfet_01v8_lvt", SWITCH_WIDTH, "pre_lna", ["out", "vmid"])
    outp = pmos(cell, 3, SWITCH_WIDTH, "pre_lna_b", ["out", "vmid"])
    # inp and fb are translated copies, so their release charges match.
    inp = nmos(cell, 4, "nfet_01v8", SWITCH_WIDTH, "pre_lna", ["inp", "vcmi"])
    fb = nmos(cell, 5, "nfet_01v8", SWITCH_WIDTH, "pre_lna", ["fb", "vcmi"])

    # ------------------------------------------------------------ VSSA ring
    inside = (span(0)[0], drvn.strap["pre_drv"][1], span(5)[1], drvn.bus["vdrv"][3])
    vssa_ring = devices.grow(inside, CLEAR)
    devices.guard_ring(cell, "p", *vssa_ring, metal="lrt")
    vssa_sides = devices.ring_sides(*vssa_ring)

    # ------------------------------------------------------------ VDDA ring and well
    inside = (span(0)[0], drvp.bus["vdrv"][1], span(3)[1], drvp.strap["pre_drv_b"][3])
    vdda_ring = devices.grow(inside, CLEAR)
    devices.guard_ring(cell, "n", *vdda_ring, metal="rbt")
    vdda_sides = devices.ring_sides(*vdda_ring)

    # ------------------------------------------------------------ inverter sources
    sources = ((drive_n, "VSSA", vssa_sides["t"]), (lna_n, "VSSA", vssa_sides["t"]),
               (drive_p, "VDDA", vdda_sides["b"]), (lna_p, "VDDA", vdda_sides["b"]))
    for row, net, side in sources:
        stripe = row.stripes[1]
        box(cell, layers.MET1, stripe - STRIPE / 2, min(row.bus[net][1], side[1]),
            stripe + STRIPE / 2, max(row.bus[net][3], side[3]))

    # ------------------------------------------------------------ inverters
    # Each output track climbs from both drains to the gates it drives; the
    # input track beside it climbs from the NMOS strap to the PMOS strap. The
    # PMOS switch straps sit level with the inverters' own, so they are reached
    # in met2.
    drive_a = middle(1) - TRACK
    drvp_gate = middle(0) + TRACK
    drvp_y = centre_y(drvp.strap["pre_drv_b"])
    riser(cell, drive_a, [(centre_y(drive_n.bus["pre_drv_b"]), "met2"),
                          (centre_y(drive_p.bus["pre_drv_b"]), "met2"),
                          (drvp_y, "met2")])
    box(cell, layers.MET2, drvp_gate - WIRE / 2, drvp_y - WIRE / 2, drive_a + WIRE / 2, drvp_y + WIRE / 2)
    via(cell, drvp_gate, drvp_y, "met1", "met2")
    riser(cell, middle(1) + TRACK, [(centre_y(drive_n.strap["pre_drv"]), "met1"),
                                    (centre_y(drive_p.strap["pre_drv"]), "met1")])

    lna_a = middle(2) + TRACK
    out_gate = middle(3) - TRACK
    gate_y = centre_y(outp.strap["pre_lna_b"])
    riser(cell, lna_a, [(centre_y(lna_n.bus["pre_lna_b"]), "met2"),
                        (centre_y(lna_p.bus["pre_lna_b"]), "met2"),
                        (gate_y, "met2")])
    box(cell, layers.MET2, lna_a - WIRE / 2, gate_y - WIRE / 2, out_gate + WIRE / 2, gate_y + WIRE / 2)
    via(cell, out_gate, gate_y, "met1", "met2")
    riser(cell, middle(2) - TRACK, [(centre_y(lna_n.strap["pre_lna"]), "met1"),
                                    (centre_y(lna_p.strap["pre_lna"]), "met1")])

    # ------------------------------------------------------------ gate straps
    extend(cell, layers.MET1, drvn.strap["pre_drv"], span(0)[0], span(1)[1])
    extend(cell, layers.MET1, lna_n.strap["pre_lna"], span(2)[0], span(5)[1])

    # ------------------------------------------------------------ vcmi
    vcmi = extend(cell, layers.MET2, inp.bus["vcmi"], span(4)[0], span(5)[1])

    # ------------------------------------------------------------ ports
    bottom, top = cell.bounding_box()[0][1], cell.bounding_box()[1][1]
    right = cell.bounding_box()[1][0]

    # Analog ports leave downwards, where their wires are shortest.
    risers = (
        ("vdrv", middle(0) - TRACK, (drvn, drvp)),
        ("drvin", middle(0) + TRACK, (drvn, drvp)),
        ("vmid", middle(3) - TRACK, (outn, outp)),
        ("out", middle(3) + TRACK, (outn, outp)),
        ("inp", middle(4) + TRACK, (inp,)),
        ("fb", middle(5) + TRACK, (fb,)),
    )
    for net, x, rows in risers:
        riser(cell, x, [(centre_y(row.bus[net]), "met2") for row in rows], reach=bottom + WIRE / 2)
        devices.pin(cell, net, "met3", x - WIRE / 2, bottom, x + WIRE / 2, bottom + PIN)

    for net, row, x in (("pre_drv", drive_n, middle(1)), ("pre_lna", lna_n, middle(2))):
        strap = row.strap[net]
        box(cell, layers.MET1, x - STRAP / 2, bottom, x + STRAP / 2, strap[3])
        devices.pin(cell, net, "met1", x - STRAP / 2, bottom, x + STRAP / 2, bottom + PIN)

    box(cell, layers.MET2, vcmi[2], vcmi[1], right, vcmi[3])
    devices.pin(cell, "vcmi", "met2", right - PIN, vcmi[1], right, vcmi[3])

    side = vssa_sides["r"]
    tab_y = devices.snap(centre_y(vssa_ring))
    box(cell, layers.MET1, side[0], tab_y - STRAP / 2, right, tab_y + STRAP / 2)
    devices.pin(cell, "VSSA", "met1", right - PIN, tab_y - STRAP / 2, right, tab_y + STRAP / 2)

    side = vdda_sides["t"]
    tab_x = middle(2)
    box(cell, layers.MET1, tab_x - STRAP / 2, side[1], tab_x + STRAP / 2, top)
    devices.pin(cell, "VDDA", "met1", tab_x - STRAP / 2, top - PIN, tab_x + STRAP / 2, top)
    return cell
