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

# Lengths are whole nanometres on the kit's 5 nm grid. A .mag unit is 5 nm (magscale 1 2),
# and Magic takes a FIXED_BBOX property in lambda (10 nm).
GRID = 5
MAG_UNIT = 5
LAMBDA = 10

MODELS = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8": "pfet",
    "sky130_fd_pr__cap_mim_m3_1": "mim",
}
SUBSTRATE = "vss"
SUPPLY = "vdd"

# Finger limits of the kit's 1.8 V devices, and the finger rounding that LVS still accepts
MIN_FINGER = 420
MIN_LENGTH = 150
FINGER_TOLERANCE = 0.005

# Contacts and pads, as Magic draws them (cut plus minimum enclosure)
MCON = 170
VIA1 = 260
VIA2 = 280
VIA3 = 320
PAD_LONG = 320
BODY_PAD_W = 300
GATE_OFFSET = 400
POLY_BAR_TO_DIFF = 80
MCON_END = 60

# Channels: metal1 tracks, metal2 stubs
STUB_W = 260
TRACK_W = 260
WIDE_TRACK_W = 500
M1_SPACE = 140
M2_SPACE = 140
TRACK_GAP = 460
SHORT_TRACK = 600
CHANNEL_MARGIN = 400

# Spines: metal2 at the left edge
SPINE_W = 300
WIDE_SPINE_W = 600
SPINE_SPACE = 160
SPINE_END = 200
SPINE_TO_ROWS = 800

# Gaps between cell outlines
NEAR = 300
PFET_NFET = 400
WELL_WELL = 1400
ISLAND_NFET = 1000
ISLAND_NWELL = 4100
ISLAND_ISLAND = 5400
ROW_GAP = 600

# Deep n-well island, from the tap ring's centre line
ISLAND_TAP_TO_DNW = 300
ISLAND_NWELL_HALF = 800
ISLAND_HOLE_MARGIN = 300

# Capacitor shelf and its metal3 band
CAP_GAP = 1500
BAND_TO_CAP = 2000
BAND_W = 500
BAND_PITCH = 1000
CAP_STUB_W = 400
CAP_STUB_TAIL = 100

ROW_WIDTHS = range(20000, 160001, 5000)
MAGIC_TIMEOUT = 1800


class LayoutError(Exception):
    """The netlist can't be laid out, or Magic failed."""


# Geometry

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
    """Smallest rectangle around all of rects, or None."""
    box = None
    for rect in rects:
        box = rect if box is None else box.union(rect)
    return box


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
    def body(self):
        return None if self.kind == "mim" else self.nets[3]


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


# Kit device generators

def gencell_args(device):
    """Parameters of magic::gencell for one device."""
    if device.kind == "mim":
        # The generator clamps at 30 um unless told otherwise
        limit = max(30.0, device.w / 1000, device.l / 1000)
        return f"w {device.w / 1000:g} l {device.l / 1000:g} nx 1 ny 1 wmax {limit:g} lmax {limit:g}"
    finger = round(device.w / device.nf / GRID) * GRID
    bottom = 1 if device.nf > 1 else 0
    return (f"w {finger / 1000:g} l {device.l / 1000:g} nf {device.nf} m 1 "
            f"guard 1 full_metal 1 topc 1 botc {bottom} viagate 0 viasrc 100 viadrn 100")


def device_key(device):
    return (device.model, gencell_args(device))


def read_mag(path):
    """Layers of a .mag file as {layer: [Rect]} in nm, and its FIXED_BBOX."""
    layers, fixed, layer, scale = {}, None, None, None
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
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
        except (ValueError, IndexError, TypeError):
            raise LayoutError(f"{path}:{number}: can't read '{line}'") from None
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
    gates: Rect
    diff_top: int
    ring: Rect


@dataclass
class MimShape:
    cell: str
    fixed: Rect
    outline: Rect
    plate: Rect
    capm: Rect
    top: Rect
    bottom: Rect


def _touching(rects, target):
    return bound(rect for rect in rects if rect.touches(target))


