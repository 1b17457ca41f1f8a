# ============================================================================
# records.py  long records of the fitted channel, outside CI
# ============================================================================
"""A full compression sweep and a long output noise spectrum of the model.

    python3 model/records.py CHANNEL_JSON

Each record ends in a check of the model against its own fitted figure, and
a check that misses prints MISSED and sets the exit status.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
from measure import compression_point  # noqa: E402
from rx_channel import (Channel, ModelError, density_estimate, noise_density,  # noqa: E402
                        tone_gain)

CARRIER = 7.5e6
RATE = 500e6
BAND = (3.4e6, 11.6e6)          # the element's -6 dB band


def compression_record(channel):
    """Gain from 10 mVpp to 1 Vpp; the model's 1 dB point and its gain at
    each tone step against the steps measured on the transistors."""
    amplitudes = np.geomspace(5e-3, 0.5, 41)
    gains = np.array([tone_gain(channel, a, CARRIER, RATE) for a in amplitudes])
    print("Compression sweep at 7.5 MHz (bus mVpp, gain dB, OUT mVpp)")
    for amplitude, gain in zip(amplitudes[::4], gains[::4]):
        print(f"  {2e3 * amplitude:8.1f}  {20 * math.log10(gain):7.2f}  "
              f"{2e3 * amplitude * gain:8.1f}")
    point = compression_point(amplitudes, amplitudes * gains)
    if point is None:
        print("  MISSED: no 1 dB point up to 1 Vpp")
        return False
    error = 2 * point / channel.in_1db_vpp - 1
    verdict = "met" if abs(error) < 0.03 else "MISSED"
    print(f"  1 dB point of the model {2e3 * point:.1f} mVpp against the measured "
          f"{1e3 * channel.in_1db_vpp:.1f} mVpp ({100 * error:+.1f}%, within 3%: {verdict})")
    rows = np.asarray(channel.compression)
    carrier_db = 20 * math.log10(abs(channel.response(CARRIER)))
    wanted = carrier_db + 20 * np.log10(rows[:, 1] / rows[0, 1])
    found = np.array([20 * math.log10(tone_gain(channel, a, CARRIER, RATE)) for a in rows[:, 0]])
    gap = float(np.max(np.abs(found - wanted)))
    fits = "met" if gap < 0.1 else "MISSED"
    print(f"  gain at the {rows.shape[0]} tone steps against the steps' own, largest gap "
          f"{gap:.3f} dB (within 0.1 dB: {fits})")
    return verdict == "met" and fits == "met"


def spectrum_record(channel, length=2e-3, seed=11):
    """Output noise over a long quiet record, referred back to the bus."""
    count = int(round(length * RATE))
    out = channel.output(RATE, np.zeros(count), np.random.default_rng(seed))
    out = out[int(round(25e-6 * RATE)):]
    freq, density = density_estimate(out, RATE, segment=16384)
    inside = (freq >= BAND[0]) & (freq <= BAND[1])
    referred = density[inside] / np.abs(channel.response(freq[inside]))
    fitted = noise_density(freq[inside], channel.noise_white, channel.noise_corner)
    rms = math.sqrt(np.sum(density[inside] ** 2) * (freq[1] - freq[0]))
    error = float(np.median(referred / fitted) - 1)
    verdict = "met" if abs(error) < 0.05 else "MISSED"
    spot = np.interp(CARRIER, freq[inside], referred)
    print(f"Output noise over {1e3 * length:.0f} ms, {BAND[0] / 1e6:.1f} to "
          f"{BAND[1] / 1e6:.1f} MHz: {1e6 * rms:.0f} uV rms at OUT, "
          f"{1e9 * spot:.2f} nV/rtHz at the bus at 7.5 MHz")
    print(f"  median of the referred density against the fit {100 * error:+.1f}% "
          f"(within 5%: {verdict})")
    return verdict == "met"


def main(arguments):
    if len(arguments) != 1:
        raise ModelError("usage: records.py CHANNEL_JSON")
    channel = Channel.from_json(arguments[0])
    print(f"Records of the model fitted at {channel.corner}")
    results = [compression_record(channel), spectrum_record(channel)]
    return 0 if all(results) else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ModelError as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(2)
