# ============================================================================
# oppoint.py  operating point listing of every MOS in a fixture
# ============================================================================
"""Runs .op on a fixture deck and lists id, gm/ID, vds, vdsat of each MOS."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from corners import header, run_ngspice  # noqa: E402

MOS = re.compile(r"^(x\S+)\s.*?(sky130_fd_pr__[np]fet_01v8\w*)", re.I)
FIELDS = ("id", "gm", "vds", "vdsat")
# switches and logic: xs..., xi...
SKIP = ("xs", "xi")


def mos_devices(netlist_text):
    """(instance, model) of every MOS of a subcircuit netlist."""
    devices = []
    for line in netlist_text.splitlines():
        match = MOS.match(line.strip())
        if match and not match.group(1).lower().startswith(SKIP):
            devices.append((match.group(1).lower(), match.group(2).lower()))
    return devices


def probe_lines(prefix, devices):
    lines = []
    for inst, model in devices:
        for field in FIELDS:
            lines.append(f"print @m.{prefix}.{inst}.m{model}[{field}]")
    return lines


def parse(log, prefix, devices):
    """Reads the printed values back into one dict per device."""
    values = {}
    for inst, model in devices:
        row = {}
        for field in FIELDS:
            key = f"@m.{prefix}.{inst}.m{model}[{field}]"
            match = re.search(re.escape(key) + r"\s*=\s*(\S+)", log, re.I)
            if not match:
                raise ValueError(f"no {field} for {inst} in the ngspice log")
            row[field] = float(match.group(1))
        row["type"] = "p" if "pfet" in model else "n"
        row["margin"] = abs(row["vds"]) - abs(row["vdsat"])
        row["gmid"] = row["gm"] / abs(row["id"]) if row["id"] else 0.0
        values[inst[1:]] = row
    return values


def oppoint(fixture, cells, prefix, corner, folder, params=""):
    """Runs the fixture at one corner; returns the table of the first cell's devices.

    The other cells only complete the fixture (the bias generator, say).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    devices = mos_devices(Path(cells[0]).read_text())
    cell_lines = "\n".join(f".include {Path(c).resolve()}" for c in cells)
    deck = "\n".join([
        f"* operating point {corner}",
        header(corner).rstrip(),
        params,
        cell_lines,
        Path(fixture).read_text(),
        ".control",
        "set num_threads=1",
        "op",
        *probe_lines(prefix, devices),
        ".endc",
        ".end",
    ])
    (folder / "op.sp").write_text(deck)
    log = run_ngspice("op.sp", folder)
    return parse(log, prefix, devices)


def table(values):
    rows = [f"{'device':8s} {'id_uA':>9s} {'gm/ID':>6s} {'vds':>7s} {'vdsat':>7s} {'margin':>7s}"]
    for name, row in values.items():
        rows.append(f"{name:8s} {abs(row['id'])*1e6:9.2f} {row['gmid']:6.1f} "
                    f"{abs(row['vds']):7.3f} {abs(row['vdsat']):7.3f} {row['margin']:7.3f}")
    return "\n".join(rows)
