# ============================================================================
# bench.py  block runs at one corner, model fit, wake-up against transistors
# ============================================================================
"""Fits model/rx_channel.py at the corner that signoff sets and prints
gain_gap_db, the model's gain against the transistors' up to twice the
-3 dB frequency, and wake_error_ns, its wake-up time against theirs."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "model"))
from measure import (MeasureError, compression_point, crossings,  # noqa: E402
                     load_table, plateaus, settle_time)
from rx_channel import (FIT_SPAN, REFERENCE, SETTLE_BAND, Channel,  # noqa: E402
                        ModelError, Step, bandwidth, fit_noise, fit_poles,
                        fit_tail, gain_gap_db, noise_density, pole_groups,
                        pole_response, tone_gain)

CARRIER = 7.5e6
BAND = (3.4e6, 11.6e6)          # the element's -6 dB band
GAP_LOW = 1e4
DECKS = ROOT / "model" / "decks"
RELEASES = ("en", "pre_lna", "pre_drv", "connect")
NEVER = 1.0

# the measured wake-up of the steps runs: from 3.3 us, a 2.5 us window
STEPS_WAKE = 3.3e-6
STEPS_WINDOW = 2.5e-6
TONE_START = STEPS_WAKE + STEPS_WINDOW + 0.1e-6
TONE_LENGTH = 7.3e-6
TONE_SETTLE = 0.4e-6


class BenchError(RuntimeError):
    """A block run that failed or left no result."""


# ---------------------------------------------------------------- runs
def cosim_link(folder):
    """The compiled sequencer, linked into the run folder.

    ngspice folds the case of d_cosim's path, so a project under a folder
    with capitals would not find the design by its absolute path.
    """
    design = ROOT / "build" / "rtl" / "rx_sequencer_cosim.vvp"
    if not design.is_file():
        raise BenchError(f"no {design}: run make rtl")
    link = folder / "sequencer.vvp"
    if not link.exists():
        link.symlink_to(design)
    return "./sequencer.vvp"


def write_deck(name, folder, tokens):
    """Copies a deck into the run folder with its paths and tokens filled in."""
    text = (DECKS / name).read_text()
    tokens = dict(tokens, SIGNOFF_HEADER=os.environ["SIGNOFF_HEADER"],
                  SIGNOFF_NETLIST=os.environ["SIGNOFF_NETLIST"], ROOT=str(ROOT))
    if "$COSIM" in text:
        tokens["COSIM"] = cosim_link(folder)
    for token, value in tokens.items():
        text = text.replace("$" + token, value)
    deck = folder / name
    deck.write_text(text)
    return deck


def run_spice(name, folder, outputs, tokens=None):
    """Runs one deck in batch mode; any error or missing output fails."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(name, folder, tokens or {})
    log = folder / (deck.stem + ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                              stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{name} failed (exit {done.returncode}), see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{name} wrote no {output}, see {log}")


def sequencer_events(folder):
    """Output edges of the sequencer, in s after RX_EN, from Icarus."""
    image = folder / "events.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "events_tb", "-o", str(image),
                    str(DECKS / "events_tb.sv"), str(ROOT / "rtl" / "rx_sequencer.sv")],
                   check=True, stdout=subprocess.DEVNULL)
    done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    events = {}
    for line in done.stdout.splitlines():
        found = re.fullmatch(r"(\w+) = ([-\d.]+)", line.strip())
        if found:
            events[found.group(1)] = float(found.group(2)) * 1e-9
    missing = [name for name in RELEASES if name not in events]
    if missing:
        raise BenchError(f"the sequencer gave no edge for {', '.join(missing)}")
    return events


# ---------------------------------------------------------------- fits
def small_signal(folder):
    """The measured response, and the gain, poles and input noise fitted to
    it from the .ac and .noise run. The output noise is referred to the bus
    by the response's own magnitude."""
    response = load_table(folder / "response.dat", ("frequency", "h_re", "h_im"))
    noise = load_table(folder / "output_noise.dat", ("frequency", "onoise_spectrum"))
    freq = response["frequency"]
    h = response["h_re"] + 1j * response["h_im"]
    if noise["frequency"].size != freq.size or not np.allclose(noise["frequency"], freq, rtol=1e-6):
        raise BenchError("the noise and ac grids differ")
    gain, poles = fit_poles(freq, h)
    white, corner = fit_noise(freq, noise["onoise_spectrum"] / np.abs(h))
    return freq, h, gain, poles, white, corner


def band_noise(density, band=BAND, points=2001):
    """rms over a band of a noise density given as a function of frequency."""
    freq = np.linspace(band[0], band[1], points)
    power = np.asarray(density(freq), dtype=float) ** 2
    if power.shape != freq.shape or not np.all(np.isfinite(power)):
        raise BenchError("the noise density is not finite over the band")
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(freq))))


