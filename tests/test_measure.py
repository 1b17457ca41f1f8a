# ============================================================================
# test_measure.py  known-answer tests of the bench measurements
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
from measure import (MeasureError, compression_point, crossings,  # noqa: E402
                     cycle_mean, load_table, plateaus, settle_time,
                     tone_amplitude)

F = 7.5e6
T = np.linspace(0, 4e-6, 40001)


# ---------------------------------------------------------------- tone
def test_tone_amplitude_known():
    v = 0.9 + 0.1 * np.sin(2 * math.pi * F * T + 0.3) + 0.02 * np.sin(6 * math.pi * F * T)
    assert tone_amplitude(T, v, F, 1e-6, 2e-6) == pytest.approx(0.1, rel=2e-3)


def test_tone_amplitude_scales():
    v = 0.2 * np.sin(2 * math.pi * F * T)
    assert tone_amplitude(T, v, F, 1e-6, 2e-6) == pytest.approx(0.2, rel=2e-3)


def test_tone_amplitude_other_frequency_is_rejected():
    v = 0.1 * np.sin(2 * math.pi * 2 * F * T)
    assert tone_amplitude(T, v, F, 1e-6, 2e-6) < 2e-3


def test_tone_window_outside_data_fails():
    with pytest.raises(MeasureError):
        tone_amplitude(T, np.zeros_like(T), F, 3.9e-6, 4.5e-6)


def test_tone_window_shorter_than_period_fails():
    with pytest.raises(MeasureError):
        tone_amplitude(T, np.zeros_like(T), F, 1e-6, 1.05e-6)


