# Extracted capacitance tests

import json
import re
from pathlib import Path

import pytest

from ottswitchsizer import cell, layout, netlist, parasitics
from ottswitchsizer.layout import LayoutError
from ottswitchsizer.parasitics import ParasiticsError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURE = ROOT / "tests" / "fixtures" / "bsw_fast_extracted_tt.spice"
DESIGN = ROOT / "designs" / "bsw_fast.json"
FF = 1e-15


# Reader

def test_values_continuations_and_pieces():
    print("reading parasitics_values.spice")
    extraction = parasitics.read(CASES / "parasitics_values.spice")

    # C1 and C2 join a to b, C3 and the continued C5 join a to vss; C6 lies inside a and is dropped
    assert extraction.pairs.keys() == {("a", "b"), ("a", "vss"), ("b", "vss")}
    assert extraction.pairs[("a", "b")] == pytest.approx(3.5 * FF, rel=1e-9, abs=0)
    assert extraction.pairs[("a", "vss")] == pytest.approx(251.25 * FF, rel=1e-9, abs=0)
    assert extraction.pairs[("b", "vss")] == pytest.approx(0.5 * FF, rel=1e-9, abs=0)
    assert extraction.total("a") == pytest.approx(254.75 * FF, rel=1e-9, abs=0)