def steps_run(folder, events, released):
    """One block run of the analog channel whose measured wake-up releases
    the first `released` steps at the sequencer's offsets."""
    lines = []
    for number, name in enumerate(RELEASES, start=1):
        lines.append(f".param d_{name} = {events[name]:.6e}")
        time = STEPS_WAKE + events[name] if number <= released else NEVER
        lines.append(f".param t_{name} = {time:.6e}")
    last = released == len(RELEASES)
    lines.append(f".param tone = {TONE_START if last else NEVER:.6e}")
    run = folder / f"steps{released}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "step_params.inc").write_text("\n".join(lines) + "\n")
    stop = TONE_START + TONE_LENGTH if last else STEPS_WAKE + STEPS_WINDOW + 0.05e-6
    run_spice("steps.sp", run, ("steps.dat",),
              {"STEP_PARAMS": str(run / "step_params.inc"), "STOP": f"{stop:.6e}"})
    columns = ("time", "v(OUT)", "v(ROWBUS)", "v(env)") + tuple(f"v({n})" for n in RELEASES)
    return load_table(run / "steps.dat", columns)


def release_steps(runs, events, resolution=1e-9):
    """Level asleep and each step's shift and tail, from the runs that
    release one step more each: step k is run k less run k - 1."""
    grid = np.arange(STEPS_WAKE, STEPS_WAKE + STEPS_WINDOW, resolution)
    traces = [np.interp(grid, run["time"], run["v(OUT)"]) for run in runs]
    asleep = (runs[0]["time"] >= STEPS_WAKE - 100e-9) & (runs[0]["time"] < STEPS_WAKE)
    start_level = float(runs[0]["v(OUT)"][asleep].mean())
    settled = grid >= grid[-1] - 200e-9
    fitted = []
    before = np.full_like(grid, start_level)
    for name, trace in zip(RELEASES, traces):
        difference = trace - before
        shift = float(difference[settled].mean())
        after = (grid >= STEPS_WAKE + events[name]) & ~settled
        amplitude, tau = fit_tail(grid[after], difference[after] - shift)
        fitted.append((name, shift, amplitude, tau))
        before = trace
    return start_level, fitted


def tone_phasor(t, v, freq, t0, t1, points=64):
    """Complex peak amplitude P of the component at freq, v = Re(P exp(j w t)),
    over whole periods in t0..t1."""
    period = 1.0 / freq
    if t1 - t0 < period or t0 < t[0] or t1 > t[-1]:
        raise BenchError(f"window {t0:.4g}..{t1:.4g} s is short of a period or outside the data")
    cycles = math.floor((t1 - t0) / period + 1e-9)
    grid = t0 + np.arange(cycles * points) * (period / points)
    samples = np.interp(grid, t, v)
    rotation = np.exp(-2j * math.pi * freq * grid)
    return 2 * np.mean(samples * rotation)


def compression_table(t, out, bus, env):
    """Bus amplitude (V peak), gain (V/V) and phase (rad) of each tone step,
    OUT's lowest and highest level through the steps, and the bus amplitude,
    peak to peak, at 1 dB of compression."""
    steps = [step for step in plateaus(t, env, min_length=0.7e-6) if step[0] >= TONE_START]
    if len(steps) < 3:
        raise BenchError(f"{len(steps)} tone steps found, 3 or more needed")
    rows = []
    for start, stop, _ in steps:
        bus_phasor = tone_phasor(t, bus, CARRIER, start + TONE_SETTLE, stop)
        ratio = tone_phasor(t, out, CARRIER, start + TONE_SETTLE, stop) / bus_phasor
        rows.append([abs(bus_phasor), abs(ratio), np.angle(ratio)])
    rows = np.array(rows)
    rows[:, 2] = np.unwrap(rows[:, 2])
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise BenchError("the tone steps do not rise in amplitude")
    through = (t >= steps[0][0]) & (t <= steps[-1][1])
    limits = (float(out[through].min()), float(out[through].max()))
    point = compression_point(rows[:, 0], rows[:, 0] * rows[:, 1])
    if point is None:
        raise BenchError(f"no 1 dB compression up to {2e3 * rows[-1, 0]:.0f} mVpp")
    return rows, limits, 2 * point


def transistor_wake(folder, ready):
    """The transistors' quiet wake-up time, as the wake row measures it.
    READY must be high 100 ns after the sequencer's own edge at `ready`."""
    data = load_table(folder / "wake.dat", ("time", "v(OUT)", "v(RX_EN)", "v(READY)"))
    t = data["time"]
    half = 0.5 * np.max(data["v(RX_EN)"])
    rises = crossings(t, data["v(RX_EN)"], half, rising=True)
    if rises.size != 2:
        raise BenchError(f"{rises.size} RX_EN rises in the wake run, 2 expected")
    wake = rises[-1]
    if np.interp(wake + ready + 100e-9, t, data["v(READY)"]) < half:
        raise BenchError(f"READY is low {(ready + 100e-9) * 1e9:.0f} ns after RX_EN")
    return settle_time(t, data["v(OUT)"], wake, wake + REFERENCE, SETTLE_BAND)