def mos_shape(cell, layers, fixed, kind):
    """Stripes, top gate contacts, gates and guard ring of a generated transistor."""
    diffc, tap, well, gate, diff = (("ndiffc", "psubdiff", "pwell", "nmos", "ndiff") if kind == "nfet"
                                    else ("pdiffc", "nsubdiff", "nwell", "pmos", "pdiff"))
    wanted = (diffc, tap, tap + "cont", "metal1", "polycont", "locali", "poly", well, gate, diff)
    missing = [name for name in wanted if name not in layers]
    if missing:
        raise LayoutError(f"{cell}: the generated cell lacks {', '.join(missing)}")
    outline = bound(rect for rects in layers.values() for rect in rects)

    # Pair each diffusion contact with its metal1
    stripes = []
    for contact in sorted(layers[diffc], key=lambda rect: rect.cx):
        metal = _touching(layers["metal1"], contact)
        if metal is None:
            raise LayoutError(f"{cell}: a diffusion contact has no metal1")
        stripes.append((contact.cx, metal))

    # Keep the gate contacts above the channel
    pads = [(contact, _touching(layers["poly"], contact), _touching(layers["locali"], contact))
            for contact in layers["polycont"] if contact.cy > 0]
    pads.sort(key=lambda pad: pad[0].cx)
    if not pads:
        raise LayoutError(f"{cell}: no gate contact above the channel")
    return MosShape(cell, fixed, outline, bound(layers[well]), stripes, pads, bound(layers[gate]),
                    max(rect.y2 for rect in layers[diff]), bound(layers[tap] + layers[tap + "cont"]))


def mim_shape(cell, layers, fixed):
    """Plates and their metal4 of a generated capacitor."""
    missing = [name for name in ("metal3", "mimcap", "mimcapcontact", "metal4", "via3") if name not in layers]
    if missing:
        raise LayoutError(f"{cell}: the generated capacitor lacks {', '.join(missing)}")
    outline = bound(rect for rects in layers.values() for rect in rects)
    via = bound(layers["via3"])
    return MimShape(cell, fixed, outline, bound(layers["metal3"]), bound(layers["mimcap"]),
                    bound(layers["mimcapcontact"]), _touching(layers["metal4"], via).union(via))


# Magic

def magic_command(script):
    rcfile = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
              / "libs.tech" / "magic" / "sky130A.magicrc")
    if not rcfile.is_file():
        raise LayoutError(f"Magic start-up file {rcfile} is missing (set PDK_ROOT and PDK)")
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]


def run_magic(script, folder, marker):
    """Run a Tcl script in batch and return its output; any error or a missing end marker raises."""
    script = Path(script)
    command = magic_command(script)
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=MAGIC_TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"Magic did not finish {script} within {MAGIC_TIMEOUT} s") from None
    log = script.with_suffix(".log")
    log.write_text(result.stdout + "\n--- stderr ---\n" + result.stderr)

    # Magic reports errors on stderr; the scripts catch Tcl errors and print them
    errors = [line for line in result.stderr.splitlines() if line.strip()]
    errors += [line for line in result.stdout.splitlines() if line.startswith("LAYOUT-ERROR")]
    if result.returncode != 0:
        errors.append(f"exit status {result.returncode}")
    if not re.search(rf"^{re.escape(marker)}$", result.stdout, re.M):
        errors.append(f"the script did not reach its end ({marker} missing)")
    if errors:
        raise LayoutError(f"Magic failed on {script} (log {log}):\n  " + "\n  ".join(errors[:20]))
    return result.stdout


