# Schematic reader tests

import re
from pathlib import Path

import pytest

from ottswitchsizer.layout_devices import gencell_args
from ottswitchsizer.layout_geometry import LayoutError
from tests.layout_netlists import read_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "layout_small.spice"
PORTS = ["in", "out", "clk", "vdd", "vss"]


def test_reads_ports_and_sizes():
    cell, ports, devices = read_netlist(SMALL)
    assert cell == "layout_small"
    assert ports == PORTS
    sizes = {device.name: (device.w, device.l, device.nf) for device in devices}
    assert sizes == {"XMn": (2000, 150, 2), "XMp": (1000, 150, 1), "XMs": (3000, 500, 2), "XC": (5000, 5000, 1)}
    assert [device.nets for device in devices if device.name == "XC"] == [("out", "vss")]
    print(f"{cell}: ports {ports}, sizes {sizes}")


@pytest.mark.parametrize("case, message", [
    ("layout_unknown_model.spice", "nokit_fet"),
    ("layout_ideal.spice", "R1 is not an instance of a kit device"),
    ("layout_garbled.spice", "W=one is not a number"),
    ("layout_open_port.spice", "port en connects to no device"),
    ("layout_unended.spice", "no complete .subckt"),
    ("layout_finger_rounding.spice", "not within 0.5 %"),
    ("layout_finger_narrow.spice", "finger of 415 nm"),
    ("layout_length_short.spice", "by 145 nm"),
    ("layout_odd_name.spice", "'XM[1]' is not a plain identifier"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(LayoutError, match=re.escape(message)):
        read_netlist(CASES / case)
    print(f"{case} refused: {message}")


def test_sizes_just_within_limits_pass():
    devices = {device.name: device for device in read_netlist(CASES / "layout_limits_within.spice")[2]}
    assert "w 0.5 l 0.15 nf 2 " in gencell_args(devices["XMa"])
    assert "w 0.42 l 0.15 nf 2 " in gencell_args(devices["XMb"])
    print("sizes at the limits pass:", sorted(devices))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LayoutError, match="absent.spice"):
        read_netlist(tmp_path / "absent.spice")
    print("a missing netlist is refused")