# ---------------------------------------------------------------- figures
def print_small_signal(folder, freq, measured, gain, poles, white, corner_hz):
    """Gain, bandwidth, peaking and output noise in the element's band, of
    the model and of the transistors' .ac and .noise run, and the fit."""
    model = pole_response(freq, gain, poles)
    top = FIT_SPAN * bandwidth(freq, measured)
    reference = np.interp(1e6, freq, np.abs(measured))
    noise = load_table(folder / "output_noise.dat", ("frequency", "onoise_spectrum"))

    def measured_noise(f):
        return np.exp(np.interp(np.log(f), np.log(freq), np.log(noise["onoise_spectrum"])))

    def model_noise(f):
        return noise_density(f, white, corner_hz) * np.abs(pole_response(f, gain, poles))

    print(f"gain_db = {20 * np.log10(abs(pole_response(CARRIER, gain, poles))):.3f}")
    print(f"gain_transistor_db = {20 * np.log10(np.interp(CARRIER, freq, np.abs(measured))):.3f}")
    print(f"gain_gap_db = {gain_gap_db(freq, measured, gain, poles, GAP_LOW, top):.3f}")
    print(f"bw_mhz = {bandwidth(freq, model) / 1e6:.2f}")
    print(f"bw_transistor_mhz = {top / FIT_SPAN / 1e6:.2f}")
    print(f"peaking_db = {20 * np.log10(np.abs(model).max() / gain):.3f}")
    print(f"peaking_transistor_db = {20 * np.log10(np.abs(measured).max() / reference):.3f}")
    print(f"poles = {len(poles)}")
    for number, (natural, q) in enumerate(pole_groups(poles), start=1):
        print(f"pole{number}_mhz = {natural / 1e6:.2f}")
        if q is not None:
            print(f"pole{number}_q = {q:.3f}")
    print(f"noise_white_nv = {white * 1e9:.3f}")
    print(f"noise_corner_khz = {corner_hz / 1e3:.1f}")
    print(f"noise_band_uv = {band_noise(model_noise) * 1e6:.1f}")
    print(f"noise_band_transistor_uv = {band_noise(measured_noise) * 1e6:.1f}", flush=True)


def print_compression(channel, table):
    """Each tone step's gain on the transistors and on the model, and the
    largest difference."""
    print("tone step    bus (mVpp)  transistors (dB)  model (dB)")
    worst = 0.0
    for number, (amplitude, step_gain, _) in enumerate(table, start=1):
        transistor_db = 20 * np.log10(step_gain)
        model_db = 20 * np.log10(tone_gain(channel, amplitude, CARRIER))
        worst = max(worst, abs(model_db - transistor_db))
        print(f"{number:9d}  {2e3 * amplitude:12.1f}  {transistor_db:16.2f}  {model_db:10.2f}")
    print(f"compression_gap_db = {worst:.3f}")


# ---------------------------------------------------------------- main
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")

    events = sequencer_events(folder)
    if "ready" not in events:
        raise BenchError("the sequencer gave no READY edge")
    run_spice("small_signal.sp", folder, ("response.dat", "output_noise.dat"))
    runs = [steps_run(folder, events, released) for released in range(1, len(RELEASES) + 1)]
    run_spice("wake.sp", folder, ("wake.dat",))

    # the small-signal figures come first, so that a failed tail fit leaves them
    freq, measured, gain, poles, white, corner_hz = small_signal(folder)
    print_small_signal(folder, freq, measured, gain, poles, white, corner_hz)

    start_level, fitted = release_steps(runs, events)
    last = runs[-1]
    table, limits, in_1db = compression_table(last["time"], last["v(OUT)"], last["v(ROWBUS)"],
                                              last["v(env)"])

    channel = Channel(
        corner=corner, gain=gain, poles=[[p.real, p.imag] for p in poles],
        noise_white=white, noise_corner=corner_hz, compression=table.tolist(),
        out_limits=list(limits), in_1db_vpp=in_1db, start_level=start_level,
        steps=[Step(name, events[name], shift, amplitude, tau).__dict__
               for name, shift, amplitude, tau in fitted])
    channel.to_json(folder / "channel.json")

    model_ns = channel.wake_time() * 1e9
    transistor_ns = transistor_wake(folder, events["ready"]) * 1e9

    for name, shift, amplitude, tau in fitted:
        print(f"step {name:8s} at {events[name] * 1e9:6.1f} ns: shift {shift * 1e3:7.2f} mV, "
              f"tail {amplitude * 1e3:7.2f} mV, tau {tau * 1e9:6.1f} ns")
    print_compression(channel, table)
    print(f"in_1db_mvpp = {in_1db * 1e3:.1f}")
    print(f"out_low_v = {limits[0]:.3f}")
    print(f"out_high_v = {limits[1]:.3f}")
    print(f"wake_model_ns = {model_ns:.1f}")
    print(f"wake_transistor_ns = {transistor_ns:.1f}")
    print(f"wake_error_ns = {abs(model_ns - transistor_ns):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, ModelError, subprocess.CalledProcessError,
            KeyError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