# ---------------------------------------------------------------- levels and settling
def test_cycle_mean_removes_tone():
    v = 0.7 + 0.3 * np.sin(2 * math.pi * F * T)
    assert cycle_mean(T, v, 1 / F, np.array([2e-6]))[0] == pytest.approx(0.7, abs=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_exponential(sign):
    tau, t0 = 100e-9, 0.5e-6
    v = 0.9 + sign * 0.1 * np.exp(-np.clip(T - t0, 0, None) / tau)
    expected = tau * math.log(0.1 / 0.01)
    assert settle_time(T, v, t0, 3.9e-6, 0.01) == pytest.approx(expected, abs=3e-9)


def test_settle_time_with_tone():
    tau, t0 = 200e-9, 0.5e-6
    v = 0.9 + 0.05 * np.exp(-np.clip(T - t0, 0, None) / tau) + 0.2 * np.sin(2 * math.pi * F * T)
    expected = tau * math.log(0.05 / 0.01)
    got = settle_time(T, v, t0, 3.9e-6, 0.01, period=1 / F)
    # the cycle mean lags by up to half a period
    assert expected - 10e-9 < got < expected + 1 / F


def test_settle_time_already_settled():
    assert settle_time(T, np.full_like(T, 0.5), 0.5e-6, 3e-6, 0.01) == 0.0


def test_settle_time_never_settling_fails():
    v = 0.9 + 0.1 * np.sin(2 * math.pi * 1e6 * T)
    with pytest.raises(MeasureError):
        settle_time(T, v, 0.5e-6, 3.9e-6, 0.001)


# ---------------------------------------------------------------- edges
def test_crossings_tell_edges_apart():
    v = np.where((T > 1e-6) & (T < 2e-6), 1.8, 0.0)
    rise = crossings(T, v, 0.9, rising=True)
    fall = crossings(T, v, 0.9, rising=False)
    assert rise == pytest.approx([1e-6], abs=1e-9)
    assert fall == pytest.approx([2e-6], abs=1e-9)


def test_plateaus_of_steps():
    v = np.select([T < 1e-6, T < 2e-6, T < 3e-6], [0.0, 0.02, 0.06], 0.1)
    found = plateaus(T, v, 0.5e-6)
    assert [round(p[2], 3) for p in found] == [0.02, 0.06, 0.1]
    assert found[0][0] == pytest.approx(1e-6, abs=1e-9)


# ---------------------------------------------------------------- compression
INPUTS = [10, 20, 40, 80, 160]
GAINS_DB = [20.0, 20.0, 19.8, 19.2, 18.5]


def _outputs(inputs, gains):
    return [x * 10 ** (g / 20) for x, g in zip(inputs, gains)]


def test_compression_point_known():
    expected = 80 * 10 ** ((20 * math.log10(2)) * (0.2 / 0.7) / 20)
    got = compression_point(INPUTS, _outputs(INPUTS, GAINS_DB))
    assert got == pytest.approx(expected, rel=1e-6)


def test_compression_point_any_order():
    forward = compression_point(INPUTS, _outputs(INPUTS, GAINS_DB))
    backward = compression_point(INPUTS[::-1], _outputs(INPUTS, GAINS_DB)[::-1])
    assert forward == pytest.approx(backward)


def test_compression_not_reached():
    assert compression_point(INPUTS, _outputs(INPUTS, [20] * 5)) is None


@pytest.mark.parametrize("inputs,outputs", [([10, 20], [1]), ([10, -20], [1, 2]), ([10], [1])])
def test_compression_garbled_fails(inputs, outputs):
    with pytest.raises(MeasureError):
        compression_point(inputs, outputs)


# ---------------------------------------------------------------- files
def _write(path, text):
    path.write_text(text)
    return path


def test_load_table_reads_columns(tmp_path):
    lines = ["time v(out)"] + [f"{i*1e-9:e} {0.1*i:e}" for i in range(20)]
    table = load_table(_write(tmp_path / "a.dat", "\n".join(lines)), ["time", "v(out)"])
    assert table["v(out)"][3] == pytest.approx(0.3)


def test_load_table_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        load_table(tmp_path / "none.dat", ["time"])


def test_load_table_garbled(tmp_path):
    lines = ["time v(out)"] + [f"{i} x" for i in range(20)]
    with pytest.raises(MeasureError):
        load_table(_write(tmp_path / "b.dat", "\n".join(lines)), ["time", "v(out)"])


def test_load_table_missing_column(tmp_path):
    lines = ["time v(out)"] + [f"{i} {i}" for i in range(20)]
    with pytest.raises(MeasureError):
        load_table(_write(tmp_path / "c.dat", "\n".join(lines)), ["time", "v(in)"])


def test_load_table_truncated(tmp_path):
    lines = ["time v(out)"] + [f"{i} {i}" for i in range(3)]
    with pytest.raises(MeasureError):
        load_table(_write(tmp_path / "d.dat", "\n".join(lines)), ["time"])


# ---------------------------------------------------------------- noise summary
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
from noise_summary import device_shares  # noqa: E402


def test_noise_shares_group_parts():
    values = {
        "onoise_spectrum": 1e-8,
        "onoise.m.x.m1": 4e-9, "onoise.m.x.m1.id": 3.9e-9, "onoise.m.x.m1.1overf": 1e-9,
        "onoise.m.x.m2": 8e-9, "onoise.m.x.m2.id": 8e-9,
        "onoise_r.x.rbus.rbody": 3e-9, "onoise_r.x.rbus.rbody_thermal": 3e-9,
        "onoise_r.x.rbus.rhead": 4e-9, "onoise_r.x.rbus.rhead_thermal": 4e-9,
    }
    shares = dict(device_shares(values, 2.0))
    assert shares["m.x.m2"] == pytest.approx(4e-9)
    assert shares["m.x.m1"] == pytest.approx(2e-9)
    assert shares["r.x.rbus"] == pytest.approx(2.5e-9)
    assert list(dict(device_shares(values, 2.0)))[0] == "m.x.m2"


def test_noise_shares_need_entries():
    with pytest.raises(ValueError):
        device_shares({"onoise_spectrum": 1e-8}, 2.0)
    with pytest.raises(ValueError):
        device_shares({"onoise.m.x.m1": 1e-9}, 0.0)
