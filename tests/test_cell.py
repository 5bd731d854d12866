# Cell model tests

import json
from pathlib import Path

import pytest

from ottswitchsizer import cell, cli, layout_reader, netlist, stressgen
from ottswitchsizer.cell import DesignError
from tests.layout_netlists import read_netlist
from tests.waves import figures

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "designs" / "bsw_fast.json"
CELL = ROOT / "cells" / "bsw_fast.spice"
DECK = ROOT / "benches" / "stress.sp"
WAVES = CASES / "stress_bsw_fast.dat"
EXTRACTED = ROOT / "tests" / "fixtures" / "bsw_fast_extracted_tt.spice"

NETS = ("vin", "vout", "clk", "en", "vdd", "vss", "g", "b", "t", "gi", "hd", "mtg", "yg", "ygi", "mtn", "mtk",
        "clkb", "ln", "qb", "nq", "fp", "fn", "q", "trkb", "na", "trk", "mtkp")


def committed_record():
    return json.loads(DESIGN.read_text())


# model of the committed record

def test_model_has_every_instance_and_net():
    model = cell.load(DESIGN)
    print(f"{model.name}: {len(model.devices)} MOS devices, {len(model.capacitors)} MIM capacitors, "
          f"{len(model.nets())} nets")
    assert model.name == "bsw_fast" and model.ports == NETS[:6]
    assert len(model.devices) == 42 and len(model.capacitors) == 2
    assert [capacitor.name for capacitor in model.capacitors] == ["XCs", "XCb"]
    assert model.nets() == list(NETS)
    assert model.source == DESIGN.as_posix()
    assert model.sized_at == "ss_1v62_125"


def test_sizes_and_junctions_by_hand():
    devices = {device.name: device for device in cell.load(DESIGN).devices}

    # Mc: W 4 um in 2 fingers, one shared drain strip and two source strips of 0.29 um
    mc = devices["XMc"]
    assert (mc.kind, mc.nets, mc.w_um, mc.l_um, mc.nf) == ("pfet", ("t", "g", "vdd", "t"), 4.0, 0.15, 2)
    assert mc.junctions == pytest.approx({"ad": 0.58, "as": 1.16, "pd": 4.58, "ps": 9.16}, abs=1e-9)

    # Cs: the sampling capacitor on vout
    cs = cell.load(DESIGN).capacitors[0]
    record = committed_record()["capacitors"]["cs"]
    assert (cs.top, cs.bottom, cs.w_um, cs.l_um) == ("vout", "vss", record["w"], record["l"])


def test_layout_devices_match_the_layout_reader():
    print("comparing the layout generator's devices of the model with the committed netlist")
    model = cell.load(DESIGN)
    name, ports, devices = read_netlist(CELL)
    assert (name, tuple(ports)) == (model.name, model.ports)
    assert layout_reader.from_cell(model)[2] == devices


# bad design records

BAD_RECORDS = [
    ("design_missing_width.json", "devices.ms.w must be a positive number, not None"),
    ("design_wide.json", "devices.ms.w must be a positive number"),
    ("design_negative_length.json", "devices.mi.l must be a positive number"),
    ("design_zero_length.json", "devices.mb.l must be a positive number"),
    ("design_fractional_fingers.json", "devices.mt.nf must be a whole number"),
    ("design_infinite_width.json", "devices.ms.w must be a positive number, not inf"),
    ("design_missing_device.json", "the design record has no device 'mtu'"),
    ("design_missing_capacitor.json", "the design record has no capacitor 'cb'"),
    ("design_no_capacitors.json", "the design record has no 'capacitors'"),
    ("design_not_json.json", "design_not_json.json: Expecting value"),
]


@pytest.mark.parametrize("case, message", BAD_RECORDS, ids=[case for case, _ in BAD_RECORDS])
def test_bad_record_is_refused(case, message):
    print(f"loading {case}")
    with pytest.raises(DesignError) as error:
        cell.load(CASES / case)
    assert message in str(error.value)


