# SPICE test netlists for the layout generator

from pathlib import Path

from ottswitchsizer.layout_geometry import LayoutError
from ottswitchsizer.layout_reader import MODELS, checked_cell, checked_device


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
    return checked_cell(cell, ports, devices, path)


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
        return checked_device(name, model, nets, _length(params["w"], name, "W"), _length(params["l"], name, "L"),
                              source=path)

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
    return checked_device(name, model, nets, width, length, fingers, source=path)
