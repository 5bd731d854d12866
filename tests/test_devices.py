# Device table tests

import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ottswitchsizer import devices, kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NFET, DNW, PFET = devices.KINDS
EPSILON_0 = 8.854e-12
OMEGA = 2 * math.pi * 1e6
WRDATA = ("set wr_singlescale", "set wr_vecnames")


@pytest.fixture(scope="module")
def table():
    return devices.load_table("tt")


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    print("generating tt in", folder)
    devices.generate(["tt"], folder / "out", folder / "runs")
    return folder / "out" / "tt.json"


def case(name, tmp_path, corner="tt"):
    shutil.copy(CASES / name, tmp_path / f"{corner}.json")
    return tmp_path


def run(tmp_path, name, body, corner="tt"):
    deck = tmp_path / name / "deck.sp"
    kit.write_deck(deck, f"* {name}", corner, body)
    kit.run_ngspice(deck)
    return deck.parent


def leaves(value, path=""):
    if isinstance(value, dict):
        for key, item in value.items():
            yield from leaves(item, f"{path}/{key}")
    elif isinstance(value, list):
        for index, item in enumerate(value):
            yield from leaves(item, f"{path}[{index}]")
    else:
        yield path, value


def test_committed_table_matches_generator(regenerated):
    committed = json.loads((ROOT / "tables" / "tt.json").read_text())
    fresh = json.loads(regenerated.read_text())
    assert list(committed) == list(fresh)
    old, new = dict(leaves(committed)), dict(leaves(fresh))
    assert old.keys() == new.keys()
    print(f"comparing {len(old)} entries")
    for path, value in new.items():
        if isinstance(value, float):
            assert old[path] == pytest.approx(value, rel=2e-3, abs=0), path
        else:
            assert old[path] == value, path


def test_ron_against_direct_run(table, tmp_path):
    # Terminal currents at VDS = +/-5 mV of a finger width between the grid points, and a pfet at VSG 1.8 V
    lines = []
    for kind, vgs, drain in ((NFET, 1.4, 0.005), (PFET, -1.8, -0.005)):
        name = kind[0]
        lines += [f"V{name}g {name}g 0 {vgs}", f"V{name}p {name}p 0 {drain}", f"V{name}n {name}n 0 {-drain}"]
        lines.append(devices.mos_instance(f"X{name}p", f"{name}p {name}g 0 0", kind, 3.5))
        lines.append(devices.mos_instance(f"X{name}n", f"{name}n {name}g 0 0", kind, 3.5))
    lines += [".control", *WRDATA, "op", "wrdata ron.txt i(vnp) i(vnn) i(vpp) i(vpn)", ".endc"]
    data = kit.read_columns(run(tmp_path, "ron", "\n".join(lines)) / "ron.txt")
    nfet = 0.01 / (data["i(vnn)"][0] - data["i(vnp)"][0])
    pfet = 0.01 / (data["i(vpp)"][0] - data["i(vpn)"][0])
    print(f"Ron of W = 3.5 um: nfet {nfet:.1f} ohm, table {table.ron(NFET, 3.5, 1, 1.4, 0):.1f} ohm; "
          f"pfet {pfet:.1f} ohm, table {table.ron(PFET, 3.5, 1, 1.8, 0):.1f} ohm")
    assert table.ron(NFET, 3.5, 1, 1.4, 0) == pytest.approx(nfet, rel=0.03)
    assert table.ron(PFET, 3.5, 1, 1.8, 0) == pytest.approx(pfet, rel=0.03)
    assert table.ron(NFET, 28, 8, 1.4, 0) == pytest.approx(table.ron(NFET, 3.5, 1, 1.4, 0) / 8, rel=1e-9)


def test_saturation_currents_against_direct_run(table, tmp_path):
    # Drain current of a W = 3.5 um nfet at VGS 1.2 V, with VDS at vdd and at vdd / 2
    vdd = table.corner["vdd"]
    lines = ["Vg g 0 1.2", f"Vf f 0 {vdd}", f"Vh h 0 {vdd / 2}"]
    lines.append(devices.mos_instance("Xf", "f g 0 0", NFET, 3.5))
    lines.append(devices.mos_instance("Xh", "h g 0 0", NFET, 3.5))
    lines += [".control", *WRDATA, "op", "wrdata sat.txt i(vf) i(vh)", ".endc"]
    data = kit.read_columns(run(tmp_path, "sat", "\n".join(lines)) / "sat.txt")
    full, half = -data["i(vf)"][0], -data["i(vh)"][0]
    print(f"nfet W = 3.5 um at VGS 1.2 V: {full * 1e3:.3f} mA at vdd, table {table.idsat(NFET, 3.5, 1, 1.2) * 1e3:.3f} mA; "
          f"{half * 1e3:.3f} mA at vdd / 2, table {table.idhalf(NFET, 3.5, 1, 1.2) * 1e3:.3f} mA")
    assert table.idsat(NFET, 3.5, 1, 1.2) == pytest.approx(full, rel=0.03)
    assert table.idhalf(NFET, 3.5, 1, 1.2) == pytest.approx(half, rel=0.03)
    assert half < full


