# ============================================================================
# test_stress.py  known-answer tests of the stress figures
# ============================================================================
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
from measure import MeasureError  # noqa: E402
from stress import (Device, devices_on, flatten, read_netlist,  # noqa: E402
                    stress_figures, worst_forward, worst_stress)

CASE = Path(__file__).resolve().parent / "cases" / "stress"
SIGNALS = ("bus", "xdut.mid")
TIME = np.linspace(0, 1e-6, 1001)


def case_devices():
    subcircuits, top = read_netlist(CASE / "run.sp")
    return devices_on(flatten(subcircuits, top), SIGNALS)


def waves(**nodes):
    table = {"vdda": np.full_like(TIME, 1.8), "en": np.full_like(TIME, 1.8),
             "xdut.xs.en_b": np.zeros_like(TIME), "out": np.full_like(TIME, 0.9),
             "bus": np.full_like(TIME, 0.5), "xdut.mid": np.full_like(TIME, 0.5)}
    table.update(nodes)
    return table


# ---------------------------------------------------------------- netlist
def test_flatten_names_and_terminals():
    devices = {d.name: d for d in case_devices()}
    assert set(devices) == {"xdut.xs.xn", "xdut.xs.xp", "xdut.xd", "xdut.xm"}
    assert devices["xdut.xs.xn"] == Device("xdut.xs.xn", "nmos", ("xdut.mid", "en", "bus", "0"))
    assert devices["xdut.xs.xp"].kind == "pmos"
    assert devices["xdut.xs.xp"].nodes == ("xdut.mid", "xdut.xs.en_b", "bus", "vdda")
    assert devices["xdut.xd"].nodes == ("xdut.mid", "vdda")


def test_unknown_device_on_a_signal_node_fails():
    devices = [Device("x1", "other:sky130_fd_pr__nfet_g5v0d10v5", ("bus", "a", "b", "0"))]
    with pytest.raises(MeasureError):
        devices_on(devices, ("bus",))


def test_signal_node_with_no_device_fails():
    with pytest.raises(MeasureError):
        devices_on(case_devices(), SIGNALS + ("nowhere",))


def test_missing_include_fails(tmp_path):
    shutil.copy(CASE / "run.sp", tmp_path / "run.sp")
    with pytest.raises(MeasureError):
        read_netlist(tmp_path / "run.sp")


def test_unclosed_subcircuit_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.subckt a x y\nxm x y x x sky130_fd_pr__nfet_01v8\n")
    with pytest.raises(MeasureError):
        read_netlist(tmp_path / "run.sp")


def test_port_count_mismatch_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.subckt a x y\n.ends a\nx1 p a\n")
    subcircuits, top = read_netlist(tmp_path / "run.sp")
    with pytest.raises(MeasureError):
        flatten(subcircuits, top)


# ---------------------------------------------------------------- figures
def test_stress_known_answer():
    # bus swings 0.5 +- 0.7 V under the gate at 1.8 V: vgs peaks at 1.8 - (-0.2)
    bus = 0.5 + 0.7 * np.sin(2 * np.pi * 3e6 * TIME)
    volts, name, pair, at = worst_stress(case_devices(), waves(bus=bus), TIME)
    assert volts == pytest.approx(2.0, abs=1e-3)
    assert name == "xdut.xs.xn" and pair == "vgs"
    assert at == pytest.approx(0.75 / 3e6, abs=2e-9)


def test_stress_picks_the_worst_in_either_order():
    high = Device("high", "nmos", ("d", "g", "s", "0"))
    low = Device("low", "pmos", ("d2", "g2", "s2", "vdda"))
    table = {"d": np.full_like(TIME, 1.0), "g": np.full_like(TIME, 1.9), "s": np.zeros_like(TIME),
             "d2": np.full_like(TIME, 1.2), "g2": np.full_like(TIME, 0.0),
             "s2": np.full_like(TIME, 1.5), "vdda": np.full_like(TIME, 1.8)}
    assert worst_stress([high, low], table, TIME)[1] == "high"
    assert worst_stress([low, high], table, TIME)[1] == "high"
    assert worst_stress([low, high], table, TIME)[0] == pytest.approx(1.9)


