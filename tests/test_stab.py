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
from stab import (crossing_margins, least_real_part, phase_margin,  # noqa: E402
                  tian_loop_gain, worst_margin)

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


# ---------------------------------------------------------------- every crossing
def resonant(freq, f0, q_zero, q_pole):
    s = 1j * freq / f0
    return (1 + s / q_zero + s**2) / (1 + s / q_pole + s**2)


def exact_crossings(loop_of, lo, hi):
    """Crossings of an analytic loop, found on a grid 50 times finer than the test's."""
    fine = np.logspace(math.log10(lo), math.log10(hi), 200001)
    magnitude = np.log10(np.abs(loop_of(fine)))
    index = np.nonzero(np.sign(magnitude[:-1]) * np.sign(magnitude[1:]) < 0)[0]
    return fine[index], loop_of(fine[index])


def test_single_crossing_matches_the_classic_margin():
    margins = crossing_margins(FREQ, two_pole(1000, 1e5, 1e8))
    assert len(margins) == 1
    f_c, margin = margins[0]
    expected = 180 - math.degrees(math.atan(f_c / 1e5) + math.atan(f_c / 1e8))
    assert f_c == pytest.approx(7.86e7, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.3)


def test_every_crossing_of_a_resonant_loop():
    # a resonance at 300 MHz lifts the loop above 0 dB again after its first crossing
    def loop_of(f):
        return 1000 / ((1 + 1j * f / 1e5) * (1 + 1j * f / 1e10)) * resonant(f, 3e8, 1, 5)
    freq = np.logspace(3, 10, 4001)
    margins = crossing_margins(freq, loop_of(freq))
    f_exact, t_exact = exact_crossings(loop_of, 1e3, 1e10)
    assert len(margins) == len(f_exact) == 3
    for (f, margin), f0, t0 in zip(margins, f_exact, t_exact):
        assert f == pytest.approx(f0, rel=0.01)
        assert margin == pytest.approx(180 - abs(math.degrees(np.angle(t0))), abs=1.0)
    assert 40 < min(m for _f, m in margins) < 90


def test_lead_at_a_rising_crossing_is_a_wide_margin():
    # |T| rises through 1 near 1.7 MHz with about +55 deg of phase, then falls
    def loop_of(f):
        return 0.5 * (1 + 1j * f / 1e6) / ((1 + 1j * f / 1e7) * (1 + 1j * f / 1e8))
    margins = crossing_margins(FREQ, loop_of(FREQ))
    f_exact, t_exact = exact_crossings(loop_of, 1e3, 1e10)
    assert len(margins) == 2
    rising = margins[0]
    assert rising[0] == pytest.approx(f_exact[0], rel=0.01)
    assert rising[1] == pytest.approx(180 - math.degrees(np.angle(t_exact[0])), abs=1.0)
    assert rising[1] > 100


def test_loop_past_minus_one_has_negative_margin():
    # three poles: the phase passes -180 deg while |T| is still above 1
    def loop_of(f):
        return 1000 / ((1 + 1j * f / 1e5) * (1 + 1j * f / 1e7) ** 2)
    margins = crossing_margins(FREQ, loop_of(FREQ))
    f_exact, t_exact = exact_crossings(loop_of, 1e3, 1e10)
    assert len(margins) == 1
    unwrapped = -math.degrees(math.atan(f_exact[0] / 1e5) + 2 * math.atan(f_exact[0] / 1e7))
    assert margins[0][1] == pytest.approx(180 + unwrapped, abs=1.0)
    assert margins[0][1] < -20


def rising_then_falling(order):
    """A loop that rises through 0 dB with lead and falls through it with lag.

    With the worse margin first, two zeros give the rising crossing 151 deg of
    lead (margin 29) and the falling one 92 deg of margin; with it last, the
    rising crossing has 127 deg and three poles leave the falling one 49 deg.
    """
    if order == "first":
        return lambda f: 0.01 * (1 + 1j * f / 1e5) ** 2 / (1 + 1j * f / 1e7) ** 3
    return lambda f: 0.5 * (1 + 1j * f / 1e6) / ((1 + 1j * f / 3e7) ** 2 * (1 + 1j * f / 2e8))


@pytest.mark.parametrize("order", ["first", "last"])
def test_worst_margin_picks_the_least_in_either_order(order):
    loop_of = rising_then_falling(order)
    margins = crossing_margins(FREQ, loop_of(FREQ))
    f_exact, t_exact = exact_crossings(loop_of, 1e3, 1e10)
    expected = [180 - abs(math.degrees(np.angle(t))) for t in t_exact]
    assert len(margins) == len(expected) == 2
    worse = 0 if order == "first" else 1
    assert expected[worse] < expected[1 - worse] - 30
    margin, f, count = worst_margin(FREQ, loop_of(FREQ))
    assert margin == pytest.approx(expected[worse], abs=1.0)
    assert f == pytest.approx(f_exact[worse], rel=0.01)
    assert count == 2


def test_crossing_margins_garbled_fail():
    loop = two_pole(1000, 1e5, 1e8)
    with pytest.raises(MeasureError):
        crossing_margins(FREQ[:-1], loop)
    with pytest.raises(MeasureError):
        crossing_margins(FREQ[::-1], loop[::-1])
    broken = loop.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        crossing_margins(FREQ, broken)
    with pytest.raises(MeasureError):
        crossing_margins(FREQ, -loop)
    with pytest.raises(MeasureError):
        crossing_margins(FREQ, np.full(FREQ.size, 0.5 + 0j))
    with pytest.raises(MeasureError):
        crossing_margins(FREQ[:400], loop[:400])


# ---------------------------------------------------------------- output impedance
def test_least_real_part_known():
    z = 6 + 1j * FREQ / 1e8 - 8 * np.exp(-((np.log10(FREQ) - 9.3) / 0.1) ** 2)
    real, at = least_real_part(FREQ, z)
    assert real == pytest.approx(-2, abs=0.05)
    assert at == pytest.approx(10 ** 9.3, rel=0.02)


@pytest.mark.parametrize("at", [1e4, 1e9])
def test_least_real_part_either_end(at):
    z = 6 - 3 * np.exp(-((np.log10(FREQ) - math.log10(at)) / 0.2) ** 2) + 0j
    real, where = least_real_part(FREQ, z)
    assert real == pytest.approx(3, abs=0.01)
    assert where == pytest.approx(at, rel=0.02)


def test_least_real_part_garbled_fails():
    with pytest.raises(MeasureError):
        least_real_part(FREQ, np.ones(FREQ.size - 1, complex))
    with pytest.raises(MeasureError):
        least_real_part(FREQ[::-1], np.ones(FREQ.size, complex))
    with pytest.raises(MeasureError):
        least_real_part(FREQ, np.full(FREQ.size, np.nan + 0j))
