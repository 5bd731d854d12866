"""Specification reader tests."""

import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ottswitchsizer import cli
from ottswitchsizer.spec import SpecError, load, parse

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "sky130_100msps.toml"
CASES = ROOT / "tests" / "cases"
LIMITS = [ROOT / "signoff" / "bsw_fast.limits.toml", ROOT / "signoff" / "bsw_conv.limits.toml"]

BAD_CASES = {
    "spec_missing_key.toml": "clock.track_ns",
    "spec_string_number.toml": "load.sample_cap_pf",
    "spec_nan.toml": "input.source_ohm",
    "spec_negative_cap.toml": "load.sample_cap_pf",
    "spec_min_above_max.toml": "input.min_v",
    "spec_wrong_unit_key.toml": "clock.track_us",
    "spec_row_unit.toml": "row.settling.unit",
    "spec_row_no_limit.toml": "row.supply_current.min",
    "spec_row_min_above_max.toml": "row.sfdr.min",
    "spec_fractional_count.toml": "stimulus.warmup_cycles",
    "spec_syntax.toml": "track_ns = 4.5 ns",
}


def variant(*edits):
    text = SPEC.read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"{old!r} must occur once in {SPEC.name}"
        text = text.replace(old, new)
    return text


# Real file, against hand values

def test_real_file_si_values():
    spec = load(SPEC)
    assert spec.name == "sky130_100msps"
    assert spec.track_time == pytest.approx(4.5e-9, rel=1e-12)
    assert spec.sample_cap == pytest.approx(2e-12, rel=1e-12, abs=0)
    assert spec.source_resistance == pytest.approx(25.0, rel=1e-12)
    assert spec.sample_rate == pytest.approx(100e6, rel=1e-12)
    assert spec.period == pytest.approx(10e-9, rel=1e-12)
    assert spec.hold_time == pytest.approx(5.5e-9, rel=1e-12)
    assert spec.track_level == "high"
    assert (spec.vdd, spec.vdd_min, spec.vdd_max) == pytest.approx((1.8, 1.62, 1.98))
    assert (spec.temp_min_c, spec.temp_nominal_c, spec.temp_max_c) == (-40, 27, 125)
    assert (spec.input_min, spec.input_max, spec.input_common) == pytest.approx((0.4, 1.4, 0.9))
    assert spec.input_span == pytest.approx(1.0)
    assert spec.input_amplitude == pytest.approx(0.5)
    assert spec.sine_frequency == pytest.approx(49e6, rel=1e-12)
    assert (spec.sine_cycles, spec.record_samples, spec.warmup_cycles) == (49, 100, 10)
    assert (spec.mismatch_signoff_samples, spec.mismatch_datasheet_samples) == (20, 60)


def test_real_file_rows():
    spec = load(SPEC)
    assert len(spec.rows) == 10
    assert [row.name for row in spec.rows if not row.binding] == [
        "sfdr_stretch", "feedthrough", "leakage"]
    assert [row.name for row in spec.rows if row.mismatch] == [
        "settling", "boost_time", "wakeup"]
    sfdr = spec.row("sfdr")
    assert (sfdr.figure, sfdr.min, sfdr.max, sfdr.unit) == ("dynamic.sfdr_db", 60.0, None, "dB")
    with pytest.raises(KeyError):
        spec.row("nokit")


@pytest.mark.parametrize("limits", LIMITS, ids=lambda path: path.name)
def test_corners_match_locked_limits(limits):
    locked = tomllib.loads(limits.read_text())["corner"]
    expected = [(c["name"], c["process"], c["vdd"], c["temp"]) for c in locked]
    corners = [(c.name, c.process, c.vdd, c.temp_c) for c in load(SPEC).corners()]
    assert len(corners) == 13
    assert sorted(corners) == sorted(expected)


@pytest.mark.parametrize("limits", LIMITS, ids=lambda path: path.name)
def test_rows_match_locked_limits(limits):
    spec = load(SPEC)
    locked = tomllib.loads(limits.read_text())["spec"]
    plain = [entry for entry in locked if "samples" not in entry]
    sampled = [entry for entry in locked if "samples" in entry]

    rows = {row.name: row for row in spec.rows}
    assert sorted(rows) == sorted(entry["name"] for entry in plain)
    for entry in plain:
        row = rows[entry["name"]]
        assert row.figure == entry["figure"]
        assert row.min == entry.get("min")
        assert row.max == entry.get("max")
        assert row.unit == entry["unit"]
        assert row.binding == (not entry.get("stretch", False))

    assert sorted(f"{row.name}_mismatch" for row in spec.rows if row.mismatch) == sorted(
        entry["name"] for entry in sampled)
    for entry in sampled:
        assert entry["samples"] == spec.mismatch_signoff_samples


