# Dynamic bench reader tests

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ottswitchsizer import fft
from tests.waves import figures as listed_figures, write_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "dynamic.sp"
NS = 1e-9
PS = 1e-12
STEP = 50 * PS
RAMP = 50 * PS
VDD = 1.8


def figures(text):
    # the reader prints each figure once
    return {name: values[-1] for name, values in listed_figures(text).items()}


def sine(time, frequency, phase=0.0):
    return 0.9 + 0.5 * np.sin(2 * np.pi * frequency * time + phase)


# the bench clock and a switch that holds exactly the value asked for, on a 50 ps grid
def dynamic_run(warmup=fft.WARMUP_CYCLES, cycles=fft.SAMPLED_CYCLES, frequency=49e6, hd2=0.0, hd3=0.0,
                delay=0.5 * NS, slope=0.0, input_tone=0.0, fall_shift=None, gain=1.0, current=None,
                phase=0.0, fall_middles=False, rise_middles=False):
    count = warmup + cycles + 1
    stop = (10 * (count - 1) + 6) * NS
    rises = (5.5 + 10 * np.arange(count)) * NS
    falls = rises + 4.5 * NS
    if fall_shift:
        cycle, shift = fall_shift
        falls[cycle] += shift

    # put a time point on every clock corner, so that the 50 % points are exact, and on request one at
    # the middle of every falling or rising ramp
    corners = np.column_stack([rises, rises + RAMP, falls, falls + RAMP]).ravel()
    levels = np.tile([0.0, VDD, VDD, 0.0], count)
    points = [np.arange(0, stop + STEP / 2, STEP), corners[corners <= stop]]
    for wanted, edges in ((fall_middles, falls), (rise_middles, rises)):
        if wanted:
            middles = edges + RAMP / 2
            points.append(middles[middles <= stop])
    time = np.unique(np.round(np.concatenate(points), 16))
    clk = np.interp(time, np.concatenate(([0.0], corners)), np.concatenate(([0.0], levels)))

    omega = 2 * np.pi * frequency
    source = sine(time, frequency, phase) + input_tone * 0.5 * np.sin(2 * np.pi * 10e6 * time)

    # held value of each cycle, sampled when the switch opens
    vout = source.copy()
    for k in range(count - 1):
        tau = falls[k] + RAMP / 2
        opened = tau + delay + slope * (sine(tau, frequency, phase) - 0.9)
        angle = omega * opened + phase
        held = 0.9 + gain * 0.5 * (math.sin(angle) + hd2 * math.cos(2 * angle) + hd3 * math.cos(3 * angle))
        vout[(time >= falls[k]) & (time <= rises[k + 1])] = held

    supply = np.full_like(time, -100e-6) if current is None else -current(time)
    return {"time": time, "v(clk)": clk, "v(vdd)": np.full_like(time, VDD), "v(vsrc)": source,
            "v(vout)": vout, "i(vdd)": supply}


def read_run(tmp_path, capsys, columns, *extra):
    write_wrdata(tmp_path / "dynamic.dat", columns, digits=9)
    code = fft.main([str(tmp_path), *extra])
    captured = capsys.readouterr()
    return code, figures(captured.out), captured


def decibels(amplitude):
    return 20 * math.log10(amplitude)


# bench in ngspice

