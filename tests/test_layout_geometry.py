# Layout geometry tests

from ottswitchsizer.layout_geometry import Rect, bound


def test_bound_takes_extremes_in_either_order():
    first, second = Rect(0, 10, 50, 20), Rect(-5, 0, 30, 40)
    assert bound([first, second]) == bound([second, first]) == Rect(-5, 0, 50, 40)
