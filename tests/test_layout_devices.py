# Kit device tests

from pathlib import Path

import pytest

from ottswitchsizer.layout_devices import Device, gencell_args, read_mag
from ottswitchsizer.layout_geometry import LayoutError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_gate_contact_side_of_the_generated_cells():
    device = Device("XM1", "sky130_fd_pr__nfet_01v8", "nfet", ("d", "g", "s", "vss"), 1000, 150, 1)
    assert "topc 1 botc 0" in gencell_args(device)
    assert "topc 0 botc 1" in gencell_args(device, low=True)
    device.nf = 2
    assert "topc 1 botc 1" in gencell_args(device) == gencell_args(device, low=True)


def test_garbled_mag_fails():
    with pytest.raises(LayoutError, match="rect 0 0 ten 20"):
        read_mag(CASES / "layout_garbled.mag")
