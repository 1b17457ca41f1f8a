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
import records  # noqa: E402
from measure import MeasureError  # noqa: E402
from rx_channel import (Channel, ModelError, Step, analytic, bandwidth,  # noqa: E402
                        clip_expansion, clip_fundamental, compress,
                        density_estimate, fit_noise, fit_poles,
                        fit_tail, gain_gap_db, noise_samples, pole_groups,
                        pole_response, table_gain, tone_gain, wake_time)

FREQ = np.logspace(3, 9, 241)
CARRIER = 7.5e6
RATE = 500e6
TABLE = [[0.02, 8.0, -0.2], [0.05, 8.0, -0.2], [0.08, 6.0, -0.5], [0.16, 3.0, -1.0]]


def complex_pair(f0, q):
    w0 = 2 * math.pi * f0
    real, imag = -w0 / (2 * q), w0 * math.sqrt(1 - 1 / (4 * q * q))
    return (complex(real, imag), complex(real, -imag))


def channel(**changes):
    values = dict(corner="tt", gain=8.0, poles=[[p.real, p.imag] for p in complex_pair(50e6, 0.9)],
                  noise_white=5e-9, noise_corner=0.0, compression=TABLE, out_limits=[-1.0, 1.0],
                  in_1db_vpp=0.14, start_level=0.6, steps=[])
    values.update(changes)
    return Channel(**values)


def fundamental(wave, t, freq=CARRIER):
    """Complex peak amplitude of wave at freq, wave = Re(P exp(j w t))."""
    return 2 * np.mean(wave * np.exp(-2j * math.pi * freq * t))


# ---------------------------------------------------------------- gain and poles
def test_pole_fit_recovers_a_complex_pair():
    poles = complex_pair(50e6, 0.9)
    gain, found = fit_poles(FREQ, pole_response(FREQ, 8.0, poles))
    assert gain == pytest.approx(8.0, rel=1e-3)
    assert len(found) == 2
    (natural, q), = pole_groups(found)
    assert natural == pytest.approx(50e6, rel=1e-3)
    assert q == pytest.approx(0.9, rel=1e-3)


def test_pole_fit_recovers_two_real_poles():
    poles = (-2 * math.pi * 20e6, -2 * math.pi * 90e6)
    gain, found = fit_poles(FREQ, pole_response(FREQ, 3.0, poles))
    assert gain == pytest.approx(3.0, rel=1e-3)
    assert [abs(p) for p in found] == pytest.approx([abs(p) for p in poles], rel=1e-3)


def test_pole_fit_follows_two_pairs_without_false_peaking():
    # a damped pair under a faster one, as the channel's response has
    poles = complex_pair(66e6, 0.81) + complex_pair(165e6, 0.75)
    response = pole_response(FREQ, 8.2, poles)
    gain, found = fit_poles(FREQ, response)
    top = 2 * bandwidth(FREQ, response)
    assert gain_gap_db(FREQ, response, gain, found, 1e4, top) < 0.1
    natural, q = pole_groups(found)[0]
    assert natural == pytest.approx(66e6, rel=2e-2)
    assert q == pytest.approx(0.81, rel=2e-2)


def test_pole_fit_fails_on_short_or_garbled_data():
    flat = np.full(FREQ.size, 2.0 + 0j)
    with pytest.raises(ModelError):
        fit_poles(FREQ, flat)
    response = pole_response(FREQ, 8.0, complex_pair(50e6, 0.9))
    response[60] = np.nan
    with pytest.raises(ModelError):
        fit_poles(FREQ, response)
    with pytest.raises(ModelError):
        fit_poles(FREQ[::-1], response)


def test_bandwidth_of_one_pole():
    response = pole_response(FREQ, 5.0, [-2 * math.pi * 10e6])
    # 3 dB under the gain at 1 MHz, which is itself 0.043 dB down
    assert bandwidth(FREQ, response) == pytest.approx(10e6 * math.sqrt(1.02), rel=5e-3)
    with pytest.raises(ModelError):
        bandwidth(FREQ[FREQ < 5e6], response[FREQ < 5e6])


