# ============================================================================
# wake.py  wake-up settling, levels and gain from the wake bench
# ============================================================================
"""Prints the settling, gain, READY, tone and held-level figures of the wake bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, crossings, cycle_mean, load_table,  # noqa: E402
                     settle_time, tone_amplitude)

CARRIER = 7.5e6
PERIOD = 1 / CARRIER
SETTLE_BAND = 0.010
REFERENCE = 20e-6
EDGE_GUARD = 1e-9
CONTROLS = ("en", "pre_lna", "pre_drv", "connect")
HELD = ("inp", "fb", "lna_out", "drvin", "plate", "ROWBUS")
LEVELS = ("vcmi", "vmid", "vdrv", "vbus", "vplate")

# held node, its reference, the control that releases it and the edge
RELEASES = (("inp",     "vcmi",   "pre_lna", False),
            ("fb",      "vcmi",   "pre_lna", False),
            ("lna_out", "vmid",   "pre_lna", False),
            ("drvin",   "vdrv",   "pre_drv", False),
            ("plate",   "vplate", "connect", True),
            ("ROWBUS",  "vbus",   "en",      True))


def column(name):
    if name in ("OUT", "ROWBUS", "RX_EN", "READY"):
        return f"v({name})"
    if name in CONTROLS:
        return f"v(xdut.{name})"
    return f"v(xdut.xana.{name})"


COLUMNS = ("time",) + tuple(column(name) for name in
                            ("OUT", "RX_EN", "READY") + CONTROLS + HELD + LEVELS)


# ---------------------------------------------------------------- edges
def wake_edges(t, rx_en, ready, count):
    """The last `count` rising RX_EN edges, each followed by READY within 1 us."""
    half = 0.5 * np.max(rx_en)
    rises = crossings(t, rx_en, half, rising=True)
    if rises.size < count:
        raise MeasureError(f"{rises.size} RX_EN rises, {count} needed")
    rises = rises[-count:]
    for edge in rises:
        if np.interp(edge + 1e-6, t, ready) < half:
            raise MeasureError(f"READY is low 1 us after RX_EN at {edge*1e6:.3f} us")
    return rises


def edge_after(t, control, t_rx, rising):
    """The one edge of a sequencer output within 1 us after RX_EN rises."""
    half = 0.5 * np.max(control)
    found = crossings(t, control, half, rising=rising)
    found = found[(found > t_rx) & (found < t_rx + 1e-6)]
    if found.size != 1:
        kind = "rising" if rising else "falling"
        raise MeasureError(f"{found.size} {kind} edges within 1 us of RX_EN at {t_rx*1e6:.3f} us")
    return found[0]


# ---------------------------------------------------------------- gain
def gain_error_db(t, out, bus, t_rx):
    """Bus-to-output gain over the two periods up to 1 us against that at 20 us."""
    def gain(end):
        start = end - 2 * PERIOD
        return (tone_amplitude(t, out, CARRIER, start, end)
                / tone_amplitude(t, bus, CARRIER, start, end))
    early, steady = gain(t_rx + 1e-6), gain(t_rx + REFERENCE)
    return abs(20 * np.log10(early / steady)), 20 * np.log10(steady)


# ---------------------------------------------------------------- levels
def settled_level(t, v, t_rx, tone):
    """OUT's level 20 us after RX_EN, as settle_time takes it."""
    end = t_rx + REFERENCE
    if tone:
        return cycle_mean(t, v, PERIOD, np.array([end]))[0]
    window = np.linspace(end - 100e-9, end, 65)
    if window[0] < t[0] or end > t[-1]:
        raise MeasureError("the 20 us level lies outside the data")
    return np.mean(np.interp(window, t, v))


def ready_error(t, out, ready, t_rx, tone):
    """OUT at READY's rise minus its level 20 us after RX_EN.

    With a tone, OUT is the mean over the period centred on READY's rise.
    """
    at = edge_after(t, ready, t_rx, rising=True)
    if tone:
        level = cycle_mean(t, out, PERIOD, np.array([at + PERIOD / 2]))[0]
    else:
        level = np.interp(at, t, out)
    return level - settled_level(t, out, t_rx, tone)


def tone_offset(t, out, quiet, tone):
    """OUT 20 us after the toned wake-up minus OUT 20 us after the quiet one, cycle means."""
    ends = np.array([quiet, tone]) + REFERENCE
    levels = cycle_mean(t, out, PERIOD, ends)
    return levels[1] - levels[0]


