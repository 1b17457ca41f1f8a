# ============================================================================
# stress.py  terminal and junction stress on the signal path
# ============================================================================
"""Largest terminal voltage and forward junction bias of every device that
touches a signal node, from the bench's flattened netlist and its waveforms."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import MeasureError, load_table

MOS = re.compile(r"sky130_fd_pr__([np])fet_(\w+)$")
RATED_1V8 = ("01v8", "01v8_lvt", "01v8_hvt")
DIODE = re.compile(r"sky130_fd_pr__diode_")
PASSIVE = re.compile(r"sky130_fd_pr__(res_|cap_mim_)")
GROUND = "0"


@dataclass(frozen=True)
class Device:
    name: str
    kind: str       # nmos, pmos or diode
    nodes: tuple    # d, g, s, b for a MOS; anode, cathode for a diode
    thin: bool = True   # a 1.8 V device, held to the terminal limit


# ---------------------------------------------------------------- netlist
def _logical_lines(path, folder, seen):
    """Lines of a deck with continuations joined and comments dropped.

    Includes that name a file in the run folder are read in place; others
    (the kit's models) are skipped, because they hold no project device.
    """
    try:
        raw = Path(path).read_text().lower().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    lines = []
    for line in raw:
        line = re.split(r"\s[;$]|^[;$]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: continuation with no line before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    out = []
    control = False
    for line in lines:
        word = line.split()[0]
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            local = Path(folder) / name
            if not Path(name).is_absolute() and local.exists():
                if local.resolve() in seen:
                    continue
                seen.add(local.resolve())
                out.extend(_logical_lines(local, folder, seen))
            elif not Path(name).is_absolute():
                raise MeasureError(f"{path}: include {name} is not in the run folder")
        else:
            out.append(line)
    return out


def _instance(tokens):
    """Nodes and subcircuit name of an X line."""
    head = []
    for token in tokens[1:]:
        if "=" in token:
            break
        head.append(token)
    if len(head) < 2:
        raise MeasureError(f"instance {tokens[0]} names no subcircuit")
    return head[:-1], head[-1]


def read_netlist(path):
    """Subcircuit definitions and top-level instances of a deck."""
    folder = Path(path).parent
    lines = _logical_lines(path, folder, {Path(path).resolve()})
    subcircuits, top = {}, []
    current = None
    for line in lines:
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {tokens[1]} opens inside {current[0]}")
            ports = [t for t in tokens[2:] if "=" not in t]
            current = (tokens[1], ports, [])
        elif tokens[0] == ".ends":
            if current is None:
                raise MeasureError(".ends with no open subcircuit")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif tokens[0].startswith(("x", "m")):
            (current[2] if current else top).append(tokens)
    if current is not None:
        raise MeasureError(f"subcircuit {current[0]} is never closed")
    return subcircuits, top


def flatten(subcircuits, elements, prefix="", mapping=None, devices=None):
    """Kit devices of the hierarchy with their flattened node names."""
    mapping = mapping or {}
    devices = [] if devices is None else devices

    def node(name):
        if name == GROUND:
            return GROUND
        return mapping.get(name, prefix + name)

    for tokens in elements:
        name = prefix + tokens[0]
        if tokens[0].startswith("m"):
            raise MeasureError(f"{name}: a bare MOS element, not a kit device")
        nodes, cell = _instance(tokens)
        nodes = [node(n) for n in nodes]
        if cell in subcircuits:
            ports, body = subcircuits[cell]
            if len(ports) != len(nodes):
                raise MeasureError(f"{name}: {len(nodes)} nodes for {len(ports)} ports of {cell}")
            flatten(subcircuits, body, name + ".", dict(zip(ports, nodes)), devices)
            continue
        mos = MOS.match(cell)
        if mos:
            if len(nodes) != 4:
                raise MeasureError(f"{name}: a MOS needs 4 nodes")
            devices.append(Device(name, mos.group(1) + "mos", tuple(nodes),
                                  mos.group(2) in RATED_1V8))
        elif DIODE.match(cell):
            if len(nodes) != 2:
                raise MeasureError(f"{name}: a diode needs 2 nodes")
            devices.append(Device(name, "diode", tuple(nodes)))
        elif PASSIVE.match(cell):
            continue
        else:
            devices.append(Device(name, "other:" + cell, tuple(nodes)))
    return devices


def devices_on(devices, signals):
    """Devices with a terminal on a signal node; an unknown kind there fails."""
    signals = set(signals)
    found = [d for d in devices if signals & set(d.nodes)]
    for device in found:
        if device.kind.startswith("other:"):
            raise MeasureError(f"{device.name} ({device.kind[6:]}) on a signal node "
                               "is not a device this check knows")
    touched = {n for d in found for n in d.nodes} & signals
    if touched != signals:
        raise MeasureError(f"no device on {', '.join(sorted(signals - touched))}")
    return found


def needed_nodes(devices):
    return sorted({n for d in devices for n in d.nodes} - {GROUND})


# ---------------------------------------------------------------- figures
def _voltage(table, name, length):
    if name == GROUND:
        return np.zeros(length)
    return table[name]


def _check(table, devices):
    missing = [n for n in needed_nodes(devices) if n not in table]
    if missing:
        raise MeasureError("waveforms lack " + " ".join(missing))


def worst_stress(devices, table, time):
    """Largest |Vgs|, |Vgd| or |Vds| of the 1.8 V MOS devices.

    Returns (volts, device name, pair, time of the peak).
    """
    _check(table, devices)
    best = (-1.0, None, None, None)
    for device in devices:
        if device.kind not in ("nmos", "pmos") or not device.thin:
            continue
        d, g, s, _ = (_voltage(table, n, len(time)) for n in device.nodes)
        for pair, value in (("vgs", g - s), ("vgd", g - d), ("vds", d - s)):
            i = int(np.argmax(np.abs(value)))
            if abs(value[i]) > best[0]:
                best = (float(abs(value[i])), device.name, pair, float(time[i]))
    if best[1] is None:
        raise MeasureError("no MOS device to judge")
    return best


def worst_forward(devices, table, time, signals):
    """Largest forward bias of a drain, source or diode junction with a side
    on a signal node.

    Returns (volts, device name, junction, time of the peak). A junction
    that stays reverse biased gives a negative value.
    """
    _check(table, devices)
    signals = set(signals)
    best = (-np.inf, None, None, None)
    for device in devices:
        nodes = device.nodes
        v = [_voltage(table, name, len(time)) for name in nodes]
        if device.kind == "nmos":
            junctions = (("bd", (nodes[0], nodes[3]), v[3] - v[0]),
                         ("bs", (nodes[2], nodes[3]), v[3] - v[2]))
        elif device.kind == "pmos":
            junctions = (("db", (nodes[0], nodes[3]), v[0] - v[3]),
                         ("sb", (nodes[2], nodes[3]), v[2] - v[3]))
        else:
            junctions = (("ak", nodes, v[0] - v[1]),)
        for junction, sides, value in junctions:
            if not signals & set(sides):
                continue
            i = int(np.argmax(value))
            if value[i] > best[0]:
                best = (float(value[i]), device.name, junction, float(time[i]))
    if best[1] is None:
        raise MeasureError("no junction to judge")
    return best


def waveform_table(data):
    """Maps the node columns of a wrdata table, v(node) or node, to node names."""
    table = {}
    for column, values in data.items():
        column = column.lower()
        if column == "time" or "#" in column:
            continue
        match = re.fullmatch(r"v\((.+)\)", column)
        table[match.group(1) if match else column] = values
    return table


def load_waveforms(path):
    """Every column of a wrdata file, by its header name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    return load_table(path, list(dict.fromkeys(header)))


def stress_figures(folder, signals, deck="run.sp", waves="stress.dat"):
    """Worst terminal voltage and forward bias over a bench's whole run."""
    folder = Path(folder)
    subcircuits, top = read_netlist(folder / deck)
    devices = devices_on(flatten(subcircuits, top), signals)
    data = load_waveforms(folder / waves)
    table = waveform_table(data)
    return (worst_stress(devices, table, data["time"]),
            worst_forward(devices, table, data["time"], signals))
