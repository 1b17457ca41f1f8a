# ============================================================================
# test_model.py  channel model and its fits, on signals with known answers
# ============================================================================
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

import bench  # noqa: E402
import frame  # noqa: E402
from measure import MeasureError  # noqa: E402
from rx_channel import (TANH_1DB, Channel, ModelError, Step, compress,  # noqa: E402
                        density_estimate, fit_noise, fit_tail, fit_two_poles,
                        noise_samples, two_pole_response, wake_time)

FREQ = np.logspace(3, 9, 121)


def complex_pair(f0, q):
    w0 = 2 * math.pi * f0
    real, imag = -w0 / (2 * q), w0 * math.sqrt(1 - 1 / (4 * q * q))
    return (complex(real, imag), complex(real, -imag))


def channel(**changes):
    values = dict(corner="tt", gain=8.0, poles=[[p.real, p.imag] for p in complex_pair(50e6, 0.9)],
                  noise_white=5e-9, noise_corner=0.0, in_1db_vpp=0.16, start_level=0.6,
                  steps=[])
    values.update(changes)
    return Channel(**values)


# ---------------------------------------------------------------- gain and poles
def test_pole_fit_recovers_a_complex_pair():
    poles = complex_pair(50e6, 0.9)
    gain, found = fit_two_poles(FREQ, two_pole_response(FREQ, 8.0, poles))
    assert gain == pytest.approx(8.0, rel=5e-3)
    assert abs(found[0]) == pytest.approx(abs(poles[0]), rel=1e-2)
    assert abs(found[0].imag) == pytest.approx(abs(poles[0].imag), rel=2e-2)


def test_pole_fit_recovers_two_real_poles():
    poles = (-2 * math.pi * 20e6, -2 * math.pi * 90e6)
    gain, found = fit_two_poles(FREQ, two_pole_response(FREQ, 3.0, poles))
    assert gain == pytest.approx(3.0, rel=5e-3)
    assert [abs(p) for p in found] == pytest.approx([abs(p) for p in poles], rel=2e-2)


def test_pole_fit_fails_on_short_or_garbled_data():
    flat = np.full(FREQ.size, 2.0 + 0j)
    with pytest.raises(ModelError):
        fit_two_poles(FREQ, flat)
    response = two_pole_response(FREQ, 8.0, complex_pair(50e6, 0.9))
    response[60] = np.nan
    with pytest.raises(ModelError):
        fit_two_poles(FREQ, response)
    with pytest.raises(ModelError):
        fit_two_poles(FREQ[::-1], response)


# ---------------------------------------------------------------- noise
def test_noise_fit_recovers_floor_and_corner():
    density = 5e-9 * np.sqrt(1 + 2e5 / FREQ)
    white, corner = fit_noise(FREQ, density)
    assert white == pytest.approx(5e-9, rel=1e-2)
    assert corner == pytest.approx(2e5, rel=2e-2)


def test_noise_fit_fails_on_a_zero_density():
    density = 5e-9 * np.ones_like(FREQ)
    density[50] = 0
    with pytest.raises(ModelError):
        fit_noise(FREQ, density)


def test_noise_samples_have_the_asked_density():
    rate = 500e6
    rng = np.random.default_rng(3)
    samples = noise_samples(2**18, rate, 5e-9, 0.0, rng)
    freq, density = density_estimate(samples, rate)
    band = (freq > 1e6) & (freq < 100e6)
    assert np.mean(density[band]) == pytest.approx(5e-9, rel=5e-2)

    samples = noise_samples(2**20, rate, 5e-9, 4e6, rng)
    freq, density = density_estimate(samples, rate, segment=8192)
    near = (freq > 0.8e6) & (freq < 1.2e6)
    assert np.mean(density[near]) == pytest.approx(5e-9 * math.sqrt(5), rel=1e-1)


# ---------------------------------------------------------------- compression
def test_tanh_knee_gives_one_db_at_the_knee():
    phase = np.linspace(0, 2 * math.pi, 1024, endpoint=False)
    wave = TANH_1DB * np.sin(phase)
    fundamental = 2 * np.mean(compress(wave, 1.0) * np.sin(phase))
    assert 20 * math.log10(fundamental / TANH_1DB) == pytest.approx(-1.0, abs=0.02)