@pytest.mark.parametrize("first, second", [(0.8, -0.5), (-0.5, 0.8), (-0.8, 0.5)])
def test_gain_gap_takes_the_largest_either_way(first, second):
    poles = complex_pair(50e6, 0.9)
    measured = pole_response(FREQ, 8.0, poles)
    measured[100] *= 10 ** (first / 20)
    measured[160] *= 10 ** (second / 20)
    measured[220] *= 10                     # beyond the band asked for
    gap = gain_gap_db(FREQ, measured, 8.0, poles, 1e4, 1e8)
    assert gap == pytest.approx(max(abs(first), abs(second)), abs=1e-9)


def test_pole_groups_pair_and_real_poles():
    poles = complex_pair(50e6, 0.9) + (-2 * math.pi * 20e6, -2 * math.pi * 90e6,
                                        -2 * math.pi * 300e6)
    groups = pole_groups(poles)
    assert groups[0][0] == pytest.approx(math.sqrt(20e6 * 90e6), rel=1e-9)
    assert groups[0][1] == pytest.approx(math.sqrt(20 * 90) / 110, rel=1e-9)
    assert groups[1] == pytest.approx((50e6, 0.9), rel=1e-9)
    assert groups[2][0] == pytest.approx(300e6, rel=1e-9)
    assert groups[2][1] is None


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


def write_small_signal(folder, gain, poles, density, freq=FREQ):
    response = pole_response(freq, gain, poles)
    with open(folder / "response.dat", "w") as handle:
        handle.write("frequency h_re h_im\n")
        for row in zip(freq, response.real, response.imag):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    with open(folder / "output_noise.dat", "w") as handle:
        handle.write("frequency onoise_spectrum\n")
        for f, value in zip(freq, density(freq) * np.abs(response)):
            handle.write(f"{f:.12e} {value:.12e}\n")


def test_small_signal_refers_the_output_noise_to_the_bus(tmp_path):
    poles = complex_pair(50e6, 0.9)
    write_small_signal(tmp_path, 8.0, poles, lambda f: 5e-9 * np.sqrt(1 + 2e5 / f))
    freq, measured, gain, found, white, corner = bench.small_signal(tmp_path)
    assert gain == pytest.approx(8.0, rel=1e-3)
    assert white == pytest.approx(5e-9, rel=1e-2)
    assert corner == pytest.approx(2e5, rel=2e-2)


def test_small_signal_fails_on_other_grids_or_no_files(tmp_path):
    poles = complex_pair(50e6, 0.9)
    write_small_signal(tmp_path, 8.0, poles, lambda f: 5e-9 + 0 * f)
    noise = (tmp_path / "output_noise.dat").read_text().splitlines()
    (tmp_path / "output_noise.dat").write_text("\n".join(noise[:1] + noise[2:]) + "\n")
    with pytest.raises(bench.BenchError):
        bench.small_signal(tmp_path)
    with pytest.raises(MeasureError):
        bench.small_signal(tmp_path / "missing")


def test_band_noise_of_a_white_and_a_sloped_density():
    width = bench.BAND[1] - bench.BAND[0]
    assert bench.band_noise(lambda f: 10e-9 + 0 * f) == pytest.approx(10e-9 * math.sqrt(width),
                                                                     rel=1e-6)
    # density^2 = a / f integrates to a ln(f2 / f1)
    expected = math.sqrt(1e-9 * math.log(bench.BAND[1] / bench.BAND[0]))
    assert bench.band_noise(lambda f: np.sqrt(1e-9 / f)) == pytest.approx(expected, rel=1e-4)
    with pytest.raises(bench.BenchError):
        bench.band_noise(lambda f: np.full_like(f, np.nan))


def test_noise_samples_have_the_asked_density():
    rng = np.random.default_rng(3)
    samples = noise_samples(2**18, RATE, 5e-9, 0.0, rng)
    freq, density = density_estimate(samples, RATE)
    band = (freq > 1e6) & (freq < 100e6)
    assert np.mean(density[band]) == pytest.approx(5e-9, rel=5e-2)

    samples = noise_samples(2**20, RATE, 5e-9, 4e6, rng)
    freq, density = density_estimate(samples, RATE, segment=8192)
    near = (freq > 0.8e6) & (freq < 1.2e6)
    assert np.mean(density[near]) == pytest.approx(5e-9 * math.sqrt(5), rel=1e-1)


# ---------------------------------------------------------------- compression
T = np.arange(20000) / RATE
TONE = np.sin(2 * math.pi * CARRIER * T)
MIDDLE = slice(5000, 15000)


