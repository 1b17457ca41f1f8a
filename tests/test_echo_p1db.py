# ============================================================================
# test_echo_p1db.py  known-answer tests of the echo and compression figures
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
from echo import burst_gain_db, bursts  # noqa: E402
from measure import MeasureError, compression_point  # noqa: E402
from p1db import step_amplitudes  # noqa: E402

F = 7.5e6
T = np.linspace(0, 12e-6, 240001)


def envelope(pieces):
    env = np.zeros_like(T)
    for start, stop, value in pieces:
        env[(T >= start) & (T < stop)] = value
    return env


def test_burst_gain_known():
    env = envelope([(1e-6, 2.4e-6, 0.01)])
    bus = env * np.sin(2 * math.pi * F * T)
    out = 0.9 + 7.5 * bus
    assert burst_gain_db(T, out, bus, 1e-6) == pytest.approx(20 * math.log10(7.5), abs=0.01)


def test_bursts_need_three():
    env = envelope([(1e-6, 2.4e-6, 0.01), (4e-6, 5.4e-6, 0.5)])
    with pytest.raises(MeasureError):
        bursts(T, env)


def test_bursts_in_time_order():
    env = envelope([(1e-6, 2.4e-6, 0.01), (4e-6, 5.4e-6, 0.5), (7e-6, 8.4e-6, 0.03)])
    found = bursts(T, env)
    assert [round(b[2], 3) for b in found] == [0.01, 0.5, 0.03]


def test_steps_with_soft_limiter_compress_where_expected():
    # a soft limiter of gain 8 and 0.4 V peak
    pieces = [(1e-6 + 1.2e-6 * k, 2.2e-6 + 1.2e-6 * k, a)
              for k, a in enumerate([0.005, 0.01, 0.02, 0.04, 0.06, 0.08])]
    env = envelope(pieces)
    bus = env * np.sin(2 * math.pi * F * T)
    out = 0.4 * np.tanh(8 * bus / 0.4)
    inputs, outputs = step_amplitudes(T, out, bus, env)
    assert inputs == pytest.approx([0.005, 0.01, 0.02, 0.04, 0.06, 0.08], rel=2e-3)
    point = compression_point(inputs, outputs)
    # its fundamental falls 1 dB at 0.0356 V; the steps interpolate to 0.034
    assert 0.032 < point < 0.037


def test_require_ready():
    from measure import require_ready
    ready = np.where(T > 2e-6, 1.8, 0.0)
    require_ready(T, ready, 3e-6)
    with pytest.raises(MeasureError):
        require_ready(T, ready, 1e-6)
    with pytest.raises(MeasureError):
        require_ready(T, ready, 20e-6)
