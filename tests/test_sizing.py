# ============================================================================
# test_sizing.py  table lookup and netlist width of the sizing script
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import size  # noqa: E402


def table_with_fold():
    # gm/ID peaks at 20 and folds back at low current, as leakage makes it do
    density = np.array([1e-12, 1e-10, 1e-8, 1e-7, 1e-6, 1e-5, 1e-4])
    gmid = np.array([5.0, 15.0, 20.0, 18.0, 12.0, 6.0, 3.0])
    return {"density": density, "gmid": gmid}


def test_density_on_the_strong_side():
    table = table_with_fold()
    assert size.density_at(table, 12.0) == pytest.approx(1e-6)
    assert size.density_at(table, 9.0) == pytest.approx(5.5e-6)


def test_density_outside_the_table_fails():
    with pytest.raises(ValueError):
        size.density_at(table_with_fold(), 25.0)


def test_netlist_width_counts_copies(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "cell.spice").write_text(
        "xmb1 a b c d sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2\n"
        "+ ad=1 as=1 pd=1 ps=1 nrd=0.1 nrs=0.1 sa=0 sb=0 sd=0 mult=1 m=30\n"
        "xm1 a b c d sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=1 ; one line\n")
    monkeypatch.setattr(size, "ROOT", tmp_path)
    assert size.netlist_width("cell", "mb1") == pytest.approx(360)
    assert size.netlist_width("cell", "m1") == pytest.approx(2)
    with pytest.raises(ValueError):
        size.netlist_width("cell", "m9")
