# ============================================================================
# test_wake.py  known-answer tests of the wake bench figures
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
from measure import MeasureError  # noqa: E402
from wake import (COLUMNS, PERIOD, RELEASES, REFERENCE, gain_error_db,  # noqa: E402
                  held_errors, main, ready_error, release_figures, tone_offset,
                  wake_edges, worst)

T = np.linspace(0, 30e-6, 300001)
F = 7.5e6


def step(at):
    return np.where(T >= at, 1.8, 0.0)


# ---------------------------------------------------------------- edges
def test_wake_edges_takes_last_rises():
    rx_en = step(1e-6) - step(2e-6) + step(3e-6) - step(4e-6) + step(5e-6)
    ready = step(1.5e-6) - step(2e-6) + step(3.5e-6) - step(4e-6) + step(5.5e-6)
    assert wake_edges(T, rx_en, ready, 2) == pytest.approx([3e-6, 5e-6], abs=2e-10)


def test_wake_edges_without_ready_fails():
    rx_en = step(1e-6) - step(2e-6) + step(3e-6)
    ready = step(1.5e-6) - step(2e-6)
    with pytest.raises(MeasureError):
        wake_edges(T, rx_en, ready, 2)


# ---------------------------------------------------------------- gain
@pytest.mark.parametrize("early,late", [(4.0, 8.0), (8.0, 4.0)])
def test_gain_error_both_ways(early, late):
    bus = 0.01 * np.sin(2 * math.pi * F * T)
    gain = np.where(T < 3e-6, early, late)
    out = 0.9 + gain * bus
    error, steady = gain_error_db(T, out, bus, 2e-6)
    assert error == pytest.approx(20 * math.log10(2), abs=0.01)
    assert steady == pytest.approx(20 * math.log10(late), abs=0.01)


# ---------------------------------------------------------------- LNA release
def test_release_figures_known_offset():
    pre_lna = 1.8 - step(2.3e-6)
    vmid = np.full_like(T, 0.9) + np.where((T > 2.1e-6) & (T < 2.2e-6), 0.004, 0.0)
    lna_out = vmid + np.where(T < 2.3e-6, 0.005, 0.0)
    offset, excursion = release_figures(T, pre_lna, lna_out, vmid, 2e-6)
    assert offset == pytest.approx(0.005, abs=1e-6)
    assert excursion == pytest.approx(0.004, abs=1e-6)


def test_release_without_edge_fails():
    with pytest.raises(MeasureError):
        release_figures(T, np.full_like(T, 1.8), np.zeros_like(T), np.zeros_like(T), 2e-6)


# ---------------------------------------------------------------- READY and tone
TIME = np.linspace(0, 50e-6, 500001)
QUIET, TONE = 2e-6, 25e-6


def decay(start, amplitude, tau=150e-9):
    after = np.clip(TIME - start, 0, None)
    return np.where(TIME >= start, amplitude * np.exp(-after / tau), 0.0)


@pytest.mark.parametrize("amplitude", [0.030, -0.030])
def test_ready_error_quiet_known_value(amplitude):
    out = 0.7 + decay(QUIET + 0.4e-6, amplitude)
    ready = np.where(TIME >= QUIET + 0.42e-6, 1.8, 0.0)
    expected = amplitude * math.exp(-0.02e-6 / 150e-9)
    assert ready_error(TIME, out, ready, QUIET, tone=False) == pytest.approx(expected, abs=2e-5)


def test_ready_error_tone_averages_the_tone():
    level = np.where(TIME >= TONE + 0.3e-6, 0.012, 0.0)
    out = 0.7 + level + 0.1 * np.sin(2 * math.pi * F * TIME)
    ready = np.where(TIME >= TONE + 0.42e-6, 1.8, 0.0)
    assert ready_error(TIME, out, ready, TONE, tone=True) == pytest.approx(0.0, abs=2e-4)
    out = 0.7 + np.where(TIME < TONE + 0.6e-6, 0.012, 0.0) + 0.1 * np.sin(2 * math.pi * F * TIME)
    assert ready_error(TIME, out, ready, TONE, tone=True) == pytest.approx(0.012, abs=2e-4)


def test_ready_error_needs_a_rising_ready():
    out = np.full_like(TIME, 0.7)
    falling = np.where(TIME >= QUIET + 0.42e-6, 0.0, 1.8)
    with pytest.raises(MeasureError):
        ready_error(TIME, out, falling, QUIET, tone=False)


@pytest.mark.parametrize("shift", [0.006, -0.006])
def test_tone_offset_sign(shift):
    tone = np.where(TIME >= TONE, 0.1 * np.sin(2 * math.pi * F * TIME), 0.0)
    out = 0.7 + np.where(TIME >= TONE, shift, 0.0) + tone
    assert tone_offset(TIME, out, QUIET, TONE) == pytest.approx(shift, abs=1e-4)


