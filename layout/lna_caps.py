# ============================================================================
# lna_caps.py  input, feedback and driver MIM capacitors
# ============================================================================
"""Cin, Ccd and Cc beside a 5 x 5 array: Cf in the centre, eight Cg, a dummy ring."""

from devices import box, pin, snap
from layers import CAPM, MET2, MET3, MET4, VIA2, VIA3
from matching import check_group

# ---------------------------------------------------------------- capacitor sides (um)
CIN_SIDE = 49.85
CCD_SIDE = 31.47
CF_SIDE  = 15.66
CG_SIDE  = 15.36
CC_SIDE  = 15.66

# ---------------------------------------------------------------- rules (um)
CAPM_ENCLOSURE = 0.14   # capm.3
PLATE_SPACE    = 1.30   # capm.2b is 1.2, and Magic wants 1.34 from foreign met3 to capm
VIA_SIZE       = 0.20
VIA3_INSET     = 0.50   # via3 field inside capm (capm.4 is 0.14)
VIA3_OFF_CAPM  = 0.20   # via3 landing on bare met3 (capm.5 is 0.14)
VIA2_OFF_CAPM  = 0.25   # Magic's capm.8 is 0.1 from its 0.28 um via2
CUT_PITCH      = 0.40   # dense via2 and via3 rows
VIA_ENCLOSURE  = 0.10
LANDING_MARGIN = 0.60   # met3 beyond capm that carries the out via2
LABEL_MARGIN   = 1.00   # met3 beyond capm that carries a port label
SHEET_MARGIN   = 1.00   # VSSA met3 beyond the dummy ring
STRAP          = 0.50   # top plate met4
TIE            = 2.00   # met4 tabs to ports and dummy ties
WIRE           = 0.50   # out met2

# ---------------------------------------------------------------- array
# F for Cf, G for a Cg unit, D for a dummy
ARRAY = ("DDDDD",
         "DGGGD",
         "DGFGD",
         "DGGGD",
         "DDDDD")
UNITS = len(ARRAY)
CENTRE = UNITS // 2
PITCH = (CF_SIDE + CG_SIDE) / 2 + LANDING_MARGIN + PLATE_SPACE + CAPM_ENCLOSURE
SHEET = (UNITS - 1) * PITCH + CG_SIDE + 2 * SHEET_MARGIN


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def vias(cell, layer, x0, y0, x1, y1, pitch):
    """Centred grid of cuts inside the box; returns the cuts' extent."""
    columns = int((x1 - x0 - VIA_SIZE) / pitch + 1e-9) + 1
    rows = int((y1 - y0 - VIA_SIZE) / pitch + 1e-9) + 1
    left = snap((x0 + x1 - (columns - 1) * pitch - VIA_SIZE) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch - VIA_SIZE) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * pitch, bottom + j * pitch
            box(cell, layer, x, y, x + VIA_SIZE, y + VIA_SIZE)
    return left, bottom, left + (columns - 1) * pitch + VIA_SIZE, bottom + (rows - 1) * pitch + VIA_SIZE


def mim(cell, x, y, side, columns=1):
    """capm centred on (x, y), tapped by via3 columns under met4 straps."""
    # Narrow straps rather than a met4 plate: Magic does not let capm shield met4 from
    # met3, and would add 84 aF/um2 of the plate to the capacitor and to fb's load.
    half = side / 2
    square(cell, CAPM, x, y, half)
    field = half - VIA3_INSET
    spacing = side / columns
    for k in range(columns):
        column = snap(x - half + (k + 0.5) * spacing)
        x0, y0, x1, y1 = vias(cell, VIA3, column - VIA_SIZE / 2, y - field,
                              column + VIA_SIZE / 2, y + field, CUT_PITCH)
        box(cell, MET4, column - STRAP / 2, y0 - VIA_ENCLOSURE, column + STRAP / 2, y1 + VIA_ENCLOSURE)
    if columns > 1:
        wire(cell, MET4, STRAP, [(x - half + spacing / 2, y), (x + half - spacing / 2, y)])


