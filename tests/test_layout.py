# Layout generator tests

import json
import re
from pathlib import Path

import pytest

from ottswitchsizer import layout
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
    return build, layout.make_layout(SMALL, build)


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
    labels = re.findall(r"label (\S+) c metal2; port make (\d+)$", small_script, re.M)
    assert labels == [(port, str(index)) for index, port in enumerate(PORTS, 1)]


def test_script_puts_the_switch_in_one_island(small_script):
    assert small_script.count("paint dnwell") == 1
    assert small_script.count("sky130::guard_ring") == 1


def test_script_names_its_generator(small_script):
    assert small_script.splitlines()[1].startswith("# Generated by ottswitchsizer.layout from layout_small.spice")


# Helpers that pick a least or greatest

def test_bound_takes_extremes_in_either_order():
    first, second = Rect(0, 10, 50, 20), Rect(-5, 0, 30, 40)
    assert layout.bound([first, second]) == layout.bound([second, first]) == Rect(-5, 0, 50, 40)


def test_smallest_plan_in_either_order():
    small, large = layout.Plan("small", []), layout.Plan("large", [])
    small.add("metal1", Rect(0, 0, 3000, 2000))
    large.add("metal1", Rect(0, 0, 2000, 3005))
    assert layout.smallest([small, large]).cell == "small"
    assert layout.smallest([large, small]).cell == "small"


def test_stubs_at_spacing_limit():
    # A 260 nm stub needs 140 nm to the next one of another net: centres 400 nm apart
    apart = [layout.Pin("a", 0, 0), layout.Pin("b", 400, 0)]
    layout.check_stubs(apart)
    layout.check_stubs(apart[::-1])
    close = [layout.Pin("a", 0, 0), layout.Pin("b", 395, 0)]
    for pins in (close, close[::-1]):
        with pytest.raises(LayoutError, match="closer than 400 nm"):
            layout.check_stubs(pins)
    layout.check_stubs([layout.Pin("a", 0, 0), layout.Pin("a", 200, 0)])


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
    ports = re.findall(r"^rlabel metal2 (?:-?\d+ ){5}(\S+)\nport (\d+) ", mag, re.M)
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
    inside = [name for name, x, y in placed
              if island.x1 < int(x) * layout.MAG_UNIT < island.x2 and island.y1 < int(y) * layout.MAG_UNIT < island.y2]
    assert len(placed) == 4
    assert inside == ["XMs"]


def test_small_layout_size_is_magics(small_build):
    build, report = small_build
    log = (build / "layout" / "layout_small.log").read_text()
    width, height = map(int, re.search(r"^LAYOUT-SIZE (\d+) (\d+)$", log, re.M).groups())
    assert (report["width_um"], report["height_um"]) == (width * 0.005, height * 0.005)
    _, fixed = layout.read_mag(build / "mag" / "layout_small.mag")
    assert (fixed.x1, fixed.y1) == (0, 0)
    assert 0 <= fixed.x2 - report["width_um"] * 1000 < 10 and 0 <= fixed.y2 - report["height_um"] * 1000 < 10