def test_analytic_keeps_the_signal_and_gives_its_envelope():
    assert np.allclose(analytic(TONE + 0.01).real, TONE + 0.01, atol=1e-12)
    envelope = 0.3 * np.exp(-((T - 20e-6) / 0.2e-6) ** 2)
    assert np.allclose(np.abs(analytic(envelope * TONE)), envelope, atol=1e-5)


def test_table_gain_below_between_and_above_the_rows():
    assert table_gain(TABLE, 0.01) == pytest.approx(1.0)
    assert table_gain(TABLE, 0.08) == pytest.approx(0.75 * np.exp(-0.3j))
    # halfway on log amplitude between 0.08 and 0.16: the gain in dB and the phase halfway
    middle = table_gain(TABLE, math.sqrt(0.08 * 0.16))
    assert abs(middle) == pytest.approx(math.sqrt(0.75 * 0.375), rel=1e-9)
    assert np.angle(middle) == pytest.approx(-0.55, abs=1e-9)
    # above the last row the output is held
    assert abs(table_gain(TABLE, 0.32)) == pytest.approx(0.375 / 2, rel=1e-9)


def test_table_gain_refuses_a_garbled_table():
    for table in ([[0.02, 8.0, 0.0]], [[0.05, 8.0, 0.0], [0.02, 6.0, 0.0]],
                  [[0.02, 8.0, 0.0], [0.05, np.nan, 0.0]], [[0.02, 8.0], [0.05, 6.0]],
                  [[0.02, 8.0, 0.0], [0.05, -6.0, 0.0]]):
        with pytest.raises(ModelError):
            table_gain(table, 0.03)


@pytest.mark.parametrize("low, high", [(-0.3, 0.7), (-0.7, 0.3)])
def test_clip_fundamental_of_each_half_wave(low, high):
    assert clip_fundamental(0.2, low, high) == pytest.approx(0.2)
    # the half wave clipped at half its peak keeps (pi/6 + sqrt(3)/4) / pi of it
    half = 0.6 * (math.pi / 6 + math.sqrt(3) / 4) / math.pi
    assert clip_fundamental(0.6, low, high) == pytest.approx(0.3 + half, rel=1e-9)
    # a square wave between the limits
    assert clip_fundamental(1e6, low, high) == pytest.approx(2 / math.pi, rel=1e-6)


def test_clip_expansion_undoes_the_clipping():
    wanted = np.array([0.1, 0.35, 0.5, 0.6])
    factor = clip_expansion(wanted, -0.3, 0.7)
    assert factor[0] == 1.0
    assert clip_fundamental(wanted * factor, -0.3, 0.7) == pytest.approx(wanted, rel=1e-4)
    assert clip_expansion(np.array([0.7]), -0.3, 0.7) == pytest.approx(
        clip_expansion(np.array([5.0]), -0.3, 0.7) * 5.0 / 0.7)
    with pytest.raises(ModelError):
        clip_expansion(wanted, 0.1, 0.7)


@pytest.mark.parametrize("row", range(len(TABLE)))
def test_compress_gives_each_row_its_gain_and_phase(row):
    amplitude, gain, phase = TABLE[row]
    out = compress(amplitude * TONE, TABLE)
    expected = gain / TABLE[0][1] * np.exp(1j * (phase - TABLE[0][2]))
    found = fundamental(out[MIDDLE], T[MIDDLE]) / fundamental(amplitude * TONE[MIDDLE], T[MIDDLE])
    assert found == pytest.approx(expected, abs=2e-3)


def test_channel_follows_the_table_in_peak_volts():
    model = channel()
    carrier = abs(model.response(CARRIER))
    for amplitude, gain, _ in TABLE:
        assert tone_gain(model, amplitude, CARRIER) == pytest.approx(carrier * gain / 8.0, rel=3e-3)


@pytest.mark.parametrize("limits", [(-0.3, 0.5), (-0.5, 0.3)])
def test_channel_output_stays_within_out_limits(limits):
    low, high = 0.6 + limits[0], 0.6 + limits[1]
    model = channel(compression=[[0.02, 8.0, 0.0], [0.4, 8.0, 0.0]], out_limits=[low, high])
    out = model.output(RATE, 0.2 * TONE)
    assert out.min() == pytest.approx(limits[0], abs=1e-12)
    assert out.max() == pytest.approx(limits[1], abs=1e-12)


