# ============================================================================
# test_powerup.py  known-answer tests of the powerup bench figures
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
from measure import MeasureError  # noqa: E402
from powerup import COLUMNS, main, supplies_up, toned  # noqa: E402

F = 7.5e6
TIME = np.linspace(0, 45e-6, 450001)
T_RX = 20e-6
TAU = 150e-9


def ramp(final, length):
    return np.clip(TIME / length, 0, 1) * final


# ---------------------------------------------------------------- supplies
@pytest.mark.parametrize("vdda,vddd,expected", [(1.8, 1.62, 10e-6), (1.62, 1.8, 10e-6),
                                                (1.98, 1.8, 9e-6), (1.8, 1.98, 9e-6)])
def test_supplies_up_takes_the_later_supply(vdda, vddd, expected):
    up = supplies_up(TIME, ramp(vdda, 10e-6), ramp(vddd, 10e-6))
    assert up == pytest.approx(expected, abs=10e-9)


def test_supplies_up_from_a_supply_already_up_fails():
    with pytest.raises(MeasureError):
        supplies_up(TIME, np.full_like(TIME, 1.8), ramp(1.8, 10e-6))


def test_supplies_up_below_the_floor_fails():
    with pytest.raises(MeasureError):
        supplies_up(TIME, ramp(1.8, 10e-6), ramp(1.5, 10e-6))


# ---------------------------------------------------------------- tone
def test_toned_sees_the_carrier_and_not_silence():
    drive = np.where(TIME >= T_RX - 310e-9, 0.033 * np.sin(2 * math.pi * F * TIME), 0.0)
    assert toned(TIME, drive, T_RX)
    assert not toned(TIME, np.zeros_like(TIME), T_RX)
    assert not toned(TIME, drive * 0.01, T_RX)


# ---------------------------------------------------------------- whole file
def write_run(folder, out, drive, bus):
    rx_en = np.where(TIME >= T_RX, 1.8, 0.0)
    ready = np.where(TIME >= T_RX + 0.6e-6, 1.8, 0.0)
    columns = {"time": TIME, "v(OUT)": out, "v(ROWBUS)": bus, "v(RX_EN)": rx_en,
               "v(READY)": ready, "v(VDDA)": ramp(1.8, 10e-6), "v(VDDD)": ramp(1.8, 10e-6),
               "v(drive)": drive}
    rows = np.column_stack([columns[name] for name in COLUMNS])
    np.savetxt(Path(folder) / "powerup.dat", rows[::4], header=" ".join(COLUMNS), comments="")


def figures(capsys):
    printed = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed}


def settling(amplitude, start=T_RX + 0.3e-6, tau=TAU):
    """OUT at 0.8 V with a release step that decays with tau from start."""
    after = np.clip(TIME - start, 0, None)
    return 0.8 + np.where(TIME >= start, amplitude * np.exp(-after / tau), 0.0)


@pytest.mark.parametrize("amplitude", [0.050, -0.050])
def test_main_quiet_known_settling(tmp_path, capsys, amplitude):
    out = settling(amplitude)
    write_run(tmp_path, out, np.zeros_like(TIME), np.full_like(TIME, 0.86))
    main(tmp_path)
    found = figures(capsys)
    expected = 0.3e-6 + TAU * math.log(5)
    assert found["t_settle_ns"] == pytest.approx(expected * 1e9, abs=7)
    assert found["rx_after_supply_us"] == pytest.approx(11.0, abs=0.02)
    expected_ready = amplitude * math.exp(-0.3e-6 / TAU)
    assert found["ready_error_mv"] == pytest.approx(expected_ready * 1e3, abs=0.05)
    assert "gain_error_db" not in found


def test_main_toned_gain_and_settling(tmp_path, capsys):
    carrier = np.sin(2 * math.pi * F * TIME)
    drive = np.where(TIME >= T_RX - 310e-9, 0.033 * carrier, 0.0)
    bus = 0.86 + np.where(TIME >= T_RX - 310e-9, 0.01 * carrier, 0.0)
    # the gain doubles from 2 to 7 us, slowly enough to leave the cycle mean alone
    gain = 3.5 + 3.5 * np.clip((TIME - T_RX - 2e-6) / 5e-6, 0, 1)
    # a fast step, gone before the gain is taken over the two periods up to 1 us
    out = settling(0.050, tau=50e-9) + gain * (bus - 0.86)
    write_run(tmp_path, out, drive, bus)
    main(tmp_path)
    found = figures(capsys)
    assert found["gain_error_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert found["steady_gain_db"] == pytest.approx(20 * math.log10(7.0), abs=0.01)
    # the cycle mean trails the step by up to a period
    instant = (0.3e-6 + 50e-9 * math.log(5)) * 1e9
    assert instant <= found["t_settle_ns"] <= instant + 1e9 / F


def test_main_rejects_rx_en_before_the_supplies(tmp_path):
    write_run(tmp_path, settling(0.05), np.zeros_like(TIME), np.full_like(TIME, 0.86))
    data = np.loadtxt(tmp_path / "powerup.dat", skiprows=1)
    data[:, COLUMNS.index("v(VDDA)")] = np.where(data[:, 0] >= 25e-6, 1.8, 1.0)
    np.savetxt(tmp_path / "powerup.dat", data, header=" ".join(COLUMNS), comments="")
    with pytest.raises(MeasureError):
        main(tmp_path)


def test_main_rejects_a_missing_column(tmp_path):
    names = [name for name in COLUMNS if name != "v(drive)"]
    rows = np.zeros((20, len(names)))
    rows[:, 0] = np.arange(20) * 1e-9
    np.savetxt(tmp_path / "powerup.dat", rows, header=" ".join(names), comments="")
    with pytest.raises(MeasureError):
        main(tmp_path)


def test_main_rejects_a_garbled_file(tmp_path):
    (tmp_path / "powerup.dat").write_text(" ".join(COLUMNS) + "\n" + "1 2 x\n" * 20)
    with pytest.raises(MeasureError):
        main(tmp_path)
