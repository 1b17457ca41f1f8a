# ============================================================================
# test_kick.py  ring-down of a kick against known waveforms
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
from kick import ring_down  # noqa: E402
from measure import MeasureError  # noqa: E402

KICK = 40e-9
T = np.linspace(0, 400e-9, 40001)


def ringing(amplitude, tau, freq=500e6, level=0.9):
    """A level that rings from the kick on, decaying with time constant tau."""
    after = np.clip(T - KICK, 0, None)
    return level + amplitude * np.exp(-after / tau) * np.sin(2 * math.pi * freq * after)


# ---------------------------------------------------------------- known answers
@pytest.mark.parametrize("tau", [5e-9, 10e-9])
def test_ring_down_of_a_decaying_ring(tau):
    # the first peak comes a quarter period after the kick, and the envelope
    # falls to 10% of it to within a half period
    ring, peak = ring_down(T, ringing(0.02, tau), KICK)
    first = 0.02 * math.exp(-0.5e-9 / tau)
    assert peak == pytest.approx(first, rel=0.01)
    assert ring == pytest.approx(tau * math.log(0.02 / (0.1 * first)), abs=1e-9)


def test_ring_down_independent_of_sign():
    up, _ = ring_down(T, ringing(0.02, 8e-9), KICK)
    down, _ = ring_down(T, ringing(-0.02, 8e-9), KICK)
    assert up == pytest.approx(down, abs=0.5e-9)


def test_step_counts_from_the_step():
    # a 30 mV step with a 20% ring: the first peak is the step itself
    after = np.clip(T - KICK, 0, None)
    v = 0.9 + 0.03 * (T >= KICK) + 0.006 * np.exp(-after / 10e-9) * np.sin(2 * math.pi * 5e8 * after)
    ring, peak = ring_down(T, v, KICK)
    assert peak == pytest.approx(0.03, rel=0.01)
    assert ring < 20e-9


def test_late_return_sets_the_ring_down():
    # a return of 20% of the first peak at 90 ns holds the ring-down past it
    v = ringing(0.02, 3e-9) + 0.004 * np.exp(-((T - KICK - 90e-9) / 1e-9) ** 2)
    ring, _ = ring_down(T, v, KICK)
    assert 90e-9 < ring < 93e-9
    small = ringing(0.02, 3e-9) + 0.001 * np.exp(-((T - KICK - 90e-9) / 1e-9) ** 2)
    ring_small, _ = ring_down(T, small, KICK)
    assert ring_small < 10e-9


@pytest.mark.parametrize("first", [0.03, 0.01])
def test_first_peak_is_the_larger_of_two_in_either_order(first):
    second = 0.04 - first
    v = 0.9 + first * np.exp(-((T - KICK - 2e-9) / 0.5e-9) ** 2) \
        - second * np.exp(-((T - KICK - 6e-9) / 0.5e-9) ** 2)
    _, peak = ring_down(T, v, KICK)
    assert peak == pytest.approx(0.03, rel=0.01)


def test_repeated_time_points_are_accepted():
    t = np.insert(T, 20000, T[20000])
    v = np.insert(ringing(0.02, 5e-9), 20000, ringing(0.02, 5e-9)[20000])
    ring, _ = ring_down(t, v, KICK)
    assert ring == pytest.approx(5e-9 * math.log(10) - 0.5e-9, abs=1e-9)


# ---------------------------------------------------------------- failures
def test_ring_that_never_decays_fails():
    with pytest.raises(MeasureError):
        ring_down(T, ringing(0.02, 1.0), KICK)


def test_moving_before_the_kick_fails():
    v = ringing(0.02, 5e-9) + 0.01 * np.sin(2 * math.pi * 2e8 * T) * (T < KICK)
    with pytest.raises(MeasureError):
        ring_down(T, v, KICK)


def test_garbled_inputs_fail():
    v = ringing(0.02, 5e-9)
    with pytest.raises(MeasureError):
        ring_down(T[:-1], v, KICK)
    with pytest.raises(MeasureError):
        ring_down(T[::-1], v, KICK)
    broken = v.copy()
    broken[500] = np.nan
    with pytest.raises(MeasureError):
        ring_down(T, broken, KICK)
    with pytest.raises(MeasureError):
        ring_down(T, np.full(T.size, 0.9), KICK)
    with pytest.raises(MeasureError):
        ring_down(T, v, 390e-9)
    with pytest.raises(MeasureError):
        ring_down(T[:10], v[:10], KICK)
