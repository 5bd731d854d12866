# Placement tests

from types import SimpleNamespace

import pytest

from ottswitchsizer.layout_devices import Device, device_key
from ottswitchsizer.layout_geometry import LayoutError, Rect
from ottswitchsizer.layout_place import (
    Annealer, Arranger, Piece, Placed, Plan, check_overlaps, cheapest, island_overhead, stack_rows,
)
from ottswitchsizer.layout_rules import BLOCK_LIMIT, FEED_STEP, HEIGHT_COST, ISLAND_NWELL, OVER_COST, ROW_GAP, ROW_STEP


def test_cheapest_plan_in_either_order():
    # Weighted wiring decides among plans within the block limit; a cheaper plan beyond it is passed over
    cheap, dear, wide = Plan("cheap", []), Plan("dear", []), Plan("wide", [])
    for plan, width in ((cheap, 50000), (dear, 50000), (wide, BLOCK_LIMIT + 5)):
        plan.add("metal1", Rect(0, 0, width, 40000))
    cheap.wire("n1", 1000)
    dear.wire("n1", 1005)
    wide.wire("n1", 10)
    for plans in ([cheap, dear, wide], [wide, dear, cheap]):
        assert cheapest(plans).cell == "cheap"
    print("cheapest plan within the block limit:", cheapest([cheap, dear, wide]).cell)


def test_cheapest_falls_back_to_the_smallest_area():
    small, large = Plan("small", []), Plan("large", [])
    small.add("metal1", Rect(0, 0, 80000, 80000))
    large.add("metal1", Rect(0, 0, 80000, 80005))
    large.wire("n1", 1)
    small.wire("n1", 1000)
    assert cheapest([small, large]).cell == "small"
    assert cheapest([large, small]).cell == "small"
    with pytest.raises(LayoutError, match="no plan"):
        cheapest([])
    print("beyond the block limit, the smallest plan:", cheapest([small, large]).cell)


def test_wiring_matches_a_hand_count():
    # mtg weighs 6, a supply 0.05 and an unlisted net 1: 6 * 1000 + 0.05 * 2000 + 500 = 6600 nm
    plan = Plan("count", [])
    plan.wire("mtg", 600)
    plan.wire("mtg", 400)
    plan.wire("vdd", 2000)
    plan.wire("n1", 500)
    assert plan.wiring == pytest.approx(6600)
    print(f"weighted wiring {plan.wiring:g} nm")


@pytest.mark.parametrize("reverse", [False, True])
def test_deep_nwell_keeps_clear_of_every_nwell_in_its_row(reverse):
    # An nfet between a pfet and an island is not enough: the island starts 4100 nm after the pfet's edge
    cells = [Device(name, model, kind, ("d", "g", "s", body), 1000, 150)
             for name, model, kind, body in (("XP", "sky130_fd_pr__pfet_01v8", "pfet", "vdd"),
                                              ("XN", "sky130_fd_pr__nfet_01v8", "nfet", "vss"),
                                              ("XI", "sky130_fd_pr__nfet_01v8", "nfet", "b"))]
    shapes = {device_key(device): SimpleNamespace(outline=Rect(0, 0, 2000, 2000)) for device in cells}
    pieces = [Piece(kind, [device]) for kind, device in zip(("pfet", "nfet", "island"), cells)]
    overhead = island_overhead()
    if reverse:
        lefts = dict((device.name, x) for device, x in Arranger(shapes).row(pieces[::-1])[0])
        assert lefts["XP"] == overhead + 2000 + overhead + ISLAND_NWELL
    else:
        lefts = dict((device.name, x) for device, x in Arranger(shapes).row(pieces)[0])
        assert lefts["XI"] - overhead == 2000 + ISLAND_NWELL
    print("left edges:", lefts)


def test_deep_nwell_keeps_clear_of_nwell_two_rows_away():
    # Channels of 500 nm and a 2000 nm row between would leave the island 3000 nm from the pfet row
    bases, tops = stack_rows([0, 500, 500, 0], [8000, 2000, 2000], [{"island"}, {"nfet"}, {"pfet"}])
    assert tops[0] == 8000 and tops[1] == 8000 + ROW_GAP + 2000
    assert tops[2] - 2000 == 8000 + ISLAND_NWELL
    assert bases == [0, 8000, tops[1], tops[2]]
    print(f"row tops {tops}, channel bottoms {bases}")


