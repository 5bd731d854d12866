"""Devices of the layout generator"""

import re

from ottswitchsizer.layout_devices import Device
from ottswitchsizer.layout_geometry import GRID, LayoutError

# Kit models that the generator lays out
MODELS = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8": "pfet",
    "sky130_fd_pr__cap_mim_m3_1": "mim",
}

# Finger limits of the kit's 1.8 V devices, and the finger rounding that LVS still accepts
MIN_FINGER = 420
MIN_LENGTH = 150
FINGER_TOLERANCE = 0.005


def checked_device(name, model, nets, w, l, nf=1, source="the cell"):
    """A device that the generator can draw, with W and L in nm; anything else raises LayoutError."""
    if model not in MODELS:
        raise LayoutError(f"{source}: {name} uses model {model}, which the layout generator does not know")
    kind = MODELS[model]
    nets = tuple(nets)
    for key, value in (("W", w), ("L", l)):
        if not 0 < value <= 1_000_000:
            raise LayoutError(f"{source}: {name}: {key}={value / 1000:g} um is out of range")
    if kind == "mim":
        if len(nets) != 2:
            raise LayoutError(f"{source}: {name} needs 2 nets, has {len(nets)}")
        return Device(name, model, kind, nets, w, l)

    if len(nets) != 4:
        raise LayoutError(f"{source}: {name} needs 4 nets, has {len(nets)}")
    if nf < 1:
        raise LayoutError(f"{source}: {name}: nf must be at least 1")

    # Round the finger to the grid; LVS allows 1 %, this keeps within half of that
    finger = round(w / nf / GRID) * GRID
    if abs(finger * nf - w) > FINGER_TOLERANCE * w:
        raise LayoutError(f"{source}: {name}: W/nf = {w / nf:g} nm is not within 0.5 % of the 5 nm grid")
    if finger < MIN_FINGER or l < MIN_LENGTH:
        raise LayoutError(f"{source}: {name}: finger of {finger} nm by {l} nm is below the kit's minimum")
    return Device(name, model, kind, nets, w, l, nf)


def checked_cell(name, ports, devices, source="the cell"):
    """Refuse a cell whose names can't go into Tcl and Magic labels, or whose ports connect to nothing."""
    if not devices:
        raise LayoutError(f"{source}: subcircuit {name} has no devices")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise LayoutError(f"{source}: duplicate instance names")

    # Keep names plain, since they go into Tcl and Magic labels as they are
    for word in [name, *ports, *names]:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", word):
            raise LayoutError(f"{source}: name {word!r} is not a plain identifier")
    used = {net for device in devices for net in device.nets}
    for port in ports:
        if port not in used:
            raise LayoutError(f"{source}: port {port} connects to no device")
    return name, list(ports), list(devices)


def from_cell(model, source="the cell"):
    """The generator's (cell, ports, devices) of a cell model."""
    devices = [checked_device(**entry, source=source) for entry in
               ({key: value for key, value in item.items() if key != "kind"} for item in model.layout_devices())]
    return checked_cell(model.name, model.ports, devices, source)
