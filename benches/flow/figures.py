# ============================================================================
# figures.py  flow figures, worst over the timing corners
# ============================================================================
"""Print the violations and the worst slacks of one flow run."""

import argparse
import math
import re
import sys
from pathlib import Path

CORNER_KEYS = {"setup_slack_ns": float, "hold_slack_ns": float, "antenna_nets": int}

# OpenSTA reports about 1e30 where no path is constrained.
SLACK_LIMIT_NS = 1000.0

DRC_LINE = re.compile(r"(violation type: .+|\tsrcs: .*|\tbbox = .+|\s*)")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FigureError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


# ---------------------------------------------------------------- routing
def count_drc(report_path, log_path):
    count = 0
    for number, line in enumerate(read_text(report_path).splitlines(), 1):
        if not DRC_LINE.fullmatch(line):
            raise FigureError(f"{report_path}:{number}: unexpected line {line!r}")
        if line.startswith("violation type: "):
            count += 1

    logged = ROUTE_COUNT.findall(read_text(log_path))
    if not logged:
        raise FigureError(f"{log_path}: no violation count from the router")
    if int(logged[-1]) != count:
        raise FigureError(
            f"{report_path} lists {count} violations, {log_path} says {logged[-1]}"
        )
    return count


# ---------------------------------------------------------------- timing
def read_corner(path):
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match or match.group(1) not in CORNER_KEYS:
            raise FigureError(f"{path}:{number}: unexpected line {line!r}")
        key, text = match.groups()
        if key in figures:
            raise FigureError(f"{path}:{number}: {key} given twice")
        try:
            value = CORNER_KEYS[key](text)
        except ValueError:
            raise FigureError(f"{path}:{number}: {key} is not a number: {text!r}") from None
        if key.endswith("_ns") and not (math.isfinite(value) and abs(value) < SLACK_LIMIT_NS):
            raise FigureError(f"{path}:{number}: {key} = {text}, no constrained path")
        if key == "antenna_nets" and value < 0:
            raise FigureError(f"{path}:{number}: negative antenna count")
        figures[key] = value

    missing = sorted(set(CORNER_KEYS) - set(figures))
    if missing:
        raise FigureError(f"{path}: missing {', '.join(missing)}")
    return figures


def worst(corners, key, pick):
    name = pick(corners, key=lambda corner: corners[corner][key])
    return corners[name][key], name


# ---------------------------------------------------------------- figures
# violations counts the router's DRC markers after its last iteration and the
# nets that break the antenna rule on the final layout.
def figures(drc_report, route_log, corner_paths):
    if not corner_paths:
        raise FigureError("no corner files")
    corners = {}
    for path in corner_paths:
        name = Path(path).stem
        if name in corners:
            raise FigureError(f"corner {name} given twice")
        corners[name] = read_corner(path)

    drc = count_drc(drc_report, route_log)
    antenna, antenna_corner = worst(corners, "antenna_nets", max)
    setup, setup_corner = worst(corners, "setup_slack_ns", min)
    hold, hold_corner = worst(corners, "hold_slack_ns", min)

    lines = [
        f"violations = {drc + antenna}",
        f"setup_slack_ns = {setup:.4f}",
        f"hold_slack_ns = {hold:.4f}",
    ]
    notes = [
        f"routing DRC markers {drc}, antenna nets {antenna} ({antenna_corner})",
        f"worst setup at {setup_corner}, worst hold at {hold_corner}",
    ]
    return lines, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="detailed router's log")
    parser.add_argument("corners", nargs="+", help="one file per corner, named CORNER.txt")
    args = parser.parse_args(argv)

    try:
        lines, notes = figures(args.drc, args.route_log, args.corners)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"figures: {note}", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