class FixedArranger:
    """Devices 1000 nm wide and 2000 nm high, each with its net at 100 nm from its left edge."""

    def row(self, pieces):
        return [(piece.members[0], 1500 * index) for index, piece in enumerate(pieces)], 1500 * len(pieces) - 500

    def height(self, piece):
        return 2000

    def offsets(self, device):
        return [(device.nets[0], 100)]


def test_placement_cost_matches_a_hand_count():
    devices = [Device(name, "sky130_fd_pr__nfet_01v8", "nfet", (net, "g", "s", "vss"), 1000, 150)
               for name, net in (("XA", "n1"), ("XB", "n1"), ("XC", "n2"))]
    pieces = [Piece("nfet", [device]) for device in devices]
    annealer = Annealer(pieces, FixedArranger(), 2500, [])

    # n1 at 100 and 1600 in row 0, n2 at 100 in row 2, an empty row between: widths 2500 and 1000, heights 2000
    rows = [[pieces[0], pieces[1]], [], [pieces[2]]]
    assert annealer.cost(rows) == 1500 + HEIGHT_COST * 4000

    # n1 at 100 in rows 0 and 2 with row 1 skipped: a channel each, two rows spanned, one missing
    rows = [[pieces[0]], [pieces[2]], [pieces[1]]]
    expected = 0 + 0 + 2 * ROW_STEP + FEED_STEP
    assert annealer.cost(rows) == expected + HEIGHT_COST * 6000

    # A row 500 nm over the width costs OVER_COST per nm
    rows = [[pieces[0], pieces[1], pieces[2]]]
    assert annealer.cost(rows) == 1500 + OVER_COST * 1500 + HEIGHT_COST * 2000
    print(f"placement cost of one over-wide row: {annealer.cost(rows):g}")


def test_annealing_repeats_with_its_seed():
    devices = [Device(f"XM{index}", "sky130_fd_pr__nfet_01v8", "nfet", (f"n{index % 3}", "g", "s", "vss"),
                      1000, 150) for index in range(8)]
    pieces = [Piece("nfet", [device]) for device in devices]
    first = Annealer(pieces, FixedArranger(), 4000, []).run(500, 7)
    second = Annealer(pieces, FixedArranger(), 4000, []).run(500, 7)
    assert [[piece.members[0].name for piece in row] for row in first] == \
        [[piece.members[0].name for piece in row] for row in second]
    assert sorted(piece.members[0].name for row in first for piece in row) == sorted(d.name for d in devices)
    print("rows of seed 7:", [[piece.members[0].name for piece in row] for row in first])


# Overlapping devices

def placed(name, kind, x, y):
    """A device with a 2 um by 1 um outline, or a capacitor with a 5 um square one, placed at (x, y)."""
    if kind == "mim":
        device = Device(name, "sky130_fd_pr__cap_mim_m3_1", "mim", ("t", "b"), 5000, 5000)
        return Placed(device, SimpleNamespace(outline=Rect(0, 0, 5000, 5000)), x, y)
    device = Device(name, f"sky130_fd_pr__{kind}_01v8", kind, ("d", "g", "s", "vss"), 1000, 150)
    return Placed(device, SimpleNamespace(outline=Rect(-100, -100, 1900, 900)), x, y)


def plan_of(*devices):
    plan = Plan("overlap", [])
    plan.placed.extend(devices)
    return plan


@pytest.mark.parametrize("kind", ["nfet", "mim"])
def test_overlapping_devices_fail(kind):
    # The second outline starts 5 nm inside the first one
    width = 5000 if kind == "mim" else 2000
    plan = plan_of(placed("XA", kind, 0, 0), placed("XN", "pfet", 0, 20000), placed("XB", kind, width - 5, 300))
    print(f"checking two {kind} outlines that share a 5 nm strip")
    with pytest.raises(LayoutError, match="devices XA and XB overlap") as error:
        check_overlaps(plan)
    print(f"refused: {error.value}")


def test_every_overlapping_pair_is_counted():
    plan = plan_of(*(placed(name, "nfet", 100 * index, 0) for index, name in enumerate(("XA", "XB", "XC"))))
    with pytest.raises(LayoutError, match=r"devices XA and XB overlap .*, and 2 more pairs overlap$") as error:
        check_overlaps(plan)
    print(f"refused: {error.value}")


def test_neighbours_and_a_capacitor_over_a_transistor_pass():
    # Outlines that meet at an edge share no area; a capacitor over a transistor shares no layer with it
    plan = plan_of(placed("XA", "nfet", 0, 0), placed("XB", "nfet", 2000, 0), placed("XC", "mim", 500, -2000))
    check_overlaps(plan)
    print(f"{len(plan.placed)} devices pass: two transistors side by side, a capacitor over both")
