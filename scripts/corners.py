# ============================================================================
# corners.py  SKY130 corner headers for plain ngspice runs
# ============================================================================
"""Corner table and model headers for runs made outside signoff."""

import os
import subprocess
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = Path(PDK_ROOT) / "sky130A" / "libs.tech" / "combined"

# name: process, vdd, temp, res, cap (the locked corner table)
CORNERS = {
    "tt":      ("tt", 1.80, 27, "typical", "typical"),
    "ss_hot":  ("ss", 1.62, 85, "high",    "high"),
    "ss_cold": ("ss", 1.62, 0,  "high",    "high"),
    "ff_hot":  ("ff", 1.98, 85, "low",     "low"),
    "ff_cold": ("ff", 1.98, 0,  "low",     "low"),
}


def header(corner):
    """Model includes, temperature and vdd for one corner."""
    if corner not in CORNERS:
        raise KeyError(f"unknown corner {corner!r}")
    process, vdd, temp, res, cap = CORNERS[corner]
    res_file = {"typical": "nom"}.get(res, res)
    cap_file = {"typical": "nom"}.get(cap, cap)
    lines = [
        f"* corner {corner}: {process}, {vdd} V, {temp} C",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
        ".param process_mc_factor=1 mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{res_file}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{cap_file}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/res_{res}__cap_{cap}.spice",
        f".include {COMBINED}/rescap/res_{res}__cap_{cap}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder, log="run.log"):
    """Run one deck in batch mode in its folder; a failed run raises."""
    folder = Path(folder)
    result = subprocess.run(
        ["ngspice", "-b", Path(deck).name], cwd=folder,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / log).write_text(result.stdout)
    bad = [l for l in result.stdout.splitlines()
           if l.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in l]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck} in {folder}: {bad[:3]}")
    return result.stdout