# Row limits and units

def test_row_holds_each_sense():
    spec = load(SPEC)
    sfdr = spec.row("sfdr")
    settling = spec.row("settling")
    assert sfdr.holds(60.0) and not sfdr.holds(59.99)
    assert settling.holds(0.1) and not settling.holds(0.1001)
    assert sfdr.holds(72.0) and not settling.holds(72.0)
    assert not sfdr.holds(math.nan) and not settling.holds(math.nan)
    assert not settling.holds(math.inf)


def test_row_scale_to_si():
    spec = load(SPEC)
    assert spec.row("settling").scale == pytest.approx(1e-2)
    assert spec.row("boost_time").scale == pytest.approx(1e-9)
    assert spec.row("wakeup").scale == pytest.approx(1e-3)
    assert spec.row("supply_current").scale == pytest.approx(1e-6)
    assert spec.row("leakage").scale == pytest.approx(1e-9)
    assert spec.row("stress_vgs").scale == 1.0
    assert spec.row("sfdr").scale == 1.0


# Bad input files

def test_every_bad_case_is_listed():
    assert sorted(path.name for path in CASES.glob("spec_*.toml")) == sorted(BAD_CASES)


@pytest.mark.parametrize("name", sorted(BAD_CASES))
def test_bad_case_names_key(name):
    with pytest.raises(SpecError) as error:
        load(CASES / name)
    assert BAD_CASES[name] in str(error.value)


def test_missing_file():
    with pytest.raises(SpecError, match="nokit.toml"):
        load(CASES / "nokit.toml")


def test_not_utf8(tmp_path):
    path = tmp_path / "latin.toml"
    path.write_bytes(SPEC.read_bytes().replace(b"sky130_100msps", b"sky130_\xb5s", 1))
    with pytest.raises(SpecError, match="UTF-8"):
        load(path)


def test_no_rows():
    text = SPEC.read_text().split("# Limits are in")[0]
    with pytest.raises(SpecError, match=r"^row: missing"):
        parse(text)


def test_row_not_a_table():
    text = SPEC.read_text().split("# Limits are in")[0]
    text = text.replace('name = "sky130_100msps"', 'name = "sky130_100msps"\nrow = [1]')
    with pytest.raises(SpecError, match=r"^row\[0\]: expected a table"):
        parse(text)


# Values at and just past each check

AT_LIMIT = [
    ("vdd_min_at_vdd", [("vdd_min_v = 1.62", "vdd_min_v = 1.8")]),
    ("vdd_max_at_vdd", [("vdd_max_v = 1.98", "vdd_max_v = 1.8")]),
    ("temp_min_at_nominal", [("min_c = -40", "min_c = 27")]),
    ("temp_max_at_nominal", [("max_c = 125", "max_c = 27")]),
    ("temp_min_near_zero_kelvin", [("min_c = -40", "min_c = -273")]),
    ("track_just_short_of_period", [("track_ns = 4.5", "track_ns = 9.99")]),
    ("input_min_at_ground", [("min_v = 0.4", "min_v = 0")]),
    ("input_max_at_vdd_min", [("max_v = 1.4", "max_v = 1.62")]),
    ("common_just_inside", [("common_v = 0.9", "common_v = 1.39")]),
    ("source_small", [("source_ohm = 25", "source_ohm = 0.001")]),
    ("sine_other_coherent", [("sine_mhz = 49", "sine_mhz = 47"),
                             ("sine_cycles = 49", "sine_cycles = 47")]),
    ("sine_just_below_nyquist", [("sine_mhz = 49", "sine_mhz = 49.5"),
                                 ("sine_cycles = 49", "sine_cycles = 99"),
                                 ("record_samples = 100", "record_samples = 200")]),
    ("no_warmup", [("warmup_cycles = 10", "warmup_cycles = 0")]),
    ("one_mismatch_sample", [("signoff_samples = 20", "signoff_samples = 1")]),
    ("row_min_equal_max", [('min = 60\n', 'min = 60\nmax = 60\n')]),
    ("track_low", [('track_level = "high"', 'track_level = "low"')]),
]

