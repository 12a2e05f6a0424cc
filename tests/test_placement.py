import pytest

from sikra import SikraError
from sikra.placement import BIAS, DUMMY, Placement, centroid_errors, centroids, parse_ratio, place, worst

RATIOS = [f"1:{n}" for n in range(1, 9)] + ["1:2:4:8"]


def errors(placement):
    centre = ((placement.columns - 1) / 2, (len(placement.rows) - 1) / 2)
    return centroid_errors(centroids(placement), placement.groups, centre)


def test_one_to_eight_centroids():
    placement = place(parse_ratio("1:8"))
    assert placement.rows == [
        [DUMMY, 1, 1, BIAS, 1, 1, DUMMY],
        [DUMMY, 1, 1, 0, 1, 1, DUMMY],
    ]
    points = centroids(placement)
    # eight units on columns 1, 2, 4, 5 of rows 0 and 1
    assert points[1] == (3.0, 0.5)
    # bias at (3, 0), branch 0 at (3, 1)
    midpoint = ((points[BIAS][0] + points[0][0]) / 2, (points[BIAS][1] + points[0][1]) / 2)
    assert midpoint == (3.0, 0.5)
    assert errors(placement) == {"1": 0.0, "0+bias": 0.0}


@pytest.mark.parametrize("ratio", RATIOS)
def test_rows_end_in_dummies(ratio):
    for row in place(parse_ratio(ratio), dummies=1).rows:
        assert row[0] == row[-1] == DUMMY
        assert DUMMY not in row[1:-1]
    for row in place(parse_ratio(ratio), dummies=0).rows:
        assert DUMMY not in row


@pytest.mark.parametrize("dummies", [0, 1])
@pytest.mark.parametrize("ratio", RATIOS)
def test_clean_placement_has_no_error(ratio, dummies):
    assert max(errors(place(parse_ratio(ratio), dummies)).values()) == pytest.approx(0)


@pytest.mark.parametrize("judged, expected", [
    ({"a": 0.2, "b": 0.7}, ("b", 0.7)),
    ({"b": 0.7, "a": 0.2}, ("b", 0.7)),
    ({"b": 0.2, "a": 0.7}, ("a", 0.7)),
    ({"a": 0.7, "b": 0.2}, ("a", 0.7)),
])
def test_worst_picks_largest(judged, expected):
    assert worst(judged) == expected


def test_moved_unit_shows_error():
    placement = place(parse_ratio("1:8"))
    # one unit of the eight-unit group moves left into the dummy slot
    rows = [[1, DUMMY, 1, BIAS, 1, 1, DUMMY], list(placement.rows[1])]
    found = errors(Placement(rows=rows, dummies=1, groups=placement.groups))
    assert found == {"1": pytest.approx(0.125), "0+bias": 0.0}
    assert worst(found) == ("1", pytest.approx(0.125))


@pytest.mark.parametrize("ratio", ["1:3:5", "3:5:7", "1:3:3"])
def test_no_common_centroid(ratio):
    with pytest.raises(SikraError, match="no common-centroid placement"):
        place(parse_ratio(ratio))
