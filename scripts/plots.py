# ============================================================================
# plots.py  datasheet curves from a sign-off run's tt data
# ============================================================================
"""Draws the gain and phase, the input noise, the wake-up and the compression at tt."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from measure import cycle_mean, load_table  # noqa: E402
from rx_channel import Channel, noise_density  # noqa: E402
from p1db import step_amplitudes  # noqa: E402
from wake import COLUMNS as WAKE_COLUMNS, wake_edges  # noqa: E402

SOURCE = "core extracted, signoff run of rx_row.toml at tt"


def gain_plot(run, out):
    """Gain and phase from the model bench's .ac run of the channel."""
    data = load_table(run / "response.dat", ["frequency", "h_re", "h_im"])
    freq, response = data["frequency"], data["h_re"] + 1j * data["h_im"]
    fig, axes = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    axes[0].semilogx(freq, 20 * np.log10(np.abs(response)))
    axes[0].set_ylim(-10, 22)
    axes[0].set_ylabel("gain (dB)")
    axes[1].semilogx(freq, np.degrees(np.unwrap(np.angle(response))))
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    for ax in axes:
        ax.set_xlim(1e5, 1e9)
        ax.axvline(7.5e6, color="0.6", lw=0.8)
        ax.grid(True, which="both", lw=0.3)
    axes[0].set_title(f"ROWBUS to OUT ({SOURCE})", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def noise_plot(run, out):
    """Input noise density at the bus, from .noise, with the model's fit."""
    response = load_table(run / "response.dat", ["frequency", "h_re", "h_im"])
    noise = load_table(run / "output_noise.dat", ["frequency", "onoise_spectrum"])
    freq = noise["frequency"]
    density = noise["onoise_spectrum"] / np.abs(response["h_re"] + 1j * response["h_im"])
    channel = Channel.from_json(run / "channel.json")
    keep = (freq >= 1e4) & (freq <= 1e8)
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.loglog(freq[keep], density[keep] * 1e9, "o", ms=3, label=".noise, over the gain")
    ax.loglog(freq[keep], noise_density(freq[keep], channel.noise_white,
                                        channel.noise_corner) * 1e9, label="model")
    ax.axvline(7.5e6, color="0.6", lw=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input noise (nV/rtHz)")
    ax.set_title(f"Input noise at the bus, {channel.corner}, without the element's own "
                 f"({SOURCE})", fontsize=7)
    ax.legend(fontsize=7)
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def wake_plot(run, out):
    data = load_table(run / "wake.dat", WAKE_COLUMNS)
    t, output = data["time"], data["v(OUT)"]
    quiet, tone = wake_edges(t, data["v(RX_EN)"], data["v(READY)"], 2)
    period = 1 / 7.5e6
    fig, axes = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True)
    for ax, edge, label in ((axes[0], quiet, "quiet"), (axes[1], tone, "20 mVpp tone from before RX_EN")):
        keep = (t > edge - 0.2e-6) & (t < edge + 2e-6)
        final = cycle_mean(t, output, period, np.array([edge + 20e-6]))[0]
        ax.plot((t[keep] - edge) * 1e6, output[keep] * 1e3, lw=0.8, label="OUT")
        if edge == tone:
            grid = np.arange(edge - 0.05e-6, edge + 2e-6, period / 8)
            ax.plot((grid - edge) * 1e6, cycle_mean(t, output, period, grid) * 1e3, label="cycle mean")
            ax.legend(fontsize=7, loc="lower right")
        ax.axhspan((final - 0.01) * 1e3, (final + 0.01) * 1e3, color="0.85")
        ax.axvline(1.0, color="0.6", lw=0.8)
        ax.set_ylabel("OUT (mV)")
        ax.set_title(f"Wake-up after the least sleep, {label}", fontsize=8)
    axes[1].set_xlabel("time after RX_EN (us); grey: 10 mV around the level at 20 us")
    fig.suptitle(SOURCE, fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def compression_plot(run, out):
    data = load_table(run / "p1db.dat", ["time", "v(OUT)", "v(ROWBUS)", "v(READY)", "v(env)"])
    inputs, outputs = step_amplitudes(data["time"], data["v(OUT)"], data["v(ROWBUS)"], data["v(env)"])
    inputs, outputs = np.array(inputs) * 2e3, np.array(outputs) * 2e3
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.plot(inputs, 20 * np.log10(outputs / inputs), "o-")
    ax.set_xlabel("bus amplitude (mVpp)")
    ax.set_ylabel("gain at 7.5 MHz (dB)")
    ax.set_title(f"Compression ({SOURCE})", fontsize=8)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def main(spec_root="build/signoff/rx_row/spec", out_dir="doc/plots"):
    spec_root, out_dir = Path(spec_root), Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    gain_plot(spec_root / "model" / "tt", out_dir / "gain.png")
    noise_plot(spec_root / "model" / "tt", out_dir / "noise.png")
    wake_plot(spec_root / "wake" / "tt", out_dir / "wake.png")
    compression_plot(spec_root / "p1db" / "tt", out_dir / "compression.png")
    print(f"wrote plots in {out_dir}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
