# ============================================================================
# test_stab.py  Tian probe and phase margin against known loops
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
from measure import MeasureError  # noqa: E402
from stab import phase_margin, tian_loop_gain  # noqa: E402

FREQ = np.logspace(3, 10, 1401)


def probe_runs(forward, z_out, z_in):
    """v(y) and the probe current of both runs for a loop A into z_out and z_in."""
    runs = []
    for volt, amp in ((1, 0), (0, 1)):
        v_all, i_all = [], []
        for a, zo, zi in zip(forward, z_out, z_in):
            matrix = np.array([[-1 / zo, -a / zo, -1], [0, -1 / zi, 1], [-1, 1, 0]], complex)
            vx, vy, ixy = np.linalg.solve(matrix, np.array([0, -amp, volt], complex))
            v_all.append(vy)
            i_all.append(-ixy)
        runs.append((np.array(v_all), np.array(i_all)))
    return runs


def two_pole(gain, f1, f2):
    s = 1j * FREQ
    return gain / ((1 + s / f1) * (1 + s / f2))


def test_tian_recovers_return_ratio_with_loading():
    forward = two_pole(1000, 1e5, 1e8)
    z_out = np.full(FREQ.size, 500.0 + 0j)
    z_in = 1 / (1 / 20e3 + 2j * math.pi * FREQ * 1e-12)
    (v1, i1), (v2, i2) = probe_runs(forward, z_out, z_in)
    expected = forward * z_in / (z_in + z_out)
    assert np.allclose(tian_loop_gain(v1, i1, v2, i2), expected, rtol=1e-9)


def test_phase_margin_two_pole_known():
    # unity crossing of 1000/((1+jf/1e5)(1+jf/1e8)) near 7.86e7 Hz
    loop = two_pole(1000, 1e5, 1e8)
    margin, crossing = phase_margin(FREQ, loop)
    f_c = crossing
    expected = 180 - math.degrees(math.atan(f_c / 1e5) + math.atan(f_c / 1e8))
    assert margin == pytest.approx(expected, abs=0.3)
    assert margin == pytest.approx(51.8, abs=1.0)


def test_phase_margin_ignores_a_whole_turn_below_the_crossing():
    # the phase turns once more between 10 Hz and 1 kHz, so it unwraps 360 deg lower
    freq = np.logspace(0, 10, 2001)
    turn = 2 * math.pi * np.clip(np.log10(freq) - 1, 0, 2) / 2
    s = 1j * freq
    loop = 1000 / ((1 + s / 1e5) * (1 + s / 1e8)) * np.exp(-1j * turn)
    margin, crossing = phase_margin(freq, loop)
    assert crossing == pytest.approx(7.86e7, rel=0.02)
    assert margin == pytest.approx(51.8, abs=1.0)


def test_positive_feedback_fails():
    with pytest.raises(MeasureError):
        phase_margin(FREQ, -two_pole(1000, 1e5, 1e8))


def test_phase_margin_takes_highest_crossing():
    # a deep notch takes the loop below 0 dB near 10 kHz before the real crossing
    s = 2j * math.pi * FREQ
    w0 = 2 * math.pi * 1e4
    notch = (s**2 + s * w0 / 5000 + w0**2) / (s**2 + s * w0 / 0.5 + w0**2)
    loop = two_pole(1000, 1e5, 1e8) * notch
    magnitude = np.abs(loop)
    assert np.any((magnitude[:-1] >= 1) & (magnitude[1:] < 1) & (FREQ[:-1] < 1e5))
    margin, crossing = phase_margin(FREQ, loop)
    assert crossing == pytest.approx(7.86e7, rel=0.02)
    assert margin == pytest.approx(51.8, abs=1.0)


def test_phase_margin_no_crossing_fails():
    with pytest.raises(MeasureError):
        phase_margin(FREQ, np.full(FREQ.size, 0.5 + 0j))


def test_phase_margin_garbled_fails():
    with pytest.raises(MeasureError):
        phase_margin(FREQ[:10], np.ones(9, complex))
    with pytest.raises(MeasureError):
        phase_margin(FREQ[::-1], two_pole(1000, 1e5, 1e8))
