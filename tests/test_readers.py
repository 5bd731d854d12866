# Step and stress reader tests

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ottswitchsizer import readers
from ottswitchsizer.cell import MODELS, Cell, Mos
from tests.waves import figures, write_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NS = 1e-9

LEVELS = (0.4, 0.4, 1.4, 1.4, 0.4, 0.4)
TAUS = (0.4, 0.4, 0.4, 0.4, 0.5, 0.4)
BOOST = {0.4: (1.1, 0.2), 1.4: (0.9, 0.3)}
HOLD = {0.4: 0.300, 1.4: 0.320}
GATE_SLEW = 3.0


def clock(time, vdd=1.8):
    phase = np.mod(time - 5.5 * NS, 10 * NS)
    high = np.interp(phase, [0, 0.05 * NS, 4.5 * NS, 4.55 * NS, 10 * NS], [0, 1, 1, 0, 0])
    return vdd * np.where(time < 5.5 * NS, 0, high)


# six cycles of an ideal RC with an exponential gate boost, start forcing vout from 10k+3 ns of cycle k
# At hold entry v(g) - v(vin) falls at GATE_SLEW V/ns through 0.5 V, delay ns after the falling clk,
# down to a floor (0 V unless given) that it keeps until the next track phase.
def step_run(start=None, source_bump=0.0, source_offset=0.0, dead_gate=False, delays=None, floors=None):
    start = start or {}
    delays = delays or {}
    floors = floors or {}
    time = np.round(np.arange(0, 61 * NS + 1e-15, 5e-12), 15)
    source = np.full_like(time, LEVELS[0])
    for k in range(1, 6):
        change = (10 * k + 1) * NS
        ramp = np.clip((time - change) / (0.05 * NS), 0, 1)
        source = np.where(time >= change, LEVELS[k - 1] + (LEVELS[k] - LEVELS[k - 1]) * ramp, source)
    source = source + source_offset
    source = source + np.where((time > 32 * NS) & (time < 32.5 * NS), source_bump, 0)

    vout = np.zeros_like(time)
    boost = np.zeros_like(time)
    value = 0.0
    for k in range(6):
        rise, fall = (10 * k + 5.525) * NS, (10 * k + 10.025) * NS
        previous_fall = (10 * k + 0.025) * NS if k else -1.0
        hold = (time > previous_fall) & (time <= rise)
        vout[hold] = value
        if k in start:
            vout[hold & (time >= (10 * k + 3) * NS)] = start[k]
            value = start[k]

        level = LEVELS[k] + source_offset
        track = (time > rise) & (time <= fall)
        vout[track] = level + (value - level) * np.exp(-(time[track] - rise) / (TAUS[k] * NS))
        value = level + (value - level) * math.exp(-4.5 / TAUS[k])

        final, tau = BOOST[LEVELS[k]]
        delay = delays.get(k, HOLD[LEVELS[k]])
        cycle = (time > rise) & (time <= (10 * (k + 1) + 5.525) * NS)
        charge = final * (1 - np.exp(-(time[cycle] - rise) / (tau * NS)))
        discharge = 0.5 + GATE_SLEW * (fall + delay * NS - time[cycle]) / NS
        boost[cycle] = np.maximum(floors.get(k, 0.0), np.minimum(charge, discharge))
    vout[time > fall] = value

    gate = np.zeros_like(time) if dead_gate else source + boost
    return {"time": time, "v(clk)": clock(time), "v(vdd)": np.full_like(time, 1.8), "v(vsrc)": source,
            "v(vin)": source, "v(vout)": vout, "v(xdut.g)": gate}


def read_step(tmp_path, capsys, columns):
    write_wrdata(tmp_path / "step.dat", columns)
    code = readers.main(["step", str(tmp_path)])
    captured = capsys.readouterr()
    return code, figures(captured.out), captured


# step reader: hand checks

def test_settling_matches_exponential_in_both_directions(tmp_path, capsys):
    code, found, captured = read_step(tmp_path, capsys, step_run())
    assert code == 0
    lines = captured.out.splitlines()
    assert "track 25.525 ns to 30.025 ns: settling rise" in lines
    assert "track 45.525 ns to 50.025 ns: settling fall" in lines
    rise = 100 * math.exp(-4.5 / TAUS[2])
    fall = 100 * math.exp(-4.5 / TAUS[4])
    assert found["settling_rise_pct"] == [pytest.approx(rise, rel=0.01)]
    assert found["settling_fall_pct"] == [pytest.approx(fall, rel=0.01)]
    assert found["settling_pct"] == [pytest.approx(rise, rel=0.01), pytest.approx(fall, rel=0.01)]


