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


def _check_sweep(freq, loop, name="loop gain"):
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or freq.size != loop.size or freq.size < 3:
        raise MeasureError(f"frequency and {name} differ in length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))):
        raise MeasureError("the sweep holds nan or inf")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    if name == "loop gain" and np.any(loop == 0):
        raise MeasureError("the loop gain is zero at some frequency")
    return freq, loop


def unity_crossings(freq, loop):
    """(frequency, phase in degrees within -180..180) wherever |loop| passes 1."""
    freq, loop = _check_sweep(freq, loop)
    log_magnitude = np.log10(np.abs(loop))
    sides = np.sign(log_magnitude)
    found = []
    for i in np.nonzero(sides[:-1] * sides[1:] < 0)[0]:
        share = log_magnitude[i] / (log_magnitude[i] - log_magnitude[i + 1])
        x0, x1 = math.log10(freq[i]), math.log10(freq[i + 1])
        turn = np.angle(loop[i + 1] / loop[i])
        phase = np.angle(loop[i]) + share * turn
        phase = (math.degrees(phase) + 180) % 360 - 180
        found.append((10 ** (x0 + share * (x1 - x0)), phase))
    return found


def _outer_negative_axis(freq, loop):
    """Frequencies where the loop crosses the negative real axis outside the unit circle."""
    found = []
    for i in np.nonzero(np.sign(loop.imag[:-1]) * np.sign(loop.imag[1:]) < 0)[0]:
        share = loop.imag[i] / (loop.imag[i] - loop.imag[i + 1])
        real = loop.real[i] + share * (loop.real[i + 1] - loop.real[i])
        if real <= -1:
            found.append(freq[i] + share * (freq[i + 1] - freq[i]))
    return found


def crossing_margins(freq, loop):
    """Phase margin at every unity crossing, as (frequency, margin in degrees).

    The margin is the angle between the loop gain and -1 at the crossing. Where
    the loop passes the negative real axis outside the unit circle, the closed
    loop is unstable or only conditionally stable, and the crossings on either
    side of that frequency are given negative margins.
    """
    freq, loop = _check_sweep(freq, loop)
    if abs(np.angle(loop[0], deg=True)) > 90:
        raise MeasureError("the loop is positive feedback at the lowest frequency")
    if abs(loop[-1]) >= 1:
        raise MeasureError("the loop gain is still above 1 at the top of the sweep")
    crossings = unity_crossings(freq, loop)
    if not crossings:
        raise MeasureError("the loop gain never passes through 0 dB")
    margins = [[f, 180 - abs(phase)] for f, phase in crossings]
    for f_axis in _outer_negative_axis(freq, loop):
        below = [m for m in margins if m[0] < f_axis]
        above = [m for m in margins if m[0] > f_axis]
        for bound in (below[-1:] + above[:1]):
            bound[1] = -abs(bound[1])
    return [tuple(m) for m in margins]


def worst_margin(freq, loop):
    """(margin, frequency, count) of the crossing with the least margin."""
    margins = crossing_margins(freq, loop)
    f, margin = min(margins, key=lambda item: item[1])
    return margin, f, len(margins)


def least_real_part(freq, impedance):
    """(real part, frequency) where an impedance sweep has its least real part."""
    freq, impedance = _check_sweep(freq, impedance, "impedance")
    i = int(np.argmin(impedance.real))
    return impedance.real[i], freq[i]


def loop_from_files(vrun_path, irun_path):
    vrun = load_table(vrun_path, COLUMNS)
    irun = load_table(irun_path, COLUMNS)
    if not np.allclose(vrun["frequency"], irun["frequency"], rtol=1e-9):
        raise MeasureError("the two probe runs have different frequencies")
    loop = tian_loop_gain(vrun["vr"] + 1j * vrun["vi"], vrun["ir"] + 1j * vrun["ii"],
                          irun["vr"] + 1j * irun["vi"], irun["ir"] + 1j * irun["ii"])
    return vrun["frequency"], loop


def line_loop(folder, line):
    """The follower's loop into one line, the decade and the linear sweeps joined."""
    low = loop_from_files(folder / f"stab_line{line}_low_v.dat", folder / f"stab_line{line}_low_i.dat")
    high = loop_from_files(folder / f"stab_line{line}_high_v.dat", folder / f"stab_line{line}_high_i.dat")
    if low[0][-1] >= high[0][0]:
        raise MeasureError("the two sweeps of a line overlap")
    return np.concatenate([low[0], high[0]]), np.concatenate([low[1], high[1]])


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

    # follower into the lossy lines
    for line in ("50", "75"):
        margin, crossing, count = worst_margin(*line_loop(folder, line))
        print(f"line{line}_pm_deg = {margin:.2f}")
        print(f"line{line}_worst_mhz = {crossing / 1e6:.1f}")
        print(f"line{line}_crossings = {count}")

    zout = load_table(folder / "stab_zout.dat", ("frequency", "zr", "zi"))
    real, at = least_real_part(zout["frequency"], zout["zr"] + 1j * zout["zi"])
    print(f"driver_zout_min_re_ohm = {real:.2f}")
    print(f"driver_zout_min_re_mhz = {at / 1e6:.2f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
