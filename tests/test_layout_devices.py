# Kit device tests

from pathlib import Path

import pytest

from ottswitchsizer.layout_devices import Device, gencell_args, read_mag
from ottswitchsizer.layout_geometry import LayoutError, Rect

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_gate_contact_side_of_the_generated_cells():
    device = Device("XM1", "sky130_fd_pr__nfet_01v8", "nfet", ("d", "g", "s", "vss"), 1000, 150, 1)
    assert "topc 1 botc 0" in gencell_args(device)
    assert "topc 0 botc 1" in gencell_args(device, low=True)
    device.nf = 2
    assert "topc 1 botc 1" in gencell_args(device) == gencell_args(device, low=True)
    print("gate contacts: one finger at the top or bottom, two fingers at both ends")


def test_garbled_mag_fails():
    with pytest.raises(LayoutError, match="rect 0 0 ten 20"):
        read_mag(CASES / "layout_garbled.mag")
    print("a garbled .mag line is refused")


def test_read_mag_gives_nanometres_and_the_fixed_bbox(tmp_path):
    # A .mag unit is 5 nm; the checkpaint layer is dropped
    mag = tmp_path / "cell.mag"
    mag.write_text("magic\ntech sky130A\nmagscale 1 2\n<< checkpaint >>\nrect -10 -10 50 50\n<< metal1 >>\n"
                   "rect 0 0 10 20\nrect 30 0 40 20\n<< properties >>\nstring FIXED_BBOX 0 0 40 40\n<< end >>\n")
    layers, fixed = read_mag(mag)
    assert layers == {"metal1": [Rect(0, 0, 50, 100), Rect(150, 0, 200, 100)]}
    assert fixed == Rect(0, 0, 200, 200)
    print("read", layers, "inside", fixed)

    mag.write_text("magic\nmagscale 1 2\n<< metal1 >>\nrect 0 0 10 20\n<< end >>\n")
    with pytest.raises(LayoutError, match="no FIXED_BBOX"):
        read_mag(mag)
    print("a cell without FIXED_BBOX is refused")