def test_boost_t90_is_tau_ln10_at_each_level(tmp_path, capsys):
    code, found, _ = read_step(tmp_path, capsys, step_run())
    assert code == 0
    low, high = BOOST[0.4][1] * math.log(10), BOOST[1.4][1] * math.log(10)
    assert found["boost_t90_lo_ns"] == [pytest.approx(low, rel=0.01)] * 2
    assert found["boost_t90_hi_ns"] == [pytest.approx(high, rel=0.01)]
    assert found["boost_t90_ns"] == [pytest.approx(t, rel=0.01) for t in (low, high, low)]
    assert found["vboost_lo_v"] == [pytest.approx(BOOST[0.4][0], rel=0.001)] * 2
    assert found["vboost_hi_v"] == [pytest.approx(BOOST[1.4][0], rel=0.001)]


def test_cases_are_classified_by_cycle(tmp_path):
    waves = readers.read_wrdata(write_wrdata(tmp_path / "step.dat", step_run()))
    phases = readers.analyse_step(waves)
    assert [(p.kind, p.level) for p in phases] == [
        ("skipped", "lo"), ("held", "lo"), ("settling", "hi"), ("held", "hi"), ("settling", "lo"), ("held", "lo")]
    assert phases[2].rise == pytest.approx(25.525 * NS, abs=1e-13)
    assert phases[2].fall == pytest.approx(30.025 * NS, abs=1e-13)


# step reader: classification limits

@pytest.mark.parametrize("offset, counted", [(0.09, True), (-0.09, True), (0.11, False), (-0.11, False)])
def test_settling_window_is_0v1_from_the_other_level(tmp_path, capsys, offset, counted):
    code, found, captured = read_step(tmp_path, capsys, step_run(start={2: 0.4 + offset}))
    if counted:
        assert code == 0
        assert found["settling_rise_pct"] == [pytest.approx(100 * (1 - offset) * math.exp(-4.5 / TAUS[2]), rel=0.01)]
    else:
        assert code != 0
        assert "no settling case" in captured.err


@pytest.mark.parametrize("offset, counted", [(0.04, True), (-0.04, True), (0.06, False), (-0.06, False)])
def test_held_window_is_0v05_from_the_input(tmp_path, capsys, offset, counted):
    code, found, captured = read_step(tmp_path, capsys, step_run(start={3: 1.4 + offset}))
    if counted:
        assert code == 0
        assert len(found["boost_t90_hi_ns"]) == 1
    else:
        assert code != 0
        assert "no held case" in captured.err


@pytest.mark.parametrize("bump, counted", [(0.0009, True), (0.0011, False)])
def test_held_case_needs_a_constant_input(tmp_path, capsys, bump, counted):
    code, _, captured = read_step(tmp_path, capsys, step_run(source_bump=bump))
    assert (code == 0) == counted
    if not counted:
        assert "no held case" in captured.err


@pytest.mark.parametrize("offset, counted", [(0.0009, True), (-0.0009, True), (0.0011, False), (-0.0011, False)])
def test_input_levels_are_matched_within_1mv(tmp_path, capsys, offset, counted):
    code, _, _ = read_step(tmp_path, capsys, step_run(source_offset=offset))
    assert (code == 0) == counted


# step reader: hold entry

@pytest.mark.parametrize("low, high", [(0.300, 0.320), (0.320, 0.300)])
def test_hold_delay_and_slope_match_the_gate_fall(tmp_path, capsys, low, high):
    delays = {k: high if level == 1.4 else low for k, level in enumerate(LEVELS)}
    code, found, _ = read_step(tmp_path, capsys, step_run(delays=delays))
    assert code == 0
    assert found["hold_delay_lo_ns"] == [pytest.approx(low, abs=1e-3)] * 2
    assert found["hold_delay_hi_ns"] == [pytest.approx(high, abs=1e-3)]
    assert found["hold_delay_ns"] == [pytest.approx(t, abs=1e-3) for t in (low, high, low)]

    # 20 ps over the 1 V between 0.4 V and 1.4 V
    slope = (high - low) * 1e3
    assert found["hold_slope_ps_per_v"] == [pytest.approx(abs(slope), abs=0.1)]
    assert found["hold_slope_signed_ps_per_v"] == [pytest.approx(slope, abs=0.1)]


