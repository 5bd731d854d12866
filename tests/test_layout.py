# Layout generator tests

import json
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from ottswitchsizer import layout, parasitics
from ottswitchsizer.layout import LayoutError, Rect

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "layout_small.spice"
SMALL_RECORD = CASES / "layout_small.json"
PORTS = ["in", "out", "clk", "vdd", "vss"]

# Per-finger width is W / nf, as the kit's generator draws one finger at a time
SMALL_DEVICES = {
    "XMn": ("sky130_fd_pr__nfet_01v8", {"w": "1", "l": "0.15", "nf": "2"}),
    "XMp": ("sky130_fd_pr__pfet_01v8", {"w": "1", "l": "0.15", "nf": "1"}),
    "XMs": ("sky130_fd_pr__nfet_01v8", {"w": "1.5", "l": "0.5", "nf": "2"}),
    "XC": ("sky130_fd_pr__cap_mim_m3_1", {"w": "5", "l": "5"}),
}


def gencell_lines(script):
    found = {}
    for model, name, args in re.findall(r"^magic::gencell sky130::(\S+) (\S+) (.*)$", script, re.M):
        words = args.split()
        found[name] = (model, dict(zip(words[::2], words[1::2])))
    return found


@pytest.fixture(scope="module")
def small_script(tmp_path_factory):
    # Runs Magic once, for about a second, to read the generators' geometry
    report = layout.make_layout(SMALL, tmp_path_factory.mktemp("script"), run=False)
    return Path(report["script"]).read_text()


