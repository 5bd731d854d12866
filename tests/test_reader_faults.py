# Planted reader faults

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"

CATCHES = {
    "reader_slope_phase.patch": "tests/test_fft.py::test_sampling_slope_with_the_input_at_45_degrees",
    "reader_clock_edge.patch": "tests/test_fft.py::test_sample_written_at_the_middle_of_every_falling_clk_ramp",
    "reader_boost_final.patch": "tests/test_readers.py::test_gate_that_follows_the_input_never_boosts",
}


def run_test(copy, test):
    # Drop PYTEST_ADDOPTS, so that options meant for the outer run do not deselect the test
    environment = {name: value for name, value in os.environ.items() if name != "PYTEST_ADDOPTS"}
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", test],
                            cwd=copy, env=environment, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("fault", list(CATCHES))
def test_planted_fault_is_caught(tmp_path, fault):
    patch = shutil.which("patch")
    assert patch, "patch is not on PATH"
    path = FAULTS / fault
    assert path.is_file(), f"no fault patch {path}"
    test = CATCHES[fault]

    # copy the package and its tests
    copy = tmp_path / "copy"
    skipped = shutil.ignore_patterns("__pycache__", ".pytest_cache")
    shutil.copytree(ROOT / "ottswitchsizer", copy / "ottswitchsizer", ignore=skipped)
    shutil.copytree(ROOT / "tests", copy / "tests", ignore=skipped)
    shutil.copy2(ROOT / "pyproject.toml", copy / "pyproject.toml")

    # run the catching test on the unpatched copy
    print(f"running {test} in an unpatched copy")
    code, output = run_test(copy, test)
    assert code == 0 and "1 passed" in output, output

    # plant the fault in the copy
    print(f"applying {fault} to the copy")
    applied = subprocess.run([patch, "-p1", "--forward", "--batch", "--fuzz=0", "--no-backup-if-mismatch",
                              "-i", str(path)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    # run it again, where it must fail
    print(f"running {test} with {fault} applied")
    code, output = run_test(copy, test)
    assert code == 1 and "1 failed" in output, output