JUST_PAST = [
    ("vdd_min_above_vdd", [("vdd_min_v = 1.62", "vdd_min_v = 1.81")], "supply.vdd_min_v"),
    ("vdd_min_zero", [("vdd_min_v = 1.62", "vdd_min_v = 0")], "supply.vdd_min_v"),
    ("vdd_max_below_vdd", [("vdd_max_v = 1.98", "vdd_max_v = 1.79")], "supply.vdd_max_v"),
    ("temp_min_above_nominal", [("min_c = -40", "min_c = 28")], "temperature.min_c"),
    ("temp_max_below_nominal", [("max_c = 125", "max_c = 26")], "temperature.max_c"),
    ("temp_below_zero_kelvin", [("min_c = -40", "min_c = -274")], "temperature.min_c"),
    ("process_unknown", [('nominal = "tt"', 'nominal = "nokit"')], "process.nominal"),
    ("process_twice", [('swept = ["tt", "ss", "ff"]', 'swept = ["tt", "ss", "ss"]')],
     "process.swept"),
    ("process_none", [('swept = ["tt", "ss", "ff"]', 'swept = []')], "process.swept"),
    ("process_swept_unknown", [('swept = ["tt", "ss", "ff"]', 'swept = ["tt", "nokit"]')],
     "process.swept"),
    ("process_swept_string", [('swept = ["tt", "ss", "ff"]', 'swept = "tt"')], "process.swept"),
    ("sample_rate_zero", [("sample_rate_msps = 100", "sample_rate_msps = 0")],
     "clock.sample_rate_msps"),
    ("track_equals_period", [("track_ns = 4.5", "track_ns = 10.0")], "clock.track_ns"),
    ("track_longer_than_period", [("sample_rate_msps = 100", "sample_rate_msps = 222.3")],
     "clock.track_ns"),
    ("track_zero", [("track_ns = 4.5", "track_ns = 0")], "clock.track_ns"),
    ("track_level_edge", [('track_level = "high"', 'track_level = "rising"')],
     "clock.track_level"),
    ("input_min_below_ground", [("min_v = 0.4", "min_v = -0.01")], "input.min_v"),
    ("input_min_equals_max", [("min_v = 0.4", "min_v = 1.4")], "input.min_v"),
    ("input_max_above_vdd_min", [("max_v = 1.4", "max_v = 1.63")], "input.max_v"),
    ("common_at_max", [("common_v = 0.9", "common_v = 1.4")], "input.common_v"),
    ("common_at_min", [("common_v = 0.9", "common_v = 0.4")], "input.common_v"),
    ("source_zero", [("source_ohm = 25", "source_ohm = 0")], "input.source_ohm"),
    ("cap_zero", [("sample_cap_pf = 2.0", "sample_cap_pf = 0")], "load.sample_cap_pf"),
    ("cap_bool", [("sample_cap_pf = 2.0", "sample_cap_pf = true")], "load.sample_cap_pf"),
    ("sine_off_coherent", [("sine_mhz = 49", "sine_mhz = 49.0001")], "stimulus.sine_mhz"),
    ("sine_at_nyquist", [("sine_mhz = 49", "sine_mhz = 50"),
                         ("sine_cycles = 49", "sine_cycles = 50")], "stimulus.sine_cycles"),
    ("sine_above_nyquist", [("sine_mhz = 49", "sine_mhz = 51"),
                            ("sine_cycles = 49", "sine_cycles = 51")], "stimulus.sine_cycles"),
    ("sine_shares_factor", [("sine_mhz = 49", "sine_mhz = 48"),
                            ("sine_cycles = 49", "sine_cycles = 48")], "stimulus.sine_cycles"),
    ("sine_no_cycles", [("sine_cycles = 49", "sine_cycles = 0")], "stimulus.sine_cycles"),
    ("record_one_sample", [("record_samples = 100", "record_samples = 1")],
     "stimulus.record_samples"),
    ("warmup_negative", [("warmup_cycles = 10", "warmup_cycles = -1")], "stimulus.warmup_cycles"),
    ("signoff_samples_zero", [("signoff_samples = 20", "signoff_samples = 0")],
     "mismatch.signoff_samples"),
    ("datasheet_samples_zero", [("datasheet_samples = 60", "datasheet_samples = 0")],
     "mismatch.datasheet_samples"),
    ("section_missing", [("[mismatch]\nsignoff_samples = 20\ndatasheet_samples = 60\n", "")],
     "mismatch"),
    ("section_unknown", [("[load]", "[loads]")], "loads"),
    ("key_unknown", [("source_ohm = 25", "source_ohm = 25\nsource_kind = \"ideal\"")],
     "input.source_kind"),
    ("cap_in_ff", [("sample_cap_pf = 2.0", "sample_cap_ff = 2000")], "load.sample_cap_ff"),
    ("rate_in_mhz", [("sample_rate_msps = 100", "sample_rate_mhz = 100")],
     "clock.sample_rate_mhz"),
    ("row_min_just_above_max", [('min = 60\n', 'min = 60\nmax = 59.99\n')], "row.sfdr.min"),
    ("row_name_upper", [('name = "leakage"', 'name = "Leakage"')], "row.Leakage.name"),
    ("row_about_number", [('unit = "nA"', 'unit = "nA"\nabout = 3')], "row.leakage.about"),
    ("row_twice", [('name = "leakage"', 'name = "sfdr"')], "row.sfdr.name"),
    ("row_kind_unknown", [('kind = "stretch"\n\n[[row]]\nname = "leakage"',
                           'kind = "goal"\n\n[[row]]\nname = "leakage"')],
     "row.feedthrough.kind"),
    ("row_figure_no_bench", [('figure = "dynamic.idd_ua"', 'figure = "idd_ua"')],
     "row.supply_current.figure"),
    ("row_figure_no_unit", [('figure = "dynamic.idd_ua"', 'figure = "dynamic.idd"')],
     "row.supply_current.figure"),
    ("row_unit_case", [('unit = "mV"', 'unit = "mv"')], "row.wakeup.unit"),
    ("row_key_unknown", [('unit = "nA"', 'unit = "nA"\nlimit = 10')], "row.leakage.limit"),
    ("row_limit_string", [('max = 500', 'max = "500"')], "row.supply_current.max"),
    ("row_mismatch_not_bool", [('unit = "mV"\nkind = "binding"\nmismatch = true',
                                'unit = "mV"\nkind = "binding"\nmismatch = "yes"')],
     "row.wakeup.mismatch"),
]


