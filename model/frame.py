# ============================================================================
# frame.py  pulse-echo frames of a carotid scene through the channel model
# ============================================================================
"""Replays 50 us frames through a fitted channel and prints the echo SNR.

    python3 model/frame.py CHANNEL_JSON [PNG]
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rx_channel import Channel, ModelError  # noqa: E402

CARRIER = 7.5e6
RATE = 500e6
FRAME = 50e-6
SOUND = 1540.0                  # m/s, soft tissue
ATTENUATION = 0.5               # dB / (cm MHz), one way
FRACTIONAL_BANDWIDTH = 0.45     # -6 dB, the element's
BAND = (3.4e6, 11.6e6)          # the element's -6 dB band
BAND_ORDER = 4
FRAMES = 4
SCENE_SEED = 7


# ---------------------------------------------------------------- scene
@dataclass
class Echo:
    name: str
    depth: float                # m
    amplitude: float            # V peak to peak at the bus, before attenuation


def arrival(depth):
    return 2 * depth / SOUND


def attenuation(depth):
    """Round-trip amplitude factor at the carrier."""
    return 10 ** (-ATTENUATION * CARRIER / 1e6 * 2 * depth * 100 / 20)


def carotid_scene(rng):
    """A lens echo, the skin, the near and far walls, and weak scatterers in
    the lumen and in the tissue around it, as bus amplitudes."""
    echoes = [
        Echo("lens", 0.46e-3, 0.40),
        Echo("skin", 2.3e-3, 0.060),
        Echo("near wall", 14.0e-3, 0.080),
        Echo("far wall", 20.0e-3, 0.080),
    ]
    lumen = (14.4e-3, 19.6e-3)
    for depth in rng.uniform(lumen[0], lumen[1], 60):
        echoes.append(Echo("lumen", depth, 0.03e-3 * rng.rayleigh()))
    tissue = np.concatenate([rng.uniform(3e-3, 13.6e-3, 120), rng.uniform(20.4e-3, 37e-3, 180)])
    for depth in tissue:
        echoes.append(Echo("tissue", depth, 2e-3 * rng.rayleigh()))
    return echoes


def pulse(t):
    """Gaussian 7.5 MHz pulse of unit peak, of the element's bandwidth."""
    sigma_f = FRACTIONAL_BANDWIDTH * CARRIER / (2 * math.sqrt(2 * math.log(2)))
    sigma_t = 1 / (2 * math.pi * sigma_f)
    return np.exp(-t**2 / (2 * sigma_t**2)) * np.cos(2 * math.pi * CARRIER * t)


def bus_signal(echoes, t):
    """Each echo's bus voltage, by name: the sum over its scatterers."""
    signals = {}
    for echo in echoes:
        delay = arrival(echo.depth)
        inside = np.abs(t - delay) < 0.5e-6
        wave = np.zeros_like(t)
        wave[inside] = echo.amplitude / 2 * attenuation(echo.depth) * pulse(t[inside] - delay)
        signals[echo.name] = signals.get(echo.name, 0) + wave
    return signals


# ---------------------------------------------------------------- replay
def linear_output(channel, bus):
    """The channel's ideal output: gain and poles, no noise, compression or tail."""
    padded = 2 * bus.size
    freq = np.fft.rfftfreq(padded, 1 / RATE)
    return np.fft.irfft(np.fft.rfft(bus, padded) * channel.response(freq), padded)[: bus.size]


def band_gain(freq, band=BAND, order=BAND_ORDER):
    """Magnitude of a Butterworth band-pass, 3 dB down at the band's edges.

    It is applied with zero phase. A brick-wall band rings for microseconds
    and carried a compressed echo's error into its neighbours' windows.
    """
    freq = np.asarray(freq, dtype=float)
    low, high = band
    with np.errstate(divide="ignore"):
        x = (freq**2 - low * high) / (freq * (high - low))
    return np.where(freq > 0, 1 / np.sqrt(1 + x ** (2 * order)), 0.0)


def noise_bandwidth(band=BAND, order=BAND_ORDER):
    freq = np.linspace(0, 10 * band[1], 200001)
    return float(np.sum(band_gain(freq, band, order) ** 2) * (freq[1] - freq[0]))


def band_limit(wave, rate=RATE, band=BAND):
    """The part of a wave within the band, by FFT over twice its length."""
    wave = np.asarray(wave, dtype=float)
    padded = 2 * wave.size
    freq = np.fft.rfftfreq(padded, 1 / rate)
    return np.fft.irfft(np.fft.rfft(wave, padded) * band_gain(freq, band), padded)[: wave.size]


def rms(wave):
    return math.sqrt(np.mean(np.square(wave)))


def snr_db(signal, error):
    power = np.sum(error**2)
    if power == 0:
        return math.inf
    return 10 * math.log10(np.sum(signal**2) / power)


