# ---------------------------------------------------------------------------
# tests/test_inductance.py   partial inductance against closed forms
# ---------------------------------------------------------------------------

import math

import pytest

from dicke import inductance
from dicke.inductance import Bar

MU0 = 4e-7 * math.pi


def test_long_bar_matches_rosa():
    # Rosa's formula for a bar of square section, l much longer than its side
    length, side = 1000.0, 1.0
    bar = Bar(0, side, 0, side, 0, length)
    expected = MU0 / (2 * math.pi) * length * 1e-6 * (math.log(2 * length / (2 * side)) + 0.5 + 0.2235 * 2 * side / length)
    assert inductance.self_inductance(bar) == pytest.approx(expected, rel=1e-3)


def test_thin_parallel_bars_match_filaments():
    length, distance = 100.0, 10.0
    first = Bar(0, 0.1, 0, 0.1, 0, length)
    second = Bar(distance, distance + 0.1, 0, 0.1, 0, length)
    ratio = length / distance
    expected = MU0 / (2 * math.pi) * 1e-6 * (length * math.log(ratio + math.sqrt(1 + ratio ** 2))
                                             - math.sqrt(length ** 2 + distance ** 2) + distance)
    assert inductance.mutual(first, second) == pytest.approx(expected, rel=1e-3)
    assert inductance.mutual(second, first) == pytest.approx(expected, rel=1e-3)


def test_bars_at_right_angles_do_not_couple():
    assert inductance.mutual(Bar(0, 1, 0, 1, 0, 10), Bar(0, 10, 2, 3, 0, 1, "x")) == 0.0


def test_strip_over_ground_matches_wire_over_plane():
    # a long square bar at height h over a plane: ln(2h / r) with r the
    # geometric mean distance of a square, 0.4470 of its side
    side, height, length = 1.0, 5.0, 2000.0
    bar = Bar(0, length, 0, side, height - side / 2, height + side / 2, "x")
    expected = MU0 / (2 * math.pi) * 1e-6 * math.log(2 * height / (0.4470 * side))
    assert inductance.strip_per_length(bar, 0.0) == pytest.approx(expected, rel=0.02)


def test_tiled_bar_equals_solid_bar():
    tiles = [Bar(i * 0.25, (i + 1) * 0.25, j * 0.25, (j + 1) * 0.25, 0, 5) for i in range(4) for j in range(4)]
    assert inductance.group_self(tiles) == pytest.approx(inductance.self_inductance(Bar(0, 1, 0, 1, 0, 5)), rel=1e-6)


def test_via_array_between_post_and_fuller_array():
    # 6 x 6 vias of 0.19 um at 0.48 um pitch: under one via, over vias of twice the side on the same centres
    def array(side):
        return [Bar(i * 0.48 - side / 2, i * 0.48 + side / 2, j * 0.48 - side / 2, j * 0.48 + side / 2, 0, 0.54)
                for i in range(6) for j in range(6)]

    vias = array(0.19)
    value = inductance.group_self(vias)
    assert inductance.group_self(array(0.38)) < value < inductance.self_inductance(vias[0])
    # binned sum equals the plain double sum
    plain = sum(inductance.mutual(p, q) for p in vias for q in vias) / len(vias) ** 2
    assert value == pytest.approx(plain, rel=1e-9)


def test_two_far_vias_share_their_current():
    # equal halves of the current: (L + M) / 2, M from two filaments 50 um apart
    length, distance = 0.54, 50.0
    vias = [Bar(0, 0.19, 0, 0.19, 0, length), Bar(distance, distance + 0.19, 0, 0.19, 0, length)]
    ratio = length / distance
    coupling = MU0 / (2 * math.pi) * 1e-6 * (length * math.log(ratio + math.sqrt(1 + ratio ** 2))
                                             - math.sqrt(length ** 2 + distance ** 2) + distance)
    expected = (inductance.self_inductance(vias[0]) + coupling) / 2
    assert inductance.group_self(vias) == pytest.approx(expected, rel=1e-3)


def test_post_over_plane_is_half_its_doubled_bar():
    post = [Bar(0, 1, 0, 1, 0, 5)]
    total, _ = inductance.stack_inductance([post], 0.0)
    assert total == pytest.approx(inductance.self_inductance(Bar(0, 1, 0, 1, -5, 5)) / 2, rel=1e-6)


def test_fed_strip():
    assert inductance.fed_strip(1e-13, 12.0, 2.0) == pytest.approx(1e-13 * 2.0)


@pytest.mark.parametrize("dimensions", [
    (0, 1, 0, 1, 0, None),
    (0, 1, 0, float("nan"), 0, 1),
    (0, 1, 0, 1, 2, 2),
    (0, "1", 0, 1, 0, 1),
])
def test_missing_dimension_raises(dimensions):
    with pytest.raises(ValueError):
        Bar(*dimensions)


def test_empty_group_and_buried_conductor_raise():
    with pytest.raises(ValueError):
        inductance.group_self([])
    with pytest.raises(ValueError):
        inductance.stack_inductance([[Bar(0, 1, 0, 1, -1, 1)]], 0.0)
