"""Switch layout generator"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

# Lengths are whole nanometres, always on the kit's 5 nm grid
GRID = 5
MAG_UNIT = 5

MODELS = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8": "pfet",
    "sky130_fd_pr__cap_mim_m3_1": "mim",
}
SUBSTRATE = "vss"
SUPPLY = "vdd"
POWER = (SUPPLY, SUBSTRATE)

# Contacts and pads (Magic draws a via as its cut plus the minimum enclosure)
MCON = 170
VIA1 = 260
VIA2 = 280
VIA3 = 320
PAD_LONG = 320
STUB_W = 260
GATE_OFFSET = 400
BODY_PAD_W = 300

# Routing channels (metal1 tracks, metal2 stubs) and spines
TRACK_W = 260
WIDE_TRACK_W = 500
M1_SPACE = 140
M2_SPACE = 140
TRACK_GAP = 460
CHANNEL_MARGIN = 400
SPINE_W = 300
WIDE_SPINE_W = 600
SPINE_SPACE = 160
SPINE_TO_ROWS = 800
SPINE_END = 200

# Spacing between cell outlines in a row
NEAR = 300
PFET_NFET = 400
WELL_WELL = 1400
ISLAND_NFET = 1000
ISLAND_NWELL = 4100
ISLAND_ISLAND = 5400
ROW_GAP = 600

# Deep n-well island: tap ring centre line, n-well ring and hole
ISLAND_TAP_TO_DNW = 300
ISLAND_NWELL_HALF = 800
ISLAND_HOLE_MARGIN = 300

# Capacitor shelf and its metal3 band
CAP_GAP = 1500
BAND_TO_CAP = 2000
BAND_W = 500
BAND_PITCH = 1000
CAP_STUB_W = 400

MAGIC_TIMEOUT = 1800


class LayoutError(Exception):
    """The netlist can't be laid out, or Magic failed."""


# Netlist

@dataclass
class Device:
    name: str
    model: str
    kind: str
    nets: tuple
    w: int
    l: int
    nf: int = 1

    @property
    def finger(self):
        return self.w // self.nf

    @property
    def body(self):
        return self.nets[3] if self.kind != "mim" else None


def _length(text, name, key):
    try:
        value = float(text)
    except ValueError:
        raise LayoutError(f"{name}: {key}={text} is not a number") from None
    if not value > 0 or value > 1000:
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
                raise LayoutError(f"{path}: .subckt line has no ports")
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
            raise LayoutError(f"{path}: {words[0]} is not a kit device (only X instances of kit models are laid out)")

    if cell is None or not ended:
        raise LayoutError(f"{path}: no complete .subckt ... .ends")
    if not devices:
        raise LayoutError(f"{path}: subcircuit {cell} has no devices")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise LayoutError(f"{path}: duplicate instance names")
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
        raise LayoutError(f"{path}: {name}: m other than 1 is not laid out")
    try:
        fingers = int(params["nf"])
    except ValueError:
        raise LayoutError(f"{path}: {name}: nf={params['nf']} is not a whole number") from None
    if fingers < 1:
        raise LayoutError(f"{path}: {name}: nf must be at least 1")
    width, length = _length(params["w"], name, "W"), _length(params["l"], name, "L")
    finger = round(width / fingers / GRID) * GRID
    if abs(finger * fingers - width) > 0.005 * width:
        raise LayoutError(f"{path}: {name}: W/nf is not on the 5 nm grid within 0.5 %")
    if finger < 420 or length < 150:
        raise LayoutError(f"{path}: {name}: finger {finger} nm by {length} nm is below the kit's minimum")
    return Device(name, model, kind, nets, finger * fingers, length, fingers)


# Magic device generators

def gencell_args(device):
    """Keyword arguments of magic::gencell for one device."""
    if device.kind == "mim":
        limit = max(30.0, device.w / 1000, device.l / 1000)
        return (f"w {device.w / 1000:g} l {device.l / 1000:g} nx 1 ny 1 "
                f"wmax {limit:g} lmax {limit:g}")
    bottom = 1 if device.nf > 1 else 0
    return (f"w {device.finger / 1000:g} l {device.l / 1000:g} nf {device.nf} m 1 "
            f"guard 1 full_metal 1 topc 1 botc {bottom} viagate 0 viasrc 100 viadrn 100")


def device_key(device):
    return (device.model, gencell_args(device))


