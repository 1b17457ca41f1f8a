# ============================================================================
# powerup.py  first wake-up after power-up, from the powerup bench
# ============================================================================
"""Prints the settling, level and gain figures of the first wake-up after the supplies ramp."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, crossings, cycle_mean, load_table,  # noqa: E402
                     settle_time, tone_amplitude)
from wake import (CARRIER, PERIOD, REFERENCE, SETTLE_BAND, gain_error_db,  # noqa: E402
                  ready_error, settled_level, wake_edges)

SUPPLY_FLOOR = 1.62
SUPPLY_TOLERANCE = 1e-3
TONE_FLOOR = 1e-3
COLUMNS = ("time", "v(OUT)", "v(ROWBUS)", "v(RX_EN)", "v(READY)", "v(VDDA)", "v(VDDD)",
           "v(drive)")


# ---------------------------------------------------------------- supplies
def supplies_up(t, vdda, vddd):
    """Time at which the later of the two supplies first reaches 1.62 V.

    A supply is taken as there 1 mV short of it, so that one whose final
    level is 1.62 V counts.
    """
    level = SUPPLY_FLOOR - SUPPLY_TOLERANCE
    times = []
    for name, supply in (("VDDA", vdda), ("VDDD", vddd)):
        if supply[0] >= level:
            raise MeasureError(f"{name} starts at {supply[0]:.3f} V, not ramped")
        rises = crossings(t, supply, level, rising=True)
        if rises.size == 0:
            raise MeasureError(f"{name} never reaches {SUPPLY_FLOOR} V")
        times.append(rises[0])
    return max(times)


# ---------------------------------------------------------------- tone
def toned(t, drive, t_rx):
    """Whether the acoustic drive carries the carrier over the 20 us after RX_EN."""
    return tone_amplitude(t, drive, CARRIER, t_rx, t_rx + REFERENCE) > TONE_FLOOR


def level_at(t, out, at, tone):
    """OUT at a time, as its mean over the period that ends there with a tone."""
    if tone:
        return cycle_mean(t, out, PERIOD, np.array([at]))[0]
    return np.interp(at, t, out)


# ---------------------------------------------------------------- main
def main(folder):
    data = load_table(Path(folder) / "powerup.dat", COLUMNS)
    t, out, bus = data["time"], data["v(OUT)"], data["v(ROWBUS)"]
    t_rx, = wake_edges(t, data["v(RX_EN)"], data["v(READY)"], 1)
    if t[-1] < t_rx + REFERENCE:
        raise MeasureError("the run ends before 20 us after RX_EN")
    t_up = supplies_up(t, data["v(VDDA)"], data["v(VDDD)"])
    if t_up >= t_rx:
        raise MeasureError("RX_EN rises before both supplies reach 1.62 V")
    tone = toned(t, data["v(drive)"], t_rx)

    settled = settled_level(t, out, t_rx, tone)
    settle = settle_time(t, out, t_rx, t_rx + REFERENCE, SETTLE_BAND,
                         period=PERIOD if tone else None)
    asleep = np.interp(t_rx, t, out) - settled
    at_1us = level_at(t, out, t_rx + 1e-6, tone) - settled

    print(f"rx_after_supply_us = {(t_rx - t_up) * 1e6:.2f}")
    print(f"t_settle_ns = {settle * 1e9:.1f}")
    print(f"out_1us_mv = {at_1us * 1e3:.2f}")
    print(f"ready_error_mv = {ready_error(t, out, data['v(READY)'], t_rx, tone) * 1e3:.2f}")
    print(f"out_asleep_mv = {asleep * 1e3:.1f}")
    if tone:
        error, steady = gain_error_db(t, out, bus, t_rx)
        print(f"gain_error_db = {error:.4f}")
        print(f"steady_gain_db = {steady:.3f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