def test_channel_gain_and_compression_at_the_carrier():
    model = channel()
    rate = 500e6
    t = np.arange(20000) / rate
    tone = np.sin(2 * math.pi * 7.5e6 * t)
    expected = abs(model.response(7.5e6))
    window = slice(10000, 20000)

    def gain(amplitude):
        out = model.output(rate, amplitude * tone)[window]
        phase = 2 * math.pi * 7.5e6 * t[window]
        return 2 * abs(np.mean(out * np.exp(-1j * phase))) / amplitude

    small = gain(1e-3)
    assert small == pytest.approx(expected, rel=1e-2)
    assert 20 * math.log10(gain(0.08) / small) == pytest.approx(-1.0, abs=0.15)


# ---------------------------------------------------------------- wake-up
T = np.arange(0, 2e-6, 1e-9)


def test_tail_fit_recovers_amplitude_and_time_constant():
    ringing = 1 + 0.2 * np.sin(2 * math.pi * 7.5e6 * T)
    amplitude, tau = fit_tail(T, 0.03 * np.exp(-T / 150e-9) * ringing)
    assert amplitude == pytest.approx(0.03, rel=0.15)
    assert tau == pytest.approx(150e-9, rel=0.05)

    amplitude, tau = fit_tail(T, -0.02 * np.exp(-T / 300e-9))
    assert amplitude == pytest.approx(-0.02, rel=0.02)
    assert tau == pytest.approx(300e-9, rel=0.02)


def test_tail_fit_of_a_flat_trace_and_an_unsettled_one():
    assert fit_tail(T, 1e-4 * np.ones_like(T)) == (0.0, 0.0)
    with pytest.raises(ModelError):
        fit_tail(T, 0.03 * np.exp(-T / 3e-6))
    with pytest.raises(ModelError):
        fit_tail(T[:5], T[:5])


def test_wake_time_is_the_last_exit_from_the_band():
    early = Step("en", 100e-9, 0.0, 0.05, 100e-9)
    late = Step("connect", 400e-9, 0.0, 0.02, 50e-9)
    alone = 100e-9 + 100e-9 * math.log(5)
    assert wake_time(0.6, [early]) == pytest.approx(alone, abs=1.5e-9)
    # the late step's tail plus what is left of the early one
    low, high = 400e-9, 800e-9
    for _ in range(50):
        middle = (low + high) / 2
        left = 0.02 * math.exp(-(middle - 400e-9) / 50e-9) + 0.05 * math.exp(-(middle - 100e-9) / 100e-9)
        low, high = (middle, high) if left > 0.01 else (low, middle)
    both = low
    assert wake_time(0.6, [early, late]) == pytest.approx(both, abs=1.5e-9)
    assert wake_time(0.6, [late, early]) == pytest.approx(both, abs=1.5e-9)
    # a falling tail from a step up: the level crosses into the band from above
    assert wake_time(0.6, [Step("en", 0.0, 0.2, -0.05, 100e-9)]) == pytest.approx(
        100e-9 * math.log(5), abs=1.5e-9)


def test_release_steps_come_back_from_their_sum():
    events = {"en": 55e-9, "pre_lna": 295e-9, "pre_drv": 355e-9, "connect": 395e-9}
    truth = {"en": (0.10, 0.03, 400e-9), "pre_lna": (-0.002, -0.01, 200e-9),
             "pre_drv": (0.02, 0.0, 0.0), "connect": (0.0, 0.025, 150e-9)}
    t = np.arange(0, bench.STEPS_WAKE + bench.STEPS_WINDOW + 0.05e-6, 0.5e-9)
    level = np.full_like(t, 0.55)
    runs = []
    for name in bench.RELEASES:
        shift, amplitude, tau = truth[name]
        after = t >= bench.STEPS_WAKE + events[name]
        elapsed = t[after] - bench.STEPS_WAKE - events[name]
        level = level.copy()
        level[after] += shift + (amplitude * np.exp(-elapsed / tau) if tau else 0)
        runs.append({"time": t, "v(OUT)": level})
    start, fitted = bench.release_steps(runs, events)
    assert start == pytest.approx(0.55, abs=1e-6)
    for name, shift, amplitude, tau in fitted:
        want = truth[name]
        assert shift == pytest.approx(want[0], abs=2e-4)
        assert amplitude == pytest.approx(want[1], rel=0.05, abs=1e-4)
        assert tau == pytest.approx(want[2], rel=0.05)


