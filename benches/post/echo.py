# ============================================================================
# echo.py  echo gain and strong-echo recovery from the echo bench
# ============================================================================
"""Prints gain_db of the first burst, and the recovery after the 1 Vpp burst."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, cycle_mean, load_table,  # noqa: E402
                     plateaus, require_ready, tone_amplitude)
from stress import stress_figures  # noqa: E402

CARRIER = 7.5e6
PERIOD = 1 / CARRIER
COLUMNS = ("time", "v(OUT)", "v(ROWBUS)", "v(READY)", "v(env)")
SIGNALS = ("rowbus", "xdut.xana.plate", "xdut.xana.inp", "xdut.xana.fb",
           "xdut.xana.lna_out", "xdut.xana.drvin")


def burst_gain_db(t, out, bus, start):
    """Bus-to-output gain over cycles 4 to 9 of a burst, where the element has rung up."""
    lo, hi = start + 4 * PERIOD, start + 9 * PERIOD
    return 20 * np.log10(tone_amplitude(t, out, CARRIER, lo, hi)
                         / tone_amplitude(t, bus, CARRIER, lo, hi))


def bursts(t, env):
    found = plateaus(t, env, min_length=8 * PERIOD)
    if len(found) != 3:
        raise MeasureError(f"{len(found)} bursts found, 3 expected")
    return found


def main(folder):
    data = load_table(Path(folder) / "echo.dat", COLUMNS)
    t, out, bus = data["time"], data["v(OUT)"], data["v(ROWBUS)"]
    first, strong, recovery = bursts(t, data["v(env)"])
    require_ready(t, data["v(READY)"], first[0])

    gain = burst_gain_db(t, out, bus, first[0])
    after = burst_gain_db(t, out, bus, recovery[0])
    before_level = cycle_mean(t, out, PERIOD, np.array([strong[0] - 0.05e-6]))[0]
    return_level = cycle_mean(t, out, PERIOD, np.array([recovery[0] - 0.05e-6]))[0]
    print(f"gain_db = {gain:.3f}")
    print(f"recovery_gain_db = {after:.3f}")
    print(f"recovery_offset_mv = {(return_level - before_level) * 1e3:.2f}")

    stress, forward = stress_figures(folder, SIGNALS)
    print(f"stress_v = {stress[0]:.4f}")
    print(f"forward_mv = {forward[0] * 1e3:.1f}")
    print(f"largest terminal voltage: {stress[2]} of {stress[1]} at {stress[3] * 1e6:.4f} us")
    print(f"largest forward bias: junction {forward[2]} of {forward[1]} at {forward[3] * 1e6:.4f} us")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