@pytest.mark.parametrize("floor, counted", [(0.49, True), (0.51, False)])
def test_hold_threshold_is_0v5_above_the_input(tmp_path, capsys, floor, counted):
    code, found, captured = read_step(tmp_path, capsys, step_run(floors={3: floor}))
    if counted:
        assert code == 0
        assert found["hold_delay_hi_ns"] == [pytest.approx(HOLD[1.4], abs=1e-3)]
    else:
        assert code != 0
        assert found == {}
        assert "track phase at 35.525 ns" in captured.err
        assert "does not fall through 0.5 V between 40.025 ns and 45.525 ns" in captured.err


@pytest.mark.parametrize("first, last, slope", [(0.300, 0.345, -25.0), (0.345, 0.300, -25.0),
                                                (0.290, 0.345, 30.0), (0.345, 0.290, 30.0)])
def test_worst_hold_pair_is_found_in_either_order(tmp_path, capsys, first, last, slope):
    code, found, _ = read_step(tmp_path, capsys, step_run(delays={1: first, 5: last}))
    assert code == 0
    assert found["hold_delay_lo_ns"] == [pytest.approx(first, abs=1e-3), pytest.approx(last, abs=1e-3)]
    assert found["hold_slope_ps_per_v"] == [pytest.approx(abs(slope), abs=0.1)]
    assert found["hold_slope_signed_ps_per_v"] == [pytest.approx(slope, abs=0.1)]


# a gate held up to the end of the data, and one that falls only after the next rising clk
@pytest.mark.parametrize("run, message", [
    ({"floors": {5: 1.0}}, "track phase at 55.525 ns: v(g) - v(vin) does not fall through 0.5 V "
                           "between 60.025 ns and 61.000 ns"),
    ({"delays": {1: 5.6}}, "track phase at 15.525 ns: v(g) - v(vin) does not fall through 0.5 V "
                           "between 20.025 ns and 25.525 ns"),
])
def test_gate_that_never_falls_is_an_error(tmp_path, capsys, run, message):
    code, found, captured = read_step(tmp_path, capsys, step_run(**run))
    assert code != 0
    assert found == {}
    assert message in captured.err


def test_gate_already_down_at_the_clock_edge_is_an_error(tmp_path, capsys):
    code, found, captured = read_step(tmp_path, capsys, step_run(delays={3: -0.05}))
    assert code != 0
    assert found == {}
    assert "track phase at 35.525 ns: v(g) - v(vin) is already 0.3500 V at the falling clock edge" in captured.err


# step reader: failures

def test_gate_that_never_boosts_is_an_error(tmp_path, capsys):
    code, found, captured = read_step(tmp_path, capsys, step_run(dead_gate=True))
    assert code != 0
    assert found == {}
    assert "never reaches 90 %" in captured.err


def test_gate_that_follows_the_input_never_boosts(tmp_path, capsys):
    columns = step_run()
    columns["v(xdut.g)"] = columns["v(vin)"].copy()
    code, found, captured = read_step(tmp_path, capsys, columns)
    print(f"gate equal to the input: exit {code}, {captured.err.strip()}")
    assert code != 0
    assert found == {}
    assert ("track phase at 15.525 ns: v(g) - v(vin) ends at 0.0000 V, so it never reaches 90 % of a boost"
            in captured.err)


def test_gate_already_boosted_at_the_clock_edge_is_an_error(tmp_path, capsys):
    columns = step_run()
    columns["v(xdut.g)"] = columns["v(vin)"] + 1.0
    code, found, captured = read_step(tmp_path, capsys, columns)
    assert code != 0
    assert found == {}
    assert "already at 90 %" in captured.err


def test_warm_up_only_is_an_error(tmp_path, capsys):
    columns = step_run()
    keep = columns["time"] < 12 * NS
    code, _, captured = read_step(tmp_path, capsys, {name: values[keep] for name, values in columns.items()})
    assert code != 0
    assert "no settling case" in captured.err


@pytest.mark.parametrize("fault", ["missing file", "missing column", "garbled number", "garbled gate", "empty file",
                                   "header only", "nan", "short row", "no single scale"])