def held_errors(t, waves, t_rx, settled_at, at_release):
    """Each held node minus its reference's settled level.

    The node is taken just before en rises, when the hold ends, or with
    at_release just before its own switch opens, which adds the charge that
    the wake-up steps couple into it. waves maps the names of RELEASES to
    arrays, and the settled level is the reference's cycle mean at settled_at.
    Returns {node: error}.
    """
    errors = {}
    for node, level, control, rising in RELEASES:
        for name in (node, level, control, "en"):
            if name not in waves:
                raise MeasureError(f"no wave for {name}")
        if at_release:
            edge = edge_after(t, waves[control], t_rx, rising)
        else:
            edge = edge_after(t, waves["en"], t_rx, rising=True)
        settled = cycle_mean(t, waves[level], PERIOD, np.array([settled_at]))[0]
        errors[node] = np.interp(edge - EDGE_GUARD, t, waves[node]) - settled
    return errors


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick from")
    return values[np.argmax(np.abs(values))]


# ---------------------------------------------------------------- LNA release
def release_figures(t, pre_lna, lna_out, vmid, t_rx):
    """LNA output minus VMID just before pre_lna falls, and VMID's largest excursion."""
    edge = edge_after(t, pre_lna, t_rx, rising=False) - EDGE_GUARD
    offset = np.interp(edge, t, lna_out) - np.interp(edge, t, vmid)
    window = (t >= t_rx) & (t <= t_rx + 1e-6)
    start = np.interp(t_rx, t, vmid)
    excursion = np.max(np.abs(vmid[window] - start))
    return offset, excursion


# ---------------------------------------------------------------- main
def main(folder):
    data = load_table(Path(folder) / "wake.dat", COLUMNS)
    t = data["time"]
    waves = {name: data[column(name)] for name in ("OUT",) + CONTROLS + HELD + LEVELS}
    out, bus, ready = waves["OUT"], waves["ROWBUS"], data[column("READY")]
    first, quiet, tone = wake_edges(t, data[column("RX_EN")], ready, 3)
    if t[-1] < tone + REFERENCE:
        raise MeasureError("the run ends before 20 us after the last wake-up")

    settle_quiet = settle_time(t, out, quiet, quiet + REFERENCE, SETTLE_BAND)
    settle_tone = settle_time(t, out, tone, tone + REFERENCE, SETTLE_BAND, period=PERIOD)
    error, steady = gain_error_db(t, out, bus, tone)
    offset, excursion = release_figures(t, waves["pre_lna"], waves["lna_out"],
                                        waves["vmid"], quiet)
    ready_quiet = ready_error(t, out, ready, quiet, tone=False)
    ready_tone = ready_error(t, out, ready, tone, tone=True)
    held = {}
    for name, edge in (("first", first), ("quiet", quiet)):
        for at_release in (False, True):
            held[name, at_release] = held_errors(t, waves, edge, quiet + REFERENCE, at_release)

    print(f"t_settle_ns = {settle_quiet * 1e9:.1f}")
    print(f"t_settle_ns = {settle_tone * 1e9:.1f}")
    print(f"gain_error_db = {error:.4f}")
    print(f"settle_quiet_ns = {settle_quiet * 1e9:.1f}")
    print(f"settle_tone_ns = {settle_tone * 1e9:.1f}")
    print(f"steady_gain_db = {steady:.3f}")
    print(f"out_vmid_at_release_mv = {offset * 1e3:.2f}")
    print(f"vmid_excursion_mv = {excursion * 1e3:.2f}")
    print(f"tone_offset_mv = {tone_offset(t, out, quiet, tone) * 1e3:.2f}")
    print(f"ready_error_mv = {worst([ready_quiet, ready_tone]) * 1e3:.2f}")
    print(f"ready_error_quiet_mv = {ready_quiet * 1e3:.2f}")
    print(f"ready_error_tone_mv = {ready_tone * 1e3:.2f}")
    hold_end = [value for key in (("first", False), ("quiet", False)) for value in held[key].values()]
    release = [value for key in (("first", True), ("quiet", True)) for value in held[key].values()]
    print(f"held_error_mv = {worst(hold_end) * 1e3:.2f}")
    print(f"held_release_mv = {worst(release) * 1e3:.2f}")
    for node, _, _, _ in RELEASES:
        for name in ("first", "quiet"):
            print(f"held_{node.lower()}_{name}_mv = {held[name, False][node] * 1e3:.2f}")
            print(f"held_{node.lower()}_{name}_release_mv = {held[name, True][node] * 1e3:.2f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