def test_overlap_is_the_bias_free_part():
    # The overlap alone sits under the off-state gate-drain capacitance and hardly moves between corners
    values = {}
    for corner_name in devices.CORNERS:
        corner_table = devices.load_table(corner_name)
        for kind in (NFET, PFET):
            overlap = corner_table.cgdo(kind, 3, 1) / 3
            assert 0 < overlap <= corner_table.cgd_off(kind, 3, 1) / 3, (corner_name, kind)
            values.setdefault(kind, []).append(overlap)
    for kind, overlaps in values.items():
        print(f"{kind}: overlap {min(overlaps) * 1e15:.4f} to {max(overlaps) * 1e15:.4f} fF/um over the corners")
        assert max(overlaps) < 1.1 * min(overlaps)
    assert 0.15e-15 < values[NFET][0] < 0.4e-15


def test_capacitances_against_ac(table, tmp_path):
    # Gate drive in inversion, drain drive of an off device, and two off drains of different AD and PD
    geometry = "ad=1.16 as=0.58 pd=5.16 ps=4.58"
    lines = [
        "Vg g 0 dc 1.4 ac 1",
        devices.mos_instance("Xg", "0 g 0 0", NFET, 2.0),
        "Vd d 0 dc 0 ac 1", "Vo o 0 0",
        devices.mos_instance("Xd", "d o 0 0", NFET, 2.0),
        "Vr r 0 dc 0.9 ac 1", "Va a 0 0", "Vl l 0 0",
        devices.mos_instance("Xa", "r 0 0 a", NFET, 2.0),
        f"Xl r 0 0 l sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 {geometry}",
        ".control", *WRDATA, "ac lin 1 1e6 1e6",
        "wrdata caps.txt real(-imag(i(vg))) real(imag(i(vo))) real(imag(i(va))) real(imag(i(vl)))", ".endc",
    ]
    data = kit.read_columns(run(tmp_path, "caps", "\n".join(lines)) / "caps.txt")
    gate, drain, short, long = (float(column[0]) / OMEGA for name, column in data.items() if name != "frequency")
    junction = table.junction(NFET, 1.16, 5.16, 0.9, 2.0) - table.junction(NFET, 0.58, 4.58, 0.9, 2.0)
    print(f"AC: cgg {gate:.4g} F (table {table.cgg(NFET, 2, 1, 1.4):.4g}), cgd {drain:.4g} F "
          f"(table {table.cgd_off(NFET, 2, 1):.4g}), added junction {long - short:.4g} F (table {junction:.4g})")
    assert table.cgg(NFET, 2, 1, 1.4) == pytest.approx(gate, rel=0.02)
    assert table.cgd_off(NFET, 2, 1) == pytest.approx(drain, rel=0.02)
    assert junction == pytest.approx(long - short, rel=0.02)


def test_figures_by_hand(table):
    # Oxide and overlap of the kit's nfet: toxe 4.148 nm, cgso = cgdo = 0.2449 fF/um
    oxide = 3.9 * EPSILON_0 / 4.148e-9 * 1e-12
    hand = oxide * 0.15 + 2 * 0.2449e-15
    per_um = table.cgg(NFET, 2, 1, 1.8) / 2
    print(f"cgg in inversion {per_um * 1e15:.3f} fF/um, Cox W L plus overlap {hand * 1e15:.3f} fF/um")
    assert 0.75 * hand < per_um < 1.05 * hand

    # Junction area: kit cj at tnom 30 C with tcj, and its grading at 1.8 V (pb 0.729 V, mj 0.44)
    cj = table.junction(NFET, 1.0, 0.0, 0.0)
    hand = 1.35e-3 * (1 + 7.92e-4 * (27 - 30)) * 1e-12
    print(f"nfet cj {cj:.4g} F/um2, kit {hand:.4g}; pfet cj {table.junction(PFET, 1.0, 0.0, 0.0):.4g} F/um2")
    assert cj == pytest.approx(hand, rel=0.01)
    assert table.junction(NFET, 1.0, 0.0, 1.8) == pytest.approx(hand / (1 + 1.8 / 0.729) ** 0.44, rel=0.02)
    assert table.junction(PFET, 1.0, 0.0, 0.0) == pytest.approx(7.408e-4 * (1 + 1.2407e-3 * (27 - 30)) * 1e-12, rel=0.01)
    assert table.junction(NFET, 0.0, 1.0, 0.0, 1.0) == pytest.approx(2.382e-16, rel=0.02)
    assert table.well(1.0, 0.0, 0.0) == pytest.approx(3.824e-16, rel=0.01)

    # MIM: 2 fF/um2 with 0.15 um added to each side
    print(f"MIM 10 x 10 um {table.mim(10, 10):.4g} F")
    assert table.mim(10, 10) == pytest.approx(2e-15 * 10.15 ** 2, rel=0.005)


