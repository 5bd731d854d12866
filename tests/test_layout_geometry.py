# Layout geometry tests

import pytest

from ottswitchsizer.layout_geometry import Rect, bound, centred, separated


def test_bound_takes_extremes_in_either_order():
    first, second = Rect(0, 10, 50, 20), Rect(-5, 0, 30, 40)
    assert bound([first, second]) == bound([second, first]) == Rect(-5, 0, 50, 40)
    assert bound([]) is None
    print("bound of two rectangles:", bound([first, second]))


def test_moved_grown_and_centred_rectangles():
    rect = Rect(0, 0, 100, 50)
    assert rect.moved(10, -5) == Rect(10, -5, 110, 45)
    assert rect.grown(5) == Rect(-5, -5, 105, 55) and rect.grown(-5).width == 90
    assert (rect.cx, rect.cy, rect.width, rect.height) == (50, 25, 100, 50)

    # An odd size puts the extra nanometre above and to the right of the centre
    assert centred(0, 0, 5, 4) == Rect(-2, -2, 3, 2)
    print("moved, grown and centred rectangles match a hand count")


@pytest.mark.parametrize("gap, touches, overlaps", [(-5, True, True), (0, True, False), (5, False, False)])
def test_touching_overlapping_and_separated(gap, touches, overlaps):
    first, second = Rect(0, 0, 100, 100), Rect(100 + gap, 20, 200, 80)
    assert first.touches(second) is second.touches(first) is touches
    assert first.overlaps(second) is second.overlaps(first) is overlaps
    space = max(gap, 0)
    assert separated(first, second, space) is (gap >= 0)
    assert separated(first, second, space + 1) is False
    print(f"gap {gap} nm: touches {touches}, overlaps {overlaps}")
