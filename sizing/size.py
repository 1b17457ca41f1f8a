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
    ("bias_gen", "m1",    "nfet", 1,    5,   12.5),
    ("bias_gen", "m2a",   "nfet", 1,    1.25, 18),
    ("bias_gen", "m3",    "pfet", 1,    5,   9.7),
    ("bias_gen", "m4",    "pfet", 1,    5,   9.7),
    # the follower's input is the kit's native NMOS, which has no table here
    ("cable_driver", "mb1", "pfet", 0.5,  516, 11.5),
    ("cable_driver", "mc",  "pfet", 0.3,  124, 11),
    ("cable_driver", "m2",  "nfet", 0.15, 500, 12),
    ("cable_driver", "mp",  "pfet", 0.18, 108, 15),
    ("cable_driver", "mbd", "pfet", 0.5,  38,  11.4),
    ("cable_driver", "cpb", "nfet", 1,    38,  12.7),
    ("cable_driver", "mcb", "pfet", 0.3,  18.7, 11.6),
    ("cable_driver", "cpc", "nfet", 1,    18.7, 12.6),
    ("cable_driver", "mpr", "pfet", 0.18, 4.4, 14.3),
]

# Widths drawn against the table's: the tail and the top sources carry 20%
# more width than their density gives, because their Vsd sits 0.4 V below the
# diode's that they mirror (see the LNA netlist).
# The multiplier's K devices are four copies of the vbn unit, so their width is
# the unit's and their gm/ID follows.
ALLOWED_RATIO = {("lna_core", "mtail"): 1.45, ("lna_core", "m7"): 1.35, ("lna_core", "m8"): 1.35,
                 ("bias_gen", "m2a"): 1.4}

# fixtures for the operating point at ss_cold: (cell, fixture, parameter lines)
HEADROOM = [
    ("lna_core", "fixtures/lna_out.sp", ".param vout=0.44"),
    ("lna_core", "fixtures/lna_out.sp", ".param vout=1.18"),
    ("bias_gen", "fixtures/bias.sp", ".param vout=0"),
    ("cable_driver", "fixtures/driver.sp", ".param vshift=-0.3"),
    ("cable_driver", "fixtures/driver.sp", ".param vshift=0.3"),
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
    """Current per um of width at a gm/ID, on the falling side of the curve.

    Below the peak of gm/ID the curve folds back (leakage), so only the points
    from the peak towards strong inversion are used.
    """
    peak = int(np.argmax(table["gmid"]))
    g, j = table["gmid"][peak:][::-1], table["density"][peak:][::-1]
    if np.any(np.diff(g) <= 0):
        keep = np.concatenate(([True], np.diff(g) > 0))
        g, j = g[keep], j[keep]
    if not g[0] <= gmid <= g[-1]:
        raise ValueError(f"gm/ID {gmid} lies outside the table ({g[0]:.1f} to {g[-1]:.1f})")
    return float(np.interp(gmid, g, j))


def netlist_width(cell, device):
    """Total drawn width of instance x<device>: w times m."""
    lines = (ROOT / "spice" / f"{cell}.spice").read_text().splitlines()
    for i, line in enumerate(lines):
        if line.lower().startswith(f"x{device} "):
            text = line
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                text += " " + more[1:]
            width = re.search(r"\bw=([0-9.]+)", text)
            copies = re.search(r"\bm=([0-9]+)", text)
            if not width:
                raise ValueError(f"x{device} in {cell} has no width")
            return float(width.group(1)) * (int(copies.group(1)) if copies else 1)
    raise ValueError(f"no device x{device} in {cell}")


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
        peak = int(np.argmax(table["gmid"]))
        ft = float(np.interp(gmid, table["gmid"][peak:][::-1], table["ft"][peak:][::-1]))
        limit = ALLOWED_RATIO.get((cell, device), 1.25)
        ratio = drawn / width_um
        flag = "" if 1 / limit <= ratio <= limit else "  <- drawn width off the table"
        failures += bool(flag)
        print(f"{cell:12s} {device:7s} {kind:5s} {length:5g} {current:6g} {gmid:6g} "
              f"{width_um:8.1f} {drawn:8.1f} {ft / 1e9:7.2f}{flag}")

    print("\nHeadroom at ss_cold (vds minus vdsat from .op, at least 50 mV)")
    for cell, fixture, params in HEADROOM:
        cells = [ROOT / "spice" / f"{name}.spice" for name in dict.fromkeys((cell, "bias_gen"))]
        values = oppoint(HERE / fixture, cells, "xdut",
                         "ss_cold", Path(folder) / "op" / f"{cell}_{params.split('=')[-1]}", params)
        print(f"{cell} {params.replace('.param ', '')}")
        print(f"  {'device':8s} {'I_uA':>8s} {'gm/ID':>6s} {'vds':>6s} {'vdsat':>6s} {'margin':>7s}")
        judged = [device for c, device, *_ in DEVICES if c == cell]
        for name in judged:
            row = values[name]
            low = row["margin"] < 0.050
            failures += low
            print(f"  {name:8s} {abs(row['id'])*1e6:8.1f} {row['gmid']:6.1f} {abs(row['vds']):6.3f} "
                  f"{abs(row['vdsat']):6.3f} {row['margin']:7.3f}{'  <- under 50 mV' if low else ''}")
    return failures


if __name__ == "__main__":
    sys.exit(1 if main(*sys.argv[1:2]) else 0)
