# Equations against their static ngspice cases

import json
import math
import subprocess
import sys
from pathlib import Path

import pytest
import sympy as sp

from ottswitchsizer import cases, comparison, devices, equations, kit

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "bsw_fast.json"
NEAR = ROOT / "tests" / "cases" / "design_cb_near_cg.json"
PENDING = ROOT / "signoff" / "pending"
CORNERS = ("tt", "ss_1v62_125", "ss_1v62_m40", "ff_1v98_m40")


def listed_misses():
    keys = [line.split()[0] for line in PENDING.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {key for key in keys if key.startswith("ottswitchsizer:miss:equation_")}


def record(path=DESIGN):
    return json.loads(Path(path).read_text())


def judge(results):
    misses = listed_misses()
    for line in comparison.report(results):
        print(line)
    for entry in results:
        key = f"ottswitchsizer:miss:equation_{entry.name}_{entry.corner}"
        if key in misses:
            assert not entry.passed, f"{key} is met now ({entry.difference_pct:+.2f} %): take it off signoff/pending"
        else:
            assert entry.passed, f"{entry.name} at {entry.corner} is {entry.difference_pct:+.2f} % from ngspice"


# the sized design at every corner with a device table

@pytest.mark.parametrize("corner", CORNERS)
def test_equations_against_cases(corner, tmp_path):
    print(f"equations of {DESIGN.name} at {corner}")
    judge(comparison.compare_corner(record(), corner, tmp_path))


def test_boost_time_against_step_bench(tmp_path):
    print("boost time at ss_1v62_m40, vin 1.4 V, against the step bench on the schematic")
    results = comparison.compare_corner(record(), "ss_1v62_m40", tmp_path, groups=("boost",), step=True)
    judge(results)
    assert [entry.name for entry in results] == ["boost_1v4", "boost_step_bench"]


def test_charge_sharing_on_design_with_small_cb(tmp_path):
    # Cb close to the gate capacitance, where leaving the gate out moves Vb by far more than the tolerance
    print(f"charge sharing of {NEAR.name} at tt")
    near = record(NEAR)
    results = comparison.compare_corner(near, "tt", tmp_path, groups=("charge_sharing",))
    judge(results)
    model = equations.Model(near, devices.load_table("tt"))
    sharing = equations.charge_sharing(model, 0.4)
    without = sharing["cb"] * model.vdd / sharing["cb"]
    print(f"Vb {sharing['vb']:.4f} V with the gate, {without:.4f} V without it")
    assert sharing["c_island"] > 0.5 * sharing["cb"]
    assert abs(without / sharing["vb"] - 1) > 0.2


# the expressions by hand

def test_charge_sharing_expression_by_hand():
    # Cb alone keeps vdd; an island equal to Cb with its far ends at 0 V halves it
    assert equations._charge_sharing(1e-12, 0, 0, 0, 0, 1.8, 0.4, 0.4, 0, 0, 0) == pytest.approx(1.8, rel=1e-12)
    assert equations._charge_sharing(1e-12, 0, 0, 1e-12, 0, 1.8, 0.4, 0.4, 0, 0, 0) == pytest.approx(0.9, rel=1e-12)
    # 100 fF to ground takes vin x 100 fF, and 10 fC of leak takes 10 fC, out of 1.1 pF
    value = equations._charge_sharing(1e-12, 0, 100e-15, 0, 0, 1.8, 0.4, 0.4, 0, 0, 10e-15)
    assert value == pytest.approx((1.8e-12 - 0.4 * 100e-15 - 10e-15) / 1.1e-12, rel=1e-12)
    assert equations.CHARGE_SHARING.free_symbols >= {equations.Cgnd, equations.Cch, equations.Cm, equations.Ct}


def test_settling_and_refresh_by_hand():
    # 50 ohm with 25 ohm of source into 2 pF is 150 ps; 4 ns leaves exp(-26.67)
    value = equations._settling(25.0, 50.0, 2e-12, 0.0, 4.5e-9, 0.5e-9)
    assert value == pytest.approx(100 * math.exp(-4e-9 / 150e-12), rel=1e-9)
    assert equations._time_constant(700.0, 200.0, 1.265e-12) == pytest.approx(1.1385e-9, rel=1e-9)

    # A 1 mV deficit decays with the on-resistances' time constant; the network adds only its small node capacitances
    model = equations.Model(record(), devices.load_table("tt"))
    result = equations.refresh(model, 1e-3, 2e-9)
    hand = 1e-3 * math.exp(-2.0 / result["tau_ns"])
    print(f"deficit after 2 ns from 1 mV: network {result['deficit_end'] * 1e3:.4f} mV, by hand {hand * 1e3:.4f} mV")
    assert result["deficit_end"] == pytest.approx(hand, rel=0.05)
    assert result["deficit_end"] > hand


def test_channel_current_limits():
    # Near VDS = 0 the law is VDS over Ron; at vdd / 2 it is the half-supply saturation current
    small = equations.channel_current(1e-3, 1.2e-3, 1e-4, 1.8, 100.0)
    assert small == pytest.approx(1e-6, rel=1e-3)
    assert equations.channel_current(1e-3, 1.2e-3, 0.9, 1.8, 100.0) == pytest.approx(1e-3, rel=1e-6)
    assert equations.saturation_current(1e-3, 1.2e-3, 1.8, 1.8) == pytest.approx(1.2e-3, rel=1e-12)


def test_on_resistance_probe_against_single_device(tmp_path):
    # The probe's Ron of Ms in the switch against a lone device at the same gate voltage, by terminal currents
    case = cases.track_case(record(), "tt", 0.9, tmp_path / "track")
    body = "\n".join([
        f"Vg g 0 {0.9 + case.vb}", "Vs s 0 0.9", "Vp p 0 0.905", "Vn n 0 0.895",
        "Xp p g s s sky130_fd_pr__nfet_01v8 L=0.15 W=28 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9",
        "Xn n g s s sky130_fd_pr__nfet_01v8 L=0.15 W=28 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9",
        ".control", "op", "print i(vp) i(vn)", ".endc"])
    deck = tmp_path / "single" / "single.sp"
    kit.write_deck(deck, "single device on-resistance", "tt", body)
    output = kit.run_ngspice(deck)
    values = cases.measures(output.replace("i(vp)", "ip").replace("i(vn)", "in"), ("ip", "in"), deck)
    single = 0.01 / (values["in"] - values["ip"])
    print(f"Ron of Ms: probe {case.ron:.3f} ohm, lone device {single:.3f} ohm, 1/gds {case.ron_gds:.3f} ohm")
    assert case.ron == pytest.approx(single, rel=0.02)


# the comparison and its inputs

def test_difference_just_past_the_tolerance():
    inside = comparison.Comparison("x", "tt", "V", 1.0999, 1.0)
    past = comparison.Comparison("x", "tt", "V", 1.1001, 1.0)
    below = comparison.Comparison("x", "tt", "V", 0.8999, 1.0)
    assert inside.passed and not past.passed and not below.passed
    assert past.difference_pct == pytest.approx(10.01, rel=1e-9)
    with pytest.raises(ValueError):
        comparison.difference_pct(1.0, 0.0)
    with pytest.raises(ValueError):
        comparison.difference_pct(float("nan"), 1.0)


def test_worst_in_both_orders():
    near = comparison.Comparison("near", "tt", "V", 1.01, 1.0)
    far = comparison.Comparison("far", "tt", "V", 0.8, 1.0)
    assert comparison.worst([near, far]).name == "far"
    assert comparison.worst([far, near]).name == "far"
    with pytest.raises(ValueError):
        comparison.worst([])


def test_measures_missing_and_garbled():
    assert cases.measures("g_v = 2.0\n", ("g_v",), "deck") == {"g_v": 2.0}
    with pytest.raises(cases.CaseError, match="no value printed for t_v"):
        cases.measures("g_v = 2.0\n", ("g_v", "t_v"), "deck")
    with pytest.raises(cases.CaseError, match="no value printed"):
        cases.measures("g_v = failed\n", ("g_v",), "deck")
    with pytest.raises(cases.CaseError, match="not finite"):
        cases.measures("g_v = nan\n", ("g_v",), "deck")


def run_command(*words):
    result = subprocess.run([sys.executable, "-m", "ottswitchsizer", "equations", *words], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout[-1500:], result.stderr[-1500:])
    return result


@pytest.mark.parametrize("words, message", [
    (("--corner", "nokit"), "unknown corner 'nokit'"),
    (("--corner", "tt_1v62_m40"), "no readable table"),
])
def test_command_refuses_corner(words, message, tmp_path):
    result = run_command(str(DESIGN), *words, "--run", str(tmp_path))
    assert result.returncode == 2
    assert message in result.stderr and len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("name, message", [
    ("design_missing_device.json", "has no device"),
    ("design_not_json.json", "design_not_json.json"),
])
def test_command_refuses_record(name, message, tmp_path):
    result = run_command(str(ROOT / "tests" / "cases" / name), "--corner", "tt", "--run", str(tmp_path))
    assert result.returncode == 2
    assert message in result.stderr


def test_garbled_table_refused(tmp_path):
    # A table that can't be read stops the comparison before any run
    folder = tmp_path / "tables"
    folder.mkdir()
    (folder / "tt.json").write_text((ROOT / "tests" / "cases" / "table_garbled.json").read_text())
    with pytest.raises(devices.TableError):
        devices.load_table("tt", folder)


def test_command_exit_and_report(tmp_path):
    result = run_command(str(DESIGN), "--corner", "ss_1v62_m40", "--only", "charge_sharing", "--run", str(tmp_path))
    assert result.returncode == 0
    assert "vb_0v4" in result.stdout and "loss_1v4" in result.stdout
    assert "4 of 4 within 10 %" in result.stdout


def test_wiring_slows_the_start_of_track():
    # Extra capacitance on gi slows the boost; a node the network lacks is refused
    model = equations.Model(record(), devices.load_table("ss_1v62_m40"))
    plain = equations.start_of_track(model, 1.4)["t90"]
    loaded = equations.start_of_track(model, 1.4, wiring={"gi": 10e-15})["t90"]
    print(f"boost at ss_1v62_m40, vin 1.4 V: {plain * 1e12:.1f} ps, {loaded * 1e12:.1f} ps with 10 fF on gi")
    assert loaded - plain > 30e-12
    with pytest.raises(ValueError, match="no node vq"):
        equations.start_of_track(model, 1.4, wiring={"vq": 1e-15})


def test_expressions_are_sympy():
    for name, expression in equations.EXPRESSIONS.items():
        assert isinstance(expression, sp.Expr), name
