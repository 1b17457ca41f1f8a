# ============================================================================
# wake.py  wake-up settling and gain from the wake bench
# ============================================================================
"""Prints t_settle_ns and gain_error_db for the quiet and the tone wake-up."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, crossings, load_table,  # noqa: E402
                     settle_time, tone_amplitude)

CARRIER = 7.5e6
PERIOD = 1 / CARRIER
SETTLE_BAND = 0.010
REFERENCE = 20e-6
COLUMNS = ("time", "v(OUT)", "v(ROWBUS)", "v(RX_EN)", "v(READY)",
           "v(xdut.pre_lna)", "v(xdut.xana.lna_out)", "v(xdut.xana.vmid)")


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


def gain_error_db(t, out, bus, t_rx):
    """Bus-to-output gain over the two periods up to 1 us against that at 20 us."""
    def gain(end):
        start = end - 2 * PERIOD
        return (tone_amplitude(t, out, CARRIER, start, end)
                / tone_amplitude(t, bus, CARRIER, start, end))
    early, steady = gain(t_rx + 1e-6), gain(t_rx + REFERENCE)
    return abs(20 * np.log10(early / steady)), 20 * np.log10(steady)


def release_figures(t, pre_lna, lna_out, vmid, t_rx):
    """LNA output minus VMID just before pre_lna falls, and VMID's largest excursion."""
    half = 0.5 * np.max(pre_lna)
    falls = crossings(t, pre_lna, half, rising=False)
    falls = falls[(falls > t_rx) & (falls < t_rx + 1e-6)]
    if falls.size != 1:
        raise MeasureError(f"{falls.size} pre_lna falls within 1 us of RX_EN")
    edge = falls[0] - 1e-9
    offset = np.interp(edge, t, lna_out) - np.interp(edge, t, vmid)
    window = (t >= t_rx) & (t <= t_rx + 1e-6)
    start = np.interp(t_rx, t, vmid)
    excursion = np.max(np.abs(vmid[window] - start))
    return offset, excursion


def main(folder):
    data = load_table(Path(folder) / "wake.dat", COLUMNS)
    t = data["time"]
    out, bus = data["v(OUT)"], data["v(ROWBUS)"]
    quiet, tone = wake_edges(t, data["v(RX_EN)"], data["v(READY)"], 2)
    if t[-1] < tone + REFERENCE:
        raise MeasureError("the run ends before 20 us after the last wake-up")

    settle_quiet = settle_time(t, out, quiet, quiet + REFERENCE, SETTLE_BAND)
    settle_tone = settle_time(t, out, tone, tone + REFERENCE, SETTLE_BAND, period=PERIOD)
    error, steady = gain_error_db(t, out, bus, tone)
    offset, excursion = release_figures(t, data["v(xdut.pre_lna)"], data["v(xdut.xana.lna_out)"],
                                        data["v(xdut.xana.vmid)"], quiet)

    print(f"t_settle_ns = {settle_quiet * 1e9:.1f}")
    print(f"t_settle_ns = {settle_tone * 1e9:.1f}")
    print(f"gain_error_db = {error:.4f}")
    print(f"settle_quiet_ns = {settle_quiet * 1e9:.1f}")
    print(f"settle_tone_ns = {settle_tone * 1e9:.1f}")
    print(f"steady_gain_db = {steady:.3f}")
    print(f"out_vmid_at_release_mv = {offset * 1e3:.2f}")
    print(f"vmid_excursion_mv = {excursion * 1e3:.2f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
