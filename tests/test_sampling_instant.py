# Sampling instant: step bench against the dynamic bench

from pathlib import Path

from ottswitchsizer import fft, readers
from tests import kit

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "bsw_fast.spice"

# The two benches measure the same shift of the sampling instant in different ways: the step
# bench from the gate crossing at two DC inputs, the dynamic bench from a fit of 100 sine
# samples. They must agree within this fraction of the larger, and at least in sign.
AGREEMENT = 0.2


def run_bench(bench, folder):
    print(f"running the {bench} bench on the schematic at tt")
    kit.run_deck(ROOT / "benches" / f"{bench}.sp", CELL, "tt", folder / bench, f"{bench}.dat")
    return folder / bench / f"{bench}.dat"


def test_hold_slope_agrees_with_the_sine_fit(tmp_path):
    step = readers.step_report(readers.analyse_step(readers.read_wrdata(run_bench("step", tmp_path))))
    signed = [float(line.split(" = ")[1]) for line in step if line.startswith("hold_slope_signed_ps_per_v = ")]
    assert len(signed) == 1
    figures, _ = fft.analyse(readers.read_wrdata(run_bench("dynamic", tmp_path)))

    step_slope, sine_slope = signed[0], figures.delay_slope_ps_per_v
    print(f"hold slope {step_slope:.2f} ps/V from the step bench, {sine_slope:.2f} ps/V from the sine fit")
    assert step_slope * sine_slope > 0
    assert abs(step_slope - sine_slope) <= AGREEMENT * max(abs(step_slope), abs(sine_slope))
