# Layout generator tests

import json
import re
from pathlib import Path

import pytest

from ottswitchsizer import layout, parasitics
from ottswitchsizer.layout_devices import read_mag
from ottswitchsizer.layout_geometry import MAG_UNIT, Rect, bound
from ottswitchsizer.layout_rules import ISLAND_TAP_TO_DNW, PAD_LONG, RAIL_VIA_MARGIN, WIDE_SPINE_W, WIDE_TRACK_W
from tests.layout_netlists import read_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "layout_small.spice"
DESIGN = ROOT / "designs" / "bsw_fast.json"
PORTS = ["in", "out", "clk", "vdd", "vss"]


@pytest.fixture(scope="module")
def small_build(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    return build, layout.make_layout(*read_netlist(SMALL), build, budget={"clkb": 1.0, "out": 1000.0})


def test_command_writes_the_script(tmp_path, capsys):
    code = layout.main([str(DESIGN), "--build", str(tmp_path), "--script-only"])
    assert code == 0
    script = tmp_path / "layout" / "bsw_fast.tcl"
    assert script.is_file()
    assert "from designs/bsw_fast.json" in script.read_text()
    assert "Magic was not run" in capsys.readouterr().out
    print("the command wrote", script)


def test_record_without_a_device_exits_non_zero(tmp_path, capsys):
    code = layout.main([str(CASES / "design_missing_device.json"), "--build", str(tmp_path), "--script-only"])
    assert code == 1
    assert "has no device 'mtu'" in capsys.readouterr().err
    print("a design record without a device exits with status", code)


def test_missing_design_record_exits_non_zero(tmp_path, capsys):
    assert layout.main([str(tmp_path / "absent.json"), "--build", str(tmp_path)]) == 1
    assert "absent.json" in capsys.readouterr().err
    print("a missing design record exits with status 1")


def test_design_record_without_cell_exits_non_zero(tmp_path, capsys):
    record = tmp_path / "record.json"
    record.write_text(json.dumps({"devices": {}, "capacitors": {}}))
    assert layout.main([str(record), "--build", str(tmp_path)]) == 1
    assert "has no 'cell'" in capsys.readouterr().err
    print("a design record without a cell exits with status 1")


def test_record_naming_another_cell_exits_non_zero(tmp_path, capsys):
    record = tmp_path / "record.json"
    record.write_text(json.dumps({"cell": "bsw_other", "devices": {}, "capacitors": {}}))
    assert layout.main([str(record), "--build", str(tmp_path)]) == 1
    assert "no topology for cell 'bsw_other'" in capsys.readouterr().err
    print("a record naming an unknown cell exits with status 1")


def test_overlapping_devices_stop_the_run(tmp_path, monkeypatch, capsys):
    # Move XMp onto XMd in the chosen plan; the run must stop before it writes the script
    plan_layout = layout.plan_layout

    def overlapping_plan(*args, **kwargs):
        plan = plan_layout(*args, **kwargs)
        placed = {item.device.name: item for item in plan.placed}
        target, moved = (item.at(item.shape.outline) for item in (placed["XMd"], placed["XMp"]))
        placed["XMp"].x += target.x1 - moved.x1 + 100
        placed["XMp"].y += target.y1 - moved.y1 + 100
        return plan

    monkeypatch.setattr(layout, "plan_layout", overlapping_plan)
    code = layout.main([str(DESIGN), "--build", str(tmp_path), "--script-only"])
    error = capsys.readouterr().err
    print(error.strip())
    assert code == 1
    assert re.search(r"^layout: devices (XMd and XMp|XMp and XMd) overlap by ", error, re.M)
    assert not (tmp_path / "layout" / "bsw_fast.tcl").exists()


def test_small_layout_is_clean_and_written(small_build):
    build, report = small_build
    assert report["drc_total"] == 0
    assert Path(report["gds"]).stat().st_size > 0
    mag = Path(report["mag"]).read_text()
    ports = re.findall(r"^rlabel metal[23] (?:-?\d+ ){5}(\S+)\nport (\d+) ", mag, re.M)
    assert ports == [(port, str(index)) for index, port in enumerate(PORTS, 1)]
    print(f"small layout: {report['drc_total']} DRC errors, ports {ports}")


def test_small_layout_draws_the_netlist_sizes(small_build):
    build, _ = small_build
    mag = (build / "mag" / "layout_small.mag").read_text()
    cells = dict((name, cell) for cell, name in re.findall(r"^use (\S+) +(\S+)$", mag, re.M))

    # Gates: every finger's channel, summed, is the netlist's W at its L
    for name, width, length in (("XMn", 2000, 150), ("XMp", 1000, 150), ("XMs", 3000, 500)):
        layers, _ = read_mag(build / "mag" / f"{cells[name]}.mag")
        gates = layers.get("nmos", []) + layers.get("pmos", [])
        assert sum(gate.height for gate in gates) == width
        assert {gate.width for gate in gates} == {length}

    # Capacitor: the MIM layer is W by L
    layers, _ = read_mag(build / "mag" / f"{cells['XC']}.mag")
    assert [(rect.width, rect.height) for rect in [bound(layers["mimcap"])]] == [(5000, 5000)]
    print("small layout: every gate and the MIM layer have the netlist's sizes")


def test_small_layout_puts_the_switch_in_deep_nwell(small_build):
    build, _ = small_build
    mag_path = build / "mag" / "layout_small.mag"
    layers, _ = read_mag(mag_path)
    island = bound(layers["dnwell"])
    placed = re.findall(r"^use \S+ +(\S+)\n(?:timestamp \d+\n)?transform 1 0 (-?\d+) 0 1 (-?\d+)$", mag_path.read_text(), re.M)
    # The capacitor may lie over the island, on metal3 and metal4; only the transistors count
    inside = [name for name, x, y in placed if name != "XC"
              and island.x1 < int(x) * MAG_UNIT < island.x2 and island.y1 < int(y) * MAG_UNIT < island.y2]
    assert len(placed) == 4
    assert inside == ["XMs"]
    print("small layout: devices in the deep n-well:", inside)


def test_small_layout_ties_the_island_ring_to_the_supply(small_build):
    # The deep n-well floats without its tap, and LVS can't see that: the ring needs a via at a corner
    build, _ = small_build
    layers, _ = read_mag(build / "mag" / "layout_small.mag")
    island = bound(layers["dnwell"]).grown(-ISLAND_TAP_TO_DNW)
    corners = [(island.x2, island.y2), (island.x2, island.y1)]
    vias = [rect for rect in layers.get("via1", []) + layers.get("m2contact", [])
            if any(rect.x1 <= x <= rect.x2 and rect.y1 <= y <= rect.y2 for x, y in corners)]
    assert vias
    print(f"small layout: {len(vias)} vias at the island ring's corners")


def test_small_layout_size_is_magics(small_build):
    build, report = small_build
    log = (build / "layout" / "layout_small.log").read_text()
    width, height = map(int, re.search(r"^LAYOUT-SIZE (\d+) (\d+)$", log, re.M).groups())
    assert (report["width_um"], report["height_um"]) == (width * 0.005, height * 0.005)
    _, fixed = read_mag(build / "mag" / "layout_small.mag")
    assert (fixed.x1, fixed.y1) == (0, 0)
    assert 0 <= fixed.x2 - report["width_um"] * 1000 < 10 and 0 <= fixed.y2 - report["height_um"] * 1000 < 10
    print(f"small layout: {width * 0.005:.3f} um by {height * 0.005:.3f} um in Magic and in the plan")


def mag_labels(text):
    return {name: (layer, Rect(*(int(value) * MAG_UNIT for value in corners)))
            for layer, *corners, name in re.findall(r"^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$",
                                                     text, re.M)}


def overlapping(first, second):
    return first.x1 < second.x2 and second.x1 < first.x2 and first.y1 < second.y2 and second.y1 < first.y2


def test_small_layout_straps_the_capacitor_to_the_vss_port_alone(small_build):
    # The metal3 joined to the vss label reaches the plate and goes down only through the star under the label
    build, _ = small_build
    mag_path = build / "mag" / "layout_small.mag"
    text = mag_path.read_text()
    layers, _ = read_mag(mag_path)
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
    cap, _ = read_mag(build / "mag" / f"{cells['XC']}.mag")
    plate = bound(cap["metal3"]).moved(x * MAG_UNIT, y * MAG_UNIT)
    assert any(rect.touches(plate) for layer, rect in joined if layer == "metal3")
    print(f"small layout: the vss strap reaches the plate and goes down through {len(down)} vias under its label")


def test_small_layout_joins_rails_to_spines_with_via_rows(small_build):
    build, _ = small_build
    layers, _ = read_mag(build / "mag" / "layout_small.mag")
    rows = [via for via in layers["via1"] if via.width == WIDE_SPINE_W - 2 * RAIL_VIA_MARGIN
            and via.height == WIDE_TRACK_W - 2 * RAIL_VIA_MARGIN]
    assert len(rows) >= 2
    print(f"small layout: {len(rows)} rows of vias from the rails to the spines")


def test_small_layout_labels_vdd_on_an_end_of_its_spine(small_build):
    build, _ = small_build
    layer, label = mag_labels((build / "mag" / "layout_small.mag").read_text())["vdd"]
    assert layer == "metal2"
    assert (label.width, label.height) == (WIDE_SPINE_W, PAD_LONG)
    print("small layout: vdd is labelled on", label)


def test_small_layout_extracts_the_budgeted_nets(small_build, capsys):
    _, report = small_build
    assert [net for net, *_ in report["wiring"]] == ["clkb", "out"]
    for net, total, ground, limit in report["wiring"]:
        assert total >= ground > 0
    layout.print_report(report, 1.0)
    printed = capsys.readouterr().out
    assert re.search(r"^layout: ground capacitance of clkb: [\d.]+ fF \(budget 1\.00 fF\) over budget$", printed, re.M)
    assert re.search(r"^layout: ground capacitance of out: [\d.]+ fF \(budget 1000\.00 fF\)$", printed, re.M)
    print("small layout: budgeted nets extracted:", [net for net, *_ in report["wiring"]])


def test_small_extraction_names_every_net(small_build):
    _, report = small_build
    extraction = parasitics.read(report["extraction"])
    assert extraction.nets == {"in", "out", "clk", "clkb", "vdd", "vss"}
    print("small extraction nets:", sorted(extraction.nets))


def test_small_extraction_keeps_the_substrate_apart_from_the_island(small_build):
    # Extracted by hierarchy, the island's body (out) took the substrate capacitance of clk, about 1.8 fF
    _, report = small_build
    extraction = parasitics.read(report["extraction"])
    assert extraction.pairs[("clk", "vss")] > 1e-15
    assert extraction.pairs.get(("clk", "out"), 0.0) < 0.1e-15
    print(f"clk to vss {extraction.pairs[('clk', 'vss')] * 1e15:.3f} fF, "
          f"clk to out {extraction.pairs.get(('clk', 'out'), 0.0) * 1e15:.4f} fF")