def clipper_describing(ratio):
    """Fundamental gain of a hard clipper against its slope, for a sine
    whose linear peak is 1 / ratio times the clip level."""
    ratio = min(ratio, 1.0)
    return 2 / math.pi * (math.asin(ratio) + ratio * math.sqrt(1 - ratio**2))


def steps_data(amplitudes, gain, low, high, lag, level=0.6, step=0.5e-9):
    """A tone-step run as the steps deck writes it: each bus amplitude for
    0.8 us from TONE_START, OUT a clipped copy that lags by `lag` rad."""
    stop = bench.TONE_START + 0.8e-6 * len(amplitudes) + 0.1e-6
    t = np.arange(0, stop, step)
    env = np.zeros_like(t)
    for number, amplitude in enumerate(amplitudes):
        start = bench.TONE_START + 0.8e-6 * number
        env[(t >= start) & (t < start + 0.8e-6)] = amplitude
    phase = 2 * math.pi * CARRIER * t
    bus = env * np.sin(phase)
    out = level + np.clip(gain * env * np.sin(phase - lag), low, high)
    return t, out, bus, env


def test_compression_table_of_a_clipper():
    amplitudes = [0.02, 0.04, 0.06, 0.07, 0.075, 0.08, 0.085, 0.09, 0.1]
    t, out, bus, env = steps_data(amplitudes, 8.0, -0.5, 0.5, 0.2)
    rows, limits, in_1db = bench.compression_table(t, out, bus, env)
    assert rows[:, 0] == pytest.approx(amplitudes, rel=1e-3)
    for (amplitude, gain, phase) in rows:
        assert gain == pytest.approx(8.0 * clipper_describing(0.5 / (8.0 * amplitude)), rel=2e-3)
        assert phase == pytest.approx(-0.2, abs=2e-3)
    assert limits == pytest.approx((0.1, 1.1), abs=1e-6)
    # the clipper is 1 dB down where its describing function is 0.891
    low, high = 0.5, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if clipper_describing(middle) < 10 ** (-1 / 20) else (low, middle)
    expected_vpp = 2 * 0.5 / (8.0 * low)
    assert in_1db == pytest.approx(expected_vpp, rel=1e-2)


@pytest.mark.parametrize("low, high", [(-0.4, 0.6), (-0.6, 0.4)])
def test_compression_table_takes_each_limit_of_out(low, high):
    t, out, bus, env = steps_data([0.02, 0.05, 0.1, 0.2], 8.0, low, high, 0.0)
    _, limits, _ = bench.compression_table(t, out, bus, env)
    assert limits == pytest.approx((0.6 + low, 0.6 + high), abs=1e-6)


def test_compression_table_fails_without_steps_or_compression():
    t, out, bus, env = steps_data([0.02, 0.05], 8.0, -0.5, 0.5, 0.0)
    with pytest.raises(bench.BenchError):
        bench.compression_table(t, out, bus, env)
    t, out, bus, env = steps_data([0.01, 0.02, 0.03], 8.0, -0.5, 0.5, 0.0)
    with pytest.raises(bench.BenchError):
        bench.compression_table(t, out, bus, env)
    t, out, bus, env = steps_data([0.05, 0.02, 0.03], 8.0, -0.5, 0.5, 0.0)
    with pytest.raises(bench.BenchError):
        bench.compression_table(t, out, bus, env)


def test_model_from_the_steps_follows_the_clipper():
    amplitudes = [0.02, 0.04, 0.06, 0.07, 0.08, 0.09, 0.1, 0.12]
    t, out, bus, env = steps_data(amplitudes, 8.0, -0.5, 0.5, 0.0)
    rows, limits, in_1db = bench.compression_table(t, out, bus, env)
    model = channel(compression=rows.tolist(), out_limits=list(limits), in_1db_vpp=in_1db)
    carrier = abs(model.response(CARRIER)) / 8.0
    for amplitude in amplitudes:
        expected = 8.0 * carrier * clipper_describing(0.5 / (8.0 * amplitude))
        assert tone_gain(model, amplitude, CARRIER) == pytest.approx(expected, rel=1e-2)