def wire(cell, layer, width, points):
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def port(cell, metal, name, x, y, width, height):
    pin(cell, name, metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def draw(library):
    check_group("Cf and Cg array", ARRAY, "FG", units={"F": 1, "G": 8})
    # the wiring below ties the outer ring as dummies and takes out from the centre
    for j, row in enumerate(ARRAY):
        for i, letter in enumerate(row):
            edge = i in (0, UNITS - 1) or j in (0, UNITS - 1)
            if (letter == "D") != edge or (letter == "F") != (i == j == CENTRE):
                raise ValueError(f"unit ({i}, {j}) of the array is {letter}, which the wiring cannot take")
    cell = library.new_cell("lna_caps")

    # ------------------------------------------------------------ Cin, top left
    cin_right = LABEL_MARGIN + CIN_SIDE + CAPM_ENCLOSURE
    cin_x = LABEL_MARGIN + CIN_SIDE / 2
    cin_y = SHEET - CAPM_ENCLOSURE - CIN_SIDE / 2
    box(cell, MET3, 0, cin_y - CIN_SIDE / 2 - CAPM_ENCLOSURE, cin_right, SHEET)
    mim(cell, cin_x, cin_y, CIN_SIDE, 5)
    inp_y = cin_y - CIN_SIDE / 4
    wire(cell, MET4, TIE, [(TIE / 2, inp_y), (LABEL_MARGIN + CIN_SIDE / 10, inp_y)])
    port(cell, "met4", "inp", LABEL_MARGIN / 2, inp_y, LABEL_MARGIN, TIE)
    port(cell, "met3", "plate", LABEL_MARGIN / 2, cin_y + CIN_SIDE / 4, LABEL_MARGIN, TIE)

    # ------------------------------------------------------------ Ccd, bottom left
    ccd_x = cin_right - LANDING_MARGIN - CCD_SIDE / 2
    ccd_y = LABEL_MARGIN + CCD_SIDE / 2
    box(cell, MET3, ccd_x - CCD_SIDE / 2 - CAPM_ENCLOSURE, 0, cin_right, ccd_y + CCD_SIDE / 2 + CAPM_ENCLOSURE)
    mim(cell, ccd_x, ccd_y, CCD_SIDE, 3)
    drvin_x = ccd_x + CCD_SIDE / 3
    wire(cell, MET4, TIE, [(drvin_x, TIE / 2), (drvin_x, LABEL_MARGIN + CCD_SIDE / 4)])
    port(cell, "met4", "drvin", drvin_x, LABEL_MARGIN / 2, TIE, LABEL_MARGIN)
    port(cell, "met3", "out", ccd_x - CCD_SIDE / 4, LABEL_MARGIN / 2, TIE, LABEL_MARGIN)

    # ------------------------------------------------------------ Cc, left of Ccd
    # Its bottom plate is out, on Ccd's met3, which runs the full height so that
    # the plate has no notch (capm.2b). Its top plate reaches the VSSA sheet by
    # met4 in the channel between Ccd and Cin.
    cc_x = ccd_x - CCD_SIDE / 2 - PLATE_SPACE - CC_SIDE / 2
    cc_y = LABEL_MARGIN + CC_SIDE / 2
    box(cell, MET3, cc_x - CC_SIDE / 2 - CAPM_ENCLOSURE, 0, ccd_x, ccd_y + CCD_SIDE / 2 + CAPM_ENCLOSURE)
    mim(cell, cc_x, cc_y, CC_SIDE)
    channel_y = (ccd_y + CCD_SIDE / 2 + cin_y - CIN_SIDE / 2) / 2

    # ------------------------------------------------------------ array centres
    left = cin_right + PLATE_SPACE
    origin = SHEET_MARGIN + CG_SIDE / 2

    def centre(i, j):
        return left + origin + i * PITCH, origin + j * PITCH

    cf_x, cf_y = centre(CENTRE, CENTRE)

    # ------------------------------------------------------------ VSSA sheet, holed for Cf
    # Cf's bottom plate is out, so the sheet stops a plate space short of its landing margin.
    hole = CF_SIDE / 2 + LANDING_MARGIN + PLATE_SPACE
    right = left + SHEET
    box(cell, MET3, left, 0, right, cf_y - hole)
    box(cell, MET3, left, cf_y + hole, right, SHEET)
    box(cell, MET3, left, cf_y - hole, cf_x - hole, cf_y + hole)
    box(cell, MET3, cf_x + hole, cf_y - hole, right, cf_y + hole)
    port(cell, "met3", "VSSA", right - SHEET_MARGIN / 2, centre(0, 1)[1] + PITCH / 2, SHEET_MARGIN, TIE)
    tie_x = left + SHEET_MARGIN / 2
    wire(cell, MET4, TIE, [(cc_x, cc_y), (cc_x, channel_y), (tie_x, channel_y)])
    vias(cell, VIA3, tie_x - VIA_SIZE / 2, channel_y - TIE / 2 + VIA_ENCLOSURE,
         tie_x + VIA_SIZE / 2, channel_y + TIE / 2 - VIA_ENCLOSURE, CUT_PITCH)

    # ------------------------------------------------------------ units
    # Dummies have both plates on VSSA: met4 tabs drop their top plates to the sheet.
    cut = CG_SIDE / 2 + VIA3_OFF_CAPM + VIA_SIZE / 2
    reach = cut + VIA_SIZE / 2 + VIA_ENCLOSURE - TIE / 2
    along = TIE / 2 - VIA_ENCLOSURE
    for i in range(UNITS):
        for j in range(UNITS):
            x, y = centre(i, j)
            mim(cell, x, y, CF_SIDE if ARRAY[j][i] == "F" else CG_SIDE)
            for dx, dy in ((-1, 0), (1, 0), (0, -1), (0, 1)):
                if i + dx not in (-1, UNITS) and j + dy not in (-1, UNITS):
                    continue
                wire(cell, MET4, TIE, [(x, y), (x + dx * reach, y + dy * reach)])
                half_x = VIA_SIZE / 2 if dx else along
                half_y = VIA_SIZE / 2 if dy else along
                vias(cell, VIA3, x + dx * cut - half_x, y + dy * cut - half_y,
                     x + dx * cut + half_x, y + dy * cut + half_y, CUT_PITCH)

    # ------------------------------------------------------------ Cf bottom plate, out
    square(cell, MET3, cf_x, cf_y, CF_SIDE / 2 + LANDING_MARGIN)
    cf_via = cf_x - CF_SIDE / 2 - VIA2_OFF_CAPM - VIA_SIZE / 2
    ccd_via = ccd_x + CCD_SIDE / 2 + VIA2_OFF_CAPM + VIA_SIZE / 2
    span = 2 * CUT_PITCH
    vias(cell, VIA2, cf_via - VIA_SIZE / 2, cf_y - span, cf_via + VIA_SIZE / 2, cf_y + span, CUT_PITCH)
    vias(cell, VIA2, ccd_via - VIA_SIZE / 2, ccd_y - span, ccd_via + VIA_SIZE / 2, ccd_y + span, CUT_PITCH)
    box(cell, MET2, cf_via - WIRE / 2, cf_y - span - VIA_ENCLOSURE, cf_via + WIRE / 2, cf_y + span + VIA_ENCLOSURE)
    box(cell, MET2, ccd_via - WIRE / 2, ccd_y - span - VIA_ENCLOSURE, ccd_via + WIRE / 2, ccd_y + span + VIA_ENCLOSURE)

    # the met2 turns under the sheet's margin, where VSSA shields it from fb
    turn = left + SHEET_MARGIN / 2
    wire(cell, MET2, WIRE, [(cf_via, cf_y), (turn, cf_y), (turn, ccd_y), (ccd_via, ccd_y)])

    # ------------------------------------------------------------ fb straps, met4
    # A spanning tree keeps fb's met4 over the sheet short: every column, and the middle row.
    for i in range(1, UNITS - 1):
        wire(cell, MET4, STRAP, [centre(i, 1), centre(i, UNITS - 2)])
    wire(cell, MET4, STRAP, [centre(1, CENTRE), centre(UNITS - 2, CENTRE)])
    fb_x, fb_y = centre(UNITS - 2, CENTRE)
    fb_y += PITCH / 2
    wire(cell, MET4, STRAP, [(fb_x, fb_y), (right - STRAP / 2, fb_y)])
    port(cell, "met4", "fb", right - SHEET_MARGIN / 2, fb_y, SHEET_MARGIN, STRAP)

    return cell