def output_noise(channel, count, seed):
    """rms of the noise alone at OUT in one frame's seed, within the band
    and over the whole record."""
    quiet = np.zeros(count)
    alone = channel.output(RATE, quiet, np.random.default_rng(seed)) - channel.output(RATE, quiet)
    return rms(band_limit(alone)), rms(alone)


def windows(echoes, t, name):
    """Samples within 0.3 us of every arrival of the named echo."""
    mask = np.zeros_like(t, dtype=bool)
    for echo in echoes:
        if echo.name == name:
            mask |= np.abs(t - arrival(echo.depth)) < 0.3e-6
    return mask


def replay(channel, frames=FRAMES):
    """Echo SNR of each named echo and of each whole frame, in dB, within
    the element's band, and the output noise of each frame, rms over the
    band and over the whole record."""
    t = np.arange(int(round(FRAME * RATE))) / RATE
    echoes = carotid_scene(np.random.default_rng(SCENE_SEED))
    signals = bus_signal(echoes, t)
    bus = sum(signals.values())
    ideal = {name: linear_output(channel, wave) for name, wave in signals.items()}
    ideal_all = sum(ideal.values())
    ideal_band = {name: band_limit(wave) for name, wave in ideal.items()}
    ideal_all_band = band_limit(ideal_all)
    names = list(signals)
    table = {name: [] for name in names + ["frame"]}
    outputs, noise = [], []
    for seed in range(1, frames + 1):
        out = channel.output(RATE, bus, np.random.default_rng(seed))
        error = band_limit(out - ideal_all)
        for name in names:
            mask = windows(echoes, t, name)
            table[name].append(snr_db(ideal_band[name][mask], error[mask]))
        table["frame"].append(snr_db(ideal_all_band, error))
        outputs.append(out)
        noise.append(output_noise(channel, t.size, seed))
    return t, echoes, table, outputs, ideal_all, noise


# ---------------------------------------------------------------- report
def print_table(channel, echoes, table):
    print(f"Echo SNR of {len(table['frame'])} frames of {FRAME * 1e6:.0f} us, model fitted "
          f"at {channel.corner}")
    head = "".join(f"  frame {n + 1:<2d}" for n in range(len(table["frame"])))
    print(f"{'echo':12s} {'depth (mm)':>12s} {'bus (mVpp)':>11s}{head}")
    for name, values in table.items():
        if name == "frame":
            depth, amplitude = "", ""
        else:
            group = [e for e in echoes if e.name == name]
            depths = [e.depth * 1e3 for e in group]
            peaks = [e.amplitude * attenuation(e.depth) * 1e3 for e in group]
            depth = (f"{depths[0]:.1f}" if len(group) == 1
                     else f"{min(depths):.1f}-{max(depths):.1f}")
            amplitude = f"{max(peaks):.2f}"
        cells = "".join(f"  {value:8.1f}" for value in values)
        print(f"{name:12s} {depth:>12s} {amplitude:>11s}{cells}")


def print_noise(noise, rate=RATE, length=FRAME, band=BAND):
    in_band = np.mean([pair[0] for pair in noise])
    whole = np.mean([pair[1] for pair in noise])
    print(f"Band {band[0] / 1e6:.1f} to {band[1] / 1e6:.1f} MHz, the element's, as a "
          f"Butterworth band-pass of order {BAND_ORDER} ({noise_bandwidth() / 1e6:.2f} MHz "
          f"of noise bandwidth)")
    print(f"Output noise in the band {in_band * 1e6:.0f} uV rms, from {1e-3 / length:.0f} kHz "
          f"to {rate / 2e6:.0f} MHz {whole * 1e6:.0f} uV rms")


def plot(path, channel, t, outputs, ideal):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, figsize=(7, 5))
    axes[0].plot(t * 1e6, outputs[0] * 1e3, lw=0.5, label="model output")
    axes[0].set_xlabel("time after RX_EN (us)")
    axes[0].set_ylabel("OUT, from its level (mV)")
    axes[0].set_ylim(-250, 250)
    axes[0].set_title(f"One replayed frame, model fitted at {channel.corner} "
                      "(the lens echo is cut off)", fontsize=9)
    early = t < 4e-6
    axes[1].plot(t[early] * 1e6, outputs[0][early] * 1e3, lw=0.8, label="model output")
    axes[1].plot(t[early] * 1e6, ideal[early] * 1e3, lw=0.8, ls="--", label="linear, no noise")
    axes[1].set_xlabel("time after RX_EN (us)")
    axes[1].set_ylabel("OUT (mV)")
    axes[1].legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(arguments):
    if not arguments:
        raise ModelError("usage: frame.py CHANNEL_JSON [PNG]")
    channel = Channel.from_json(arguments[0])
    t, echoes, table, outputs, ideal, noise = replay(channel)
    print_table(channel, echoes, table)
    print_noise(noise)
    if len(arguments) > 1:
        plot(arguments[1], channel, t, outputs, ideal)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ModelError as error:
        print(f"frame: {error}", file=sys.stderr)
        sys.exit(1)
