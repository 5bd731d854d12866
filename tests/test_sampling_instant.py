# Sampling instant: step bench against the dynamic bench

import os
import shutil
import subprocess
from pathlib import Path

from ottswitchsizer import fft, readers

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "bsw_fast.spice"

# The two benches measure the same shift of the sampling instant in different ways: the step
# bench from the gate crossing at two DC inputs, the dynamic bench from a fit of 100 sine
# samples. They must agree within this fraction of the larger, and at least in sign.
AGREEMENT = 0.2


def run_bench(bench, folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    library = models / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no kit models at {library}"

    # put the kit's typical models and the schematic under the deck's title line
    title, rest = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    deck = folder / f"{bench}.sp"
    deck.write_text(f"{title}\n.lib {library} tt\n.include {CELL}\n{rest}")

    print(f"running the {bench} bench on the schematic at tt")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return folder / f"{bench}.dat"


def test_hold_slope_agrees_with_the_sine_fit(tmp_path):
    step = readers.step_report(readers.analyse_step(readers.read_wrdata(run_bench("step", tmp_path))))
    signed = [float(line.split(" = ")[1]) for line in step if line.startswith("hold_slope_signed_ps_per_v = ")]
    assert len(signed) == 1
    figures, _ = fft.analyse(readers.read_wrdata(run_bench("dynamic", tmp_path)))

    step_slope, sine_slope = signed[0], figures.delay_slope_ps_per_v
    print(f"hold slope {step_slope:.2f} ps/V from the step bench, {sine_slope:.2f} ps/V from the sine fit")
    assert step_slope * sine_slope > 0
    assert abs(step_slope - sine_slope) <= AGREEMENT * max(abs(step_slope), abs(sine_slope))
