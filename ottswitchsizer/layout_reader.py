"""Schematic reader of the layout generator"""

import re
from pathlib import Path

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


def _length(text, name, key):
    try:
        value = float(text)
    except ValueError:
        raise LayoutError(f"{name}: {key}={text} is not a number") from None
    if not 0 < value <= 1000:
        raise LayoutError(f"{name}: {key}={text} is out of range")
    return int(round(value * 1000))


def read_netlist(path):
    """Return (cell, ports, devices) of the one subcircuit in a SPICE file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror}") from None

    # Join continuation lines and drop comments
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LayoutError(f"{path}: continuation before any line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())

    cell, ports, devices, ended = None, [], [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if cell is not None:
                raise LayoutError(f"{path}: more than one subcircuit")
            if len(words) < 3:
                raise LayoutError(f"{path}: the .subckt line has no ports")
            cell, ports = words[1], [word for word in words[2:] if "=" not in word]
        elif head == ".ends":
            if cell is None:
                raise LayoutError(f"{path}: .ends before .subckt")
            ended = True
        elif head.startswith("."):
            continue
        elif cell is None or ended:
            raise LayoutError(f"{path}: element outside the subcircuit: {line}")
        elif head.startswith("x"):
            devices.append(_device(words, path))
        else:
            raise LayoutError(f"{path}: {words[0]} is not an instance of a kit device")

    if cell is None or not ended:
        raise LayoutError(f"{path}: no complete .subckt ... .ends")
    if not devices:
        raise LayoutError(f"{path}: subcircuit {cell} has no devices")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise LayoutError(f"{path}: duplicate instance names")

    # Keep names plain, since they go into Tcl and Magic labels as they are
    for name in [cell, *ports, *names]:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise LayoutError(f"{path}: name {name!r} is not a plain identifier")
    used = {net for device in devices for net in device.nets}
    for port in ports:
        if port not in used:
            raise LayoutError(f"{path}: port {port} connects to no device")
    return cell, ports, devices


def _device(words, path):
    name = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
    if not positional:
        raise LayoutError(f"{path}: {name} has no model")
    model, nets = positional[-1], tuple(positional[:-1])
    if model not in MODELS:
        raise LayoutError(f"{path}: {name} uses model {model}, which the layout generator does not know")
    kind = MODELS[model]
    if kind == "mim":
        if len(nets) != 2:
            raise LayoutError(f"{path}: {name} needs 2 nets, has {len(nets)}")
        if params.get("mult", "1") not in ("1", "1.0") or params.get("m", "1") not in ("1", "1.0"):
            raise LayoutError(f"{path}: {name}: only single capacitors (mult=1) are laid out")
        for key in ("w", "l"):
            if key not in params:
                raise LayoutError(f"{path}: {name} has no {key.upper()}")
        return Device(name, model, kind, nets, _length(params["w"], name, "W"), _length(params["l"], name, "L"))

    if len(nets) != 4:
        raise LayoutError(f"{path}: {name} needs 4 nets, has {len(nets)}")
    for key in ("w", "l", "nf"):
        if key not in params:
            raise LayoutError(f"{path}: {name} has no {key if key == 'nf' else key.upper()}")
    if params.get("m", "1") not in ("1", "1.0"):
        raise LayoutError(f"{path}: {name}: only m=1 is laid out")
    try:
        fingers = int(params["nf"])
    except ValueError:
        raise LayoutError(f"{path}: {name}: nf={params['nf']} is not a whole number") from None
    if fingers < 1:
        raise LayoutError(f"{path}: {name}: nf must be at least 1")
    width, length = _length(params["w"], name, "W"), _length(params["l"], name, "L")

    # Round the finger to the grid; LVS allows 1 %, this keeps within half of that
    finger = round(width / fingers / GRID) * GRID
    if abs(finger * fingers - width) > FINGER_TOLERANCE * width:
        raise LayoutError(f"{path}: {name}: W/nf = {width / fingers:g} nm is not within 0.5 % of the 5 nm grid")
    if finger < MIN_FINGER or length < MIN_LENGTH:
        raise LayoutError(f"{path}: {name}: finger of {finger} nm by {length} nm is below the kit's minimum")
    return Device(name, model, kind, nets, width, length, fingers)
