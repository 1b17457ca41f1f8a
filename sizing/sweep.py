# ============================================================================
# sweep.py  gm/ID tables of nfet_01v8 and pfet_01v8
# ============================================================================
"""Runs the gm/ID decks at tt, ss_cold and ss_hot into build/sizing/CORNER/."""

import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from corners import header, run_ngspice  # noqa: E402

HERE = Path(__file__).resolve().parent
SWEEP_CORNERS = ("tt", "ss_cold", "ss_hot")
DECKS = ("gmid_nfet.sp", "gmid_pfet.sp")


def sweep(corner, deck, out_root):
    folder = out_root / corner / deck.split(".")[0]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.inc").write_text(header(corner))
    shutil.copy(HERE / deck, folder / deck)
    run_ngspice(deck, folder)
    for table in folder.glob("*.dat"):
        shutil.copy(table, out_root / corner / table.name)
    return corner, deck


def main(out_root="build/sizing", workers=4):
    out_root = Path(out_root)
    jobs = [(c, d) for c in SWEEP_CORNERS for d in DECKS]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for corner, deck in pool.map(lambda job: sweep(*job, out_root), jobs):
            print(f"swept {deck} at {corner}")


if __name__ == "__main__":
    main(*sys.argv[1:2])