# ---------------------------------------------------------------- wake-up
TAIL = np.arange(0, 2e-6, 1e-9)


def test_tail_fit_recovers_amplitude_and_time_constant():
    ringing = 1 + 0.2 * np.sin(2 * math.pi * 7.5e6 * TAIL)
    amplitude, tau = fit_tail(TAIL, 0.03 * np.exp(-TAIL / 150e-9) * ringing)
    assert amplitude == pytest.approx(0.03, rel=0.15)
    assert tau == pytest.approx(150e-9, rel=0.05)

    amplitude, tau = fit_tail(TAIL, -0.02 * np.exp(-TAIL / 300e-9))
    assert amplitude == pytest.approx(-0.02, rel=0.02)
    assert tau == pytest.approx(300e-9, rel=0.02)


def test_tail_fit_of_a_slow_rise_stays_under_its_peak():
    # rises over 300 ns to 4.6 mV, then decays with 500 ns
    rise = 0.0046 * (1 - np.exp(-TAIL / 100e-9)) * np.exp(-TAIL / 500e-9) / 0.69
    peak = np.max(np.abs(rise))
    amplitude, tau = fit_tail(TAIL, rise)
    assert 0 < amplitude <= peak
    assert tau == pytest.approx(500e-9, rel=0.3)
    amplitude, _ = fit_tail(TAIL, -rise)
    assert -peak <= amplitude < 0


def test_tail_fit_of_a_flat_trace_and_an_unsettled_one():
    assert fit_tail(TAIL, 1e-4 * np.ones_like(TAIL)) == (0.0, 0.0)
    with pytest.raises(ModelError):
        fit_tail(TAIL, 0.03 * np.exp(-TAIL / 3e-6))
    with pytest.raises(ModelError):
        fit_tail(TAIL[:5], TAIL[:5])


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


def write_wake(path, rises, tail, ready_after=0.42e-6):
    t = np.arange(0, 25.1e-6, 2e-9)
    rx_en = np.zeros_like(t)
    for start, stop in rises:
        rx_en[(t >= start) & (t < stop)] = 1.8
    out = 0.66 + tail(t)
    ready = np.where(t > rises[-1][0] + ready_after, 1.8, 0.0)
    with open(path, "w") as handle:
        handle.write("time v(OUT) v(RX_EN) v(READY)\n")
        for row in zip(t, out, rx_en, ready):
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def test_transistor_wake_measures_the_second_wake_up(tmp_path):
    wake = 5.01e-6
    tail = lambda t: np.where(t > wake, 0.04 * np.exp(-(t - wake) / 200e-9), 0.0)  # noqa: E731
    write_wake(tmp_path / "wake.dat", [(1.31e-6, 4.01e-6), (wake, 30e-6)], tail)
    assert bench.transistor_wake(tmp_path, 0.415e-6) == pytest.approx(200e-9 * math.log(4), abs=8e-9)
    # a READY as late as 49 cycles
    write_wake(tmp_path / "wake.dat", [(1.31e-6, 4.01e-6), (wake, 30e-6)], tail, 1.0e-6)
    assert bench.transistor_wake(tmp_path, 0.995e-6) == pytest.approx(200e-9 * math.log(4), abs=8e-9)


def test_transistor_wake_fails_on_one_wake_up_a_late_ready_or_no_file(tmp_path):
    write_wake(tmp_path / "wake.dat", [(5.01e-6, 30e-6)], lambda t: 0 * t)
    with pytest.raises(bench.BenchError):
        bench.transistor_wake(tmp_path, 0.415e-6)
    write_wake(tmp_path / "wake.dat", [(1.31e-6, 4.01e-6), (5.01e-6, 30e-6)], lambda t: 0 * t, 0.6e-6)
    with pytest.raises(bench.BenchError):
        bench.transistor_wake(tmp_path, 0.415e-6)
    with pytest.raises(MeasureError):
        bench.transistor_wake(tmp_path / "missing", 0.415e-6)


