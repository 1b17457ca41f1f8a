# ============================================================================
# p1db.py  input 1 dB compression point from the stepped tone
# ============================================================================
"""Prints in_mvpp: the bus amplitude, peak to peak, at 1 dB of gain compression."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, compression_point, load_table,  # noqa: E402
                     plateaus, require_ready, tone_amplitude)

CARRIER = 7.5e6
COLUMNS = ("time", "v(OUT)", "v(ROWBUS)", "v(READY)", "v(env)")
SETTLE = 0.4e-6


def step_amplitudes(t, out, bus, env):
    """Bus and output amplitudes over the settled part of each tone step."""
    steps = plateaus(t, env, min_length=0.8e-6)
    if len(steps) < 3:
        raise MeasureError(f"{len(steps)} tone steps found, 3 or more needed")
    inputs, outputs = [], []
    for start, stop, _ in steps:
        inputs.append(tone_amplitude(t, bus, CARRIER, start + SETTLE, stop))
        outputs.append(tone_amplitude(t, out, CARRIER, start + SETTLE, stop))
    return inputs, outputs


def main(folder):
    data = load_table(Path(folder) / "p1db.dat", COLUMNS)
    t = data["time"]
    steps = plateaus(t, data["v(env)"], min_length=0.8e-6)
    if not steps:
        raise MeasureError("no tone steps found")
    require_ready(t, data["v(READY)"], steps[0][0])
    inputs, outputs = step_amplitudes(t, data["v(OUT)"], data["v(ROWBUS)"], data["v(env)"])
    point = compression_point(inputs, outputs)
    for bus, out in zip(inputs, outputs):
        print(f"step: bus {2e3 * bus:7.1f} mVpp, output {2e3 * out:7.1f} mVpp")
    if point is None:
        print(f"no 1 dB compression up to {2e3 * max(inputs):.1f} mVpp; the largest step is printed")
        point = max(inputs)
    print(f"in_mvpp = {2e3 * point:.1f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
