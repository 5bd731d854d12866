# Routing channel tests

import pytest

from ottswitchsizer.layout_geometry import LayoutError
from ottswitchsizer.layout_route import Entry, Terminal, assign_tracks, check_stubs, free_columns, nearest
from ottswitchsizer.layout_rules import SHORT_TRACK


def terminal(net, x, row=0):
    return Terminal(net, x, 0, 0, "stripe", row)


def test_stubs_at_spacing_limit():
    # A 260 nm stub needs 140 nm to the next one of another net: centres 400 nm apart
    apart = [terminal("a", 0), terminal("b", 400)]
    check_stubs(apart)
    check_stubs(apart[::-1])
    close = [terminal("a", 0), terminal("b", 395)]
    for pins in (close, close[::-1]):
        with pytest.raises(LayoutError, match="closer than 400 nm"):
            check_stubs(pins)
    check_stubs([terminal("a", 0), terminal("a", 200)])
    print("stubs 400 nm apart pass, 395 nm apart fail")


def entry(net, below=(), above=()):
    xs = list(below) + list(above)
    return Entry(net, min(xs), max(max(xs), min(xs) + SHORT_TRACK),
                 [terminal(net, x) for x in below], [terminal(net, x) for x in above])


def track_of(tracks, entries, x, side):
    """Index of the track whose part has a pin at x on one side."""
    for index, members in enumerate(tracks):
        for key in members:
            if any(pin.x == x for pin in getattr(entries[key], side)):
                return index
    raise AssertionError(f"no part with a pin at {x}")


@pytest.mark.parametrize("order", ["ab", "ba"])
@pytest.mark.parametrize("column, a_lower", [(-395, True), (-400, False)])
def test_pin_from_below_lies_under_pin_from_above_in_its_column(order, column, a_lower):
    # a is reached mostly from above and b from below, so b would take the lower track, unless a's stub
    # from below at 0 shares a column with b's stub from above: 260 nm stubs need their centres 400 nm apart
    parts = {"a": entry("a", below=[0], above=[5000, 6000]), "b": entry("b", below=[10000, 11000], above=[column])}
    entries = {key: parts[key] for key in order}
    tracks = assign_tracks(entries, set())
    assert (track_of(tracks, entries, 0, "below") < track_of(tracks, entries, column, "above")) is a_lower
    print(f"order {order}, column {column}: tracks {tracks}")


def test_cycle_is_broken_with_a_jog():
    # a must lie under b at columns 0 and 300, and over it at 2000 and 2300; a free column lies between
    entries = {"a": entry("a", below=[0], above=[2000]), "b": entry("b", below=[2300], above=[300])}
    tracks = assign_tracks(entries, set())
    assert sorted(key for members in tracks for key in members) == ["a<", "a>", "b"]
    low, high = track_of(tracks, entries, 0, "below"), track_of(tracks, entries, 2000, "above")
    middle = [index for index, members in enumerate(tracks) if "b" in members][0]
    assert low < middle < high
    jog = entries["a<"].jogs
    assert jog == entries["a>"].jogs and len(jog) == 1 and 300 + 400 <= jog[0] <= 2000 - 400
    print(f"tracks {tracks}, jog at {jog[0]} nm")


def test_cycle_without_free_column_fails():
    entries = {"a": entry("a", below=[0], above=[500]), "b": entry("b", below=[750], above=[250])}
    with pytest.raises(LayoutError, match="no jog breaks"):
        assign_tracks(entries, set())
    print("a cycle without a free column is refused")


def test_rail_below_another_net_fails():
    entries = {"vss": entry("vss", above=[0]), "a": entry("a", below=[100])}
    with pytest.raises(LayoutError, match="lowest track"):
        assign_tracks(entries, set(), ["vss"])
    print("a rail that can't be lowest is refused")


def test_free_columns_and_nearest_in_either_order():
    assert free_columns(0, 1000, [(250, 400), (200, 300)]) == [(0, 199), (401, 1000)]
    assert free_columns(0, 1000, [(-50, 1200)]) == []
    free = [(0, 100), (900, 1000)]
    assert nearest(free, 480, 480) == (100, 380)
    assert nearest(free[::-1], 480, 480) == (100, 380)
    assert nearest(free, 520, 520) == (900, 380)
    assert nearest(free, 50, 950) == (50, 0)
    assert nearest([], 0, 0) is None
    print("free columns and nearest points match a hand count")