@dataclass
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, d):
        return Rect(self.x1 - d, self.y1 - d, self.x2 + d, self.y2 + d)

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    def touches(self, other):
        return self.x1 <= other.x2 and other.x1 <= self.x2 and self.y1 <= other.y2 and other.y1 <= self.y2

    @property
    def cx(self):
        return (self.x1 + self.x2) // 2

    @property
    def cy(self):
        return (self.y1 + self.y2) // 2

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1


def centred(x, y, w, h):
    return Rect(x - w // 2, y - h // 2, x + w - w // 2, y + h - h // 2)


def bound(rects):
    rects = list(rects)
    if not rects:
        return None
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box


def read_mag(path):
    """Layers of a .mag file as {layer: [Rect]} in nm, and its FIXED_BBOX."""
    layers, fixed, layer = {}, None, None
    scale = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale":
            scale = (int(words[1]), int(words[2]))
        elif words[0] == "<<":
            layer = words[1]
        elif words[0] == "rect" and layer is not None:
            x1, y1, x2, y2 = (int(word) * MAG_UNIT for word in words[1:5])
            layers.setdefault(layer, []).append(Rect(x1, y1, x2, y2))
        elif words[:2] == ["string", "FIXED_BBOX"]:
            fixed = Rect(*(int(word) * MAG_UNIT for word in words[2:6]))
    if scale != (1, 2):
        raise LayoutError(f"{path}: expected magscale 1 2, found {scale}")
    if fixed is None:
        raise LayoutError(f"{path}: no FIXED_BBOX")
    layers.pop("checkpaint", None)
    return layers, fixed


@dataclass
class MosShape:
    cell: str
    fixed: Rect
    outline: Rect
    well: Rect
    stripes: list
    pads: list
    gate_poly: Rect
    diff_top: int
    ring: Rect


@dataclass
class MimShape:
    cell: str
    fixed: Rect
    outline: Rect
    bottom_m3: Rect
    capm: Rect
    top_m4: Rect
    bottom_m4: Rect


def _touching(rects, target):
    return bound(rect for rect in rects if rect.touches(target))


def mos_shape(cell, layers, fixed, kind):
    diffc, tap, well = ("ndiffc", "psubdiff", "pwell") if kind == "nfet" else ("pdiffc", "nsubdiff", "nwell")
    missing = [name for name in (diffc, tap, tap + "cont", "metal1", "polycont", "locali", "poly", well) if name not in layers]
    if missing:
        raise LayoutError(f"{cell}: generated cell lacks {', '.join(missing)}")
    outline = bound(rect for rects in layers.values() for rect in rects)

    # Source and drain stripes with their metal1
    stripes = []
    for contact in sorted(layers[diffc], key=lambda rect: rect.cx):
        metal = _touching(layers["metal1"], contact)
        if metal is None:
            raise LayoutError(f"{cell}: a diffusion contact has no metal1")
        stripes.append((contact.cx, metal))

    # Top gate contacts
    pads = []
    for contact in layers["polycont"]:
        if contact.cy > 0:
            pads.append((contact, _touching(layers["poly"], contact), _touching(layers["locali"], contact)))
    pads.sort(key=lambda pad: pad[0].cx)
    if not pads:
        raise LayoutError(f"{cell}: no gate contact on top")

    gates = layers.get("nmos" if kind == "nfet" else "pmos", [])
    if not gates:
        raise LayoutError(f"{cell}: no gate area")
    diff = layers["ndiff" if kind == "nfet" else "pdiff"]
    ring = bound(layers[tap] + layers[tap + "cont"])
    return MosShape(cell, fixed, outline, bound(layers[well]), stripes, pads, bound(gates),
                    max(rect.y2 for rect in diff), ring)


def mim_shape(cell, layers, fixed):
    missing = [name for name in ("metal3", "mimcap", "mimcapcontact", "metal4", "via3") if name not in layers]
    if missing:
        raise LayoutError(f"{cell}: generated capacitor lacks {', '.join(missing)}")
    outline = bound(rect for rects in layers.values() for rect in rects)
    via = bound(layers["via3"])
    return MimShape(cell, fixed, outline, bound(layers["metal3"]), bound(layers["mimcap"]),
                    bound(layers["mimcapcontact"]), _touching(layers["metal4"], via).union(via))


def magic_command(script):
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise LayoutError(f"Magic start-up file {rcfile} is missing (set PDK_ROOT)")
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]


# Lines that Magic writes to stderr on every start and that are no fault of the script
BENIGN = ()


