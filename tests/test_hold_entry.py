# Hold entry of bsw_fast with DC inputs

from pathlib import Path

import csv

import numpy as np
import pytest

from ottswitchsizer import cell
from tests import kit

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "bsw_fast.spice"
DESIGN = ROOT / "designs" / "bsw_fast.json"
DECK = ROOT / "tests" / "cases" / "hold_entry.sp"
PS = 1e-12

# the track phase that ends at 20.025 ns, the third of the run
EDGE_AFTER = 19e-9
WINDOW = 1e-9
PRINT_AT_PS = (50, 100, 150, 200, 300)
INPUTS = {1: 0.4, 2: 1.4}

# limits the cases hold the block to
JUNCTION_V = 0.3
B_UNDERSHOOT_V = 0.05
MT_GATE_LIFT_V = 0.1
MT_GATE_LIFT_PS = 300
STRESS_V = 1.98
INSTANT_NS = 0.5
HOLD_THRESHOLD_V = 0.5


def crossing(time, values, level, after, falling):
    delta = values - level
    if falling:
        found = np.flatnonzero((delta[:-1] >= 0) & (delta[1:] < 0) & (time[:-1] > after))
    else:
        found = np.flatnonzero((delta[:-1] < 0) & (delta[1:] >= 0) & (time[:-1] > after))
    assert len(found), f"no crossing of {level:.3f} V after {after * 1e9:.3f} ns"
    i = found[0]
    return time[i] - delta[i] * (time[i + 1] - time[i]) / (delta[i + 1] - delta[i])


def hold_entry(corner, folder):
    print(f"running two switches with DC inputs at {corner}")
    waves, entry = kit.run_deck(DECK, CELL, corner, folder / corner, "hold_entry.dat")
    time, vdd = waves["time"], entry["vdd"]
    edge = crossing(time, waves["v(clk)"], vdd / 2, EDGE_AFTER, falling=True)
    cases = {}
    for index, vin in INPUTS.items():
        node = {name: waves[f"v(x{index}.{name})"] for name in ("g", "t", "b", "mtg", "hd")}
        inside = (time > edge) & (time < edge + WINDOW)
        case = {
            "vdd": vdd,
            "drive": crossing(time, node["hd"], vdd / 2, edge, falling=False) - edge,
            "off": crossing(time, node["g"] - waves[f"v(vin{index})"], HOLD_THRESHOLD_V, edge, falling=True) - edge,
            "junction": float(np.max(vdd - node["t"][inside])),
            "lowest_b": float(np.min(node["b"][inside])),
            "top_gate": float(np.max((node["t"] - node["g"])[inside])),
            "at": {delay: {name: float(np.interp(edge + delay * PS, time, node[name])) for name in ("mtg", "t", "g", "b")}
                   for delay in PRINT_AT_PS},
        }
        print(f"{corner}, vin {vin} V: Md and Mb gates cross 50 % at +{case['drive'] / PS:.1f} ps, "
              f"g - vin falls through 0.5 V at +{case['off'] / PS:.1f} ps, vdd - t up to {case['junction']:.3f} V, "
              f"b down to {case['lowest_b']:.3f} V, t - g up to {case['top_gate']:.3f} V")
        for delay, values in case["at"].items():
            print(f"  +{delay} ps: " + ", ".join(f"{name} {value:.3f} V" for name, value in values.items()))
        cases[vin] = case
    return cases


def test_md_and_mb_share_one_gate_net():
    devices = {device.name.lower(): device for device in cell.load(DESIGN).devices}
    assert devices["xmd"].gate == devices["xmb"].gate == devices["xmdi"].gate == "hd"
    assert devices["xmp"].gate == "vdd" and devices["xmp"].drain == "g" and devices["xmp"].source == devices["xmd"].drain


# first review of the second hold-entry plan, case H1: Mt gate lifted from the hold edge

@pytest.mark.parametrize("corner", ["ff_1v98_125", "tt"])
def test_mt_gate_is_lifted_and_t_stays_near_vdd(corner, tmp_path):
    for vin, case in hold_entry(corner, tmp_path).items():
        assert case["junction"] <= JUNCTION_V, f"t falls {case['junction']:.3f} V below vdd at vin {vin} V"
        assert case["lowest_b"] >= -B_UNDERSHOOT_V, f"b is dragged to {case['lowest_b']:.3f} V at vin {vin} V"
        lifted = case["at"][MT_GATE_LIFT_PS]["mtg"]
        assert lifted >= case["vdd"] - MT_GATE_LIFT_V, f"mtg is at {lifted:.3f} V {MT_GATE_LIFT_PS} ps after the edge"


# case H2: Mb on the same drive as Md, t - g on Mc within the stress limit

@pytest.mark.parametrize("corner", ["tt", "tt_1v98_m40", "tt_1v98_125", "ss_1v98_m40", "ss_1v98_125",
                                    "ff_1v98_m40", "ff_1v98_125"])
def test_instant_follows_the_drive_and_t_minus_g_stays_within_the_limit(corner, tmp_path):
    cases = hold_entry(corner, tmp_path)
    for vin, case in cases.items():
        assert 0 < case["drive"] < case["off"] < INSTANT_NS * 1e-9, f"order at vin {vin} V"
        assert case["top_gate"] <= STRESS_V, f"t - g reaches {case['top_gate']:.3f} V at vin {vin} V"


# sizing record of the hold entry

FIXTURES = ROOT / "tests" / "fixtures" / "hold_entry"


def read_table(path):

    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def test_every_sizing_step_has_its_parent_and_its_figures():
    steps = read_table(FIXTURES / "steps.csv")
    figures = read_table(FIXTURES / "figures.csv")
    print(f"checking {len(steps)} sizing steps against {len(figures)} rows of figures")
    names = [step["variant"] for step in steps]
    assert len(set(names)) == len(names)
    for step in steps:
        assert step["parent"] in ("", *names), step["variant"]
        assert step["wiring"] == "none" or (FIXTURES / f"wiring_{step['wiring']}.json").is_file(), step["variant"]
        rows = [row for row in figures if row["variant"] == step["variant"]]
        assert rows, f"no figures for {step['variant']}"
        assert all(row["sfdr_db"] or row["hold_delay_ns"] for row in rows), step["variant"]