def probe(devices, folder):
    """Draw every distinct device once and read back its geometry from the .mag files."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.mag"):
        stale.unlink()
    unique = {}
    for device in devices:
        unique.setdefault(device_key(device), device)

    lines = ["# Device probe, generated by ottswitchsizer.layout; do not edit.",
             "drc off", "cellname rename (UNNAMED) probe", "if {[catch {"]
    for index, device in enumerate(unique.values()):
        lines.append("box values 0 0 0 0")
        lines.append(f"magic::gencell sky130::{device.model} p{index} {gencell_args(device)}")
        lines.append(f'puts "PROBE {index} [instance list celldef p{index}]"')
    lines += ["writeall force", '} message]} {puts "LAYOUT-ERROR: $message"}', 'puts "PROBE-DONE"', "quit -noprompt"]
    script = folder / "probe.tcl"
    script.write_text("\n".join(lines) + "\n")
    output = run_magic(script, folder, "PROBE-DONE")

    cells = dict(re.findall(r"^PROBE (\d+) (\S+)$", output, re.M))
    shapes = {}
    for index, (key, device) in enumerate(unique.items()):
        if str(index) not in cells:
            raise LayoutError(f"probe: Magic reported no cell for {device.name}")
        cell = cells[str(index)]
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
    centre: Rect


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
        boxes += [ring.centre.grown(ISLAND_NWELL_HALF) for ring in self.rings]
        return bound(boxes)


def classify(devices):
    """Deep n-well islands, wells on nets other than the supply, then runs in netlist order."""
    islands, wells, runs = {}, {}, []
    for device in devices:
        if device.kind == "mim":
            continue
        if device.kind == "nfet":
            if device.body == SUPPLY:
                raise LayoutError(f"{device.name}: an nfet with its body on {SUPPLY} can't be drawn")
            if device.body != SUBSTRATE:
                islands.setdefault(device.body, []).append(device)
                continue
        else:
            if device.body == SUBSTRATE:
                raise LayoutError(f"{device.name}: a pfet with its body on {SUBSTRATE} can't be drawn")
            if device.body != SUPPLY:
                wells.setdefault(device.body, []).append(device)
                continue
        if runs and runs[-1][0] == device.kind:
            runs[-1][1].append(device)
        else:
            runs.append((device.kind, [device]))
    return ([("island", members) for members in islands.values()]
            + [("well", members) for members in wells.values()] + runs)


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
    return 2 * ISLAND_NWELL_HALF + ISLAND_HOLE_MARGIN


def fill_rows(blocks, shapes, target):
    """Greedy rows no wider than target where possible; islands and wells stay whole."""
    rows, current, used = [], [], 0
    for kind, members in blocks:
        whole = kind in ("island", "well")
        pieces = [members] if whole else [[device] for device in members]
        for piece in pieces:
            width = sum(shapes[device_key(device)].outline.width for device in piece) + NEAR * (len(piece) - 1)
            if kind == "island":
                width += 2 * island_overhead()
            joins = not whole and current and current[-1][0] == kind
            extra = (NEAR if joins else gap_between(current[-1][0], kind)) if current else 0
            if current and used + extra + width > target:
                rows.append(current)
                current, used, extra, joins = [], 0, 0, False
            if joins:
                current[-1][1].extend(piece)
            else:
                current.append((kind, list(piece)))
            used += extra + width
    if current:
        rows.append(current)
    return rows


class Builder:
    """Rows of devices, each with a routing channel above it, spines on the left, capacitors on top."""

    def __init__(self, cell, ports, devices, shapes):
        self.ports, self.devices, self.shapes = ports, devices, shapes
        self.plan = Plan(cell, ports)
        self.wide = set(ports) | {SUPPLY, SUBSTRATE}

    def shape(self, device):
        return self.shapes[device_key(device)]

    def build(self, target):
        rows = fill_rows(classify(self.devices), self.shapes, target)
        mims = [device for device in self.devices if device.kind == "mim"]

        # Give a spine to every port, capacitor net and net in more than one row
        row_nets = []
        for pieces in rows:
            nets = {net for _, members in pieces for device in members for net in device.nets}
            if any(kind == "island" for kind, _ in pieces):
                nets.add(SUPPLY)
            row_nets.append(nets)
        shared = sorted(net for net in set().union(*row_nets) if sum(net in nets for nets in row_nets) > 1)
        spines, x = {}, 0
        for net in dict.fromkeys(list(self.ports) + [net for device in mims for net in device.nets] + shared):
            width = WIDE_SPINE_W if net in self.wide else SPINE_W
            spines[net] = (x + width // 2, [], width)
            x += width + SPINE_SPACE
        rows_x = x + SPINE_TO_ROWS

        # Stack rows from the bottom, each with its channel
        y, below, previous_top = 0, None, None
        for pieces in rows:
            kinds = {kind for kind, _ in pieces}
            if below is not None:
                y = max(y, previous_top + row_gap(below, kinds))
            top = y + max(self.piece_height(kind, members) for kind, members in pieces)
            pins = self.place_row(pieces, rows_x, top)
            y = self.route_channel(pins, top, spines)
            below, previous_top = kinds, top

        self.place_capacitors(mims, spines, y)

        # Draw spines and label the ports at their foot
        for net, (x, ys, width) in spines.items():
            if not ys:
                raise LayoutError(f"net {net} has a spine but nothing on it")
            spine = Rect(x - width // 2, min(ys) - SPINE_END, x + width - width // 2, max(ys) + SPINE_END)
            self.plan.add("metal2", spine)
            if net in self.ports:
                self.plan.labels.append((net, "metal2", Rect(spine.x1, spine.y1, spine.x2, spine.y1 + PAD_LONG)))
        self.plan.rows, self.plan.spines = len(rows), len(spines)
        return self.plan

    def piece_height(self, kind, members):
        height = max(self.shape(device).outline.height for device in members)
        return height + (2 * island_overhead() if kind == "island" else 0)

    # Rows

    def place_row(self, pieces, x, top):
        """Place one row with its cell tops at top; return its metal2 pins."""
        pins, previous = [], None
        for kind, members in pieces:
            if previous is not None:
                x += gap_between(previous, kind)
            previous = kind
            if kind == "island":
                x = self.place_island(members, x, top, pins)
            else:
                x = self.place_run(members, x, top, pins, kind in ("pfet", "well"))[0]
        return pins

    def place_run(self, members, x, top, pins, well):
        low = top
        placed_run = []
        for index, device in enumerate(members):
            if index:
                x += NEAR
            shape = self.shape(device)
            placed = Placed(device, shape, x - shape.outline.x1, top - shape.outline.y2)
            self.plan.placed.append(placed)
            placed_run.append(placed)
            pins += self.wire_device(placed)
            x += shape.outline.width
            low = min(low, placed.y + shape.outline.y1)

        # Merge the run's n-wells into one
        if well:
            self.plan.add("nwell", bound(placed.at(placed.shape.well) for placed in placed_run))
        return x, low

    def place_island(self, members, x, top, pins):
        overhead = island_overhead()
        end, low = self.place_run(members, x + overhead, top - overhead, pins, False)
        hole = Rect(x + 2 * ISLAND_NWELL_HALF, low - ISLAND_HOLE_MARGIN,
                    end + ISLAND_HOLE_MARGIN, top - 2 * ISLAND_NWELL_HALF)
        centre = hole.grown(ISLAND_NWELL_HALF)
        self.plan.rings.append(Ring(centre))
        self.plan.add("dnwell", centre.grown(ISLAND_TAP_TO_DNW))
        self.plan.add("pwell", hole)
        pins.append(self.tap_pin(SUPPLY, centre.x2, centre.y2))
        return end + overhead

    def tap_pin(self, net, x, y):
        """Stack a contact from a tap ring's local interconnect up to metal2."""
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

        # Tap every stripe at its top; stripes alternate drain and source from the left
        for index, (x, metal) in enumerate(shape.stripes):
            x, y = placed.x + x, placed.at(metal).y2 - PAD_LONG // 2
            self.plan.add("metal1", centred(x, y, VIA1, PAD_LONG))
            self.plan.add("via1", centred(x, y, VIA1, VIA1))
            self.plan.add("metal2", centred(x, y, VIA1, PAD_LONG))
            pins.append(Pin(source if index % 2 else drain, x, y))

        # Join the fingers' gates in poly and local interconnect above the channel
        pads = [(placed.at(contact), placed.at(poly), placed.at(local)) for contact, poly, local in shape.pads]
        pad_y = pads[0][0].cy
        if device.nf > 1:
            gates = placed.at(shape.gates)
            self.plan.add("poly", Rect(min(gates.x1, pads[0][1].x1), placed.y + shape.diff_top + POLY_BAR_TO_DIFF,
                                       max(gates.x2, pads[-1][1].x2), max(poly.y2 for _, poly, _ in pads)))
            if len(pads) > 1:
                self.plan.add("locali", Rect(pads[0][2].x1, pads[0][2].y1, pads[-1][2].x2, pads[0][2].y2))

        # Run a metal1 gate bar out to the left of the first stripe
        gate_x = placed.x + shape.stripes[0][0] - GATE_OFFSET
        for contact, _, _ in pads:
            self.plan.add("mcon", centred(contact.cx, contact.cy, MCON, MCON))
        self.plan.add("metal1", Rect(gate_x - PAD_LONG // 2, pad_y - VIA1 // 2,
                                     pads[-1][0].cx + MCON // 2 + MCON_END, pad_y + VIA1 // 2))
        self.plan.add("via1", centred(gate_x, pad_y, VIA1, VIA1))
        self.plan.add("metal2", centred(gate_x, pad_y, VIA1, PAD_LONG))
        pins.append(Pin(gate, gate_x, pad_y))

        # Tie the body at the guard ring's top right corner
        ring = placed.at(shape.ring)
        pins.append(self.tap_pin(body, ring.x2 - MCON // 2, ring.y2 - MCON // 2))
        return pins

    # Channels

    def route_channel(self, pins, bottom, spines):
        """Pack the row's nets into metal1 tracks above bottom; return the channel's top."""
        check_stubs(pins)
        nets = {}
        for pin in pins:
            nets.setdefault(pin.net, []).append(pin)
        intervals = []
        for net, members in nets.items():
            low = spines[net][0] if net in spines else min(pin.x for pin in members)
            high = max(max(pin.x for pin in members), low + SHORT_TRACK)
            intervals.append((low, high, net))
        intervals.sort(key=lambda item: (item[0], -item[1], item[2]))

        # Share tracks left to right; wide nets share only with wide nets
        tracks = []
        for low, high, net in intervals:
            wide = net in self.wide
            for track in tracks:
                if track["wide"] == wide and track["end"] + TRACK_GAP <= low:
                    track["members"].append((low, high, net))
                    track["end"] = high
                    break
            else:
                tracks.append({"wide": wide, "end": high, "members": [(low, high, net)],
                               "width": WIDE_TRACK_W if wide else TRACK_W})

        # Draw tracks, stubs and vias
        y = bottom + CHANNEL_MARGIN
        for track in tracks:
            width = track["width"]
            centre = y + width // 2
            for low, high, net in track["members"]:
                self.plan.add("metal1", Rect(low - PAD_LONG // 2, centre - width // 2, high + PAD_LONG // 2, centre + width // 2))
                for pin in nets[net]:
                    self.plan.add("via1", centred(pin.x, centre, VIA1, VIA1))
                    self.plan.add("metal2", Rect(pin.x - STUB_W // 2, pin.y - PAD_LONG // 2,
                                                 pin.x + STUB_W // 2, centre + PAD_LONG // 2))
                if net in spines:
                    spines[net][1].append(centre)
                    self.plan.add("via1", centred(spines[net][0], centre, VIA1, VIA1))
            y += width + M1_SPACE
        self.plan.tracks += len(tracks)
        return y - M1_SPACE + CHANNEL_MARGIN

    # Capacitors

    def place_capacitors(self, mims, spines, stack_top):
        """Shelve the capacitors over the rows and bring their plates down to a metal3 band."""
        if not mims:
            return
        shapes = [self.shape(device) for device in mims]
        nets = list(dict.fromkeys(net for device in mims for net in device.nets))
        shelf = max(shape.outline.height for shape in shapes)
        base = max(stack_top - shelf, BAND_TO_CAP + len(nets) * BAND_PITCH)

        # Line the capacitors up from the left edge, bottoms aligned
        x, stubs, lowest = 0, {}, None
        for device, shape in zip(mims, shapes):
            placed = Placed(device, shape, x - shape.outline.x1, base - shape.outline.y1)
            self.plan.placed.append(placed)
            top, bottom = placed.at(shape.top), placed.at(shape.bottom)
            stubs.setdefault(device.nets[0], []).append((top.x1 + CAP_STUB_W, top.y1 + CAP_STUB_W))
            stubs.setdefault(device.nets[1], []).append((bottom.cx, bottom.y1 + CAP_STUB_W))
            floor = min(placed.at(shape.capm).y1, placed.at(shape.plate).y1)
            lowest = floor if lowest is None else min(lowest, floor)
            x += shape.outline.width + CAP_GAP

        # Give each net a band track, joined to its spine by via2 and to its plates by metal4
        y = lowest - BAND_TO_CAP - BAND_W // 2
        for net in nets:
            spine_x = spines[net][0]
            xs = [stub_x for stub_x, _ in stubs[net]]
            self.plan.add("metal3", Rect(min(spine_x - BAND_W // 2, min(xs) - CAP_STUB_W), y - BAND_W // 2,
                                         max(spine_x + BAND_W // 2, max(xs) + CAP_STUB_W), y + BAND_W // 2))
            self.plan.add("via2", centred(spine_x, y, VIA2, VIA2))
            spines[net][1].append(y)
            for stub_x, stub_top in stubs[net]:
                self.plan.add("metal4", Rect(stub_x - CAP_STUB_W // 2, y - CAP_STUB_W // 2 - CAP_STUB_TAIL,
                                             stub_x + CAP_STUB_W // 2, stub_top))
                self.plan.add("via3", centred(stub_x, y, VIA3, VIA3))
            y -= BAND_PITCH


def row_gap(below, above):
    """Least distance between the cells of two stacked rows, from the well rules."""
    wells = {"pfet", "well"}
    if "island" in below and "island" in above:
        return ISLAND_ISLAND
    if ("island" in below and above & wells) or ("island" in above and below & wells):
        return ISLAND_NWELL
    if below & wells and above & wells:
        return WELL_WELL
    return ROW_GAP


def check_stubs(pins):
    """Raise if two stubs of different nets in one channel would short or break metal2 spacing."""
    ordered = sorted(pins, key=lambda pin: (pin.x, pin.net))
    for left, right in zip(ordered, ordered[1:]):
        if left.net != right.net and right.x - left.x < STUB_W + M2_SPACE:
            raise LayoutError(f"metal2 stubs of {left.net} and {right.net} at x = {left.x} nm "
                              f"and {right.x} nm are closer than {STUB_W + M2_SPACE} nm")


def smallest(plans):
    """The plan with the least outline area; the first of equals."""
    best = None
    for plan in plans:
        area = plan.outline.width * plan.outline.height
        if best is None or area < best[0]:
            best = (area, plan)
    if best is None:
        raise LayoutError("no plan to choose from")
    return best[1]


def plan_layout(cell, ports, devices, shapes, target=None):
    if target is not None:
        return Builder(cell, ports, devices, shapes).build(target)
    return smallest(Builder(cell, ports, devices, shapes).build(width) for width in ROW_WIDTHS)


# Tcl

def um(value):
    return f"{value / 1000:.3f}um"


def box(rect):
    return f"box values {um(rect.x1)} {um(rect.y1)} {um(rect.x2)} {um(rect.y2)}"


PAINT_ORDER = ("dnwell", "nwell", "pwell", "poly", "locali", "mcon", "metal1", "via1",
               "metal2", "via2", "metal3", "via3", "metal4")

# Print the outline, every rule's count and the total, for magic_figures()
DRC_AND_SIZE = [
    "select top cell",
    'puts "LAYOUT-SIZE [box width] [box height]"',
    "drc style drc(full)",
    "drc on",
    "drc check",
    "drc catchup",
    'foreach {why where} [drc listall why] {puts "DRC-RULE [llength $where] $why"}',
    'puts "DRC-TOTAL [drc list count total]"',
    "drc off",
]


def write_tcl(plan, gds_path, source):
    """The Magic script that draws the plan, checks it and writes the .mag and GDS files."""
    outline = plan.outline
    dx, dy = -outline.x1, -outline.y1
    lines = [
        f"# {plan.cell} layout",
        f"# Generated by ottswitchsizer.layout from {source}; do not edit.",
        "drc off",
        f"cellname rename (UNNAMED) {plan.cell}",
        "if {[catch {",
        "",
        "# Place the kit's devices",
    ]
    for placed in plan.placed:
        corner = placed.at(placed.shape.fixed).moved(dx, dy)
        name = placed.device.name
        lines.append(f"box values {um(corner.x1)} {um(corner.y1)} {um(corner.x1)} {um(corner.y1)}")
        lines.append(f"magic::gencell sky130::{placed.device.model} {name} {gencell_args(placed.device)}")
        lines.append(f'if {{[instance list celldef {name}] ne "{placed.shape.cell}"}} '
                     f'{{error "{name} came out as [instance list celldef {name}]"}}')

    # The kit's ring paints its sub_type over the whole ring box and sets FIXED_BBOX on the
    # edit cell. Asking for n-well keeps the ring whole; the hole is painted p-well afterwards,
    # and FIXED_BBOX is set to the block's outline at the end.
    lines += ["", "# Draw the island tap rings"]
    for ring in plan.rings:
        centre = ring.centre.moved(dx, dy)
        lines.append(f"box values {um(centre.cx)} {um(centre.cy)} {um(centre.cx)} {um(centre.cy)}")
        lines.append(f"sky130::guard_ring {centre.width / 1000:g} {centre.height / 1000:g} [dict merge $sky130::ruleset "
                     f"{{plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_type nwell "
                     f"guard_sub_surround {(ISLAND_NWELL_HALF - MCON // 2) / 1000:g} full_metal 1}}]")

    unknown = {name for name, _ in plan.paint} - set(PAINT_ORDER)
    if unknown:
        raise LayoutError(f"no paint order for {sorted(unknown)}")
    lines += ["", "# Paint wells, straps and wires"]
    for layer in PAINT_ORDER:
        lines += [f"{box(rect.moved(dx, dy))}; paint {layer}" for name, rect in plan.paint if name == layer]

    lines += ["", "# Label the ports in the netlist's order"]
    for index, port in enumerate(plan.ports, 1):
        labels = [(layer, rect) for text, layer, rect in plan.labels if text == port]
        if not labels:
            raise LayoutError(f"port {port} has no label")
        layer, rect = labels[0]
        lines.append(f"{box(rect.moved(dx, dy))}; label {port} c {layer}; port make {index}")

    _, _, width, height = fixed_bbox(outline)
    lines += ["", "# Check and write", f'property FIXED_BBOX "0 0 {width} {height}"']
    lines += DRC_AND_SIZE
    lines += ["writeall force", f"gds write {gds_path}", '} message]} {puts "LAYOUT-ERROR: $message"}',
              'puts "LAYOUT-DONE"', "quit -noprompt"]
    return "\n".join(lines) + "\n"


def fixed_bbox(outline):
    """FIXED_BBOX of the block in lambda, rounded out."""
    return (0, 0, -(-outline.width // LAMBDA), -(-outline.height // LAMBDA))


def magic_figures(output):
    """Outline in um and DRC counts from the output of DRC_AND_SIZE."""
    size = re.search(r"^LAYOUT-SIZE (\d+) (\d+)$", output, re.M)
    total = re.search(r"^DRC-TOTAL (\d+)$", output, re.M)
    if size is None or total is None:
        raise LayoutError("Magic printed no " + ("LAYOUT-SIZE" if size is None else "DRC-TOTAL") + " line")
    rules = [(int(count), why) for count, why in re.findall(r"^DRC-RULE (\d+) (.*)$", output, re.M)]
    if int(total.group(1)) and not rules:
        raise LayoutError("Magic counted DRC errors but listed no rule")
    return {
        "width_um": int(size.group(1)) * MAG_UNIT / 1000,
        "height_um": int(size.group(2)) * MAG_UNIT / 1000,
        "drc_total": int(total.group(1)),
        "drc_rules": rules,
    }


# Command line

def make_layout(netlist, build, width=None, run=True, source=None):
    """Probe, plan, write and run the layout script; return a summary."""
    cell, ports, devices = read_netlist(netlist)
    build = Path(build).resolve()
    folders = {name: build / name for name in ("layout", "mag", "gds")}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)

    print(f"layout: {cell}: {len(devices)} devices; drawing each kind once to read its geometry", flush=True)
    shapes = probe(devices, folders["layout"] / f"{cell}_probe")
    plan = plan_layout(cell, ports, devices, shapes, None if width is None else int(round(width * 1000)))
    gds = folders["gds"] / f"{cell}.gds"
    script = folders["layout"] / f"{cell}.tcl"
    script.write_text(write_tcl(plan, gds, source or Path(netlist).name))
    outline = plan.outline
    report = {"cell": cell, "script": str(script), "devices": len(devices), "rows": plan.rows,
              "tracks": plan.tracks, "spines": plan.spines,
              "width_um": outline.width / 1000, "height_um": outline.height / 1000}
    if not run:
        return report

    # Run the script and check what it wrote
    mag = folders["mag"] / f"{cell}.mag"
    for stale in (mag, gds):
        if stale.exists():
            stale.unlink()
    print(f"layout: running Magic on {script}", flush=True)
    figures = magic_figures(run_magic(script, folders["mag"], "LAYOUT-DONE"))
    for path in (mag, gds):
        if not path.is_file() or path.stat().st_size == 0:
            raise LayoutError(f"Magic did not write {path}")
    if (figures["width_um"], figures["height_um"]) != (report["width_um"], report["height_um"]):
        raise LayoutError(f"Magic measured {figures['width_um']} um by {figures['height_um']} um, "
                          f"the plan {report['width_um']} um by {report['height_um']} um")
    expected = Rect(*(value * LAMBDA for value in fixed_bbox(outline)))
    if read_mag(mag)[1] != expected:
        raise LayoutError(f"{mag}: FIXED_BBOX is not the block's outline")
    report.update(figures, mag=str(mag), gds=str(gds))
    return report


def print_report(report, seconds):
    print(f"layout: {report['cell']}: {report['width_um']:.3f} um by {report['height_um']:.3f} um "
          f"({report['width_um'] * report['height_um']:.0f} um2), {report['devices']} devices in "
          f"{report['rows']} rows, {report['tracks']} tracks, {report['spines']} spines")
    print(f"layout: script {report['script']}")
    if "drc_total" in report:
        print(f"layout: Magic DRC, full rules: {report['drc_total']} errors")
        for count, why in report["drc_rules"]:
            print(f"layout:   {count:5d}  {why}")
        print(f"layout: wrote {report['mag']} and {report['gds']}")
    else:
        print("layout: Magic was not run on the script")
    print(f"layout: finished in {seconds:.1f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ottswitchsizer layout",
                                     description="Write a cell's layout as a Magic script and run it.")
    parser.add_argument("design", help="design record, for example designs/bsw_fast.json")
    parser.add_argument("--netlist", help="schematic to lay out (default: cells/CELL.spice beside the design folder)")
    parser.add_argument("--build", help="build folder (default: build/ beside the design folder)")
    parser.add_argument("--width", type=float, help="row width in um (default: the one giving the least area)")
    parser.add_argument("--script-only", action="store_true", help="write the script without running it")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        try:
            record = json.loads(Path(args.design).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise LayoutError(f"{args.design}: {error}") from None
        if not isinstance(record, dict) or not isinstance(record.get("cell"), str):
            raise LayoutError(f"{args.design}: the design record names no cell")
        root = Path(args.design).resolve().parent.parent
        netlist = Path(args.netlist) if args.netlist else root / "cells" / f"{record['cell']}.spice"
        build = Path(args.build) if args.build else root / "build"
        cell = read_netlist(netlist)[0]
        if cell != record["cell"]:
            raise LayoutError(f"{netlist} holds {cell}, the design record names {record['cell']}")
        source = netlist.resolve().relative_to(root) if netlist.resolve().is_relative_to(root) else netlist
        report = make_layout(netlist, build, args.width, run=not args.script_only, source=str(source))
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    print_report(report, time.monotonic() - started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