def run_magic(script, folder, done_marker):
    """Run a Tcl script in batch; return stdout. Any error, or a missing marker, raises."""
    command = magic_command(script)
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=MAGIC_TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"Magic did not finish {script} within {MAGIC_TIMEOUT} s") from None
    log = Path(folder) / (Path(script).stem + ".log")
    log.write_text(result.stdout + "\n--- stderr ---\n" + result.stderr)
    errors = [line for line in result.stderr.splitlines() if line.strip() and line.strip() not in BENIGN]
    errors += [line for line in result.stdout.splitlines() if re.match(r"\s*(LAYOUT-ERROR|Error)\b", line)]
    if result.returncode != 0:
        errors.append(f"exit status {result.returncode}")
    if done_marker not in result.stdout:
        errors.append(f"the script did not reach its end ({done_marker} missing)")
    if errors:
        raise LayoutError(f"Magic failed on {script} (log {log}):\n  " + "\n  ".join(errors[:20]))
    return result.stdout


def probe(devices, folder):
    """Generate every distinct device once in Magic and read back its geometry."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.mag"):
        stale.unlink()
    unique = {}
    for device in devices:
        unique.setdefault(device_key(device), device)
    lines = ["# Device probe, written by ottswitchsizer.layout", "drc off", "cellname rename (UNNAMED) probe", "if {[catch {"]
    for index, (key, device) in enumerate(unique.items()):
        lines.append("box values 0 0 0 0")
        lines.append(f"magic::gencell sky130::{device.model} p{index} {gencell_args(device)}")
        lines.append(f'puts "PROBE {index} [instance list celldef p{index}]"')
    lines += ["writeall force", "} message]} {puts \"LAYOUT-ERROR: $message\"}", 'puts "PROBE-DONE"', "quit -noprompt"]
    script = folder / "probe.tcl"
    script.write_text("\n".join(lines) + "\n")
    output = run_magic(script, folder, "PROBE-DONE")

    cells = dict(re.findall(r"^PROBE (\d+) (\S+)$", output, re.M))
    shapes = {}
    for index, (key, device) in enumerate(unique.items()):
        cell = cells.get(str(index))
        if cell is None:
            raise LayoutError(f"probe: Magic did not report the cell for {device.name}")
        layers, fixed = read_mag(folder / f"{cell}.mag")
        shapes[key] = mim_shape(cell, layers, fixed) if device.kind == "mim" else mos_shape(cell, layers, fixed, device.kind)
    return shapes


# Plan

@dataclass
class Pin:
    net: str
    x: int
    y: int


@dataclass
class Placed:
    device: Device
    shape: object
    x: int
    y: int

    def at(self, rect):
        return rect.moved(self.x, self.y)


@dataclass
class Ring:
    centre_x: int
    centre_y: int
    width: int
    height: int


@dataclass
class Plan:
    cell: str
    ports: list
    placed: list = field(default_factory=list)
    paint: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    rows: int = 0
    tracks: int = 0
    spines: int = 0

    def add(self, layer, rect):
        self.paint.append((layer, rect))

    @property
    def outline(self):
        boxes = [placed.at(placed.shape.outline) for placed in self.placed]
        boxes += [rect for _, rect in self.paint]
        boxes += [centred(ring.centre_x, ring.centre_y, ring.width, ring.height).grown(ISLAND_NWELL_HALF) for ring in self.rings]
        return bound(boxes)


def snap(value):
    return (value // GRID) * GRID


def classify(devices):
    """Split devices into blocks: deep n-well islands, wells on other nets, then runs in netlist order."""
    islands, wells, runs = {}, {}, []
    for device in devices:
        if device.kind == "mim":
            continue
        if device.kind == "nfet":
            if device.body == SUPPLY:
                raise LayoutError(f"{device.name}: an nfet body on {SUPPLY} can't be drawn")
            if device.body != SUBSTRATE:
                islands.setdefault(device.body, []).append(device)
                continue
            kind = "nfet"
        else:
            if device.body == SUBSTRATE:
                raise LayoutError(f"{device.name}: a pfet body on {SUBSTRATE} can't be drawn")
            if device.body != SUPPLY:
                wells.setdefault(device.body, []).append(device)
                continue
            kind = "pfet"
        if runs and runs[-1][0] == kind:
            runs[-1][1].append(device)
        else:
            runs.append((kind, [device]))
    blocks = [("island", members) for members in islands.values()]
    blocks += [("well", members) for members in wells.values()]
    blocks += runs
    return blocks


def gap_between(left, right):
    kinds = {left, right}
    if kinds == {"island"}:
        return ISLAND_ISLAND
    if "island" in kinds:
        return ISLAND_NFET if kinds == {"island", "nfet"} else ISLAND_NWELL
    if kinds == {"nfet"}:
        return NEAR
    if "nfet" in kinds:
        return PFET_NFET
    return WELL_WELL


def island_overhead():
    return ISLAND_NWELL_HALF * 2 + ISLAND_HOLE_MARGIN


def block_width(shapes, devices, kind):
    width = sum(shapes[device_key(device)].outline.width for device in devices) + NEAR * (len(devices) - 1)
    return width + (2 * island_overhead() if kind == "island" else 0)


def fill_rows(blocks, shapes, target):
    """Greedy rows of (kind, [devices]) pieces no wider than target, where possible."""
    rows, current, used = [], [], 0

    def close():
        nonlocal current, used
        if current:
            rows.append(current)
        current, used = [], 0

    for kind, members in blocks:
        if kind in ("island", "well"):
            width = block_width(shapes, members, kind)
            extra = gap_between(current[-1][0], kind) if current else 0
            if current and used + extra + width > target:
                close()
                extra = 0
            current.append((kind, list(members)))
            used += extra + width
            continue
        for device in members:
            width = shapes[device_key(device)].outline.width
            if current and current[-1][0] == kind:
                extra = NEAR
            else:
                extra = gap_between(current[-1][0], kind) if current else 0
            if current and used + extra + width > target:
                close()
                extra = 0
            if current and current[-1][0] == kind:
                current[-1][1].append(device)
            else:
                current.append((kind, [device]))
            used += extra + width
    close()
    return rows


class Builder:
    """Places devices in rows, routes them through channels and spines, and places the capacitors."""

    def __init__(self, cell, ports, devices, shapes):
        self.cell, self.ports, self.devices, self.shapes = cell, ports, devices, shapes
        self.plan = Plan(cell, ports)
        self.wide = set(ports) | set(POWER)

    def shape(self, device):
        return self.shapes[device_key(device)]

    # Rows

    def place_row(self, pieces, x0, top):
        """Place one row with cell tops at `top`; return (pins, bottom, kinds)."""
        pins, x, bottom, previous = [], x0, top, None
        for kind, members in pieces:
            if previous is not None:
                x += gap_between(previous, kind)
            previous = kind
            if kind == "island":
                x, low = self.place_island(members, x, top, pins)
            else:
                x, low = self.place_run(members, x, top, pins, well=kind in ("pfet", "well"))
            bottom = min(bottom, low)
        return pins, bottom, {kind for kind, _ in pieces}

    def place_run(self, members, x, top, pins, well):
        start, low = x, top
        for index, device in enumerate(members):
            if index:
                x += NEAR
            shape = self.shape(device)
            ox, oy = x - shape.outline.x1, top - shape.outline.y2
            placed = Placed(device, shape, ox, oy)
            self.plan.placed.append(placed)
            pins += self.wire_device(placed)
            x += shape.outline.width
            low = min(low, oy + shape.outline.y1)
        if well:
            wells = [placed.at(placed.shape.well) for placed in self.plan.placed[-len(members):]]
            self.plan.add("nwell", bound(wells))
        return x, low

    def place_island(self, members, x, top, pins):
        net = members[0].body
        overhead = island_overhead()
        inner_top = top - overhead
        end, low = self.place_run(members, x + overhead, inner_top, pins, well=False)
        hole = Rect(x + 2 * ISLAND_NWELL_HALF, low - ISLAND_HOLE_MARGIN, end + ISLAND_HOLE_MARGIN, top - 2 * ISLAND_NWELL_HALF)
        centre_line = hole.grown(ISLAND_NWELL_HALF)
        self.plan.rings.append(Ring(centre_line.cx, centre_line.cy, centre_line.width, centre_line.height))
        self.plan.add("dnwell", centre_line.grown(ISLAND_TAP_TO_DNW))
        self.plan.add("pwell", hole)
        pins.append(self.tap_pin(SUPPLY, centre_line.x2, centre_line.y2))
        return end + overhead, hole.y1 - 2 * ISLAND_NWELL_HALF

    def tap_pin(self, net, x, y):
        """A metal stack from a tap ring's local interconnect up to metal2 at (x, y)."""
        self.plan.add("mcon", centred(x, y, MCON, MCON))
        self.plan.add("metal1", centred(x, y, BODY_PAD_W, PAD_LONG))
        self.plan.add("via1", centred(x, y, VIA1, VIA1))
        self.plan.add("metal2", centred(x, y, VIA1, PAD_LONG))
        return Pin(net, x, y)

    def wire_device(self, placed):
        """Strap one transistor's fingers and return its metal2 pins."""
        device, shape = placed.device, placed.shape
        drain, gate, source, body = device.nets
        pins = []

        # Stripes alternate drain and source from the left
        for index, (x, metal) in enumerate(shape.stripes):
            metal = placed.at(metal)
            y = metal.y2 - PAD_LONG // 2
            x = placed.x + x
            self.plan.add("metal1", centred(x, y, VIA1, PAD_LONG))
            self.plan.add("via1", centred(x, y, VIA1, VIA1))
            self.plan.add("metal2", centred(x, y, VIA1, PAD_LONG))
            pins.append(Pin(drain if index % 2 == 0 else source, x, y))

        # Join the fingers' gates with poly, local interconnect and metal1
        pads = [(placed.at(contact), placed.at(poly), placed.at(local)) for contact, poly, local in shape.pads]
        pad_y = pads[0][0].cy
        if device.nf > 1:
            gates = placed.at(shape.gate_poly)
            bar = Rect(min(gates.x1, pads[0][1].x1), placed.y + shape.diff_top + 80,
                       max(gates.x2, pads[-1][1].x2), max(poly.y2 for _, poly, _ in pads))
            self.plan.add("poly", bar)
            if len(pads) > 1:
                self.plan.add("locali", Rect(pads[0][2].x1, pads[0][2].y1, pads[-1][2].x2, pads[0][2].y2))
        gate_x = placed.x + shape.stripes[0][0] - GATE_OFFSET
        for contact, _, _ in pads:
            self.plan.add("mcon", centred(contact.cx, contact.cy, MCON, MCON))
        self.plan.add("metal1", Rect(gate_x - PAD_LONG // 2, pad_y - VIA1 // 2, pads[-1][0].cx + MCON // 2 + 60, pad_y + VIA1 // 2))
        self.plan.add("via1", centred(gate_x, pad_y, VIA1, VIA1))
        self.plan.add("metal2", centred(gate_x, pad_y, VIA1, PAD_LONG))
        pins.append(Pin(gate, gate_x, pad_y))

        # Body through the top right corner of the guard ring
        ring = placed.at(shape.ring)
        pins.append(self.tap_pin(body, ring.x2 - MCON // 2, ring.y2 - MCON // 2))
        return pins

    # Channels

    def route_channel(self, pins, bottom, spines):
        """Pack the row's nets into metal1 tracks above `bottom`; return the channel top."""
        ordered = sorted(pins, key=lambda pin: pin.x)
        for left, right in zip(ordered, ordered[1:]):
            if left.net != right.net and right.x - left.x < STUB_W + M2_SPACE:
                raise LayoutError(f"metal2 stubs of {left.net} and {right.net} at x = {left.x} nm and {right.x} nm are too close")
        nets = {}
        for pin in pins:
            nets.setdefault(pin.net, []).append(pin)
        intervals = []
        for net, members in nets.items():
            xs = [pin.x for pin in members]
            low = spines[net][0] if net in spines else min(xs)
            high = max(xs)
            if high - low < 600:
                high = low + 600
            intervals.append((low, high, net))
        intervals.sort(key=lambda item: (item[0], -item[1]))

        # Wide nets take their own tracks
        tracks = []
        for low, high, net in intervals:
            wide = net in self.wide
            width = WIDE_TRACK_W if wide else TRACK_W
            for track in tracks:
                if track["wide"] == wide and track["end"] + TRACK_GAP <= low:
                    track["members"].append((low, high, net))
                    track["end"] = high
                    break
            else:
                tracks.append({"wide": wide, "end": high, "members": [(low, high, net)], "width": width})

        y = bottom + CHANNEL_MARGIN
        for track in tracks:
            width = track["width"]
            centre = y + width // 2
            for low, high, net in track["members"]:
                self.plan.add("metal1", Rect(low - PAD_LONG // 2, centre - width // 2, high + PAD_LONG // 2, centre + width // 2))
                for pin in nets[net]:
                    self.plan.add("via1", centred(pin.x, centre, VIA1, VIA1))
                    self.plan.add("metal2", Rect(pin.x - STUB_W // 2, pin.y - PAD_LONG // 2, pin.x + STUB_W // 2, centre + PAD_LONG // 2))
                if net in spines:
                    spines[net][1].append(centre)
                    self.plan.add("via1", centred(spines[net][0], centre, VIA1, VIA1))
            y += width + M1_SPACE
        self.plan.tracks += len(tracks)
        return y - M1_SPACE + CHANNEL_MARGIN

    # Whole block

    def build(self, target):
        blocks = classify(self.devices)
        rows = fill_rows(blocks, self.shapes, target)
        mims = [device for device in self.devices if device.kind == "mim"]

        # Nets that leave a row, reach a capacitor or are ports run on spines
        row_nets = []
        for pieces in rows:
            nets = set()
            for kind, members in pieces:
                for device in members:
                    nets.update(device.nets)
                if kind == "island":
                    nets.add(SUPPLY)
            row_nets.append(nets)
        cap_nets = [net for device in mims for net in device.nets]
        spine_nets = list(dict.fromkeys(
            list(self.ports) + cap_nets
            + sorted(net for net in set().union(*row_nets) if sum(net in nets for nets in row_nets) > 1)))
        spines, x = {}, 0
        for net in spine_nets:
            width = WIDE_SPINE_W if net in self.wide else SPINE_W
            spines[net] = (x + width // 2, [], width)
            x += width + SPINE_SPACE
        rows_x = x + SPINE_TO_ROWS
        self.plan.spines = len(spines)
        self.plan.rows = len(rows)

        # Rows from the bottom, each with its channel above it
        y, previous_kinds = 0, None
        for pieces in rows:
            tallest = max(self.piece_height(kind, members) for kind, members in pieces)
            kinds = {kind for kind, _ in pieces}
            if previous_kinds is not None:
                y = max(y, self.row_floor + self.row_gap(previous_kinds, kinds))
            top = y + tallest
            pins, _, _ = self.place_row(pieces, rows_x, top)
            y = self.route_channel(pins, top, {net: (spine[0], spine[1]) for net, spine in spines.items()})
            self.row_floor = top
            previous_kinds = kinds
        stack_top = y

        # Capacitors on a shelf above the band, over the rows
        self.place_capacitors(mims, spines, stack_top)

        # Spines and port labels
        for net, (x, ys, width) in spines.items():
            if not ys:
                raise LayoutError(f"net {net} has a spine but no connection")
            spine = Rect(x - width // 2, min(ys) - SPINE_END, x + width - width // 2, max(ys) + SPINE_END)
            self.plan.add("metal2", spine)
            if net in self.ports:
                label = Rect(spine.x1, spine.y1, spine.x2, spine.y1 + PAD_LONG)
                self.plan.labels.append((net, "metal2", label))
        return self.plan

    def piece_height(self, kind, members):
        height = max(self.shape(device).outline.height for device in members)
        return height + (2 * island_overhead() if kind == "island" else 0)

    def row_gap(self, below, above):
        wells = {"pfet", "well"}
        if "island" in below and "island" in above:
            return ISLAND_ISLAND
        if ("island" in below and above & wells) or ("island" in above and below & wells):
            return ISLAND_NWELL
        if below & wells and above & wells:
            return WELL_WELL
        return ROW_GAP

    def place_capacitors(self, mims, spines, stack_top):
        if not mims:
            return
        shapes = [self.shape(device) for device in mims]
        nets = list(dict.fromkeys(net for device in mims for net in device.nets))
        band_height = BAND_TO_CAP + len(nets) * BAND_PITCH
        shelf = max(shape.outline.height for shape in shapes)
        base = max(stack_top - shelf, band_height)

        # Shelf from the left edge, bottoms aligned
        x, stubs = 0, {}
        for device, shape in zip(mims, shapes):
            placed = Placed(device, shape, x - shape.outline.x1, base - shape.outline.y1)
            self.plan.placed.append(placed)
            top, bottom = placed.at(shape.top_m4), placed.at(shape.bottom_m4)
            stubs.setdefault(device.nets[0], []).append((top.x1 + CAP_STUB_W, top.y1 + CAP_STUB_W))
            stubs.setdefault(device.nets[1], []).append((bottom.cx, bottom.y1 + CAP_STUB_W))
            x += shape.outline.width + CAP_GAP
        capm_bottom = min(Placed(device, shape, 0, base - shape.outline.y1).at(shape.capm).y1 for device, shape in zip(mims, shapes))
        plate_bottom = min(Placed(device, shape, 0, base - shape.outline.y1).at(shape.bottom_m3).y1 for device, shape in zip(mims, shapes))

        # One metal3 band track per net, joined to its spine with via2
        y = min(capm_bottom, plate_bottom) - BAND_TO_CAP - BAND_W // 2
        for net in nets:
            spine_x = spines[net][0]
            xs = [stub_x for stub_x, _ in stubs[net]]
            low, high = min(spine_x - BAND_W // 2, min(xs) - CAP_STUB_W), max(spine_x + BAND_W // 2, max(xs) + CAP_STUB_W)
            self.plan.add("metal3", Rect(low, y - BAND_W // 2, high, y + BAND_W // 2))
            self.plan.add("via2", centred(spine_x, y, VIA2, VIA2))
            spines[net][1].append(y)
            for stub_x, stub_top in stubs[net]:
                self.plan.add("metal4", Rect(stub_x - CAP_STUB_W // 2, y - CAP_STUB_W // 2 - 100, stub_x + CAP_STUB_W // 2, stub_top))
                self.plan.add("via3", centred(stub_x, y, VIA3, VIA3))
            y -= BAND_PITCH


def plan_layout(cell, ports, devices, shapes, target=None):
    """Try several row widths and keep the plan with the smallest outline area."""
    if target is not None:
        return Builder(cell, ports, devices, shapes).build(target)
    best = None
    for width in range(20000, 160001, 5000):
        plan = Builder(cell, ports, devices, shapes).build(width)
        area = plan.outline.width * plan.outline.height
        if best is None or area < best[0]:
            best = (area, plan)
    return best[1]


# Tcl

def um(value):
    return f"{value / 1000:.3f}um"


def box(rect):
    return f"box values {um(rect.x1)} {um(rect.y1)} {um(rect.x2)} {um(rect.y2)}"


def write_tcl(plan, outputs, source):
    mag_name, gds_path = outputs
    outline = plan.outline
    dx, dy = -outline.x1, -outline.y1
    lines = [
        f"# {plan.cell} layout script",
        f"# Generated by ottswitchsizer.layout from {source}; do not edit.",
        "drc off",
        f"cellname rename (UNNAMED) {plan.cell}",
        "if {[catch {",
        "",
        "# Devices from the kit's generators",
    ]
    for placed in plan.placed:
        corner = placed.at(placed.shape.fixed).moved(dx, dy)
        lines.append(f"box values {um(corner.x1)} {um(corner.y1)} {um(corner.x1)} {um(corner.y1)}")
        lines.append(f"magic::gencell sky130::{placed.device.model} {placed.device.name} {gencell_args(placed.device)}")
        lines.append(f"if {{[instance list celldef {placed.device.name}] ne \"{placed.shape.cell}\"}} "
                     f"{{error \"{placed.device.name} came out as [instance list celldef {placed.device.name}]\"}}")

    # The kit's ring paints its sub_type over the whole ring box and sets FIXED_BBOX on the
    # edit cell. n-well is asked for so that the ring stays whole; the hole is painted p-well below,
    # and FIXED_BBOX is set to the block's outline at the end.
    lines += ["", "# Island tap rings"]
    for ring in plan.rings:
        lines.append(f"box values {um(ring.centre_x + dx)} {um(ring.centre_y + dy)} {um(ring.centre_x + dx)} {um(ring.centre_y + dy)}")
        lines.append(f"sky130::guard_ring {ring.width / 1000:g} {ring.height / 1000:g} [dict merge $sky130::ruleset "
                     f"{{plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_type nwell "
                     f"guard_sub_surround {(ISLAND_NWELL_HALF - MCON // 2) / 1000:g} full_metal 1}}]")

    order = ["dnwell", "nwell", "pwell", "poly", "locali", "mcon", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4"]
    lines += ["", "# Wells, straps and wires"]
    for layer in order:
        for name, rect in plan.paint:
            if name == layer:
                lines.append(f"{box(rect.moved(dx, dy))}; paint {layer}")
    unknown = {name for name, _ in plan.paint} - set(order)
    if unknown:
        raise LayoutError(f"no paint order for {sorted(unknown)}")

    lines += ["", "# Ports in the netlist's order"]
    for index, port in enumerate(plan.ports, 1):
        for text, layer, rect in plan.labels:
            if text == port:
                lines.append(f"{box(rect.moved(dx, dy))}; label {text} c {layer}; port make {index}")
                break
        else:
            raise LayoutError(f"port {port} has no label")

    lines += [
        "",
        "# Check and write",
        f"{box(Rect(0, 0, outline.width, outline.height))}; property FIXED_BBOX [box values]",
        "select top cell",
        'puts "LAYOUT-SIZE [box width] [box height]"',
        "drc style drc(full)",
        "drc on",
        "drc check",
        "drc catchup",
        "foreach {why where} [drc listall why] {puts \"DRC-RULE [llength $where] $why\"}",
        'puts "DRC-TOTAL [drc list count total]"',
        "drc off",
        "writeall force",
        f"gds write {gds_path}",
        "} message]} {puts \"LAYOUT-ERROR: $message\"}",
        'puts "LAYOUT-DONE"',
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


# Command line

def project_root(design):
    design = Path(design).resolve()
    return design.parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ottswitchsizer layout",
                                     description="Write the Magic script of a cell's layout and run it.")
    parser.add_argument("design", help="design record, for example designs/bsw_fast.json")
    parser.add_argument("--netlist", help="schematic to lay out (default cells/<cell>.spice)")
    parser.add_argument("--build", help="build folder (default build/ under the project)")
    parser.add_argument("--width", type=float, help="row width in um (default: the smallest outline)")
    parser.add_argument("--script-only", action="store_true", help="write the Tcl script but do not run it")
    args = parser.parse_args(argv)

    try:
        started = time.monotonic()
        try:
            record = json.loads(Path(args.design).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise LayoutError(f"{args.design}: {error}") from None
        if not isinstance(record, dict) or not isinstance(record.get("cell"), str):
            raise LayoutError(f"{args.design}: the design record names no cell")
        root = project_root(args.design)
        netlist = Path(args.netlist) if args.netlist else root / "cells" / f"{record['cell']}.spice"
        build = Path(args.build) if args.build else root / "build"
        report = make_layout(netlist, build, args.width, run=not args.script_only)
        if report["cell"] != record["cell"]:
            raise LayoutError(f"{netlist} holds {report['cell']}, the design record names {record['cell']}")
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    print_report(report, time.monotonic() - started)
    return 0


def make_layout(netlist, build, width=None, run=True):
    """Plan, write and (optionally) run the layout script; return a summary dictionary."""
    cell, ports, devices = read_netlist(netlist)
    build = Path(build).resolve()
    folders = {name: build / name for name in ("layout", "mag", "gds")}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)

    print(f"layout: {cell}: {len(devices)} devices, probing the kit's generators", flush=True)
    shapes = probe(devices, folders["layout"] / f"{cell}_probe")
    plan = plan_layout(cell, ports, devices, shapes, None if width is None else int(round(width * 1000)))
    gds = folders["gds"] / f"{cell}.gds"
    script = folders["layout"] / f"{cell}.tcl"
    script.write_text(write_tcl(plan, (cell, gds), Path(netlist).name))
    outline = plan.outline
    report = {"cell": cell, "script": str(script), "width_um": outline.width / 1000, "height_um": outline.height / 1000,
              "rows": plan.rows, "tracks": plan.tracks, "spines": plan.spines, "devices": len(devices)}
    if not run:
        return report

    mag = folders["mag"] / f"{cell}.mag"
    for stale in (mag, gds):
        if stale.exists():
            stale.unlink()
    print(f"layout: running Magic on {script}", flush=True)
    output = run_magic(script, folders["mag"], "LAYOUT-DONE")
    for path in (mag, gds):
        if not path.is_file() or path.stat().st_size == 0:
            raise LayoutError(f"Magic did not write {path}")
    total = re.search(r"^DRC-TOTAL (\d+)$", output, re.M)
    if total is None:
        raise LayoutError("Magic printed no DRC total")
    report["drc_total"] = int(total.group(1))
    report["drc_rules"] = [(int(count), why) for count, why in re.findall(r"^DRC-RULE (\d+) (.*)$", output, re.M)]
    report["mag"], report["gds"] = str(mag), str(gds)
    return report


def print_report(report, seconds):
    print(f"layout: {report['cell']}: {report['width_um']:.2f} um by {report['height_um']:.2f} um "
          f"({report['width_um'] * report['height_um']:.0f} um2), {report['rows']} rows, "
          f"{report['tracks']} tracks, {report['spines']} spines")
    print(f"layout: script {report['script']}")
    if "drc_total" in report:
        print(f"layout: Magic DRC (full rules): {report['drc_total']} errors")
        for count, why in report["drc_rules"]:
            print(f"layout:   {count:5d}  {why}")
        print(f"layout: wrote {report['mag']} and {report['gds']}")
    print(f"layout: finished in {seconds:.1f} s")


if __name__ == "__main__":
    sys.exit(main())