def test_ideal_switch_floor_in_ngspice(tmp_path, capsys):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    bench = BENCH.read_text().splitlines()
    deck = [bench[0], f".include {CASES / 'dynamic_ideal_switch.sp'}"] + bench[1:]
    (tmp_path / "ideal_dynamic.sp").write_text("\n".join(deck) + "\n")

    print("running ngspice on the dynamic bench with an ideal switch")
    run = subprocess.run([ngspice, "-b", "ideal_dynamic.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    code = fft.main([str(tmp_path)])
    captured = capsys.readouterr()
    print(captured.out)
    assert code == 0, captured.err
    found = figures(captured.out)

    assert found["sfdr_db"] >= 92
    assert found["hd2_db"] <= -92 and found["hd3_db"] <= -92
    assert abs(found["delay_slope_ps_per_v"]) < 0.5
    assert abs(found["idd_ua"]) < 0.01


def test_bench_leaves_models_to_signoff_and_matches_the_reader():
    text = BENCH.read_text()
    lower = text.lower()
    for word in (".lib", ".temp", ".include", "setseed"):
        assert word not in lower
    for line in ("vdd vdd 0 {vdd}", "ven en 0 {vdd}", "vclk clk 0 pulse(0 {vdd} 5.5n 50p 50p 4.45n 10n)",
                 "vsrc vsrc 0 sin(0.9 0.5 49meg)", "rs vsrc vin 25", "xdut vin vout clk en vdd 0 bsw_fast",
                 "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"):
        assert line in lower
    assert re.search(r"^\.options\b.*\bklu\b", lower, re.M)

    warmup = re.search(r"^\.param warmup\s*=\s*(\d+)\s*$", lower, re.M)
    assert warmup and int(warmup.group(1)) == fft.WARMUP_CYCLES
    written = re.search(r"^wrdata dynamic\.dat (.*)$", lower, re.M)
    assert written and written.group(1).split() == list(fft.DYNAMIC_COLUMNS)


# figures against hand calculations

@pytest.mark.parametrize("hd2, hd3, spur", [(-60, -70, 2), (-70, -65, 47)])
def test_harmonics_and_worst_spur(tmp_path, capsys, hd2, hd3, spur):
    code, found, captured = read_run(tmp_path, capsys, dynamic_run(hd2=10 ** (hd2 / 20), hd3=10 ** (hd3 / 20)))
    assert code == 0, captured.err
    assert found["hd2_db"] == pytest.approx(hd2, abs=0.1)
    assert found["hd3_db"] == pytest.approx(hd3, abs=0.1)
    assert found["spur_bin"] == spur
    assert found["sfdr_db"] == pytest.approx(-max(hd2, hd3), abs=0.1)
    sndr = -10 * math.log10(10 ** (hd2 / 10) + 10 ** (hd3 / 10))
    assert found["sndr_db"] == pytest.approx(sndr, abs=0.1)


@pytest.mark.parametrize("slope_ps", [20.0, -20.0])
def test_sampling_slope_and_its_sign(tmp_path, capsys, slope_ps):
    code, found, captured = read_run(tmp_path, capsys, dynamic_run(slope=slope_ps * PS))
    assert code == 0, captured.err
    assert found["delay_slope_ps_per_v"] == pytest.approx(slope_ps, rel=0.03)

    # a k of 20 ps/V moves the sample by k A^2 w / 2 at 2 f, about -50 dBc here
    omega = 2 * math.pi * 49e6
    assert found["hd2_db"] == pytest.approx(decibels(abs(slope_ps) * PS * 0.5 * omega / 2), abs=0.5)


def test_sampling_slope_with_the_input_at_45_degrees(tmp_path, capsys):
    code, found, captured = read_run(tmp_path, capsys, dynamic_run(slope=20 * PS, phase=math.pi / 4))
    assert code == 0, captured.err
    print(f"sampling slope {found['delay_slope_ps_per_v']:.3f} ps/V from 20 ps/V with the input at 45 degrees")
    assert found["delay_slope_ps_per_v"] == pytest.approx(20.0, rel=0.03)


def test_supply_current_is_the_mean_over_the_sampled_cycles(tmp_path, capsys):
    first = (5.525 + 10 * fft.WARMUP_CYCLES) * NS
    last = first + fft.SAMPLED_CYCLES * 10 * NS

    # 400 uA for 2 ns of each sampled cycle, 1 mA outside them
    def current(time):
        phase = np.mod(time - 5.525 * NS, 10 * NS)
        pulse = np.where((phase > 0.47 * NS) & (phase < 2.43 * NS), 400e-6, 0.0)
        return np.where((time < first) | (time > last), 1e-3, pulse)

    code, found, captured = read_run(tmp_path, capsys, dynamic_run(current=current))
    assert code == 0, captured.err
    assert found["idd_ua"] == pytest.approx(80.0, rel=1e-3)


def test_report_names_the_samples(tmp_path, capsys):
    code, _, captured = read_run(tmp_path, capsys, dynamic_run())
    assert code == 0, captured.err
    first = (12.775 + 10 * fft.WARMUP_CYCLES - 2.75) * NS
    assert captured.out.splitlines()[0] == f"100 samples from {first / NS:.3f} ns, period 10.0000 ns, signal bin 49"


def test_warmup_can_be_given(tmp_path, capsys):
    code, found, captured = read_run(tmp_path, capsys, dynamic_run(warmup=2, hd2=1e-3), "--warmup", "2")
    assert code == 0, captured.err
    assert found["hd2_db"] == pytest.approx(-60, abs=0.1)


def test_sample_written_at_the_middle_of_every_falling_clk_ramp(tmp_path, capsys):
    hd2, hd3 = -60, -70
    reports = {}
    for middles in (False, True):
        folder = tmp_path / ("middles" if middles else "plain")
        folder.mkdir()
        run = dynamic_run(hd2=10 ** (hd2 / 20), hd3=10 ** (hd3 / 20), fall_middles=middles)
        code, found, captured = read_run(folder, capsys, run)
        assert code == 0, captured.err
        reports[middles] = captured.out.splitlines()
    print(f"record with a point at vdd/2 on every falling clk ramp: {reports[True][0]}")

    # check that the written file keeps those points at exactly vdd/2 on a falling ramp
    waves = fft.read_wrdata(tmp_path / "middles" / "dynamic.dat")
    points = np.flatnonzero(waves["v(clk)"] == 0.5 * waves["v(vdd)"])
    assert len(points) == fft.WARMUP_CYCLES + fft.SAMPLED_CYCLES
    assert np.all(waves["v(clk)"][points - 1] > waves["v(clk)"][points + 1])

    assert reports[True] == reports[False]
    assert found["hd2_db"] == pytest.approx(hd2, abs=0.1)
    assert found["hd3_db"] == pytest.approx(hd3, abs=0.1)
    assert found["sfdr_db"] == pytest.approx(-hd2, abs=0.1)
    assert found["idd_ua"] == pytest.approx(100.0, rel=1e-3)


def test_sample_written_at_the_middle_of_every_rising_clk_ramp(tmp_path, capsys):
    reports = {}
    for middles in (False, True):
        folder = tmp_path / ("middles" if middles else "plain")
        folder.mkdir()
        code, found, captured = read_run(folder, capsys, dynamic_run(hd2=10 ** (-60 / 20), rise_middles=middles))
        assert code == 0, captured.err
        reports[middles] = captured.out.splitlines()
    print(f"record with a point at vdd/2 on every rising clk ramp: {reports[True][0]}")

    # check that the written file keeps those points at exactly vdd/2 on a rising ramp
    waves = fft.read_wrdata(tmp_path / "middles" / "dynamic.dat")
    points = np.flatnonzero(waves["v(clk)"] == 0.5 * waves["v(vdd)"])
    assert len(points) == fft.WARMUP_CYCLES + fft.SAMPLED_CYCLES + 1
    assert np.all(waves["v(clk)"][points - 1] < waves["v(clk)"][points + 1])
    assert reports[True] == reports[False]
    assert found["sfdr_db"] == pytest.approx(60.0, abs=0.1)


# limits

@pytest.mark.parametrize("cycles, passes", [(100, True), (99, False)])
def test_needs_100_cycles_after_the_warmup(tmp_path, capsys, cycles, passes):
    code, _, captured = read_run(tmp_path, capsys, dynamic_run(cycles=cycles))
    if passes:
        assert code == 0, captured.err
    else:
        assert code != 0
        assert "99 complete cycles after" in captured.err


@pytest.mark.parametrize("shift_ps, passes", [(0.18, True), (-0.18, True), (0.22, False), (-0.22, False)])
def test_sample_instants_evenly_spaced_within_0p2_ps(tmp_path, capsys, shift_ps, passes):
    run = dynamic_run(fall_shift=(fft.WARMUP_CYCLES + 37, shift_ps * PS))
    code, _, captured = read_run(tmp_path, capsys, run)
    if passes:
        assert code == 0, captured.err
    else:
        assert code != 0
        assert "not evenly spaced" in captured.err


@pytest.mark.parametrize("tone_db, passes", [(-101, True), (-99, False)])
def test_coherence_limit_on_the_input(tmp_path, capsys, tone_db, passes):
    code, _, captured = read_run(tmp_path, capsys, dynamic_run(input_tone=10 ** (tone_db / 20)))
    if passes:
        assert code == 0, captured.err
    else:
        assert code != 0
        assert "not coherent" in captured.err


@pytest.mark.parametrize("gain, passes", [(0.55, True), (0.45, False)])
def test_output_must_carry_the_signal(tmp_path, capsys, gain, passes):
    code, _, captured = read_run(tmp_path, capsys, dynamic_run(gain=gain))
    if passes:
        assert code == 0, captured.err
    else:
        assert code != 0
        assert "of the input at bin 49" in captured.err


# broken records

def test_non_coherent_input_fails(tmp_path, capsys):
    code, _, captured = read_run(tmp_path, capsys, dynamic_run(frequency=48.7e6))
    assert code != 0
    assert "dynamic.dat" in captured.err and "not coherent" in captured.err


def test_missing_file_fails(tmp_path, capsys):
    code = fft.main([str(tmp_path)])
    captured = capsys.readouterr()
    assert code != 0
    assert "dynamic.dat" in captured.err and "cannot read" in captured.err


@pytest.mark.parametrize("column", fft.DYNAMIC_COLUMNS)
def test_missing_column_fails(tmp_path, capsys, column):
    run = dynamic_run()
    del run[column]
    code, _, captured = read_run(tmp_path, capsys, run)
    assert code != 0
    assert "dynamic.dat" in captured.err and f"no column {column}" in captured.err


@pytest.mark.parametrize("bad, reason", [("1.2.3", "cannot read a number"), ("nan", "not finite"),
                                         ("inf", "not finite")])
def test_garbled_number_fails(tmp_path, capsys, bad, reason):
    path = write_wrdata(tmp_path / "dynamic.dat", dynamic_run(), digits=9)
    lines = path.read_text().splitlines()
    fields = lines[5000].split()
    fields[4] = bad
    lines[5000] = " " + " ".join(fields)
    path.write_text("\n".join(lines) + "\n")

    code = fft.main([str(path)])
    captured = capsys.readouterr()
    assert code != 0
    assert "dynamic.dat" in captured.err and reason in captured.err


def test_time_going_backwards_fails(tmp_path, capsys):
    run = dynamic_run()
    run["time"] = run["time"].copy()
    run["time"][3000] = run["time"][2990]
    code, _, captured = read_run(tmp_path, capsys, run)
    assert code != 0
    assert "dynamic.dat" in captured.err and "time goes backwards" in captured.err


def test_flat_input_fails(tmp_path, capsys):
    run = dynamic_run()
    run["v(vsrc)"] = np.full_like(run["time"], 0.9)
    code, _, captured = read_run(tmp_path, capsys, run)
    assert code != 0
    assert "dynamic.dat" in captured.err and "carry no signal" in captured.err


def test_stopped_clock_fails(tmp_path, capsys):
    run = dynamic_run()
    run["v(clk)"] = np.zeros_like(run["time"])
    code, _, captured = read_run(tmp_path, capsys, run)
    assert code != 0
    assert "dynamic.dat" in captured.err and "0 complete cycles after" in captured.err