def write_wake(path, rises, tail):
    t = np.arange(0, 25.1e-6, 2e-9)
    rx_en = np.zeros_like(t)
    for start, stop in rises:
        rx_en[(t >= start) & (t < stop)] = 1.8
    out = 0.66 + tail(t)
    ready = np.where(t > rises[-1][0] + 0.42e-6, 1.8, 0.0)
    with open(path, "w") as handle:
        handle.write("time v(OUT) v(RX_EN) v(READY)\n")
        for row in zip(t, out, rx_en, ready):
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def test_transistor_wake_measures_the_second_wake_up(tmp_path):
    wake = 5.01e-6
    tail = lambda t: np.where(t > wake, 0.04 * np.exp(-(t - wake) / 200e-9), 0.0)  # noqa: E731
    write_wake(tmp_path / "wake.dat", [(1.31e-6, 4.01e-6), (wake, 30e-6)], tail)
    assert bench.transistor_wake(tmp_path) == pytest.approx(200e-9 * math.log(4), abs=8e-9)


def test_transistor_wake_fails_on_one_wake_up_or_no_file(tmp_path):
    write_wake(tmp_path / "wake.dat", [(5.01e-6, 30e-6)], lambda t: 0 * t)
    with pytest.raises(bench.BenchError):
        bench.transistor_wake(tmp_path)
    with pytest.raises(MeasureError):
        bench.transistor_wake(tmp_path / "missing")


# ---------------------------------------------------------------- channel file and frames
def test_channel_file_round_trip_and_garbled(tmp_path):
    model = channel(steps=[Step("en", 55e-9, 0.1, 0.02, 1e-7).__dict__])
    model.to_json(tmp_path / "channel.json")
    again = Channel.from_json(tmp_path / "channel.json")
    assert again.wake_time() == pytest.approx(model.wake_time())
    (tmp_path / "bad.json").write_text(json.dumps({"gain": 1}))
    with pytest.raises(ModelError):
        Channel.from_json(tmp_path / "bad.json")
    with pytest.raises(ModelError):
        Channel.from_json(tmp_path / "none.json")


def test_frame_figures():
    assert frame.snr_db(np.ones(100), 0.1 * np.ones(100)) == pytest.approx(20.0)
    assert frame.attenuation(0.01) == pytest.approx(10 ** (-7.5 / 20))
    assert frame.arrival(0.0154) == pytest.approx(20e-6)


# ---------------------------------------------------------------- records
import records  # noqa: E402


class HalfKnee(Channel):
    """A channel that compresses at half the amplitude that it states."""
    @property
    def knee(self):
        return Channel.knee.fget(self) / 2


class LoudNoise(Channel):
    """A channel whose noise is twice the density that it states."""
    def output(self, rate, bus, rng=None):
        self.noise_white *= 2
        try:
            return Channel.output(self, rate, bus, rng)
        finally:
            self.noise_white /= 2


def test_record_tone_gain_and_compression():
    model = channel()
    assert records.tone_gain(model, 1e-3) == pytest.approx(abs(model.response(7.5e6)), rel=1e-2)
    assert 20 * math.log10(records.tone_gain(model, 0.08) / records.tone_gain(model, 1e-3)) \
        == pytest.approx(-1.0, abs=0.15)
    assert records.compression_record(model)
    assert not records.compression_record(HalfKnee(**model.__dict__))


def test_record_spectrum_meets_its_own_fit():
    model = channel(noise_corner=1e6)
    assert records.spectrum_record(model, length=0.2e-3)
    assert not records.spectrum_record(LoudNoise(**model.__dict__), length=0.2e-3)


def test_records_fail_on_a_missing_channel(tmp_path):
    with pytest.raises(ModelError):
        records.main([str(tmp_path / "none.json")])
    with pytest.raises(ModelError):
        records.main([])