def test_tone_offset_outside_data_fails():
    with pytest.raises(MeasureError):
        tone_offset(TIME[:400000], np.full(400000, 0.7), QUIET, TONE)


# ---------------------------------------------------------------- held levels
def held_waves(start, errors):
    """Controls stepping at the sequencer's offsets, each node off by its error until release."""
    def rise(delay):
        return np.where(TIME >= start + delay, 1.8, 0.0)
    waves = {"en": rise(60e-9), "pre_lna": 1.8 - rise(300e-9),
             "pre_drv": 1.8 - rise(360e-9), "connect": rise(400e-9)}
    levels = {"vcmi": 0.3, "vmid": 0.9, "vdrv": 1.35, "vbus": 0.75, "vplate": 0.75}
    for name, value in levels.items():
        waves[name] = np.full_like(TIME, value)
    delays = {"en": 60e-9, "pre_lna": 300e-9, "pre_drv": 360e-9, "connect": 400e-9}
    for node, level, control, _ in RELEASES:
        held = np.where(TIME < start + delays[control], errors[node], 0.0)
        waves[node] = levels[level] + held
    return waves


ERRORS = {"inp": 0.002, "fb": -0.003, "lna_out": 0.004, "drvin": -0.001,
          "plate": 0.0005, "ROWBUS": -0.0045}


def test_held_errors_known_values_at_release():
    waves = held_waves(QUIET, ERRORS)
    found = held_errors(TIME, waves, QUIET, QUIET + REFERENCE, at_release=True)
    for node, error in ERRORS.items():
        assert found[node] == pytest.approx(error, abs=1e-6)


def test_held_errors_at_the_end_of_the_hold():
    waves = held_waves(QUIET, ERRORS)
    kick = (TIME >= QUIET + 100e-9) & (TIME < QUIET + 300e-9)
    waves["lna_out"] = waves["lna_out"] + np.where(kick, 0.050, 0.0)
    found = held_errors(TIME, waves, QUIET, QUIET + REFERENCE, at_release=False)
    assert found["lna_out"] == pytest.approx(ERRORS["lna_out"], abs=1e-6)
    found = held_errors(TIME, waves, QUIET, QUIET + REFERENCE, at_release=True)
    assert found["lna_out"] == pytest.approx(ERRORS["lna_out"] + 0.050, abs=1e-6)


def test_held_errors_against_the_settled_level():
    waves = held_waves(QUIET, {node: 0.0 for node in ERRORS})
    waves["vmid"] = np.where(TIME < QUIET + 1e-6, 0.880, 0.900)
    waves["lna_out"] = np.where(TIME < QUIET + 0.3e-6, 0.880, 0.900)
    for at_release in (False, True):
        found = held_errors(TIME, waves, QUIET, QUIET + REFERENCE, at_release)
        assert found["lna_out"] == pytest.approx(-0.020, abs=1e-6)


def test_held_errors_missing_wave_fails():
    waves = held_waves(QUIET, ERRORS)
    del waves["vplate"]
    with pytest.raises(MeasureError):
        held_errors(TIME, waves, QUIET, QUIET + REFERENCE, at_release=False)


@pytest.mark.parametrize("control", ["connect", "en"])
def test_held_errors_without_release_fails(control):
    waves = held_waves(QUIET, ERRORS)
    waves[control] = np.zeros_like(TIME)
    with pytest.raises(MeasureError):
        held_errors(TIME, waves, QUIET, QUIET + REFERENCE, at_release=control == "connect")


@pytest.mark.parametrize("values,expected", [([0.002, -0.005], -0.005), ([-0.005, 0.002], -0.005),
                                             ([0.004, -0.001], 0.004), ([-0.001, 0.004], 0.004)])
def test_worst_keeps_sign_in_any_order(values, expected):
    assert worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst([])


# ---------------------------------------------------------------- whole file
def test_main_rejects_a_missing_column(tmp_path):
    names = [name for name in COLUMNS if name != "v(xdut.xana.vplate)"]
    rows = np.zeros((20, len(names)))
    rows[:, 0] = np.arange(20) * 1e-9
    np.savetxt(tmp_path / "wake.dat", rows, header=" ".join(names), comments="")
    with pytest.raises(MeasureError):
        main(tmp_path)


def test_main_rejects_a_garbled_file(tmp_path):
    (tmp_path / "wake.dat").write_text(" ".join(COLUMNS) + "\n" + "1 2 x\n" * 20)
    with pytest.raises(MeasureError):
        main(tmp_path)