def test_trends(table):
    vsb = np.array(devices.VSB_V)
    print("Ron at 1.8 V:", table.ron(NFET, 2, 1, 1.8, 0), table.ron(PFET, 2, 1, 1.8, 0))
    assert table.ron(PFET, 2, 1, 1.8, 0) > 2 * table.ron(NFET, 2, 1, 1.8, 0)
    for kind in (NFET, PFET):
        assert np.all(np.diff(table.vt(kind, 3.5, 1, vsb)) > 0), kind
        assert np.all(np.diff(table.ron(kind, 3.5, 1, 1.8, vsb)) > 0), kind
        assert np.all(np.diff(table.ron(kind, 3.5, 1, np.arange(1.0, 2.01, 0.1), 0)) < 0), kind
        assert np.all(np.diff(table.idsat(kind, 3.5, 1, np.arange(0.6, 2.01, 0.1))) > 0), kind
        assert table.ron(kind, 3.5, 1, 0.0, 0) > 1e6 * table.ron(kind, 3.5, 1, 1.8, 0)
    assert table.ron(DNW, 12, 4, 1.4, 0.3) == table.ron(NFET, 12, 4, 1.4, 0.3)
    assert table.well(100, 40, 0.0) > table.well(100, 40, 1.8) > 0


@pytest.mark.parametrize("call, words", [
    (lambda t: t.ron(NFET, 0.99, 1, 1.0, 0), "ron: finger width (um) 0.99"),
    (lambda t: t.ron(NFET, 10.1, 2, 1.0, 0), "ron: finger width (um) 5.05"),
    (lambda t: t.ron(NFET, 2, 1, -0.01, 0), "ron: vgs (V) -0.01"),
    (lambda t: t.ron(PFET, 2, 1, np.array([1.0, 2.01]), 0), "ron: vgs (V) 2.01"),
    (lambda t: t.ron(NFET, 2, 1, 1.0, -0.01), "ron: vsb (V) -0.01"),
    (lambda t: t.vt(NFET, 2, 1, 1.51), "vt: vsb (V) 1.51"),
    (lambda t: t.idsat(PFET, 2, 1, 2.01), "idsat: vgs (V) 2.01"),
    (lambda t: t.cgg(NFET, 2, 1, -0.01), "cgg: vgs (V) -0.01"),
    (lambda t: t.cgd_off(PFET, 5.01, 1), "cgd_off: finger width (um) 5.01"),
    (lambda t: t.junction(NFET, 1, 4, 2.01), "junction: vr (V) 2.01"),
    (lambda t: t.well(1, 4, -0.01), "well: vr (V) -0.01"),
    (lambda t: t.ron("nfet_03v3", 2, 1, 1.0, 0), "unknown device kind 'nfet_03v3'"),
])
def test_outside_grid_raises(table, call, words):
    with pytest.raises(devices.TableError, match=words.replace("(", r"\(").replace(")", r"\)")) as raised:
        call(table)
    print(raised.value)


@pytest.mark.parametrize("name, words", [
    ("table_garbled.json", "not valid JSON"),
    ("table_wrong_shape.json", "nfet_01v8 ron_ohm_um has shape"),
    ("table_missing_key.json", "device 'pfet_01v8' has no 'cgd_off_f_per_um'"),
    ("table_wrong_corner.json", "corner 'ss_1v62_125', not 'tt'"),
])
def test_bad_table_raises(tmp_path, name, words):
    with pytest.raises(devices.TableError, match=words) as raised:
        devices.load_table("tt", case(name, tmp_path))
    message = str(raised.value)
    print(message)
    assert "\n" not in message and str(tmp_path / "tt.json") in message


def test_small_and_missing_tables(tmp_path):
    small = devices.load_table("tt", case("table_small.json", tmp_path))
    assert small.ron(NFET, 2.0, 1, 2.0, 0.0) == pytest.approx(745.8 * (712.4 / 745.8) ** 0.25 / 2, rel=1e-3)
    with pytest.raises(devices.TableError, match="ss_1v62_125.json: no readable table"):
        devices.load_table("ss_1v62_125", tmp_path)


def test_command_line_bad_corner(tmp_path):
    result = subprocess.run([sys.executable, "-m", "ottswitchsizer", "tables", "--corner", "nokit", "-o", str(tmp_path),
                             "--runs", str(tmp_path)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stderr.strip())
    assert result.returncode == 2
    assert result.stdout == "" and len(result.stderr.strip().splitlines()) == 1
    assert "unknown corner 'nokit'" in result.stderr
    assert not any(tmp_path.iterdir())
