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
    """Referred noise of each device (sum of its generators), largest first.

    onoise.<device> lines hold a device's total; onoise.<device>.<source>
    lines its parts, which are skipped here.
    """
    if gain <= 0:
        raise ValueError("bus-to-output gain must be positive")
    totals = {}
    for name, value in values.items():
        if not name.startswith("onoise.") or name == "onoise_spectrum":
            continue
        device = name[len("onoise."):]
        parent = device.rsplit(".", 1)[0]
        if "onoise." + parent in values and parent != device:
            continue
        totals[device] = value / gain
    if not totals:
        raise ValueError("no per-device noise entries")
    return sorted(totals.items(), key=lambda item: -item[1])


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