@pytest.mark.parametrize("change, message", [
    (lambda record: record["devices"]["ms"].update(w=0), "devices.ms.w must be a positive number, not 0"),
    (lambda record: record["devices"]["md"].update(nf=True), "devices.md.nf must be a positive number, not True"),
    (lambda record: record.update(devices=[1, 2]), "'devices' must map each name to a table of sizes"),
    (lambda record: record.update(cell="bsw_conv"), "no topology for cell 'bsw_conv'"),
    (lambda record: record.update(cell=["bsw_fast"]), r"no topology for cell \['bsw_fast'\]"),
], ids=["zero width", "boolean fingers", "device list", "cell without topology", "cell name list"])
def test_bad_entry_is_refused(change, message):
    record = committed_record()
    change(record)
    print(f"building a cell that must fail with: {message}")
    with pytest.raises(DesignError, match=message):
        cell.from_record(record, "edited record")


def test_record_that_is_not_an_object_is_refused():
    with pytest.raises(DesignError, match="edited record: the design record is not a JSON object"):
        cell.from_record([1, 2], "edited record")


# readers of the model

def test_netlist_equals_the_committed_one():
    print("rendering the netlist of the model")
    text = netlist.render(cell.load(DESIGN), "designs/bsw_fast.json")
    assert text == CELL.read_text(), "cells/bsw_fast.spice is stale, run make netlist"


def test_stress_deck_lists_the_devices_of_the_model():
    model = cell.load(DESIGN)
    deck = stressgen.stress_deck(model, "designs/bsw_fast.json", "benches/stress.sp")
    assert deck == DECK.read_text(), "benches/stress.sp is stale, run make netlist"

    # Take the comment lines below the device heading, up to the blank line
    lines = deck.splitlines()
    start = lines.index("* MOS devices of the cell (d g s b model)") + 1
    listed = [tuple(line[2:].split()) for line in lines[start:lines.index("", start)]]
    print(f"{len(listed)} devices listed in the stress deck")
    assert listed == [(device.name.lower(), *device.nets, device.model) for device in model.devices]


def test_read_stress_of_the_design(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    print(f"reading {WAVES.name} with the devices of {DESIGN.name}")
    assert cli.main(["read", "stress", str(WAVES), "--design", str(DESIGN)]) == 0
    output = capsys.readouterr().out
    found = figures(output)

    # g peaks at 2 V over a grounded vin and vout and ends at 50 mV; t stays at vdd
    expected = {"vgs_max_v": 2.0, "vgd_max_v": 2.0, "vgs_boosted_max_v": 2.0, "vgd_boosted_max_v": 2.0,
                "vgs_logic_max_v": 1.8, "vgd_logic_max_v": 0.0, "stress_xms_v": 2.0, "stress_xmc_v": 1.8,
                "stress_xmqp_v": 1.8, "stress_xmb_v": 0.0, "vdd_minus_t_max_v": 0.0, "g_off_v": 0.05}
    for name, value in expected.items():
        assert found[name] == [pytest.approx(value, abs=1e-4)], name
    assert sum(1 for name in found if name.startswith("stress_")) == 42
    assert "worst vgs: xms gate-source 2.0000 V at 1.000 ns" in output.splitlines()


# missing or garbled design file

COMMANDS = {
    "netlist": lambda design, output: ["netlist", design, "-o", output],
    "stress-deck": lambda design, output: ["stress-deck", design, "-o", output],
    "read stress": lambda design, output: ["read", "stress", str(WAVES), "--design", design],
    "wiring": lambda design, output: ["wiring", str(EXTRACTED), "--design", design, "-o", output],
}


@pytest.mark.parametrize("design", ["absent.json", "design_not_json.json"])
@pytest.mark.parametrize("command", sorted(COMMANDS))
def test_bad_design_file_exits_2_in_one_line(tmp_path, capsys, command, design):
    output = tmp_path / "output"
    print(f"{command} with {design}, which must fail")
    assert cli.main(COMMANDS[command](str(CASES / design), str(output))) == 2
    captured = capsys.readouterr()
    assert len(captured.err.strip().splitlines()) == 1 and design in captured.err
    assert not output.exists()
