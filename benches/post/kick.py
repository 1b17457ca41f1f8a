# ============================================================================
# kick.py  ring-down of OUT after a kick into the lossless line
# ============================================================================
"""Prints ring_ns, the time from the kick until OUT's ringing stays under 10%."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, load_table  # noqa: E402

KICK_AT = 40e-9
RECORD_END = 740e-9
PEAK_WINDOW = 10e-9
FINAL_WINDOW = 40e-9
FRACTION = 0.1
COLUMNS = ("time", "v(OUT)")


def ring_down(t, v, kick_at, peak_window=PEAK_WINDOW, final_window=FINAL_WINDOW,
              fraction=FRACTION):
    """Time after kick_at from which |v - final| stays under fraction of its first peak.

    The final value is the mean over the last final_window of the record. The
    first peak is the largest deviation within peak_window after the kick, or
    the level just before the kick if that lies further off (a step). The
    record must be flat before the kick and quiet at its end.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size != v.size or t.size < 16:
        raise MeasureError("time and waveform differ in length or are too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds nan or inf")
    if np.any(np.diff(t) < 0):
        raise MeasureError("times must not fall")
    # a breakpoint can be written twice; keep the later point
    keep = np.append(np.diff(t) > 0, True)
    t, v = t[keep], v[keep]
    final_from = t[-1] - final_window
    if not t[0] < kick_at < kick_at + peak_window < final_from:
        raise MeasureError("the kick, its peak and the final window do not fit in the record")

    grid = np.linspace(final_from, t[-1], 257)
    final = np.mean(np.interp(grid, t, v))
    deviation = np.abs(v - final)
    after = t >= kick_at
    before = v[(t < kick_at) & (t >= kick_at - peak_window)]
    if before.size < 2:
        raise MeasureError("the record holds too little before the kick")
    step = abs(np.mean(before) - final)
    peak = max(step, deviation[after & (t <= kick_at + peak_window)].max())
    if peak <= 0:
        raise MeasureError("the kick moved nothing")
    limit = fraction * peak
    if before.max() - before.min() > limit:
        raise MeasureError("the output is not flat before the kick")
    if deviation[t >= final_from].max() > limit:
        raise MeasureError("the output still rings at the end of the record")

    # the envelope is the largest deviation from each time to the end
    envelope = np.maximum.accumulate(deviation[::-1])[::-1]
    outside = np.nonzero(after & (envelope > limit))[0]
    last = outside[-1]
    share = (deviation[last] - limit) / (deviation[last] - deviation[last + 1])
    crossing = t[last] + share * (t[last + 1] - t[last])
    return crossing - kick_at, peak


def main(folder):
    data = load_table(Path(folder) / "kick.dat", COLUMNS)
    if data["time"][-1] < RECORD_END * (1 - 1e-6):
        raise MeasureError(f"the transient stopped at {data['time'][-1] * 1e9:.1f} ns")
    ring, peak = ring_down(data["time"], data["v(OUT)"], KICK_AT)
    print(f"ring_ns = {ring * 1e9:.2f}")
    print(f"kick_peak_mv = {peak * 1e3:.2f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