@pytest.fixture(scope="module")
def small_build(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    return build, layout.make_layout(SMALL, build, budget={"clkb": 1.0, "out": 1000.0})


# Netlist

def test_reads_ports_and_sizes():
    cell, ports, devices = layout.read_netlist(SMALL)
    assert cell == "layout_small"
    assert ports == PORTS
    sizes = {device.name: (device.w, device.l, device.nf) for device in devices}
    assert sizes == {"XMn": (2000, 150, 2), "XMp": (1000, 150, 1), "XMs": (3000, 500, 2), "XC": (5000, 5000, 1)}
    assert [device.nets for device in devices if device.name == "XC"] == [("out", "vss")]


@pytest.mark.parametrize("case, message", [
    ("layout_unknown_model.spice", "nokit_fet"),
    ("layout_ideal.spice", "R1 is not an instance of a kit device"),
    ("layout_garbled.spice", "W=one is not a number"),
    ("layout_open_port.spice", "port en connects to no device"),
    ("layout_unended.spice", "no complete .subckt"),
    ("layout_finger_rounding.spice", "not within 0.5 %"),
    ("layout_finger_narrow.spice", "finger of 415 nm"),
    ("layout_length_short.spice", "by 145 nm"),
    ("layout_odd_name.spice", "'XM[1]' is not a plain identifier"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(LayoutError, match=re.escape(message)):
        layout.read_netlist(CASES / case)


def test_sizes_just_within_limits_pass():
    devices = {device.name: device for device in layout.read_netlist(CASES / "layout_limits_within.spice")[2]}
    assert "w 0.5 l 0.15 nf 2 " in layout.gencell_args(devices["XMa"])
    assert "w 0.42 l 0.15 nf 2 " in layout.gencell_args(devices["XMb"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LayoutError, match="absent.spice"):
        layout.read_netlist(tmp_path / "absent.spice")


# Command line

def test_command_writes_the_script(tmp_path, capsys):
    code = layout.main([str(SMALL_RECORD), "--netlist", str(SMALL), "--build", str(tmp_path), "--script-only"])
    assert code == 0
    assert (tmp_path / "layout" / "layout_small.tcl").is_file()
    assert "Magic was not run" in capsys.readouterr().out


def test_unknown_model_exits_non_zero(tmp_path, capsys):
    code = layout.main([str(SMALL_RECORD), "--netlist", str(CASES / "layout_unknown_model.spice"), "--build", str(tmp_path)])
    assert code == 1
    assert "nokit_fet" in capsys.readouterr().err


def test_missing_design_record_exits_non_zero(tmp_path, capsys):
    assert layout.main([str(tmp_path / "absent.json"), "--build", str(tmp_path)]) == 1
    assert "absent.json" in capsys.readouterr().err


def test_design_record_without_cell_exits_non_zero(tmp_path, capsys):
    record = tmp_path / "record.json"
    record.write_text(json.dumps({"devices": {}}))
    assert layout.main([str(record), "--netlist", str(SMALL), "--build", str(tmp_path)]) == 1
    assert "names no cell" in capsys.readouterr().err


def test_record_naming_another_cell_exits_non_zero(tmp_path, capsys):
    record = tmp_path / "record.json"
    record.write_text(json.dumps({"cell": "bsw_other"}))
    assert layout.main([str(record), "--netlist", str(SMALL), "--build", str(tmp_path)]) == 1
    assert "holds layout_small" in capsys.readouterr().err


# Script

def test_script_places_every_device_with_its_sizes(small_script):
    found = gencell_lines(small_script)
    assert set(found) == set(SMALL_DEVICES)
    for name, (model, sizes) in SMALL_DEVICES.items():
        assert found[name][0] == model
        assert {key: found[name][1].get(key) for key in sizes} == sizes


def test_script_labels_every_port_in_order(small_script):
    labels = re.findall(r"label (\S+) c (metal[23]); port make (\d+)$", small_script, re.M)
    assert [(port, index) for port, _, index in labels] == [(port, str(index)) for index, port in enumerate(PORTS, 1)]

    # The capacitor's ground return is labelled where its strap meets the spine, on metal3
    assert [layer for port, layer, _ in labels if port == "vss"] == ["metal3"]
    assert {layer for port, layer, _ in labels if port != "vss"} == {"metal2"}


def test_script_puts_the_switch_in_one_island(small_script):
    assert small_script.count("paint dnwell") == 1
    assert small_script.count("sky130::guard_ring") == 1


def test_script_adds_a_gate_contact_over_each_finger(small_script):
    # The kit contacts XMn's two fingers at alternate ends, so its bar gets one more contact; XMs, at L = 0.5 um,
    # has one over each finger already
    assert len(re.findall(r"^box values .*; paint polycont$", small_script, re.M)) == 1


def test_script_names_its_generator(small_script):
    assert small_script.splitlines()[1].startswith("# Generated by ottswitchsizer.layout from layout_small.spice")


# Helpers that pick a least or greatest

def test_bound_takes_extremes_in_either_order():
    first, second = Rect(0, 10, 50, 20), Rect(-5, 0, 30, 40)
    assert layout.bound([first, second]) == layout.bound([second, first]) == Rect(-5, 0, 50, 40)


def test_cheapest_plan_in_either_order():
    # Weighted wiring decides among plans within the block limit; a cheaper plan beyond it is passed over
    cheap, dear, wide = layout.Plan("cheap", []), layout.Plan("dear", []), layout.Plan("wide", [])
    for plan, width in ((cheap, 50000), (dear, 50000), (wide, layout.BLOCK_LIMIT + 5)):
        plan.add("metal1", Rect(0, 0, width, 40000))
    cheap.wire("n1", 1000)
    dear.wire("n1", 1005)
    wide.wire("n1", 10)
    for plans in ([cheap, dear, wide], [wide, dear, cheap]):
        assert layout.cheapest(plans).cell == "cheap"


def test_cheapest_falls_back_to_the_smallest_area():
    small, large = layout.Plan("small", []), layout.Plan("large", [])
    small.add("metal1", Rect(0, 0, 80000, 80000))
    large.add("metal1", Rect(0, 0, 80000, 80005))
    large.wire("n1", 1)
    small.wire("n1", 1000)
    assert layout.cheapest([small, large]).cell == "small"
    assert layout.cheapest([large, small]).cell == "small"
    with pytest.raises(LayoutError, match="no plan"):
        layout.cheapest([])


def test_wiring_matches_a_hand_count():
    # mtg weighs 6, a supply 0.05 and an unlisted net 1: 6 * 1000 + 0.05 * 2000 + 500 = 6600 nm
    plan = layout.Plan("count", [])
    plan.wire("mtg", 600)
    plan.wire("mtg", 400)
    plan.wire("vdd", 2000)
    plan.wire("n1", 500)
    assert plan.wiring == pytest.approx(6600)


def terminal(net, x, row=0):
    return layout.Terminal(net, x, 0, 0, "stripe", row)


def test_stubs_at_spacing_limit():
    # A 260 nm stub needs 140 nm to the next one of another net: centres 400 nm apart
    apart = [terminal("a", 0), terminal("b", 400)]
    layout.check_stubs(apart)
    layout.check_stubs(apart[::-1])
    close = [terminal("a", 0), terminal("b", 395)]
    for pins in (close, close[::-1]):
        with pytest.raises(LayoutError, match="closer than 400 nm"):
            layout.check_stubs(pins)
    layout.check_stubs([terminal("a", 0), terminal("a", 200)])


# Channels

def entry(net, below=(), above=()):
    xs = list(below) + list(above)
    return layout.Entry(net, min(xs), max(max(xs), min(xs) + layout.SHORT_TRACK),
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
    tracks = layout.assign_tracks(entries, set())
    assert (track_of(tracks, entries, 0, "below") < track_of(tracks, entries, column, "above")) is a_lower


def test_cycle_is_broken_with_a_jog():
    # a must lie under b at columns 0 and 300, and over it at 2000 and 2300; a free column lies between
    entries = {"a": entry("a", below=[0], above=[2000]), "b": entry("b", below=[2300], above=[300])}
    tracks = layout.assign_tracks(entries, set())
    assert sorted(key for members in tracks for key in members) == ["a<", "a>", "b"]
    low, high = track_of(tracks, entries, 0, "below"), track_of(tracks, entries, 2000, "above")
    middle = [index for index, members in enumerate(tracks) if "b" in members][0]
    assert low < middle < high
    jog = entries["a<"].jogs
    assert jog == entries["a>"].jogs and len(jog) == 1 and 300 + 400 <= jog[0] <= 2000 - 400


def test_cycle_without_free_column_fails():
    entries = {"a": entry("a", below=[0], above=[500]), "b": entry("b", below=[750], above=[250])}
    with pytest.raises(LayoutError, match="no jog breaks"):
        layout.assign_tracks(entries, set())


def test_rail_below_another_net_fails():
    entries = {"vss": entry("vss", above=[0]), "a": entry("a", below=[100])}
    with pytest.raises(LayoutError, match="lowest track"):
        layout.assign_tracks(entries, set(), ["vss"])


@pytest.mark.parametrize("columns, vias, bars", [
    ([0, 300, 1000], [0, 1000], [(0, 300)]),
    ([0, 320], [0, 320], [(0, 320)]),
    ([0, 400], [0, 400], []),
])
def test_close_stubs_of_one_net_share_a_pad(columns, vias, bars):
    # Vias need 60 nm between their 260 nm pads, metal2 needs 140 nm
    builder = layout.Builder("count", [], [], {})
    builder.track_vias("n1", columns, 0)
    assert [rect.cx for layer, rect in builder.plan.paint if layer == "via1"] == vias
    assert [(rect.x1, rect.x2) for layer, rect in builder.plan.paint if layer == "metal2"] == bars


def test_free_columns_and_nearest_in_either_order():
    assert layout.free_columns(0, 1000, [(250, 400), (200, 300)]) == [(0, 199), (401, 1000)]
    assert layout.free_columns(0, 1000, [(-50, 1200)]) == []
    free = [(0, 100), (900, 1000)]
    assert layout.nearest(free, 480, 480) == (100, 380)
    assert layout.nearest(free[::-1], 480, 480) == (100, 380)
    assert layout.nearest(free, 520, 520) == (900, 380)
    assert layout.nearest(free, 50, 950) == (50, 0)
    assert layout.nearest([], 0, 0) is None


@pytest.mark.parametrize("shared, joined", [
    (1000, [(0, 2000, 0, 2000), (2300, 4300, -1000, 1000), (4600, 6600, -1000, 1000), (2000, 2300, 0, 1000),
            (4300, 4600, -1000, 1000)]),
    (840, [(0, 2000, 0, 2000), (2300, 4300, -1160, 840), (4600, 6600, -1160, 840), (2000, 2300, 0, 840),
           (4300, 4600, -1160, 840)]),
    (835, [(0, 6600, -1165, 2000)]),
])
def test_joined_wells_fill_the_gaps(shared, joined):
    # Neighbours sharing less than the 840 nm minimum well width put the whole run in one box
    wells = [Rect(0, 0, 2000, 2000), Rect(2300, shared - 2000, 4300, shared), Rect(4600, shared - 2000, 6600, shared)]
    assert [(rect.x1, rect.x2, rect.y1, rect.y2) for rect in layout.joined_wells(wells)] == joined


@pytest.mark.parametrize("reverse", [False, True])
def test_deep_nwell_keeps_clear_of_every_nwell_in_its_row(reverse):
    # An nfet between a pfet and an island is not enough: the island starts 4100 nm after the pfet's edge
    cells = [layout.Device(name, model, kind, ("d", "g", "s", body), 1000, 150)
             for name, model, kind, body in (("XP", "sky130_fd_pr__pfet_01v8", "pfet", "vdd"),
                                              ("XN", "sky130_fd_pr__nfet_01v8", "nfet", "vss"),
                                              ("XI", "sky130_fd_pr__nfet_01v8", "nfet", "b"))]
    shapes = {layout.device_key(device): SimpleNamespace(outline=Rect(0, 0, 2000, 2000)) for device in cells}
    pieces = [layout.Piece(kind, [device]) for kind, device in zip(("pfet", "nfet", "island"), cells)]
    overhead = layout.island_overhead()
    if reverse:
        lefts = dict((device.name, x) for device, x in layout.Arranger(shapes).row(pieces[::-1])[0])
        assert lefts["XP"] == overhead + 2000 + overhead + layout.ISLAND_NWELL
    else:
        lefts = dict((device.name, x) for device, x in layout.Arranger(shapes).row(pieces)[0])
        assert lefts["XI"] - overhead == 2000 + layout.ISLAND_NWELL


def test_deep_nwell_keeps_clear_of_nwell_two_rows_away():
    # Channels of 500 nm and a 2000 nm row between would leave the island 3000 nm from the pfet row
    bases, tops = layout.stack_rows([0, 500, 500, 0], [8000, 2000, 2000], [{"island"}, {"nfet"}, {"pfet"}])
    assert tops[0] == 8000 and tops[1] == 8000 + layout.ROW_GAP + 2000
    assert tops[2] - 2000 == 8000 + layout.ISLAND_NWELL
    assert bases == [0, 8000, tops[1], tops[2]]


def test_gate_contact_side_of_the_generated_cells():
    device = layout.Device("XM1", "sky130_fd_pr__nfet_01v8", "nfet", ("d", "g", "s", "vss"), 1000, 150, 1)
    assert "topc 1 botc 0" in layout.gencell_args(device)
    assert "topc 0 botc 1" in layout.gencell_args(device, low=True)
    device.nf = 2
    assert "topc 1 botc 1" in layout.gencell_args(device) == layout.gencell_args(device, low=True)


# Capacitors

def site(dx, dy, top, bottom, plate_right=5200):
    """A 5 um capacitor at (dx, dy) with its landings at (x, y) for the top and bottom plate."""
    capm = Rect(0, 0, 5000, 5000)
    plate = Rect(-200, -200, plate_right, 5200)
    shape = layout.MimShape("cap", plate, plate, plate, capm, capm.grown(-40), Rect(5100, -100, 5150, 5100))
    device = layout.Device("XC", "sky130_fd_pr__cap_mim_m3_1", "mim", ("t", "b"), 5000, 5000)
    tracks = [layout.Track(net, 1, y, 260, x, x) for net, (x, y) in (("t", top), ("b", bottom))]
    return layout.CapSite(device, shape, dx, dy, (top[0], tracks[0]), (bottom[0], tracks[1]), 0.0)


@pytest.mark.parametrize("pad_left, clear", [(6340, True), (6335, False)])
def test_landing_keeps_off_another_mim_layer(pad_left, clear):
    # Unrelated metal3 keeps 1.34 um from a MIM cap: 5000 + 1340 = 6340 nm
    first = site(0, 0, (1000, -3000), (3000, -3000))
    second = site(6900, 3000, (pad_left + layout.LANDING_M3 // 2, 1000), (11000, -3000))
    assert layout.clear_of(second, [first]) is clear
    assert layout.clear_of(first, [second]) is clear


@pytest.mark.parametrize("pad_left, clear", [(7200, True), (7195, False)])
def test_landing_keeps_off_another_plate(pad_left, clear):
    # A plate may reach further than the keep-out round its MIM layer. Plates are wider than 3 um, so the
    # spacing is the wide-metal one (met3.3d): 6800 + 400 nm
    first = site(0, 0, (1000, -3000), (3000, -3000), plate_right=6800)
    second = site(8500, 3000, (pad_left + layout.LANDING_M3 // 2, 1000), (12600, -3000))
    assert layout.clear_of(second, [first]) is clear
    assert layout.clear_of(first, [second]) is clear


# Sampling capacitor's strap

def strapped(strap_y, landing):
    """A 5 um capacitor at (0, 0) whose bottom plate is strapped at strap_y, with its top landing at landing."""
    first = site(0, 0, landing, (3000, -3000))
    first.bottom, first.strap = None, Rect(-6000, strap_y, -100, strap_y + layout.STRAP_W)
    return first


@pytest.mark.parametrize("pad_bottom, clear", [(2400, True), (2395, False)])
def test_landing_keeps_off_another_capacitors_strap(pad_bottom, clear):
    # The strap joins the plate, so it keeps the wide-metal spacing too: 0 + 2000 + 400 nm
    first = strapped(0, (1000, -3000))
    second = site(-3500, 7000, (-3000, pad_bottom + layout.LANDING_M3 // 2), (-1000, 14000))
    assert layout.clear_of(second, [first]) is clear
    assert layout.clear_of(first, [second]) is clear


def strap_builder():
    builder = layout.Builder("count", [], [], {})
    builder.spines["vss"] = Rect(0, -20000, layout.WIDE_SPINE_W, 20000)
    return builder


def cap_shape(capm_left):
    """A 5 um MIM layer from capm_left, in a plate 40 nm larger on every side."""
    capm = Rect(capm_left, 0, capm_left + 5000, 5000)
    return layout.MimShape("cap", capm.grown(40), capm.grown(40), capm.grown(40), capm, capm, capm)


@pytest.mark.parametrize("capm_left, count", [(1240, 3), (1235, 0)])
def test_star_vias_keep_off_the_capacitor(capm_left, count):
    # The via2 array ends 60 nm inside the 1200 nm spine, and via2 keeps 100 nm from the MIM layer (capm.8)
    builder = strap_builder()
    track = layout.Track("out", 1, -10000, 500, 0, 0)
    straps = builder.straps(cap_shape(capm_left), 0, 0, builder.spines["vss"], (3000, track))
    assert len(straps) == count
    for strap in straps:
        assert layout.star_vias(builder.spines["vss"], strap).x2 == 1140


@pytest.mark.parametrize("landing_top, heights", [(-440, [-40, 1500, 3040]), (-435, [1500, 3040])])
def test_strap_keeps_off_its_own_landing(landing_top, heights):
    # Straps lie at the plate's foot, middle and head (plate from -40 to 5040 nm, 2000 nm straps). The
    # foot one needs 400 nm to the 500 nm landing of the top plate's net under the plate.
    builder = strap_builder()
    track = layout.Track("out", 1, landing_top - layout.LANDING_M3 // 2, 500, 0, 0)
    straps = builder.straps(cap_shape(3000), 0, 0, builder.spines["vss"], (2000, track))
    assert [strap.y1 for strap in straps] == heights
    assert {(strap.x1, strap.x2) for strap in straps} == {(0, 2960 + layout.TAB_OVERLAP)}


def test_strap_reaches_a_plate_left_of_the_spine():
    builder = strap_builder()
    track = layout.Track("out", 1, -10000, 500, 0, 0)
    straps = builder.straps(cap_shape(-8000), 0, 0, builder.spines["vss"], (-6000, track))
    assert {(strap.x1, strap.x2) for strap in straps} == {(-2960 - layout.TAB_OVERLAP, layout.WIDE_SPINE_W)}


@pytest.mark.parametrize("order", [1, -1])
def test_largest_capacitor_on_a_supply_gets_the_strap(order):
    caps = [layout.Device(name, "sky130_fd_pr__cap_mim_m3_1", "mim", nets, size, size)
            for name, nets, size in (("XCa", ("out", "vss"), 5000), ("XCb", ("hold", "vss"), 5005),
                                     ("XCc", ("t", "b"), 20000))]
    spines = {"vss": Rect(0, 0, 1200, 1000), "vdd": Rect(1360, 0, 2560, 1000)}
    assert layout.strapped_capacitors(caps[::order], spines) == {"XCb"}
    assert layout.strapped_capacitors(caps[::order], {}) == set()


# Placement

class FixedArranger:
    """Devices 1000 nm wide and 2000 nm high, each with its net at 100 nm from its left edge."""

    def row(self, pieces):
        return [(piece.members[0], 1500 * index) for index, piece in enumerate(pieces)], 1500 * len(pieces) - 500

    def height(self, piece):
        return 2000

    def offsets(self, device):
        return [(device.nets[0], 100)]


def test_placement_cost_matches_a_hand_count():
    devices = [layout.Device(name, "sky130_fd_pr__nfet_01v8", "nfet", (net, "g", "s", "vss"), 1000, 150)
               for name, net in (("XA", "n1"), ("XB", "n1"), ("XC", "n2"))]
    pieces = [layout.Piece("nfet", [device]) for device in devices]
    annealer = layout.Annealer(pieces, FixedArranger(), 2500, [])

    # n1 at 100 and 1600 in row 0, n2 at 100 in row 2, an empty row between: widths 2500 and 1000, heights 2000
    rows = [[pieces[0], pieces[1]], [], [pieces[2]]]
    assert annealer.cost(rows) == 1500 + layout.HEIGHT_COST * 4000

    # n1 at 100 in rows 0 and 2 with row 1 skipped: a channel each, two rows spanned, one missing
    rows = [[pieces[0]], [pieces[2]], [pieces[1]]]
    expected = 0 + 0 + 2 * layout.ROW_STEP + layout.FEED_STEP
    assert annealer.cost(rows) == expected + layout.HEIGHT_COST * 6000

    # A row 500 nm over the width costs OVER_COST per nm
    rows = [[pieces[0], pieces[1], pieces[2]]]
    assert annealer.cost(rows) == 1500 + layout.OVER_COST * 1500 + layout.HEIGHT_COST * 2000


def test_annealing_repeats_with_its_seed():
    devices = [layout.Device(f"XM{index}", "sky130_fd_pr__nfet_01v8", "nfet", (f"n{index % 3}", "g", "s", "vss"),
                             1000, 150) for index in range(8)]
    pieces = [layout.Piece("nfet", [device]) for device in devices]
    first = layout.Annealer(pieces, FixedArranger(), 4000, []).run(500, 7)
    second = layout.Annealer(pieces, FixedArranger(), 4000, []).run(500, 7)
    assert [[piece.members[0].name for piece in row] for row in first] == \
        [[piece.members[0].name for piece in row] for row in second]
    assert sorted(piece.members[0].name for row in first for piece in row) == sorted(d.name for d in devices)


# Magic

def test_magic_figures_match_a_hand_count(tmp_path):
    # Two 0.04 um2 squares break met1.6 once each, inside a 3 um by 2 um outline
    script = tmp_path / "case.tcl"
    script.write_text("\n".join(["cellname rename (UNNAMED) drc_case", (CASES / "layout_drc_case.tcl").read_text(),
                                 *layout.DRC_AND_SIZE, 'puts "LAYOUT-DONE"', "quit -noprompt"]) + "\n")
    figures = layout.magic_figures(layout.run_magic(script, tmp_path, "LAYOUT-DONE"))
    assert (figures["width_um"], figures["height_um"]) == (3.0, 2.0)
    assert figures["drc_total"] == 2
    assert figures["drc_rules"] == [(2, "Metal1 minimum area < 0.083um^2 (met1.6)")]


@pytest.mark.parametrize("output, message", [
    ("LAYOUT-SIZE 600 400\n", "no DRC-TOTAL"),
    ("DRC-TOTAL 0\n", "no LAYOUT-SIZE"),
    ("LAYOUT-SIZE 600 400\nDRC-TOTAL 2\n", "listed no rule"),
])
def test_magic_figures_refuse_incomplete_output(output, message):
    with pytest.raises(LayoutError, match=message):
        layout.magic_figures(output)


def test_magic_error_fails(tmp_path):
    script = tmp_path / "error.tcl"
    script.write_text((CASES / "layout_magic_error.tcl").read_text())
    with pytest.raises(LayoutError, match="nokit_metal"):
        layout.run_magic(script, tmp_path, "LAYOUT-DONE")


def test_magic_script_without_end_marker_fails(tmp_path):
    script = tmp_path / "short.tcl"
    script.write_text("quit -noprompt\n")
    with pytest.raises(LayoutError, match="LAYOUT-DONE missing"):
        layout.run_magic(script, tmp_path, "LAYOUT-DONE")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(LayoutError, match="start-up file"):
        layout.magic_command(tmp_path / "any.tcl")


def test_garbled_mag_fails():
    with pytest.raises(LayoutError, match="rect 0 0 ten 20"):
        layout.read_mag(CASES / "layout_garbled.mag")


# Whole run on the small case (Magic, a few seconds)

def test_small_layout_is_clean_and_written(small_build):
    build, report = small_build
    assert report["drc_total"] == 0
    assert Path(report["gds"]).stat().st_size > 0
    mag = Path(report["mag"]).read_text()
    ports = re.findall(r"^rlabel metal[23] (?:-?\d+ ){5}(\S+)\nport (\d+) ", mag, re.M)
    assert ports == [(port, str(index)) for index, port in enumerate(PORTS, 1)]


def test_small_layout_draws_the_netlist_sizes(small_build):
    build, _ = small_build
    mag = (build / "mag" / "layout_small.mag").read_text()
    cells = dict((name, cell) for cell, name in re.findall(r"^use (\S+) +(\S+)$", mag, re.M))

    # Gates: every finger's channel, summed, is the netlist's W at its L
    for name, width, length in (("XMn", 2000, 150), ("XMp", 1000, 150), ("XMs", 3000, 500)):
        layers, _ = layout.read_mag(build / "mag" / f"{cells[name]}.mag")
        gates = layers.get("nmos", []) + layers.get("pmos", [])
        assert sum(gate.height for gate in gates) == width
        assert {gate.width for gate in gates} == {length}

    # Capacitor: the MIM layer is W by L
    layers, _ = layout.read_mag(build / "mag" / f"{cells['XC']}.mag")
    assert [(rect.width, rect.height) for rect in [layout.bound(layers["mimcap"])]] == [(5000, 5000)]


def test_small_layout_puts_the_switch_in_deep_nwell(small_build):
    build, _ = small_build
    mag_path = build / "mag" / "layout_small.mag"
    layers, _ = layout.read_mag(mag_path)
    island = layout.bound(layers["dnwell"])
    placed = re.findall(r"^use \S+ +(\S+)\n(?:timestamp \d+\n)?transform 1 0 (-?\d+) 0 1 (-?\d+)$", mag_path.read_text(), re.M)
    # The capacitor may lie over the island, on metal3 and metal4; only the transistors count
    inside = [name for name, x, y in placed if name != "XC"
              and island.x1 < int(x) * layout.MAG_UNIT < island.x2 and island.y1 < int(y) * layout.MAG_UNIT < island.y2]
    assert len(placed) == 4
    assert inside == ["XMs"]


def test_small_layout_ties_the_island_ring_to_the_supply(small_build):
    # The deep n-well floats without its tap, and LVS can't see that: the ring needs a via at a corner
    build, _ = small_build
    layers, _ = layout.read_mag(build / "mag" / "layout_small.mag")
    island = layout.bound(layers["dnwell"]).grown(-layout.ISLAND_TAP_TO_DNW)
    corners = [(island.x2, island.y2), (island.x2, island.y1)]
    vias = [rect for rect in layers.get("via1", []) + layers.get("m2contact", [])
            if any(rect.x1 <= x <= rect.x2 and rect.y1 <= y <= rect.y2 for x, y in corners)]
    assert vias


def test_small_layout_size_is_magics(small_build):
    build, report = small_build
    log = (build / "layout" / "layout_small.log").read_text()
    width, height = map(int, re.search(r"^LAYOUT-SIZE (\d+) (\d+)$", log, re.M).groups())
    assert (report["width_um"], report["height_um"]) == (width * 0.005, height * 0.005)
    _, fixed = layout.read_mag(build / "mag" / "layout_small.mag")
    assert (fixed.x1, fixed.y1) == (0, 0)
    assert 0 <= fixed.x2 - report["width_um"] * 1000 < 10 and 0 <= fixed.y2 - report["height_um"] * 1000 < 10


def mag_labels(text):
    return {name: (layer, Rect(*(int(value) * layout.MAG_UNIT for value in corners)))
            for layer, *corners, name in re.findall(r"^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$",
                                                     text, re.M)}


def overlapping(first, second):
    return first.x1 < second.x2 and second.x1 < first.x2 and first.y1 < second.y2 and second.y1 < first.y2


def test_small_layout_straps_the_capacitor_to_the_vss_port_alone(small_build):
    # The metal3 joined to the vss label reaches the plate and goes down only through the star under the label
    build, _ = small_build
    mag_path = build / "mag" / "layout_small.mag"
    text = mag_path.read_text()
    layers, _ = layout.read_mag(mag_path)
    layer, star = mag_labels(text)["vss"]
    assert layer == "metal3"

    # Magic keeps a via's area on its own layer, so the vias count as part of the metal3 they touch
    pieces = [("metal3", rect) for rect in layers["metal3"]]
    pieces += [(via, rect) for via in ("via2", "via3") for rect in layers.get(via, [])]
    joined, grown = [], True
    while grown:
        grown = False
        for piece in pieces:
            if piece not in joined and (piece[1].touches(star) or any(piece[1].touches(rect) for _, rect in joined)):
                joined.append(piece)
                grown = True
    down = [rect for layer, rect in joined if layer == "via2"]
    assert down and all(star.x1 <= via.x1 and via.x2 <= star.x2 and star.y1 <= via.y1 and via.y2 <= star.y2
                        for via in down)
    assert not [rect for layer, rect in joined if layer == "via3"]

    cells = dict((name, cell) for cell, name in re.findall(r"^use (\S+) +(\S+)$", text, re.M))
    x, y = map(int, re.search(r"^use \S+ +XC\n(?:timestamp \d+\n)?transform 1 0 (-?\d+) 0 1 (-?\d+)$", text,
                              re.M).groups())
    cap, _ = layout.read_mag(build / "mag" / f"{cells['XC']}.mag")
    plate = layout.bound(cap["metal3"]).moved(x * layout.MAG_UNIT, y * layout.MAG_UNIT)
    assert any(rect.touches(plate) for layer, rect in joined if layer == "metal3")


def test_small_layout_joins_rails_to_spines_with_via_rows(small_build):
    build, _ = small_build
    layers, _ = layout.read_mag(build / "mag" / "layout_small.mag")
    rows = [via for via in layers["via1"] if via.width == layout.WIDE_SPINE_W - 2 * layout.RAIL_VIA_MARGIN
            and via.height == layout.WIDE_TRACK_W - 2 * layout.RAIL_VIA_MARGIN]
    assert len(rows) >= 2


def test_small_layout_labels_vdd_on_an_end_of_its_spine(small_build):
    build, _ = small_build
    layer, label = mag_labels((build / "mag" / "layout_small.mag").read_text())["vdd"]
    assert layer == "metal2"
    assert (label.width, label.height) == (layout.WIDE_SPINE_W, layout.PAD_LONG)


# Wiring capacitance of the small case

def test_small_layout_extracts_the_budgeted_nets(small_build, capsys):
    _, report = small_build
    assert [net for net, *_ in report["wiring"]] == ["clkb", "out"]
    for net, total, ground, limit in report["wiring"]:
        assert total >= ground > 0
    layout.print_report(report, 1.0)
    printed = capsys.readouterr().out
    assert re.search(r"^layout: ground capacitance of clkb: [\d.]+ fF \(budget 1\.00 fF\) over budget$", printed, re.M)
    assert re.search(r"^layout: ground capacitance of out: [\d.]+ fF \(budget 1000\.00 fF\)$", printed, re.M)


def test_small_extraction_names_every_net(small_build):
    _, report = small_build
    extraction = parasitics.read(report["extraction"])
    assert extraction.nets == {"in", "out", "clk", "clkb", "vdd", "vss"}


def test_small_extraction_keeps_the_substrate_apart_from_the_island(small_build):
    # Extracted by hierarchy, the island's body (out) took the substrate capacitance of clk, about 1.8 fF
    _, report = small_build
    extraction = parasitics.read(report["extraction"])
    assert extraction.pairs[("clk", "vss")] > 1e-15
    assert extraction.pairs.get(("clk", "out"), 0.0) < 0.1e-15
