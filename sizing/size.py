# ============================================================================
# size.py  device sizes from the gm/ID tables, and headroom at ss_cold
# ============================================================================
"""Prints, for each amplifier and bias device, its current, gm/ID, W, L and
vds minus vdsat, and checks the widths written in the netlists."""

import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
from oppoint import oppoint  # noqa: E402

# ---------------------------------------------------------------- design intent
# cell, device, type, L (um), current (uA), gm/ID target (1/V)
DEVICES = [
    ("lna_core", "m1",    "pfet", 0.25, 350, 14),
    ("lna_core", "m2",    "pfet", 0.25, 350, 14),
    ("lna_core", "mtail", "pfet", 0.5,  700, 10),
    ("lna_core", "m3",    "nfet", 2,    450, 7),
    ("lna_core", "m4",    "nfet", 2,    450, 7),
    ("lna_core", "m5",    "nfet", 0.5,  100, 17),
    ("lna_core", "m6",    "nfet", 0.5,  100, 17),
    ("lna_core", "m7",    "pfet", 0.5,  100, 10),
    ("lna_core", "m8",    "pfet", 0.5,  100, 10),
    ("lna_core", "m9",    "pfet", 0.5,  100, 14),
    ("lna_core", "m10",   "pfet", 0.5,  100, 14),
    ("lna_core", "mdt",   "pfet", 0.5,  35,  10),
    ("lna_core", "mcn",   "nfet", 0.5,  10,  17),
    ("lna_core", "mcp",   "pfet", 0.5,  10,  14),
    ("lna_core", "mref",  "nfet", 1,    35,  13),
    ("lna_core", "mcp_i", "nfet", 1,    10,  13),
    ("lna_core", "mcn_i", "pfet", 0.5,  10,  10),
]

# Widths drawn against the table's: the tail and the top sources carry 20%
# more width than their density gives, because their Vsd sits 0.4 V below the
# diode's that they mirror (see the LNA netlist).
ALLOWED_RATIO = {("lna_core", "mtail"): 1.45, ("lna_core", "m7"): 1.35, ("lna_core", "m8"): 1.35}

# fixtures for the operating point at ss_cold: (cell, fixture, parameter lines)
HEADROOM = [
    ("lna_core", "fixtures/lna_out.sp", ".param vout=0.44"),
    ("lna_core", "fixtures/lna_out.sp", ".param vout=1.18"),
]


# ---------------------------------------------------------------- tables
def load_table(folder, corner, kind, length):
    path = Path(folder) / corner / f"{kind}_l{length:g}.dat"
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 7:
        raise ValueError(f"{path}: expected 7 columns")
    _, current, gm, gds, cgg, vdsat, vth = data.T
    current = np.abs(current)
    keep = current > 1e-12
    return {"density": current[keep] / 10.0, "gmid": gm[keep] / current[keep],
            "vdsat": np.abs(vdsat[keep]), "ft": gm[keep] / (2 * np.pi * cgg[keep])}


def density_at(table, gmid):
    """Current per um of width at a gm/ID, on the falling side of the curve."""
    order = np.argsort(table["gmid"])
    g, j = table["gmid"][order], table["density"][order]
    if not g[0] <= gmid <= g[-1]:
        raise ValueError(f"gm/ID {gmid} lies outside the table ({g[0]:.1f} to {g[-1]:.1f})")
    return float(np.interp(gmid, g, j))


def netlist_width(cell, device):
    text = (ROOT / "spice" / f"{cell}.spice").read_text()
    match = re.search(rf"^x{device}\s.*?\bw=([0-9.]+)", text, re.M | re.I)
    if not match:
        raise ValueError(f"no device x{device} in {cell}")
    return float(match.group(1))


# ---------------------------------------------------------------- report
def main(folder="build/sizing"):
    print("Sizes from the tt tables (W = I / density at the gm/ID target)")
    print(f"{'cell':12s} {'device':7s} {'type':5s} {'L':>5s} {'I_uA':>6s} {'gm/ID':>6s} "
          f"{'W_table':>8s} {'W_drawn':>8s} {'ft_GHz':>7s}")
    failures = 0
    for cell, device, kind, length, current, gmid in DEVICES:
        table = load_table(folder, "tt", kind, length)
        width_um = current / (density_at(table, gmid) * 1e6)
        drawn = netlist_width(cell, device)
        ft = float(np.interp(gmid, np.sort(table["gmid"]), table["ft"][np.argsort(table["gmid"])]))
        limit = ALLOWED_RATIO.get((cell, device), 1.25)
        ratio = drawn / width_um
        flag = "" if 1 / limit <= ratio <= limit else "  <- drawn width off the table"
        failures += bool(flag)
        print(f"{cell:12s} {device:7s} {kind:5s} {length:5g} {current:6g} {gmid:6g} "
              f"{width_um:8.1f} {drawn:8.1f} {ft / 1e9:7.2f}{flag}")

    print("\nHeadroom at ss_cold (vds minus vdsat from .op, at least 50 mV)")
    for cell, fixture, params in HEADROOM:
        values = oppoint(HERE / fixture, [ROOT / "spice" / f"{cell}.spice"], "xdut",
                         "ss_cold", Path(folder) / "op" / f"{cell}_{params.split('=')[-1]}", params)
        print(f"{cell} {params.replace('.param ', '')}")
        print(f"  {'device':8s} {'I_uA':>8s} {'gm/ID':>6s} {'vds':>6s} {'vdsat':>6s} {'margin':>7s}")
        for name, row in values.items():
            low = row["margin"] < 0.050
            failures += low
            print(f"  {name:8s} {abs(row['id'])*1e6:8.1f} {row['gmid']:6.1f} {abs(row['vds']):6.3f} "
                  f"{abs(row['vdsat']):6.3f} {row['margin']:7.3f}{'  <- under 50 mV' if low else ''}")
    return failures


if __name__ == "__main__":
    sys.exit(1 if main(*sys.argv[1:2]) else 0)
