# Capacitor site tests

import pytest

from ottswitchsizer.layout_build import Builder
from ottswitchsizer.layout_capacitors import CapSite, clear_of, star_vias, strapped_capacitors
from ottswitchsizer.layout_devices import Device, MimShape
from ottswitchsizer.layout_geometry import Rect
from ottswitchsizer.layout_route import Track
from ottswitchsizer.layout_rules import LANDING_M3, STRAP_W, TAB_OVERLAP, WIDE_SPINE_W


def site(dx, dy, top, bottom, plate_right=5200):
    """A 5 um capacitor at (dx, dy) with its landings at (x, y) for the top and bottom plate."""
    capm = Rect(0, 0, 5000, 5000)
    plate = Rect(-200, -200, plate_right, 5200)
    shape = MimShape("cap", plate, plate, plate, capm, capm.grown(-40), Rect(5100, -100, 5150, 5100))
    device = Device("XC", "sky130_fd_pr__cap_mim_m3_1", "mim", ("t", "b"), 5000, 5000)
    tracks = [Track(net, 1, y, 260, x, x) for net, (x, y) in (("t", top), ("b", bottom))]
    return CapSite(device, shape, dx, dy, (top[0], tracks[0]), (bottom[0], tracks[1]), 0.0)


@pytest.mark.parametrize("pad_left, clear", [(6340, True), (6335, False)])
def test_landing_keeps_off_another_mim_layer(pad_left, clear):
    # Unrelated metal3 keeps 1.34 um from a MIM cap: 5000 + 1340 = 6340 nm
    first = site(0, 0, (1000, -3000), (3000, -3000))
    second = site(6900, 3000, (pad_left + LANDING_M3 // 2, 1000), (11000, -3000))
    assert clear_of(second, [first]) is clear
    assert clear_of(first, [second]) is clear
    print(f"landing from {pad_left} nm: clear {clear}")


@pytest.mark.parametrize("pad_left, clear", [(7200, True), (7195, False)])
def test_landing_keeps_off_another_plate(pad_left, clear):
    # A plate may reach further than the keep-out round its MIM layer. Plates are wider than 3 um, so the
    # spacing is the wide-metal one (met3.3d): 6800 + 400 nm
    first = site(0, 0, (1000, -3000), (3000, -3000), plate_right=6800)
    second = site(8500, 3000, (pad_left + LANDING_M3 // 2, 1000), (12600, -3000))
    assert clear_of(second, [first]) is clear
    assert clear_of(first, [second]) is clear
    print(f"landing from {pad_left} nm: clear {clear}")


def strapped(strap_y, landing):
    """A 5 um capacitor at (0, 0) whose bottom plate is strapped at strap_y, with its top landing at landing."""
    first = site(0, 0, landing, (3000, -3000))
    first.bottom, first.strap = None, Rect(-6000, strap_y, -100, strap_y + STRAP_W)
    return first


@pytest.mark.parametrize("pad_bottom, clear", [(2400, True), (2395, False)])
def test_landing_keeps_off_another_capacitors_strap(pad_bottom, clear):
    # The strap joins the plate, so it keeps the wide-metal spacing too: 0 + 2000 + 400 nm
    first = strapped(0, (1000, -3000))
    second = site(-3500, 7000, (-3000, pad_bottom + LANDING_M3 // 2), (-1000, 14000))
    assert clear_of(second, [first]) is clear
    assert clear_of(first, [second]) is clear
    print(f"landing from {pad_bottom} nm: clear {clear}")


def strap_builder():
    builder = Builder("count", [], [], {})
    builder.spines["vss"] = Rect(0, -20000, WIDE_SPINE_W, 20000)
    return builder


def cap_shape(capm_left):
    """A 5 um MIM layer from capm_left, in a plate 40 nm larger on every side."""
    capm = Rect(capm_left, 0, capm_left + 5000, 5000)
    return MimShape("cap", capm.grown(40), capm.grown(40), capm.grown(40), capm, capm, capm)


@pytest.mark.parametrize("capm_left, count", [(1240, 3), (1235, 0)])
def test_star_vias_keep_off_the_capacitor(capm_left, count):
    # The via2 array ends 60 nm inside the 1200 nm spine, and via2 keeps 100 nm from the MIM layer (capm.8)
    builder = strap_builder()
    track = Track("out", 1, -10000, 500, 0, 0)
    straps = builder.straps(cap_shape(capm_left), 0, 0, builder.spines["vss"], (3000, track))
    assert len(straps) == count
    for strap in straps:
        assert star_vias(builder.spines["vss"], strap).x2 == 1140
    print(f"MIM layer from {capm_left} nm: {len(straps)} straps")


@pytest.mark.parametrize("landing_top, heights", [(-440, [-40, 1500, 3040]), (-435, [1500, 3040])])
def test_strap_keeps_off_its_own_landing(landing_top, heights):
    # Straps lie at the plate's foot, middle and head (plate from -40 to 5040 nm, 2000 nm straps). The
    # foot one needs 400 nm to the 500 nm landing of the top plate's net under the plate.
    builder = strap_builder()
    track = Track("out", 1, landing_top - LANDING_M3 // 2, 500, 0, 0)
    straps = builder.straps(cap_shape(3000), 0, 0, builder.spines["vss"], (2000, track))
    assert [strap.y1 for strap in straps] == heights
    assert {(strap.x1, strap.x2) for strap in straps} == {(0, 2960 + TAB_OVERLAP)}
    print(f"landing top at {landing_top} nm: straps at {[strap.y1 for strap in straps]}")


def test_strap_reaches_a_plate_left_of_the_spine():
    builder = strap_builder()
    track = Track("out", 1, -10000, 500, 0, 0)
    straps = builder.straps(cap_shape(-8000), 0, 0, builder.spines["vss"], (-6000, track))
    assert {(strap.x1, strap.x2) for strap in straps} == {(-2960 - TAB_OVERLAP, WIDE_SPINE_W)}
    print("strap to a plate left of the spine:", straps[0])


@pytest.mark.parametrize("order", [1, -1])
def test_largest_capacitor_on_a_supply_gets_the_strap(order):
    caps = [Device(name, "sky130_fd_pr__cap_mim_m3_1", "mim", nets, size, size)
            for name, nets, size in (("XCa", ("out", "vss"), 5000), ("XCb", ("hold", "vss"), 5005),
                                     ("XCc", ("t", "b"), 20000))]
    spines = {"vss": Rect(0, 0, 1200, 1000), "vdd": Rect(1360, 0, 2560, 1000)}
    assert strapped_capacitors(caps[::order], spines) == {"XCb"}
    assert strapped_capacitors(caps[::order], {}) == set()
    print("strapped:", strapped_capacitors(caps[::order], spines))
