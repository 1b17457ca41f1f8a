# ============================================================================
# bench.py  block runs at one corner, model fit, wake-up against transistors
# ============================================================================
"""Fits model/rx_channel.py at the corner that signoff sets and prints
wake_error_ns, the model's wake-up time against the transistors'."""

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
                     load_table, plateaus, settle_time, tone_amplitude)
from rx_channel import (REFERENCE, SETTLE_BAND, Channel, ModelError,  # noqa: E402
                        Step, fit_noise, fit_tail, fit_two_poles,
                        two_pole_response)

CARRIER = 7.5e6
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
def write_deck(name, folder, tokens):
    """Copies a deck into the run folder with its paths and tokens filled in."""
    text = (DECKS / name).read_text()
    tokens = dict(tokens, SIGNOFF_HEADER=os.environ["SIGNOFF_HEADER"],
                  SIGNOFF_NETLIST=os.environ["SIGNOFF_NETLIST"], ROOT=str(ROOT))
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
    """Gain, poles and noise from the .ac and .noise run."""
    response = load_table(folder / "response.dat", ("frequency", "h_re", "h_im"))
    noise = load_table(folder / "output_noise.dat", ("frequency", "onoise_spectrum"))
    freq = response["frequency"]
    h = response["h_re"] + 1j * response["h_im"]
    if not np.allclose(noise["frequency"], freq, rtol=1e-6):
        raise BenchError("the noise and ac grids differ")
    gain, poles = fit_two_poles(freq, h)
    white, corner = fit_noise(freq, noise["onoise_spectrum"] / np.abs(h))
    return gain, poles, white, corner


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


def compression(t, out, bus, env):
    """Bus amplitude, peak to peak, at 1 dB of compression, from the tone steps."""
    steps = [step for step in plateaus(t, env, min_length=0.7e-6) if step[0] >= TONE_START]
    if len(steps) < 3:
        raise BenchError(f"{len(steps)} tone steps found, 3 or more needed")
    inputs = [tone_amplitude(t, bus, CARRIER, a + TONE_SETTLE, b) for a, b, _ in steps]
    outputs = [tone_amplitude(t, out, CARRIER, a + TONE_SETTLE, b) for a, b, _ in steps]
    point = compression_point(inputs, outputs)
    if point is None:
        raise BenchError(f"no 1 dB compression up to {2e3 * max(inputs):.0f} mVpp")
    return 2 * point


def transistor_wake(folder):
    """The transistors' quiet wake-up time, as the wake row measures it."""
    data = load_table(folder / "wake.dat", ("time", "v(OUT)", "v(RX_EN)", "v(READY)"))
    t = data["time"]
    half = 0.5 * np.max(data["v(RX_EN)"])
    rises = crossings(t, data["v(RX_EN)"], half, rising=True)
    if rises.size != 2:
        raise BenchError(f"{rises.size} RX_EN rises in the wake run, 2 expected")
    wake = rises[-1]
    if np.interp(wake + 1e-6, t, data["v(READY)"]) < half:
        raise BenchError("READY is low 1 us after RX_EN")
    return settle_time(t, data["v(OUT)"], wake, wake + REFERENCE, SETTLE_BAND)


# ---------------------------------------------------------------- main
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")

    events = sequencer_events(folder)
    run_spice("small_signal.sp", folder, ("response.dat", "output_noise.dat"))
    runs = [steps_run(folder, events, released) for released in range(1, len(RELEASES) + 1)]
    run_spice("wake.sp", folder, ("wake.dat",))

    # the small-signal figures come first, so that a failed tail fit leaves them
    gain, poles, white, corner_hz = small_signal(folder)
    gain_75_db = 20 * np.log10(abs(two_pole_response(CARRIER, gain, poles)))
    print(f"gain_db = {gain_75_db:.3f}")
    print(f"pole1_mhz = {abs(poles[0]) / (2 * np.pi) / 1e6:.2f}")
    print(f"pole2_mhz = {abs(poles[1]) / (2 * np.pi) / 1e6:.2f}")
    print(f"pole_q = {abs(poles[0]) / (-2 * poles[0].real):.3f}")
    print(f"noise_white_nv = {white * 1e9:.3f}")
    print(f"noise_corner_khz = {corner_hz / 1e3:.1f}", flush=True)

    start_level, fitted = release_steps(runs, events)
    last = runs[-1]
    in_1db = compression(last["time"], last["v(OUT)"], last["v(ROWBUS)"], last["v(env)"])

    channel = Channel(
        corner=corner, gain=gain, poles=[[p.real, p.imag] for p in poles],
        noise_white=white, noise_corner=corner_hz, in_1db_vpp=in_1db,
        start_level=start_level,
        steps=[Step(name, events[name], shift, amplitude, tau).__dict__
               for name, shift, amplitude, tau in fitted])
    channel.to_json(folder / "channel.json")

    model_ns = channel.wake_time() * 1e9
    transistor_ns = transistor_wake(folder) * 1e9

    for name, shift, amplitude, tau in fitted:
        print(f"step {name:8s} at {events[name] * 1e9:6.1f} ns: shift {shift * 1e3:7.2f} mV, "
              f"tail {amplitude * 1e3:7.2f} mV, tau {tau * 1e9:6.1f} ns")
    print(f"in_1db_mvpp = {in_1db * 1e3:.1f}")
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