def test_broken_step_data_fails(tmp_path, capsys, fault):
    path = tmp_path / "step.dat"
    columns = step_run()
    if fault != "missing file":
        write_wrdata(path, columns)
    lines = path.read_text().splitlines() if path.exists() else []
    if fault == "missing column":
        del columns["v(xdut.g)"]
        write_wrdata(path, columns)
    elif fault == "garbled number":
        lines[500] = lines[500].replace("e-", "x-", 1)
        path.write_text("\n".join(lines))
    elif fault == "garbled gate":
        fields = lines[4041].split()
        fields[-1] = "1.2.3e-01"
        lines[4041] = " ".join(fields)
        path.write_text("\n".join(lines))
    elif fault == "empty file":
        path.write_text("")
    elif fault == "header only":
        path.write_text(lines[0] + "\n")
    elif fault == "nan":
        fields = lines[700].split()
        fields[5] = "nan"
        lines[700] = " ".join(fields)
        path.write_text("\n".join(lines))
    elif fault == "short row":
        lines[900] = " ".join(lines[900].split()[:-1])
        path.write_text("\n".join(lines))
    elif fault == "no single scale":
        lines[0] = lines[0].replace("v(vdd)", "time")
        path.write_text("\n".join(lines))
    code = readers.main(["step", str(tmp_path)])
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert captured.err.startswith("error:")


# step bench in ngspice on an ideal RC stand-in