@pytest.mark.parametrize("edits", [case[1] for case in AT_LIMIT],
                         ids=[case[0] for case in AT_LIMIT])
def test_value_at_limit_loads(edits):
    parse(variant(*edits))


@pytest.mark.parametrize("edits,key", [case[1:] for case in JUST_PAST],
                         ids=[case[0] for case in JUST_PAST])
def test_value_just_past_limit_fails(edits, key):
    with pytest.raises(SpecError) as error:
        parse(variant(*edits))
    assert str(error.value).startswith(key + ":"), str(error.value)


# Command line

def test_cli_prints_table(capsys):
    assert cli.main(["spec", str(SPEC)]) == 0
    out = capsys.readouterr().out
    assert "track 4.5 ns" in out
    assert "period 10 ns" in out
    assert "2 pF" in out
    assert "supply_current" in out and "<= 500 uA" in out


@pytest.mark.parametrize("name", sorted(BAD_CASES))
def test_cli_bad_case_exits_2(name, capsys):
    assert cli.main(["spec", str(CASES / name)]) == 2
    assert BAD_CASES[name] in capsys.readouterr().err


def test_cli_missing_file_exits_2(capsys):
    assert cli.main(["spec", str(CASES / "nokit.toml")]) == 2
    assert "nokit.toml" in capsys.readouterr().err


def test_cli_unknown_subcommand_exits_2(capsys):
    assert cli.main(["nokit"]) == 2
    assert "usage:" in capsys.readouterr().err
    assert cli.main([]) == 2


def test_module_entry_point():
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    good = subprocess.run([sys.executable, "-m", "ottswitchsizer", "spec", str(SPEC)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "sky130_100msps" in good.stdout

    bad = subprocess.run([sys.executable, "-m", "ottswitchsizer", "spec",
                          str(CASES / "spec_wrong_unit_key.toml")],
                         cwd=ROOT, env=environment, capture_output=True, text=True)
    assert bad.returncode == 2
    assert "clock.track_us" in bad.stderr