@pytest.mark.parametrize("text, value", [
    ("9.64518e-16", 9.64518e-16), ("4.2008f", 4.2008e-15), ("0.25p", 2.5e-13), ("500a", 5e-16),
    ("1.5fF", 1.5e-15), ("2pF", 2e-12), ("2meg", 2e6), ("-1E-15", -1e-15), (".5f", 5e-16),
])
def test_spice_values(text, value):
    print(f"reading the value {text}")
    assert parasitics.spice_value(text) == pytest.approx(value, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", ["1.2.3f", "f", "one", "1e", "1f5", "1x", "nan", ""])
def test_unreadable_values(text):
    print(f"refusing the value {text!r}")
    assert parasitics.spice_value(text) is None


def test_node_names_map_to_their_net():
    assert parasitics.net_of("g__a_3580_2330n18") == "g"
    assert parasitics.net_of("VDD__label4xt62") == "vdd"
    assert parasitics.net_of("mtkp") == "mtkp"


@pytest.mark.parametrize("case, message", [
    ("parasitics_bad_value.spice", r"parasitics_bad_value.spice:3: C2 has the value '1.2.3f'"),
    ("parasitics_few_fields.spice", r"parasitics_few_fields.spice:3: C2 needs two nodes and a value"),
    ("parasitics_no_capacitor.spice", r"parasitics_no_capacitor.spice: no capacitor"),
])
def test_bad_extraction_fails(case, message):
    print(f"reading {case}, which must fail")
    with pytest.raises(ParasiticsError, match=message):
        parasitics.read(CASES / case)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(ParasiticsError, match="absent.spice"):
        parasitics.read(tmp_path / "absent.spice")


# Ground capacitance

@pytest.mark.parametrize("case", ["parasitics_ground.spice", "parasitics_ground_swapped.spice"])
def test_ground_counts_vss_and_not_b(case):
    print(f"ground capacitance of g in {case}")
    extraction = parasitics.read(CASES / case)
    assert extraction.ground("g") == pytest.approx(3 * FF, rel=1e-9, abs=0)
    assert extraction.total("g") == pytest.approx(8 * FF, rel=1e-9, abs=0)


def test_following_nets_are_the_boosted_island_and_the_signal():
    assert parasitics.FOLLOWING == {"g", "gi", "t", "b", "mtg", "mtn", "vin", "vout"}


@pytest.mark.parametrize("other", ["vdd", "vss", "hd", "yg", "clk", "mtk", "vsubs"])
def test_every_fixed_net_counts_as_ground(other):
    capacitors = [("g", net, 1 * FF) for net in sorted(parasitics.FOLLOWING - {"g"})] + [("g", other, 3 * FF)]
    for order in (capacitors, capacitors[::-1]):
        extraction = parasitics.Extraction(order, "case")
        assert extraction.ground("g") == pytest.approx(3 * FF, rel=1e-9, abs=0)
        assert extraction.total("g") == pytest.approx(10 * FF, rel=1e-9, abs=0)


def test_fixture_matches_the_sign_off_figures():
    # Sign-off's extraction at tt gives g about 25.3 fF and t about 65.6 fF in all
    print("reading the sign-off fixture")
    extraction = parasitics.read(FIXTURE)
    assert extraction.total("g") == pytest.approx(25.315 * FF, abs=0.005 * FF)
    assert extraction.total("t") == pytest.approx(65.556 * FF, abs=0.005 * FF)
    assert extraction.ground("g") == pytest.approx(11.289 * FF, abs=0.005 * FF)
    assert extraction.ground("t") == pytest.approx(15.047 * FF, abs=0.005 * FF)


# Wiring file

def test_unknown_nets_are_lumped_on_vss():
    print("lumping parasitics_lump.spice")
    extraction = parasitics.read(CASES / "parasitics_lump.spice")
    capacitors, dropped = parasitics.wiring(extraction, set(cell.load(DESIGN).nets()), ("g",))

    # 2 + 1 + 0.5 fF on vss; 49 aF to vdd is under the floor and reported, 51 aF to t is kept
    assert capacitors == [["g", "t", 0.05], ["g", "vss", 3.5], ["g", "yg", 1.0]]
    assert dropped == {"g": pytest.approx(0.049, rel=1e-9, abs=0)}


def run_wiring(tmp_path, *arguments):
    output = tmp_path / "wiring.json"
    code = parasitics.main([*map(str, arguments), "-o", str(output)])
    return code, output


def test_wiring_command_feeds_the_netlist_writer(tmp_path, capsys):
    print("writing the wiring file of the sign-off fixture")
    code, output = run_wiring(tmp_path, FIXTURE, "--design", DESIGN, "--nets", "g,t")
    assert code == 0
    printed = capsys.readouterr().out
    assert re.search(r"^wiring: g: 25\.32 fF in all, 11\.29 fF to ground", printed, re.M)
    assert re.search(r"^wiring: t: 65\.56 fF in all, 15\.05 fF to ground", printed, re.M)

    record = json.loads(output.read_text())
    assert str(FIXTURE) in record["source"]
    written = [value for first, second, value in record["capacitors"] if "g" in (first, second)]
    total = parasitics.read(FIXTURE).total("g") / FF
    assert sum(written) + record["dropped_ff"]["g"] == pytest.approx(total, abs=0.005 * len(written) + 1e-4)

    # The netlist writer takes the file as it is
    variant = tmp_path / "variant.spice"
    assert netlist.main([str(ROOT / "designs" / "bsw_fast.json"), "--wiring", str(output), "-o", str(variant)]) == 0
    lines = re.findall(r"^Cwire\d+ (\S+) (\S+) (\S+)$", variant.read_text(), re.M)
    assert len(lines) == len(record["capacitors"])
    assert sum(float(value) for first, second, value in lines if "g" in (first, second)) == \
        pytest.approx(sum(written) * FF, rel=1e-9, abs=0)


@pytest.mark.parametrize("arguments, message", [
    (["absent.spice"], r"^wiring: \S*absent.spice: No such file"),
    (["parasitics_bad_value.spice"], r"^wiring: \S*parasitics_bad_value.spice:3: "),
    (["parasitics_ground.spice", "--nets", "g,zz"], r"^wiring: \S*bsw_fast.json: no net zz$"),
    (["parasitics_ground.spice", "--nets", "g,vdd"], r"^wiring: \S*parasitics_ground.spice: no capacitor on net vdd$"),
])
def test_wiring_command_refuses_bad_input(tmp_path, capsys, arguments, message):
    print(f"wiring command on {arguments}, which must fail")
    code, output = run_wiring(tmp_path, CASES / arguments[0], *arguments[1:], "--design", DESIGN)
    assert code == 2
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1 and re.search(message, error)
    assert not output.exists()


@pytest.mark.parametrize("design, message", [
    ("absent.json", r"^wiring: \S*absent.json: \[Errno 2\] No such file"),
    ("design_not_json.json", r"^wiring: \S*design_not_json.json: Expecting value"),
])
def test_wiring_command_refuses_a_bad_design(tmp_path, capsys, design, message):
    print(f"wiring command with the design {design}, which must fail")
    code, output = run_wiring(tmp_path, FIXTURE, "--design", CASES / design)
    assert code == 2
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1 and re.search(message, error)
    assert not output.exists()


# Budget lines of the layout command

@pytest.mark.parametrize("ground, over", [(11.99, False), (12.0, False), (12.01, True)])
def test_budget_line(capsys, ground, over):
    layout.print_wiring([("g", 25.0, ground, 12.0)], "extract.spice")
    printed = capsys.readouterr().out
    assert f"layout: ground capacitance of g: {ground:.2f} fF (budget 12.00 fF)" in printed
    assert printed.count("over budget") == int(over)
    assert "layout: total capacitance of g: 25.00 fF" in printed


def test_no_budget_is_said(capsys):
    layout.print_wiring(None)
    assert "sets no wiring budget" in capsys.readouterr().out
    assert layout.read_budget({"cell": "bsw_fast"}, "record.json", {"g"}) is None


@pytest.mark.parametrize("value", [0, -1.0, "12", True, None, float("nan"), float("inf")])
def test_bad_budget_fails(value):
    with pytest.raises(LayoutError, match=r"wiring_budget_ff\.t must be a positive number"):
        layout.read_budget({"wiring_budget_ff": {"g": 12.0, "t": value}}, "record.json", {"g", "t"})


def test_budget_on_an_unknown_net_fails():
    with pytest.raises(LayoutError, match=r"wiring_budget_ff\.zz: the schematic has no net zz"):
        layout.read_budget({"wiring_budget_ff": {"zz": 1.0}}, "record.json", {"g", "t"})


def test_bad_budget_stops_the_command(tmp_path, capsys):
    record = json.loads((ROOT / "designs" / "bsw_fast.json").read_text())
    record["wiring_budget_ff"] = {"g": -2}
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    code = layout.main([str(path), "--build", str(tmp_path), "--script-only"])
    assert code == 1
    assert "wiring_budget_ff.g" in capsys.readouterr().err


def test_budgeted_net_missing_from_the_extraction_fails():
    extraction = parasitics.read(CASES / "parasitics_ground.spice")
    with pytest.raises(LayoutError, match="no capacitance on the budgeted net t"):
        layout.wiring_figures(extraction, {"g": 12.0, "t": 16.0})


# Magic extraction

def plate_gds(tmp_path):
    gds = tmp_path / "parasitics_plate.gds"
    script = tmp_path / "plate.tcl"
    script.write_text("\n".join(["drc off", "cellname rename (UNNAMED) parasitics_plate",
                                 (CASES / "parasitics_plate.tcl").read_text(), f"gds write {gds}",
                                 'puts "LAYOUT-DONE"', "quit -noprompt"]) + "\n")
    layout.run_magic(script, tmp_path, "LAYOUT-DONE")
    return gds


def test_plate_matches_a_hand_calculation(tmp_path):
    # Metal1 to substrate in the extract section of the sky130A Magic tech file: defaultareacap allm1 metal1
    # 25.78 aF/um2 and defaultperimeter allm1 metal1 40.57 aF/um. A 20 um by 5 um plate gives
    # 100 * 25.78 + 50 * 40.57 = 4606.5 aF.
    print("extracting a 20 um by 5 um metal1 plate with Magic")
    extraction = layout.extract_capacitance(plate_gds(tmp_path), "parasitics_plate", tmp_path / "extract")
    assert extraction.pairs.keys() == {("plate", "vss")}
    assert extraction.ground("plate") == pytest.approx(4606.5e-18, rel=0.1, abs=0)


def test_extraction_of_a_missing_cell_fails(tmp_path):
    with pytest.raises(LayoutError, match="nokit_cell couldn't be read"):
        layout.extract_capacitance(plate_gds(tmp_path), "nokit_cell", tmp_path / "extract")


def test_extraction_without_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("ottswitchsizer.layout_magic.run_magic", lambda script, folder, marker: "EXTRACT-DONE\n")
    with pytest.raises(LayoutError, match="did not write"):
        layout.extract_capacitance(tmp_path / "any.gds", "parasitics_plate", tmp_path / "extract")


def test_label_on_no_wire_fails(tmp_path):
    labels = [("stray", layout.Rect(30000, 30000, 30000, 30000))]
    with pytest.raises(LayoutError, match="labels of stray named no node"):
        layout.extract_capacitance(plate_gds(tmp_path), "parasitics_plate", tmp_path / "extract", labels)