# ---------------------------------------------------------------- channel file and frames
def test_channel_file_round_trip_and_garbled(tmp_path):
    model = channel(steps=[Step("en", 55e-9, 0.1, 0.02, 1e-7).__dict__])
    model.to_json(tmp_path / "channel.json")
    again = Channel.from_json(tmp_path / "channel.json")
    assert again.wake_time() == pytest.approx(model.wake_time())
    assert again.compression == model.compression
    (tmp_path / "bad.json").write_text(json.dumps({"gain": 1}))
    with pytest.raises(ModelError):
        Channel.from_json(tmp_path / "bad.json")
    swapped = channel(out_limits=[1.0, -1.0])
    swapped.to_json(tmp_path / "swapped.json")
    with pytest.raises(ModelError):
        Channel.from_json(tmp_path / "swapped.json")
    with pytest.raises(ModelError):
        Channel.from_json(tmp_path / "none.json")


def test_frame_figures():
    assert frame.snr_db(np.ones(100), 0.1 * np.ones(100)) == pytest.approx(20.0)
    assert frame.attenuation(0.01) == pytest.approx(10 ** (-7.5 / 20))
    assert frame.arrival(0.0154) == pytest.approx(20e-6)


def test_band_gain_edges_and_noise_bandwidth():
    low, high = frame.BAND
    assert frame.band_gain(np.array([low, high])) == pytest.approx([2**-0.5] * 2, rel=1e-9)
    assert frame.band_gain(math.sqrt(low * high)) == pytest.approx(1.0)
    assert frame.band_gain(np.array([1e6, 30e6])).max() < 1e-2
    # a Butterworth band-pass of order n passes (pi / 2n) / sin(pi / 2n) times its width
    factor = (math.pi / 8) / math.sin(math.pi / 8)
    assert frame.noise_bandwidth() == pytest.approx((high - low) * factor, rel=1e-3)


def test_band_limit_passes_the_carrier_and_stops_the_rest():
    t = np.arange(25000) / RATE
    inside = frame.band_limit(np.sin(2 * math.pi * CARRIER * t))
    assert frame.rms(inside[5000:20000]) == pytest.approx(2**-0.5, rel=1e-3)
    outside = frame.band_limit(np.sin(2 * math.pi * 40e6 * t) + np.sin(2 * math.pi * 0.5e6 * t))
    assert frame.rms(outside[5000:20000]) < 3e-3


def test_output_noise_within_the_band():
    # flat gain and no corner: rms = density x gain x sqrt(noise bandwidth)
    model = channel(poles=[[-2 * math.pi * 5e9, 0.0]], noise_corner=0.0)
    in_band, whole = frame.output_noise(model, 100000, 1)
    assert in_band == pytest.approx(5e-9 * 8.0 * math.sqrt(frame.noise_bandwidth()), rel=5e-2)
    assert whole == pytest.approx(5e-9 * 8.0 * math.sqrt(RATE / 2), rel=5e-2)


def test_frame_fails_without_a_channel(tmp_path):
    with pytest.raises(ModelError):
        frame.main([])
    with pytest.raises(ModelError):
        frame.main([str(tmp_path / "none.json")])


# ---------------------------------------------------------------- records
class EarlyCompression(Channel):
    """A channel that compresses a tone as if it were twice as large."""
    def output(self, rate, bus, rng=None):
        return Channel.output(self, rate, 2 * np.asarray(bus), rng) / 2


class LoudNoise(Channel):
    """A channel whose noise is twice the density that it states."""
    def output(self, rate, bus, rng=None):
        self.noise_white *= 2
        try:
            return Channel.output(self, rate, bus, rng)
        finally:
            self.noise_white /= 2


def test_record_compression_against_the_table():
    amplitudes = [0.02, 0.04, 0.06, 0.07, 0.08, 0.09, 0.1, 0.12]
    t, out, bus, env = steps_data(amplitudes, 8.0, -0.5, 0.5, 0.0)
    rows, limits, in_1db = bench.compression_table(t, out, bus, env)
    model = channel(compression=rows.tolist(), out_limits=list(limits), in_1db_vpp=in_1db)
    assert records.compression_record(model)
    assert not records.compression_record(EarlyCompression(**model.__dict__))


def test_record_spectrum_meets_its_own_fit():
    model = channel(noise_corner=1e6)
    assert records.spectrum_record(model, length=0.2e-3)
    assert not records.spectrum_record(LoudNoise(**model.__dict__), length=0.2e-3)


def test_records_fail_on_a_missing_channel(tmp_path):
    with pytest.raises(ModelError):
        records.main([str(tmp_path / "none.json")])
    with pytest.raises(ModelError):
        records.main([])
