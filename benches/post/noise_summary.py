# ============================================================================
# noise_summary.py  share of each noise generator, referred to the row bus
# ============================================================================
"""Reads the noise bench's per-generator dump and prints the largest shares."""

import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)")


def read_values(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def device_shares(values, gain):
    """Referred noise of each device, largest first.

    MOS devices appear as onoise.<device> with their parts as
    onoise.<device>.<source>; other elements as onoise_<kind>.<path>.<part>,
    each part also repeated with a _thermal suffix. A device's share is the
    root sum of its parts.
    """
    if gain <= 0:
        raise ValueError("bus-to-output gain must be positive")
    squares = {}
    for name, value in values.items():
        if not name.startswith("onoise") or name in ("onoise_spectrum", "onoise_total"):
            continue
        if name.startswith("onoise."):
            device = name[len("onoise."):]
            parent = device.rsplit(".", 1)[0]
            if parent != device and "onoise." + parent in values:
                continue
            squares[device] = squares.get(device, 0.0) + value * value
        else:
            if name.endswith("_thermal"):
                continue
            device = name[len("onoise_"):].rsplit(".", 1)[0]
            squares[device] = squares.get(device, 0.0) + value * value
    if not squares:
        raise ValueError("no per-device noise entries")
    shares = {device: total ** 0.5 / gain for device, total in squares.items()}
    return sorted(shares.items(), key=lambda item: -item[1])


def main(folder):
    folder = Path(folder)
    gain = read_values(folder / "noise_gain.txt").get("gain_lin")
    if gain is None:
        raise SystemExit("noise_summary: no gain_lin in noise_gain.txt")
    shares = device_shares(read_values(folder / "noise_by_device.txt"), gain)
    total = sum(v * v for _, v in shares) ** 0.5
    print(f"noise by device at 7.5 MHz, referred to the bus (root sum {total*1e9:.2f} nV/rtHz)")
    for device, value in shares[:12]:
        print(f"  {value*1e9:6.2f} nV/rtHz  {device}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