def test_forward_bias_sign_per_device_kind():
    # mid 0.3 V below ground: the NMOS drain junction conducts forward
    mid = np.where(TIME > 0.5e-6, -0.3, 0.5)
    volts, name, junction, at = worst_forward(case_devices(), waves(**{"xdut.mid": mid}), TIME, SIGNALS)
    assert volts == pytest.approx(0.3)
    assert (name, junction) == ("xdut.xs.xn", "bd")
    assert at > 0.5e-6
    # mid 0.25 V above VDDA: the PMOS drain in its VDDA well and the p-well diode
    mid = np.where(TIME > 0.5e-6, 2.05, 0.5)
    volts, name, junction, _ = worst_forward(case_devices(), waves(**{"xdut.mid": mid}), TIME, SIGNALS)
    assert volts == pytest.approx(0.25)
    assert name in ("xdut.xs.xp", "xdut.xd")


def test_reverse_biased_junctions_give_a_negative_figure():
    volts, _, _, _ = worst_forward(case_devices(), waves(), TIME, SIGNALS)
    assert volts == pytest.approx(-0.5)


def test_junction_off_the_signal_nodes_is_left_out():
    # xm's drain junction on out conducts, but neither of its sides is a signal node
    table = waves(out=np.full_like(TIME, -0.4))
    volts, name, _, _ = worst_forward(case_devices(), table, TIME, SIGNALS)
    assert volts == pytest.approx(-0.5)
    assert name != "xdut.xm"


def test_missing_waveform_fails():
    table = waves()
    del table["xdut.xs.en_b"]
    with pytest.raises(MeasureError):
        worst_stress(case_devices(), table, TIME)


def test_figures_from_files(tmp_path):
    shutil.copy(CASE / "run.sp", tmp_path)
    shutil.copy(CASE / "cells.spice", tmp_path)
    table = waves(bus=0.5 + 0.7 * np.sin(2 * np.pi * 3e6 * TIME))
    names = ["time"] + list(table)
    rows = np.column_stack([TIME] + [table[n] for n in table])
    np.savetxt(tmp_path / "stress.dat", rows, header=" ".join(names), comments="")
    stress, forward = stress_figures(tmp_path, SIGNALS)
    assert stress[0] == pytest.approx(2.0, abs=1e-3)
    assert forward[0] == pytest.approx(0.2, abs=1e-3)
    (tmp_path / "stress.dat").write_text("time bus\n0 0.5 oops\n")
    with pytest.raises(MeasureError):
        stress_figures(tmp_path, SIGNALS)


def test_thick_oxide_device_counts_for_junctions_only():
    thick = Device("thick", "nmos", ("a", "bus", "s", "0"), thin=False)
    thin = Device("thin", "nmos", ("a", "g", "bus", "0"))
    table = {"a": np.full_like(TIME, 3.0), "bus": np.full_like(TIME, -0.2),
             "s": np.zeros_like(TIME), "g": np.full_like(TIME, 1.0)}
    volts, name, _, _ = worst_stress([thick, thin], table, TIME)
    assert (name, volts) == ("thin", pytest.approx(3.2))
    assert worst_forward([thick, thin], table, TIME, ("bus",))[1] == "thin"
    with pytest.raises(MeasureError):
        worst_stress([thick], table, TIME)


def test_kit_device_ratings(tmp_path):
    (tmp_path / "run.sp").write_text(
        "* deck\nx1 a b c 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5\n"
        "x2 a b c 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n")
    devices = {d.name: d for d in flatten(*read_netlist(tmp_path / "run.sp"))}
    assert not devices["x1"].thin and devices["x2"].thin
    assert devices["x1"].kind == devices["x2"].kind == "nmos"
