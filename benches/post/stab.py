# ============================================================================
# stab.py  loop gain by Tian's probe and phase margin
# ============================================================================
"""Phase margins of the LNA and follower loops from the stab bench's runs."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, load_table  # noqa: E402

COLUMNS = ("frequency", "vr", "vi", "ir", "ii")


def tian_loop_gain(v_vrun, i_vrun, v_irun, i_irun):
    """Return ratio from the voltage-injection and current-injection runs.

    The probe source runs from the loop's output side (negative node) to its
    input side y (positive node); the current source injects into y. v is
    v(y), i is the probe source's branch current as ngspice reports it.
    """
    d = 2 * (i_vrun * v_irun - v_vrun * i_irun) + v_vrun + i_irun
    return -1 / (1 - 1 / d)


def phase_margin(freq, loop):
    """Margin in degrees at the highest frequency where |loop| falls through 1."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.size != loop.size or freq.size < 3:
        raise MeasureError("frequency and loop gain differ in length")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * math.floor((phase[0] + 180) / 360)
    if abs(phase[0]) > 90:
        raise MeasureError("the loop is positive feedback at the lowest frequency")
    above = magnitude >= 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise MeasureError("the loop gain never falls through 0 dB")
    i = falls[-1]
    x0, x1 = math.log10(freq[i]), math.log10(freq[i + 1])
    m0, m1 = math.log10(magnitude[i]), math.log10(magnitude[i + 1])
    share = m0 / (m0 - m1)
    crossing_phase = phase[i] + share * (phase[i + 1] - phase[i])
    # A lossless resonance of the DC feeds below 10 Hz flips the phase by 180 deg
    # at once, and the unwrapping can count such flips as a whole turn.
    margin = (crossing_phase + 360) % 360 - 180
    return margin, 10 ** (x0 + share * (x1 - x0))


def loop_from_files(vrun_path, irun_path):
    vrun = load_table(vrun_path, COLUMNS)
    irun = load_table(irun_path, COLUMNS)
    if not np.allclose(vrun["frequency"], irun["frequency"], rtol=1e-9):
        raise MeasureError("the two probe runs have different frequencies")
    loop = tian_loop_gain(vrun["vr"] + 1j * vrun["vi"], vrun["ir"] + 1j * vrun["ii"],
                          irun["vr"] + 1j * irun["vi"], irun["ir"] + 1j * irun["ii"])
    return vrun["frequency"], loop


def main(folder):
    folder = Path(folder)
    for loop_name in ("lna", "driver"):
        for suffix in ("", "_from_1hz"):
            freq, loop = loop_from_files(folder / f"stab_{loop_name}{suffix}_v.dat",
                                         folder / f"stab_{loop_name}{suffix}_i.dat")
            margin, crossing = phase_margin(freq, loop)
            print(f"{loop_name}_pm{suffix}_deg = {margin:.2f}")
            if not suffix:
                print(f"{loop_name}_crossing_mhz = {crossing / 1e6:.2f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
