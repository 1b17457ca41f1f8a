# ============================================================================
# matching.py  finger-count and centroid check of matched groups
# ============================================================================
"""check_group refuses a matched group that is not in common centroid."""

TOLERANCE = 1e-9


class MatchingError(ValueError):
    """A matched group whose devices differ in count or in centroid."""


def centroids(rows, letters):
    """Mean (column, row) of each letter's units over rows of equal pitch."""
    sums = {letter: [0.0, 0.0, 0] for letter in letters}
    for j, row in enumerate(rows):
        for i, letter in enumerate(row):
            if letter in sums:
                sums[letter][0] += i
                sums[letter][1] += j
                sums[letter][2] += 1
    return {letter: (x / n, y / n, n) for letter, (x, y, n) in sums.items() if n}


def check_group(name, rows, letters, units=None):
    """Fails unless every device of a matched group shares one centroid.

    rows are patterns on a common grid, one letter a finger or unit, and
    letters names the group's devices (other letters are dummies or other
    devices). Without units, each device must have the same count in every
    row. With units, a mapping of letter to count, the group is a ratio
    (a capacitor array) and only the totals are held to it.
    """
    if not rows or len({len(row) for row in rows}) != 1:
        raise MatchingError(f"{name}: rows must be given and of equal length")
    found = centroids(rows, letters)
    missing = [letter for letter in letters if letter not in found]
    if missing:
        raise MatchingError(f"{name}: no unit of {', '.join(missing)}")
    if units is None:
        for j, row in enumerate(rows):
            counts = {letter: row.count(letter) for letter in letters}
            if len(set(counts.values())) != 1:
                raise MatchingError(f"{name}: finger counts differ in row {j}: {counts}")
    else:
        counts = {letter: found[letter][2] for letter in letters}
        if counts != dict(units):
            raise MatchingError(f"{name}: unit counts {counts}, not {dict(units)}")
    first = letters[0]
    for letter in letters[1:]:
        (x0, y0, _), (x1, y1, _) = found[first], found[letter]
        if abs(x0 - x1) > TOLERANCE or abs(y0 - y1) > TOLERANCE:
            raise MatchingError(f"{name}: centroids differ, {first} at ({x0:.2f}, {y0:.2f}) "
                                f"and {letter} at ({x1:.2f}, {y1:.2f}) in finger pitches")