def test_step_bench_on_ideal_rc_in_ngspice(tmp_path, capsys):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    bench = (ROOT / "benches" / "step.sp").read_text().splitlines()
    deck = [bench[0], f".include {CASES / 'rc_bench.sp'}"] + bench[1:]
    (tmp_path / "rc_step.sp").write_text("\n".join(deck) + "\n")

    run = subprocess.run([ngspice, "-b", "rc_step.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    code = readers.main(["step", str(tmp_path)])
    found = figures(capsys.readouterr().out)
    assert code == 0

    # settling tau 1 ns, boost tau 0.4 ns to 1 V, from rc_bench.sp
    settling = 100 * math.exp(-4.5)
    assert found["settling_rise_pct"] == [pytest.approx(settling, rel=0.01)]
    assert found["settling_fall_pct"] == [pytest.approx(settling, rel=0.01)]
    assert found["boost_t90_ns"] == [pytest.approx(0.4 * math.log(10), rel=0.01)] * 3
    assert found["vboost_lo_v"] + found["vboost_hi_v"] == [pytest.approx(1.0, rel=0.01)] * 3

    # boost node shorted once clk is under 0.45 V, 12.5 ps after its 50 % point, then 1 ps * ln 2 to 0.5 V
    hold = 12.5e-3 + 1e-3 * math.log(2)
    assert found["hold_delay_ns"] == [pytest.approx(hold, abs=1e-3)] * 3
    assert found["hold_slope_ps_per_v"] == [pytest.approx(0.0, abs=0.5)]


def test_step_bench_leaves_models_and_seeds_to_signoff():
    text = (ROOT / "benches" / "step.sp").read_text().lower()
    for word in (".lib", ".temp", "setseed", "mc_source", ".include"):
        assert word not in text
    for source in ("vdd vdd 0 {vdd}", "ven en 0 {vdd}", "vclk clk 0 pulse(0 {vdd}"):
        assert source in text
    assert "set num_threads=1" in text


# stress reader

NFET, PFET = MODELS["nfet"], MODELS["pfet"]


def stress_cell(devices):
    return Cell("bsw_fast", ("vin", "vout", "clk", "en", "vdd", "vss"), tuple(devices), ())


def stress_run():
    time = np.round(np.arange(0, 10 * NS + 1e-15, 10e-12), 14)
    gate = np.interp(time, [0, 4 * NS, 8 * NS, 10 * NS], [0.1, 2.1, 0.1, 0.02])
    top = np.interp(time, [0, 3.8 * NS, 4 * NS, 4.2 * NS, 10 * NS], [1.75, 1.75, 2.2, 1.75, 1.75])
    clk = 1.8 * (np.mod(time, 2 * NS) < 1 * NS)
    return {"time": time, "v(vin)": np.full_like(time, 0.9), "v(vout)": np.full_like(time, 0.1),
            "v(vdd)": np.full_like(time, 1.8), "v(clk)": clk, "v(xdut.g)": gate, "v(xdut.t)": top,
            "v(xdut.b)": np.full_like(time, 0.9), "v(xdut.nd)": 1.8 - clk}


def read_stress(tmp_path, capsys, monkeypatch, devices, columns=None):
    # Hand the reader a small cell in place of the one the design record gives
    monkeypatch.setattr(readers.cell, "load", lambda path: stress_cell(devices))
    write_wrdata(tmp_path / "stress.dat", columns or stress_run())
    code = readers.main(["stress", str(tmp_path), "--design", "small cell"])
    captured = capsys.readouterr()
    return code, figures(captured.out), captured


SAMPLING = Mos("XMs", NFET, "vin", "g", "vout", "b", 20.0, 0.15, 1)
SWAPPED = Mos("XMs", NFET, "vout", "g", "vin", "b", 20.0, 0.15, 1)
RECHARGE = Mos("XMc", PFET, "t", "g", "vdd", "t", 2.0, 0.15, 1)
LOGIC = Mos("XMl", NFET, "nd", "clk", "vss", "vss", 1.0, 0.15, 1)


def test_triangle_gate_gives_known_stress(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    code, found, captured = read_stress(tmp_path, capsys, monkeypatch, [SAMPLING, RECHARGE, LOGIC])
    assert code == 0

    # xms: gate peak 2.1 V at 4 ns against 0.1 V and 0.9 V, xmc: gate 0.02 V at the end against 1.8 V and 1.75 V
    expected = {"vgs_max_v": 2.0, "vgd_max_v": 1.8, "vgs_boosted_max_v": 2.0, "vgd_boosted_max_v": 1.73,
                "vgs_logic_max_v": 1.8, "vgd_logic_max_v": 1.8, "stress_xms_v": 2.0, "stress_xmc_v": 1.78,
                "stress_xml_v": 1.8, "vdd_minus_t_max_v": 0.05, "g_off_v": 0.02}
    assert found == {name: [pytest.approx(value, abs=1e-4)] for name, value in expected.items()}
    assert "worst vgs: xms gate-source 2.0000 V at 4.000 ns, corner tt" in captured.out.splitlines()
    assert "worst vgd: xml gate-drain 1.8000 V at 0.000 ns, corner tt" in captured.out.splitlines()


def test_swapping_drain_and_source_swaps_the_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    code, found, captured = read_stress(tmp_path, capsys, monkeypatch, [SWAPPED, RECHARGE, LOGIC])
    assert code == 0
    assert found["vgs_boosted_max_v"] == [pytest.approx(1.78, abs=1e-4)]
    assert found["vgd_boosted_max_v"] == [pytest.approx(2.0, abs=1e-4)]
    assert found["vgd_max_v"] == [pytest.approx(2.0, abs=1e-4)]
    assert "worst vgd: xms gate-drain 2.0000 V at 4.000 ns" in captured.out.splitlines()


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_device_is_named_in_either_order(tmp_path, capsys, monkeypatch, order):
    columns = stress_run()
    time = columns["time"]
    columns["v(xdut.na)"] = np.interp(time, [0, 2 * NS, 10 * NS], [0, 2.05, 0])
    columns["v(xdut.nb)"] = np.interp(time, [0, 6 * NS, 10 * NS], [0, 2.10, 0])
    devices = [Mos(f"XM{name}", NFET, "vss", f"n{name}", "vss", "vss", 1.0, 0.15, 1) for name in order]
    code, found, captured = read_stress(tmp_path, capsys, monkeypatch, [SAMPLING, RECHARGE] + devices, columns)
    assert code == 0
    for name in ("vgs_max_v", "vgd_max_v", "vgs_logic_max_v", "vgd_logic_max_v", "stress_xmb_v"):
        assert found[name] == [pytest.approx(2.10, abs=1e-4)]
    assert found["stress_xma_v"] == [pytest.approx(2.05, abs=1e-4)]
    assert found["vgs_boosted_max_v"] == [pytest.approx(2.0, abs=1e-4)]
    assert "worst vgs: xmb gate-source 2.1000 V at 6.000 ns" in captured.out.splitlines()
    assert "worst vgd: xmb gate-drain 2.1000 V at 6.000 ns" in captured.out.splitlines()


@pytest.mark.parametrize("fault", ["net not in file", "missing t", "nan", "no rows", "no mos", "missing file"])
def test_broken_stress_input_fails(tmp_path, capsys, monkeypatch, fault):
    columns = stress_run()
    devices = [SAMPLING, RECHARGE, LOGIC]
    if fault == "net not in file":
        del columns["v(xdut.nd)"]
    elif fault == "missing t":
        del columns["v(xdut.t)"]
    elif fault == "nan":
        columns["v(xdut.g)"] = columns["v(xdut.g)"].copy()
        columns["v(xdut.g)"][300] = np.nan
    elif fault == "no rows":
        columns = {name: values[:0] for name, values in columns.items()}
    elif fault == "no mos":
        devices = []
    code, found, captured = read_stress(tmp_path, capsys, monkeypatch, devices, columns)
    if fault == "missing file":
        (tmp_path / "stress.dat").unlink()
        code = readers.main(["stress", str(tmp_path), "--design", "small cell"])
        captured = capsys.readouterr()
        found = figures(captured.out)
    assert code != 0
    assert found == {}
    assert captured.err.startswith("error:")
