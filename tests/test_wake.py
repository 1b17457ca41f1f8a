# ============================================================================
# test_wake.py  known-answer tests of the wake bench figures
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
from measure import MeasureError  # noqa: E402
from wake import gain_error_db, release_figures, wake_edges  # noqa: E402

T = np.linspace(0, 30e-6, 300001)
F = 7.5e6


def step(at):
    return np.where(T >= at, 1.8, 0.0)


def test_wake_edges_takes_last_rises():
    rx_en = step(1e-6) - step(2e-6) + step(3e-6) - step(4e-6) + step(5e-6)
    ready = step(1.5e-6) - step(2e-6) + step(3.5e-6) - step(4e-6) + step(5.5e-6)
    assert wake_edges(T, rx_en, ready, 2) == pytest.approx([3e-6, 5e-6], abs=2e-10)


def test_wake_edges_without_ready_fails():
    rx_en = step(1e-6) - step(2e-6) + step(3e-6)
    ready = step(1.5e-6) - step(2e-6)
    with pytest.raises(MeasureError):
        wake_edges(T, rx_en, ready, 2)


@pytest.mark.parametrize("early,late", [(4.0, 8.0), (8.0, 4.0)])
def test_gain_error_both_ways(early, late):
    bus = 0.01 * np.sin(2 * math.pi * F * T)
    gain = np.where(T < 3e-6, early, late)
    out = 0.9 + gain * bus
    error, steady = gain_error_db(T, out, bus, 2e-6)
    assert error == pytest.approx(20 * math.log10(2), abs=0.01)
    assert steady == pytest.approx(20 * math.log10(late), abs=0.01)


def test_release_figures_known_offset():
    pre_lna = 1.8 - step(2.3e-6)
    vmid = np.full_like(T, 0.9) + np.where((T > 2.1e-6) & (T < 2.2e-6), 0.004, 0.0)
    lna_out = vmid + np.where(T < 2.3e-6, 0.005, 0.0)
    offset, excursion = release_figures(T, pre_lna, lna_out, vmid, 2e-6)
    assert offset == pytest.approx(0.005, abs=1e-6)
    assert excursion == pytest.approx(0.004, abs=1e-6)


def test_release_without_edge_fails():
    with pytest.raises(MeasureError):
        release_figures(T, np.full_like(T, 1.8), np.zeros_like(T), np.zeros_like(T), 2e-6)
