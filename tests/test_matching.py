# ============================================================================
# test_matching.py  tests of the matched-group check of the layout
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from matching import MatchingError, centroids, check_group  # noqa: E402


def test_drawn_groups_pass():
    check_group("quad", ("BBBBAAAAAAAABBBB", "AAAABBBBBBBBAAAA"), "AB")
    check_group("sinks", ("AABBBBAA",), "AB")
    check_group("array", ("DDDDD", "DGGGD", "DGFGD", "DGGGD", "DDDDD"), "FG",
                units={"F": 1, "G": 8})


def test_centroid_known_answer():
    found = centroids(("ABBA", "BAAB"), "AB")
    assert found["A"] == (1.5, 0.5, 4)
    assert centroids(("AABB",), "AB")["B"] == (2.5, 0.0, 2)


def test_equal_counts_with_split_centroids_fail():
    with pytest.raises(MatchingError, match="centroids differ"):
        check_group("quad", ("BBBBAAAAAAAABBBB", "AAAAAAAABBBBBBBB"), "AB")
    with pytest.raises(MatchingError, match="centroids differ"):
        check_group("quad", ("BBBBAAAAAAAABBBB", "AAAAAAAABBBBBBBB"), "BA")


def test_rows_of_equal_centroid_but_unequal_counts_fail():
    with pytest.raises(MatchingError, match="finger counts differ"):
        check_group("pair", ("ABA", "BAB"), "AB")


def test_array_off_centre_or_short_fails():
    with pytest.raises(MatchingError, match="centroids differ"):
        check_group("array", ("DDDDD", "DGGGD", "DGGFD", "DGGGD", "DDDDD"), "FG",
                    units={"F": 1, "G": 8})
    with pytest.raises(MatchingError, match="unit counts"):
        check_group("array", ("DDDDD", "DGGGD", "DGFGD", "DGGDD", "DDDDD"), "FG",
                    units={"F": 1, "G": 8})


def test_garbled_groups_fail():
    with pytest.raises(MatchingError):
        check_group("empty", (), "AB")
    with pytest.raises(MatchingError):
        check_group("ragged", ("AB", "ABBA"), "AB")
    with pytest.raises(MatchingError, match="no unit"):
        check_group("one device", ("AAAA",), "AB")
