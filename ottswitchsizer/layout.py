"""Switch layout generator"""

import argparse
import itertools
import json
import math
import os
import random
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from ottswitchsizer import parasitics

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
VIA1_SPACE = 60
BODY_PAD_W = 300
GATE_OFFSET = 400
POLY_BAR_TO_DIFF = 80
MCON_END = 60
LICON_SPACE = 170
POLY_AROUND_LICON = 80
LI_AROUND_LICON = 80

# Channels: metal1 tracks, metal2 stubs and jogs
STUB_W = 260
TRACK_W = 260
WIDE_TRACK_W = 500
M1_SPACE = 140
M2_SPACE = 140
M3_SPACE = 300
M3_WIDE_SPACE = 400
M4_SPACE = 300
TRACK_GAP = 460
SHORT_TRACK = 600
CHANNEL_MARGIN = 200
MAX_JOGS = 20
ROW_SHIFTS = tuple(range(0, 1000, 100))

# Supply spines: metal2 at the left edge, with a row of vias to each rail
WIDE_SPINE_W = 1200
RAIL_VIA_MARGIN = 60
SPINE_SPACE = 160
SPINE_END = 300
SPINE_TO_ROWS = 800

# Gaps between cell outlines
NEAR = 300
PFET_NFET = 400
WELL_WELL = 1400
ISLAND_NFET = 1000
ISLAND_NWELL = 4100
ISLAND_ISLAND = 5400
ROW_GAP = 600
WELL_SPACES = {"island": (("island", ISLAND_ISLAND), ("nwell", ISLAND_NWELL)), "nwell": (("island", ISLAND_NWELL),)}

# Wells
NWELL_MIN = 840
ISLAND_TAP_TO_DNW = 300
ISLAND_NWELL_HALF = 800
ISLAND_HOLE_MARGIN = 300

# Local interconnect between guard rings
RING_LI = 170
BRIDGE_H = 340

# Capacitors and their tabs. Other metal3 keeps 1.34 um from a MIM cap (capm.11), and via2 0.1 um (capm.8).
CAP_GAP = 1500
CAP_KEEPOUT = 1340
VIA2_TO_CAP = 100
TAB_W = 400
TAB_OVERLAP = 100
TAB_APART = 1000
CAP_STUB_TAIL = 100
LANDING_M2 = 400
LANDING_M3 = 500
CAP_STEP = 250
CAP_LIFTS = (0, 2000, 6000)

# The largest capacitor with its bottom plate on a supply gets its own metal3 strap to the supply's spine, where
# the port is labelled, so that no other device's current flows in its ground return
STRAP_W = 2000
STRAP_WEIGHT = 2
STAR_M2_MARGIN = 60
STAR_M3_MARGIN = 110

# Net weights of the bootstrapped switch: its boosted nodes, the gate of Mt, the phases that time
# hold entry, and the sampling path. Other nets weigh 1.
NET_WEIGHTS = {"mtg": 6, "g": 4, "gi": 4, "t": 4, "b": 2, "trk": 5, "trkb": 5, "hd": 5, "mtk": 5,
               "yg": 3, "ygi": 3, "vin": 2, "vout": 2}
SUPPLY_WEIGHT = 0.05
WIDE_NETS = {"g", "t", "vin", "vout"}

# Input and output take opposite channels, to keep their coupling (feedthrough in hold) low
APART = {"vin": "vout", "vout": "vin"}

# Placement and choice of plan; costs are in nm of weighted wire
SEEDS = (1, 2, 3)
ROW_WIDTHS = (35000, 45000, 55000)
ANNEAL_MOVES = 20000
ANNEAL_MOVES_PER_PAIR = 10
ANNEAL_SAMPLES = 100
ANNEAL_COOLING = 0.001
ROW_STEP = 6000
FEED_STEP = 20000
CAP_PAIR_WEIGHT = 2
OVER_COST = 20
HEIGHT_COST = 5
AREA_COST = 0.02
COVER_COST = 0.15
LIMIT_COST = 1000
BLOCK_LIMIT = 70000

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

def gencell_args(device, low=False):
    """Parameters of magic::gencell for one device. A single finger has its gate contact at the top, or at the
    bottom if low; several fingers have both."""
    if device.kind == "mim":
        # The generator clamps at 30 um unless told otherwise
        limit = max(30.0, device.w / 1000, device.l / 1000)
        return f"w {device.w / 1000:g} l {device.l / 1000:g} nx 1 ny 1 wmax {limit:g} lmax {limit:g}"
    finger = round(device.w / device.nf / GRID) * GRID
    top, bottom = (1, 1) if device.nf > 1 else (0, 1) if low else (1, 0)
    return (f"w {finger / 1000:g} l {device.l / 1000:g} nf {device.nf} m 1 "
            f"guard 1 full_metal 1 topc {top} botc {bottom} viagate 0 viasrc 100 viadrn 100")


def device_key(device, low=False):
    return (device.model, gencell_args(device, low))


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
    low_pads: list
    gates: Rect
    diff_top: int
    diff_bottom: int
    ring: Rect
    fingers: list = field(default_factory=list)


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

    # Sort the gate contacts above and below the channel
    pads = sorted(((contact, _touching(layers["poly"], contact), _touching(layers["locali"], contact))
                   for contact in layers["polycont"]), key=lambda pad: pad[0].cx)
    if not pads:
        raise LayoutError(f"{cell}: no gate contact")
    return MosShape(cell, fixed, outline, bound(layers[well]), stripes, [pad for pad in pads if pad[0].cy > 0],
                    [pad for pad in pads if pad[0].cy < 0], bound(layers[gate]), max(rect.y2 for rect in layers[diff]),
                    min(rect.y1 for rect in layers[diff]), bound(layers[tap] + layers[tap + "cont"]),
                    sorted(layers[gate], key=lambda rect: rect.cx))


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
        for low in (False, True) if device.kind != "mim" and device.nf == 1 else (False,):
            unique.setdefault(device_key(device, low), (device, low))

    lines = ["# Device probe, generated by ottswitchsizer.layout; do not edit.",
             "drc off", "cellname rename (UNNAMED) probe", "if {[catch {"]
    for index, (device, low) in enumerate(unique.values()):
        lines.append("box values 0 0 0 0")
        lines.append(f"magic::gencell sky130::{device.model} p{index} {gencell_args(device, low)}")
        lines.append(f'puts "PROBE {index} [instance list celldef p{index}]"')
    lines += ["writeall force", '} message]} {puts "LAYOUT-ERROR: $message"}', 'puts "PROBE-DONE"', "quit -noprompt"]
    script = folder / "probe.tcl"
    script.write_text("\n".join(lines) + "\n")
    output = run_magic(script, folder, "PROBE-DONE")

    cells = dict(re.findall(r"^PROBE (\d+) (\S+)$", output, re.M))
    shapes = {}
    for index, (key, (device, _)) in enumerate(unique.items()):
        if str(index) not in cells:
            raise LayoutError(f"probe: Magic reported no cell for {device.name}")
        cell = cells[str(index)]
        layers, fixed = read_mag(folder / f"{cell}.mag")
        shapes[key] = mim_shape(cell, layers, fixed) if device.kind == "mim" else mos_shape(cell, layers, fixed, device.kind)
    return shapes


# Plan

@dataclass
class Placed:
    device: Device
    shape: object
    x: int
    y: int
    low: bool = False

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
    spots: dict = field(default_factory=dict)
    rows: int = 0
    tracks: int = 0
    spines: int = 0
    lengths: dict = field(default_factory=dict)

    def add(self, layer, rect):
        self.paint.append((layer, rect))

    def wire(self, net, length):
        self.lengths[net] = self.lengths.get(net, 0) + length

    @property
    def wiring(self):
        """Wire length in nm, each net's weighted."""
        return sum(net_weight(net) * length for net, length in self.lengths.items())

    @property
    def outline(self):
        boxes = [placed.at(placed.shape.outline) for placed in self.placed]
        boxes += [rect for _, rect in self.paint]
        boxes += [ring.centre.grown(ISLAND_NWELL_HALF) for ring in self.rings]
        return bound(boxes)


def net_weight(net):
    if net in (SUPPLY, SUBSTRATE):
        return SUPPLY_WEIGHT
    return NET_WEIGHTS.get(net, 1.0)


# Placement

@dataclass
class Piece:
    kind: str
    members: list


def pieces_of(devices):
    """Deep n-well islands and wells on nets other than the supply, each whole, then single transistors."""
    islands, wells, single = {}, {}, []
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
        single.append(Piece(device.kind, [device]))
    return ([Piece("island", members) for members in islands.values()]
            + [Piece("well", members) for members in wells.values()] + single)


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
    # Neighbouring pfets on the supply share one n-well
    return NEAR if kinds == {"pfet"} else WELL_WELL


def stack_rows(channels, heights, kinds):
    """Bottoms of the channels and tops of the rows, stacked from 0. Each row keeps clear of every row under
    it by the well rules, not only of its neighbour."""
    y, bases, tops = 0, [], []
    for index, channel in enumerate(channels):
        bases.append(y)
        y += channel
        if index < len(heights):
            for below, top in enumerate(tops):
                y = max(y, top + row_gap(kinds[below], kinds[index]))
            y += heights[index]
            tops.append(y)
    return bases, tops


def island_overhead():
    return 2 * ISLAND_NWELL_HALF + ISLAND_HOLE_MARGIN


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


def segments(pieces):
    """Pieces whose cells sit at the near spacing: an island, a well, or a run of single transistors of one kind."""
    found = []
    for piece in pieces:
        if found and piece.kind in ("nfet", "pfet") and found[-1][0] == piece.kind:
            found[-1][1].extend(piece.members)
        else:
            found.append((piece.kind, list(piece.members)))
    return found


class Arranger:
    """Sizes of the pieces and the left edge of every device in a row that starts at 0."""

    def __init__(self, shapes):
        self.shapes, self.known = shapes, {}

    def shape(self, device):
        if device.name not in self.known:
            self.known[device.name] = self.shapes[device_key(device)]
        return self.known[device.name]

    def row(self, pieces):
        lefts, x, previous, ends = [], 0, None, {}
        for piece in pieces:
            if previous is not None:
                x += gap_between(previous.kind, piece.kind)

            # Keep deep n-well clear of every n-well before it in the row, not only of its neighbour
            kind = "island" if piece.kind == "island" else "nwell" if piece.kind in ("pfet", "well") else None
            for other, space in WELL_SPACES.get(kind, ()):
                if other in ends:
                    x = max(x, ends[other] + space)
            if piece.kind == "island":
                x += island_overhead()
            for index, device in enumerate(piece.members):
                if index:
                    x += NEAR
                lefts.append((device, x))
                x += self.shape(device).outline.width
            if piece.kind == "island":
                x += island_overhead()
            if kind:
                ends[kind] = x
            previous = piece
        return lefts, x

    def height(self, piece):
        height = max(self.shape(device).outline.height for device in piece.members)
        return height + (2 * island_overhead() if piece.kind == "island" else 0)

    def offsets(self, device):
        """Nets of a device's stripes and gate, with their x from the cell's left edge."""
        shape = self.shape(device)
        drain, gate, source, _ = device.nets
        found = [(source if index % 2 else drain, x - shape.outline.x1) for index, (x, _) in enumerate(shape.stripes)]
        found.append((gate, shape.stripes[0][0] - GATE_OFFSET - shape.outline.x1))
        return found


def first_fit(pieces, arranger, width):
    rows = [[]]
    for piece in pieces:
        if rows[-1] and arranger.row(rows[-1] + [piece])[1] > width:
            rows.append([])
        rows[-1].append(piece)
    return rows


class Annealer:
    """Rows of pieces that keep the weighted nets short, by simulated annealing with a fixed seed."""

    def __init__(self, pieces, arranger, width, mims):
        self.arranger, self.width, self.pieces = arranger, width, pieces
        self.offsets = {device.name: arranger.offsets(device) for piece in pieces for device in piece.members}
        self.pairs = [(device.nets[0], device.nets[1], device.w) for device in mims
                      if not {device.nets[0], device.nets[1]} & {SUPPLY, SUBSTRATE}]
        self.rows = {}
        nets = {net for found in self.offsets.values() for net, _ in found}
        self.weights = {net: 0 if net in (SUPPLY, SUBSTRATE) else net_weight(net) for net in nets}

    def row_cost(self, row):
        """Width, height and the x span of every net of one row, remembered by the row's pieces."""
        # Key on the pieces themselves; the entry keeps them alive, so their ids are not reused
        key = tuple(map(id, row))
        found = self.rows.get(key)
        if found is None:
            lefts, width = self.arranger.row(row)
            spans = {}
            for device, left in lefts:
                for net, dx in self.offsets[device.name]:
                    low, high = spans.get(net, (left + dx, left + dx))
                    spans[net] = (min(low, left + dx), max(high, left + dx))
            found = (width, max(self.arranger.height(piece) for piece in row), spans, tuple(row))
            self.rows[key] = found
        return found

    def cost(self, rows):
        spans, over, heights = {}, 0, 0
        for index, row in enumerate(row for row in rows if row):
            width, height, row_spans, _ = self.row_cost(row)
            over += max(0, width - self.width)
            heights += height
            for net, part in row_spans.items():
                spans.setdefault(net, []).append((index,) + part)

        # A net in several rows has a track in each channel between them, as long as its terminals on both sides
        total = 0.0
        for net, parts in spans.items():
            weight = self.weights[net]
            if not weight:
                continue
            if len(parts) == 1:
                total += weight * (parts[0][2] - parts[0][1])
                continue
            length = 0
            for (row, first, last), (following, start, stop) in zip(parts, parts[1:]):
                length += (max(last, stop) - min(first, start)) * (following - row)
            rows_spanned = parts[-1][0] - parts[0][0]
            total += weight * (length + ROW_STEP * rows_spanned + FEED_STEP * (rows_spanned + 1 - len(parts)))

        # Keep both nets of a capacitor within its width and in neighbouring rows
        for top_net, bottom_net, size in self.pairs:
            if top_net in spans and bottom_net in spans:
                first, second = spans[top_net], spans[bottom_net]
                apart = max(0, max(min(p[1] for p in first), min(p[1] for p in second))
                            - min(max(p[2] for p in first), max(p[2] for p in second)) - size)
                rows_apart = min(abs(a[0] - b[0]) for a in first for b in second)
                total += CAP_PAIR_WEIGHT * (apart + ROW_STEP * max(0, rows_apart - 1))
        return total + OVER_COST * over + HEIGHT_COST * heights

    def propose(self, rows, rng):
        rows = [list(row) for row in rows]
        filled = [index for index, row in enumerate(rows) if row]
        choice = rng.random()
        source = rng.choice(filled)
        position = rng.randrange(len(rows[source]))
        if choice < 0.4:
            piece = rows[source].pop(position)
            target = rng.randrange(len(rows))
            rows[target].insert(rng.randrange(len(rows[target]) + 1), piece)
        elif choice < 0.7:
            other = rng.choice(filled)
            slot = rng.randrange(len(rows[other]))
            rows[source][position], rows[other][slot] = rows[other][slot], rows[source][position]
        elif choice < 0.9:
            piece = rows[source][position]
            if len(piece.members) < 2:
                return None
            members = list(piece.members)
            first, second = rng.sample(range(len(members)), 2)
            members[first], members[second] = members[second], members[first]
            rows[source][position] = Piece(piece.kind, members)
        else:
            end = rng.randrange(len(rows[source]) + 1)
            low, high = min(position, end), max(position, end)
            if high - low < 2:
                return None
            rows[source][low:high] = rows[source][low:high][::-1]
        return rows

    def run(self, moves, seed):
        rng = random.Random(seed)
        rows = first_fit(self.pieces, self.arranger, self.width)
        if len(self.pieces) < 2:
            return rows
        current = self.cost(rows)

        # Start hot enough to accept a typical uphill move half the time
        steps = []
        for _ in range(ANNEAL_SAMPLES):
            candidate = self.propose(rows, rng)
            if candidate is not None:
                steps.append(abs(self.cost(candidate) - current))
        start = max(sum(steps) / max(len(steps), 1), 1.0) / math.log(2)
        best, best_cost = rows, current
        for step in range(moves):
            temperature = start * ANNEAL_COOLING ** (step / moves)
            candidate = self.propose(rows, rng)
            if candidate is None:
                continue
            cost = self.cost(candidate)
            if cost <= current or rng.random() < math.exp((current - cost) / temperature):
                rows, current = candidate, cost
                if cost < best_cost:
                    best, best_cost = candidate, cost
        return [row for row in best if row]


# Channels

@dataclass
class Terminal:
    """A connection of a device, with its pad centres at the top and bottom ends of its column."""
    net: str
    x: int
    top: int
    bottom: int
    kind: str
    row: int
    up: bool = False
    down: bool = False
    owner: object = None


@dataclass
class Entry:
    """A net's part of one channel: the terminals it joins from below and from above, its jogs to its other
    parts, and the parts of its own net that must lie under it."""
    net: str
    low: int
    high: int
    below: list = field(default_factory=list)
    above: list = field(default_factory=list)
    jogs: list = field(default_factory=list)
    under: set = field(default_factory=set)
    y: int = 0


def check_stubs(pins):
    """Raise if two stubs of different nets in one channel would short or break metal2 spacing."""
    ordered = sorted(pins, key=lambda pin: (pin.x, pin.net))
    for left, right in zip(ordered, ordered[1:]):
        if left.net != right.net and right.x - left.x < STUB_W + M2_SPACE:
            raise LayoutError(f"metal2 stubs of {left.net} and {right.net} at x = {left.x} nm "
                              f"and {right.x} nm are closer than {STUB_W + M2_SPACE} nm")


def column_conflict(first, second):
    return abs(first - second) < STUB_W + M2_SPACE


def constraints(entries):
    """For each part, the parts that must lie under it: other nets' parts with a stub from below in the
    column of its stub from above, and its own net's parts that it jogs up from."""
    under = {key: {other for other in entry.under if other in entries} for key, entry in entries.items()}
    for key, entry in entries.items():
        for other, theirs in entries.items():
            if theirs.net != entry.net and any(column_conflict(low.x, high.x)
                                               for low in entry.below for high in theirs.above):
                under[other].add(key)
    return under


def find_cycle(under, remaining):
    """Parts of a cycle, each having the next one under it."""
    key, seen = min(remaining), []
    while key not in seen:
        seen.append(key)
        key = min(under[key] & remaining)
    return seen[seen.index(key):]


def stuck(under, remaining):
    """Parts that can never be packed because of a cycle."""
    remaining = set(remaining)
    while True:
        ready = {key for key in remaining if not under[key] & remaining}
        if not ready:
            return remaining
        remaining -= ready


def split_part(entries, key, column, low_side):
    """Split a part at a column into a left and a right part, the one on low_side lying lower.

    A terminal in the column belongs to both parts, and its stub reaches both tracks. Otherwise a jog joins
    them, which other nets see as a stub going up from the low part and down from the high one."""
    entry = entries.pop(key)
    shared = any(t.x == column for t in entry.below + entry.above if t.kind != "jog")
    low_key, high_key = (key + "<", key + ">") if low_side == "left" else (key + ">", key + "<")
    for name, keep in ((key + "<", lambda x: x <= column), (key + ">", lambda x: x >= column)):
        part = Entry(entry.net, column, column, [t for t in entry.below if keep(t.x)],
                     [t for t in entry.above if keep(t.x)], [x for x in entry.jogs if keep(x) and x != column],
                     set(entry.under))
        if not shared:
            part.jogs.append(column)
            jog = Terminal(entry.net, column, 0, 0, "jog", -1)
            (part.above if name == low_key else part.below).append(jog)
        xs = [t.x for t in part.below + part.above] + part.jogs
        part.low, part.high = min(xs), max(xs)
        entries[name] = part
    entries[high_key].under.add(low_key)
    for other in entries.values():
        if key in other.under:
            other.under.discard(key)
            other.under |= {key + "<", key + ">"}


def break_cycle(entries, under, remaining):
    """Split a part of a cycle between a pin that holds it down and one that holds it up, at a free column
    or at one of its own terminals, where that frees the most parts."""
    cycle = find_cycle(under, remaining)
    nets = {entries[key].net for key in cycle}
    reach = STUB_W + M2_SPACE

    # A jog must keep out of the columns of the cycle's nets, and of the stubs that come down from above to
    # the tracks already packed below it
    blocked = [(t.x - reach + 1, t.x + reach - 1) for entry in entries.values() if entry.net in nets
               for t in entry.below + entry.above]
    blocked += [(t.x - reach + 1, t.x + reach - 1) for key, entry in entries.items() if key not in remaining
                for t in entry.above]
    blocked += [(x - reach + 1, x + reach - 1) for entry in entries.values() for x in entry.jogs]
    before = len(stuck(under, remaining))
    best = None
    for index, key in enumerate(cycle):
        lower, upper = entries[cycle[(index + 1) % len(cycle)]], entries[cycle[index - 1]]
        entry = entries[key]
        ups = [t.x for t in entry.above if any(column_conflict(t.x, s.x) for s in lower.below)]
        downs = [t.x for t in entry.below if any(column_conflict(t.x, s.x) for s in upper.above)]
        for up in ups:
            for down in downs:
                low, high = min(up, down), max(up, down)
                columns = [(first + last) // 2 // GRID * GRID for first, last in free_columns(low + 1, high - 1, blocked)]
                columns += [t.x for t in entry.below + entry.above if low < t.x < high and t.kind != "jog"]
                for column in sorted(set(columns)):
                    trial = {name: Entry(part.net, part.low, part.high, list(part.below), list(part.above),
                                         list(part.jogs), set(part.under)) for name, part in entries.items()}
                    split_part(trial, key, column, "left" if down < up else "right")
                    count = len(stuck(constraints(trial), (remaining - {key}) | {key + "<", key + ">"}))
                    if count <= before and (best is None or count < best[0]):
                        best = (count, key, column, "left" if down < up else "right")
    if best is None:
        raise LayoutError("a channel has a cycle of column conflicts among " + ", ".join(sorted(cycle))
                          + " that no jog breaks")
    split_part(entries, *best[1:])


def assign_tracks(entries, wide, first=()):
    """Tracks of a channel from the bottom, each a list of keys of entries.

    The nets in first take a track each at the bottom. A part whose stub from below shares a column with
    another net's stub from above lies lower; a cycle of these is broken with a jog, which adds parts to
    entries. Otherwise parts are packed left edge first."""
    tracks, remaining = [], set(entries)
    under = constraints(entries)
    for key in first:
        if key in remaining:
            if under[key]:
                raise LayoutError(f"{key} must be the lowest track of its channel, but "
                                  f"{', '.join(sorted(under[key]))} must lie under it")
            tracks.append([key])
            remaining.discard(key)
    for _ in range(MAX_JOGS + 1):
        while remaining:
            ready = sorted((key for key in remaining if not under[key] & remaining),
                           key=lambda key: (entries[key].low, -entries[key].high, key))
            if not ready:
                break
            kind = entries[ready[0]].net in wide
            members, end = [], None
            for key in ready:
                if (entries[key].net in wide) == kind and (end is None or entries[key].low >= end + TRACK_GAP):
                    members.append(key)
                    end = entries[key].high
            tracks.append(members)
            remaining -= set(members)
        if not remaining:
            return order_tracks(tracks, entries, constraints(entries), len(first))
        before = set(entries)
        break_cycle(entries, under, remaining)
        remaining = (remaining & set(entries)) | (set(entries) - before)
        under = constraints(entries)
    raise LayoutError(f"a channel needs more than {MAX_JOGS} jogs")


def order_tracks(tracks, entries, under, fixed):
    """Restack the tracks above the first fixed ones, from the bottom up, taking next the track whose nets
    are reached most from below among those that may go next."""
    def lean(members):
        return sum(net_weight(entries[key].net) * (len(entries[key].below) - len(entries[key].above))
                   for key in members)

    placed, ordered, remaining = set(), list(tracks[:fixed]), list(tracks[fixed:])
    for members in ordered:
        placed |= set(members)
    while remaining:
        ready = [members for members in remaining
                 if all(under[key] <= placed | set(members) for key in members)]
        if not ready:
            raise LayoutError("the tracks of a channel can't be stacked in order")
        members = max(ready, key=lambda members: (lean(members), -remaining.index(members)))
        ordered.append(members)
        placed |= set(members)
        remaining.remove(members)
    return ordered


def track_centres(widths):
    """Centres of stacked tracks above a channel's bottom, and the channel's height."""
    centres, y, previous = [], CHANNEL_MARGIN, None
    for width in widths:
        y += width // 2 if previous is None else max(previous // 2 + M1_SPACE + width // 2, PAD_LONG + M2_SPACE)
        centres.append(y)
        previous = width
    return centres, (centres[-1] + widths[-1] // 2 + CHANNEL_MARGIN) if widths else 0


def free_columns(start, stop, blocked):
    """Parts of [start, stop] outside every blocked interval, in order."""
    free, x = [], start
    for low, high in sorted(blocked):
        if high < x:
            continue
        if low > stop:
            break
        if low > x:
            free.append((x, low - 1))
        x = max(x, high + 1)
    if x <= stop:
        free.append((x, stop))
    return free


def nearest(free, low, high):
    """The point of the free intervals nearest to [low, high], with its distance, or None."""
    best = None
    for first, last in free:
        if last >= low and first <= high:
            return max(first, low), 0
        x, distance = (last, low - last) if last < low else (first, first - high)
        if best is None or distance < best[1]:
            best = (x, distance)
    return best


def clip(free, low, high):
    return [(max(first, low), min(last, high)) for first, last in free if last >= low and first <= high]


@dataclass
class Track:
    net: str
    channel: int
    y: int
    width: int
    low: int
    high: int
    blocked: list = field(default_factory=list)
    vias: list = field(default_factory=list)


# Capacitors

@dataclass
class CapSite:
    """A capacitor at one offset, with its landings: (x, track) for each plate. A strapped capacitor's bottom
    plate has a strap to its supply's spine instead of a landing."""
    device: Device
    shape: MimShape
    dx: int
    dy: int
    top: tuple
    bottom: tuple
    cost: float
    strap: Rect = None

    def at(self, rect):
        return rect.moved(self.dx, self.dy)

    @property
    def keepout(self):
        """Where other metal3 may not go: near the MIM layer, or within spacing of the plate, which is wider than
        3 um and so needs the wide-metal spacing (met3.3d)."""
        keepout = [self.at(self.shape.capm).grown(CAP_KEEPOUT), self.at(self.shape.plate).grown(M3_WIDE_SPACE)]
        return keepout + ([self.strap.grown(M3_WIDE_SPACE)] if self.strap else [])

    def top_tab(self):
        x, track = self.top
        plate = self.at(self.shape.top)
        if track.y < plate.y1:
            return Rect(x - TAB_W // 2, track.y - TAB_W // 2 - CAP_STUB_TAIL, x + TAB_W // 2, plate.y1 + TAB_W)
        return Rect(x - TAB_W // 2, plate.y2 - TAB_W, x + TAB_W // 2, track.y + TAB_W // 2 + CAP_STUB_TAIL)

    def bottom_tab(self):
        x, track = self.bottom
        plate = self.at(self.shape.plate)
        if track.y < plate.y1:
            return Rect(x - LANDING_M3 // 2, track.y - LANDING_M3 // 2, x + LANDING_M3 // 2, plate.y1 + TAB_OVERLAP)
        return Rect(x - LANDING_M3 // 2, plate.y2 - TAB_OVERLAP, x + LANDING_M3 // 2, track.y + LANDING_M3 // 2)

    def metal3(self):
        """Metal3 of this site that other capacitors must keep clear of: the plate, its tab or strap and the
        top landing."""
        x, track = self.top
        return [self.at(self.shape.plate), self.strap if self.strap else self.bottom_tab(),
                centred(x, track.y, LANDING_M3, LANDING_M3)]

    def metal4(self):
        return [self.at(self.shape.outline), self.top_tab()]


def separated(first, second, space):
    return (first.x2 + space <= second.x1 or second.x2 + space <= first.x1
            or first.y2 + space <= second.y1 or second.y2 + space <= first.y1)


class Builder:
    """Rows of devices with a routing channel under and over each, supply spines on the left,
    and capacitors over the rows on short tabs to their nets' tracks."""

    def __init__(self, cell, ports, devices, shapes):
        self.ports, self.devices, self.shapes = ports, devices, shapes
        self.arranger = Arranger(shapes)
        self.plan = Plan(cell, ports)
        self.wide = {SUPPLY, SUBSTRATE} | WIDE_NETS
        self.metal2, self.pads, self.tracks = [], {}, []
        self.spines, self.stars, self.strapped = {}, {}, set()

    def shape(self, device):
        return self.shapes[device_key(device)]

    def build(self, rows):
        terminals = self.lay_rows(rows)
        self.choose_ends(terminals)
        self.settle(terminals)
        self.route(terminals)
        self.place_capacitors([device for device in self.devices if device.kind == "mim"])
        self.label_ports()
        self.plan.rows = len(rows)
        return self.plan

    # Rows

    def lay_rows(self, rows):
        """Place each row with its top at 0 for now, and return the terminals of all rows."""
        supplies = [net for net in (SUBSTRATE, SUPPLY) if any(net in device.nets for device in self.devices)]
        self.spine_x, x = {}, 0
        for net in supplies:
            self.spine_x[net] = x + WIDE_SPINE_W // 2
            x += WIDE_SPINE_W + SPINE_SPACE
        self.left = x + SPINE_TO_ROWS if supplies else 0

        self.rows, terminals = [], []
        for index, pieces in enumerate(rows):
            lefts = {device.name: x for device, x in self.arranger.row(pieces)[0]}
            row = {"height": max(self.arranger.height(piece) for piece in pieces),
                   "kinds": {piece.kind for piece in pieces}, "groups": []}
            for kind, members in segments(pieces):
                drop = island_overhead() if kind == "island" else 0
                group = []
                for device in members:
                    shape = self.shape(device)
                    group.append(Placed(device, shape, self.left + lefts[device.name] - shape.outline.x1,
                                        -drop - shape.outline.y2))
                row["groups"].append((kind, group))
            self.rows.append(row)
            found = self.row_terminals(index, row)
            check_stubs(found)
            terminals += found
        return terminals

    def row_terminals(self, index, row):
        """Stripes and gates of every device, and one tap for each group of joined rings."""
        found = []
        for kind, group in row["groups"]:
            for placed in group:
                drain, gate, source, _ = placed.device.nets
                for number, (what, x, (top, bottom)) in enumerate(cell_heights(placed)):
                    net = gate if what == "gate" else source if number % 2 else drain
                    found.append(Terminal(net, x, top, bottom, what, index, owner=placed))
            middle = group[len(group) // 2]
            ring = middle.at(middle.shape.ring)
            found.append(Terminal(middle.device.body, ring.x2 - MCON // 2, ring.y2 - MCON // 2,
                                  ring.y1 + MCON // 2, "tap", index, owner=middle))
            if kind == "island":
                centre = island_centre(group)
                found.append(Terminal(SUPPLY, centre.x2, centre.y2, centre.y1, "tap", index))
        return found

    def choose_ends(self, terminals):
        """Send every terminal up, down or both, and thread a net through each row it skips."""
        by_net = {}
        for terminal in terminals:
            by_net.setdefault(terminal.net, []).append(terminal)
        self.feeds, load, taken = [], {}, {}

        def busy(channel, low, high):
            return sum(1 for first, last in load.get(channel, []) if first <= high and low <= last)

        order = sorted(by_net, key=lambda net: (-len({t.row for t in by_net[net]}), -net_weight(net), net))
        for net in order:
            members = by_net[net]
            rows = sorted({terminal.row for terminal in members})
            low, high = min(t.x for t in members), max(t.x for t in members)

            # Supplies go up to rails at the foot of the channel above
            if net in (SUPPLY, SUBSTRATE):
                for terminal in members:
                    terminal.up = True
                continue

            # A net in one row takes the less crowded channel, unless its partner in APART took that one
            if len(rows) == 1:
                row = rows[0]
                up, down = busy(row + 1, low, high), busy(row, low, high)
                partner = taken.get(APART.get(net))
                if partner is not None and partner[0] == row:
                    up, down = (1, 0) if partner[1] == row + 1 else (0, 1)
                for terminal in members:
                    terminal.up, terminal.down = up <= down, up > down
                channels = [row + 1 if up <= down else row]
                taken[net] = (row, channels[0])
            else:
                middle = sorted(t.x for t in members)[len(members) // 2]
                for row in range(rows[0], rows[-1] + 1):
                    here = [t for t in members if t.row == row]
                    for terminal in here:
                        terminal.up = row < rows[-1]
                        terminal.down = row == rows[-1]
                    if here and rows[0] < row < rows[-1]:
                        min(here, key=lambda t: (abs(t.x - middle), t.x)).down = True
                    elif not here:
                        self.feeds.append(self.feedthrough(net, row, middle, terminals))
                channels = list(range(rows[0] + 1, rows[-1] + 1))
            for channel in channels:
                load.setdefault(channel, []).append((low, high))

    def settle(self, terminals):
        """Contact a gate that only goes down at the bottom of its cell, and move a cell to the foot of its row,
        or of its island, when most of its weighted stubs go down."""
        for terminal in terminals:
            if terminal.kind == "gate" and terminal.down and not terminal.up:
                placed = terminal.owner
                shape = self.shapes[device_key(placed.device, True)]
                placed.y += placed.shape.outline.y2 - shape.outline.y2
                placed.shape, placed.low = shape, True
                heights = {(kind, x): ends for kind, x, ends in cell_heights(placed)}
                for mine in terminals:
                    if mine.owner is placed and mine.kind != "tap":
                        mine.top, mine.bottom = heights[(mine.kind, mine.x)]
        lean = {}
        for terminal in terminals:
            if terminal.owner is not None:
                weight = net_weight(terminal.net)
                lean[id(terminal.owner)] = lean.get(id(terminal.owner), 0) + weight * (terminal.down - terminal.up)
        for row in self.rows:
            for kind, group in row["groups"]:
                if kind == "island":
                    floor = -island_overhead() - max(placed.shape.outline.height for placed in group)
                else:
                    floor = -row["height"]
                for placed in group:
                    drop = placed.y + placed.shape.outline.y1 - floor
                    if lean.get(id(placed), 0) > 0 and drop > 0:
                        placed.y -= drop
                        for terminal in terminals:
                            if terminal.owner is placed:
                                terminal.top -= drop
                                terminal.bottom -= drop

    def feedthrough(self, net, row, x, terminals):
        """A metal2 column through a row for a net with no terminal there, clear of the row's own columns."""
        taken = [t.x for t in terminals if t.row == row] + [feed.x for feed in self.feeds if feed.row == row]
        reach = STUB_W + M2_SPACE
        spot = nearest(free_columns(self.left, 10 ** 9, [(t - reach + 1, t + reach - 1) for t in taken]), x, x)
        height = self.rows[row]["height"]
        return Terminal(net, spot[0], 0, -height, "feed", row, True, True)

    def channel(self, index, terminals):
        """The parts of the nets in one channel, before packing."""
        entries = {}
        for terminal in terminals:
            for side, used in (("below", terminal.up and terminal.row + 1 == index),
                               ("above", terminal.down and terminal.row == index)):
                if used:
                    entry = entries.setdefault(terminal.net, Entry(terminal.net, terminal.x, terminal.x))
                    entry.low, entry.high = min(entry.low, terminal.x), max(entry.high, terminal.x)
                    getattr(entry, side).append(terminal)
        for net, entry in entries.items():
            if net in self.spine_x:
                entry.low = min(entry.low, self.spine_x[net] - WIDE_SPINE_W // 2 + PAD_LONG // 2)
            entry.high = max(entry.high, entry.low + SHORT_TRACK)
        return entries

    def pack(self, index, terminals):
        entries = self.channel(index, terminals)
        tracks = assign_tracks(entries, self.wide, [net for net in (SUBSTRATE, SUPPLY) if net in entries])
        return entries, tracks

    def shift_rows(self, terminals):
        """Slide each row a little so that the channel under it packs into the fewest tracks; a channel whose
        columns conflict in a cycle no jog can break usually packs at another offset."""
        for index in range(1, len(self.rows)):
            mine = [t for t in terminals if t.row == index]
            best = None
            for shift in ROW_SHIFTS:
                for terminal in mine:
                    terminal.x += shift
                try:
                    entries, tracks = self.pack(index, terminals)
                    score = (len(tracks), len(entries))
                    if best is None or score < best[0]:
                        best = (score, shift)
                except LayoutError:
                    pass
                for terminal in mine:
                    terminal.x -= shift
            if best is None:
                raise LayoutError(f"the channel under row {index} packs at no offset of the row")
            shift = best[1]
            for terminal in mine:
                terminal.x += shift
            for _, group in self.rows[index]["groups"]:
                for placed in group:
                    placed.x += shift

    def route(self, terminals):
        rows = self.rows
        terminals = terminals + self.feeds
        self.shift_rows(terminals)

        # Pack each channel, then stack channels and rows from the bottom
        layouts, channels = [], []
        for index in range(len(rows) + 1):
            entries, tracks = self.pack(index, terminals)
            widths = [WIDE_TRACK_W if entries[members[0]].net in self.wide else TRACK_W for members in tracks]
            centres, height = track_centres(widths)
            channels.append(entries)
            layouts.append((tracks, widths, centres, height))
            self.plan.tracks += len(tracks)
        bases, tops = stack_rows([height for _, _, _, height in layouts], [row["height"] for row in rows],
                                 [row["kinds"] for row in rows])
        for row, top in zip(rows, tops):
            row["top"] = top
        for terminal in terminals:
            terminal.top += rows[terminal.row]["top"]
            terminal.bottom += rows[terminal.row]["top"]

        for row in rows:
            self.draw_row(row)
        for terminal in terminals:
            self.draw_terminal(terminal)

        # Draw tracks, their stubs, jogs and the supply rails' vias to the spines
        rails = {}
        for index, (tracks, widths, centres, _) in enumerate(layouts):
            jogs = {}
            for members, width, centre in zip(tracks, widths, centres):
                centre += bases[index]
                for key in members:
                    entry = channels[index][key]
                    net, entry.y = entry.net, centre
                    metal = Rect(entry.low - PAD_LONG // 2, centre - width // 2, entry.high + PAD_LONG // 2,
                                 centre + width // 2)
                    self.plan.add("metal1", metal)
                    self.plan.spots.setdefault(net, metal)
                    self.plan.wire(net, entry.high - entry.low)
                    self.tracks.append(Track(net, index, centre, width, entry.low, entry.high))
                    ends = [(t, t.top) for t in entry.below if t.kind != "jog"]
                    ends += [(t, t.top if t.kind == "gate" else t.bottom) for t in entry.above if t.kind != "jog"]
                    for terminal, pad in ends:
                        self.stub(net, terminal.x, pad, centre)
                    for x in entry.jogs:
                        jogs.setdefault((net, x), []).append(centre)
                    self.track_vias(net, sorted({t.x for t, _ in ends} | set(entry.jogs)), centre)
                    if net in self.spine_x:
                        x = self.spine_x[net]
                        self.plan.add("via1", Rect(x - WIDE_SPINE_W // 2 + RAIL_VIA_MARGIN,
                                                   centre - width // 2 + RAIL_VIA_MARGIN,
                                                   x + WIDE_SPINE_W // 2 - RAIL_VIA_MARGIN,
                                                   centre + width // 2 - RAIL_VIA_MARGIN))
                        rails.setdefault(net, []).append(centre)
            for (net, x), ys in jogs.items():
                self.stub(net, x, min(ys), max(ys))
        for net, ys in rails.items():
            x = self.spine_x[net]
            spine = Rect(x - WIDE_SPINE_W // 2, min(ys) - SPINE_END, x + WIDE_SPINE_W // 2, max(ys) + SPINE_END)
            self.plan.add("metal2", spine)
            self.metal2.append((net, spine))
            self.spines[net] = spine
            self.plan.wire(net, spine.height)
        self.plan.spines = len(rails)

        # Note where metal2 crosses each track, for the capacitors' landings; a landing may also sit
        # right on a via of its own net
        reach = LANDING_M2 // 2 + M2_SPACE
        for track in self.tracks:
            for net, rect in self.metal2:
                if rect.y1 < track.y + reach and rect.y2 > track.y - reach:
                    track.blocked.append((rect.x1 - reach + 1, rect.x2 + reach - 1, net))
            for layer, rect in self.plan.paint:
                if layer == "via1" and rect.cy == track.y and track.low <= rect.cx <= track.high:
                    track.vias.append(rect.cx)

    def track_vias(self, net, columns, y):
        """Vias from a track to its stubs. Stubs of one net closer than metal2 spacing share a pad and a via."""
        previous = via = None
        for x in columns:
            if previous is not None and x - previous < STUB_W + M2_SPACE:
                bar = Rect(previous, y - PAD_LONG // 2, x, y + PAD_LONG // 2)
                self.plan.add("metal2", bar)
                self.metal2.append((net, bar))
            if via is None or x - via >= VIA1 + VIA1_SPACE:
                self.plan.add("via1", centred(x, y, VIA1, VIA1))
                via = x
            previous = x

    def stub(self, net, x, start, end):
        low, high = min(start, end), max(start, end)
        rect = Rect(x - STUB_W // 2, low - PAD_LONG // 2, x + STUB_W // 2, high + PAD_LONG // 2)
        self.plan.add("metal2", rect)
        self.metal2.append((net, rect))
        self.plan.wire(net, high - low)

    def draw_row(self, row):
        for kind, group in row["groups"]:
            for placed in group:
                placed.y += row["top"]
                self.plan.placed.append(placed)
                self.wire_gate(placed)
            if kind in ("pfet", "well"):
                for rect in joined_wells([placed.at(placed.shape.well) for placed in group]):
                    self.plan.add("nwell", rect)
            if kind == "island":
                centre = island_centre(group)
                self.plan.rings.append(Ring(centre))
                self.plan.add("dnwell", centre.grown(ISLAND_TAP_TO_DNW))
                self.plan.add("pwell", centre.grown(-ISLAND_NWELL_HALF))

            # Join neighbouring rings on one body in local interconnect
            for left, right in zip(group, group[1:]):
                first, second = left.at(left.shape.ring), right.at(right.shape.ring)
                low, high = max(first.y1, second.y1) + RING_LI, min(first.y2, second.y2) - RING_LI
                if high - low >= BRIDGE_H:
                    y = (low + high) // 2
                    self.plan.add("locali", Rect(first.x2 - RING_LI, y - BRIDGE_H // 2,
                                                 second.x1 + RING_LI, y + BRIDGE_H // 2))

    def draw_terminal(self, terminal):
        if terminal.kind == "feed":
            self.stub(terminal.net, terminal.x, terminal.bottom, terminal.top)
            return
        ends = [terminal.top] if terminal.kind == "gate" else []
        if terminal.kind != "gate":
            ends = [y for y, used in ((terminal.top, terminal.up), (terminal.bottom, terminal.down)) if used]
        for y in ends:
            x = terminal.x
            if terminal.kind == "tap":
                self.plan.add("mcon", centred(x, y, MCON, MCON))
                self.plan.add("metal1", centred(x, y, BODY_PAD_W, PAD_LONG))
            elif terminal.kind == "stripe":
                self.plan.add("metal1", centred(x, y, VIA1, PAD_LONG))
            self.plan.add("via1", centred(x, y, VIA1, VIA1))
            pad = centred(x, y, VIA1, PAD_LONG)
            self.plan.add("metal2", pad)
            self.metal2.append((terminal.net, pad))
            self.pads.setdefault(terminal.net, []).append(pad)

    def wire_gate(self, placed):
        """Join the fingers' gates in poly and local interconnect beside the channel, and run metal1 to the pad."""
        device, shape = placed.device, placed.shape
        pads = [(placed.at(contact), placed.at(poly), placed.at(local))
                for contact, poly, local in (shape.low_pads if placed.low else shape.pads)]
        pad_y = pads[0][0].cy
        contacts = [contact for contact, _, _ in pads]
        if device.nf > 1:
            # The kit contacts the fingers at alternate ends; the bar takes a contact over every finger
            extra = [centred(placed.x + finger.cx, pad_y, MCON, MCON) for finger in shape.fingers
                     if all(abs(placed.x + finger.cx - contact.cx) >= MCON + LICON_SPACE for contact in contacts)]
            contacts = sorted(contacts + extra, key=lambda rect: rect.cx)
            gates = placed.at(shape.gates)
            left = min(gates.x1, pads[0][1].x1, contacts[0].x1 - POLY_AROUND_LICON)
            right = max(gates.x2, pads[-1][1].x2, contacts[-1].x2 + POLY_AROUND_LICON)
            if placed.low:
                bar = Rect(left, min(poly.y1 for _, poly, _ in pads), right,
                           placed.y + shape.diff_bottom - POLY_BAR_TO_DIFF)
            else:
                bar = Rect(left, placed.y + shape.diff_top + POLY_BAR_TO_DIFF, right,
                           max(poly.y2 for _, poly, _ in pads))
            self.plan.add("poly", bar)
            self.plan.add("locali", Rect(contacts[0].x1 - LI_AROUND_LICON, pads[0][2].y1,
                                         contacts[-1].x2 + LI_AROUND_LICON, pads[0][2].y2))
            for contact in extra:
                self.plan.add("polycont", contact)
        gate_x = placed.x + shape.stripes[0][0] - GATE_OFFSET
        for contact in contacts:
            self.plan.add("mcon", centred(contact.cx, contact.cy, MCON, MCON))
        self.plan.add("metal1", Rect(gate_x - PAD_LONG // 2, pad_y - VIA1 // 2,
                                     contacts[-1].cx + MCON // 2 + MCON_END, pad_y + VIA1 // 2))

    # Capacitors

    def place_capacitors(self, mims):
        """Put every capacitor at the offset with the shortest weighted tabs; try each order of placing them."""
        if not mims:
            return
        self.strapped = strapped_capacitors(mims, self.spines)
        orders = itertools.permutations(mims) if len(mims) <= 4 else [sorted(mims, key=lambda d: -d.w * d.l)]
        best = None
        for order in orders:
            sites = []
            for device in order:
                site = self.best_site(device, sites)
                if site is None:
                    break
                sites.append(site)
            else:
                total = sum(site.cost for site in sites)
                if best is None or total < best[0]:
                    best = (total, sites)
        if best is None:
            raise LayoutError("no place for the capacitors with tabs to their nets' tracks")
        for site in best[1]:
            self.draw_site(site)

    def rows_box(self):
        return bound([placed.at(placed.shape.outline) for placed in self.plan.placed]
                     + [rect for _, rect in self.plan.paint])

    def best_site(self, device, sites):
        """The cheapest clear site for a capacitor. Its top plate's tab drops onto a track of its net from
        above or below, at the least height that keeps the landing clear of the plate, or a little further."""
        shape = self.shape(device)
        top_net, bottom_net = device.nets
        box = bound([self.rows_box()] + [site.at(site.shape.outline) for site in sites])
        landed = [site.top for site in sites] + [site.bottom for site in sites if site.bottom]
        free = {id(track): self.track_free(track, landed) for track in self.tracks}
        top_tracks = [track for track in self.tracks if track.net == top_net]
        bottom_tracks = [track for track in self.tracks if track.net == bottom_net]
        if not top_tracks or not (bottom_tracks or device.name in self.strapped):
            raise LayoutError(f"{device.name}: a plate's net has no track to land on")
        best = None
        for track in top_tracks:
            under = -(-(track.y + LANDING_M3 // 2 + CAP_KEEPOUT - shape.capm.y1) // GRID) * GRID
            over = (track.y - LANDING_M3 // 2 - CAP_KEEPOUT - shape.capm.y2) // GRID * GRID
            for dy in [under + lift for lift in CAP_LIFTS] + [over - lift for lift in CAP_LIFTS]:
                limit = None if best is None else best.cost
                for site in self.sites(device, box, free, track, dy, bottom_tracks, limit):
                    if (best is None or site.cost < best.cost) and clear_of(site, sites):
                        best = site
        return best

    def sites(self, device, box, free, track, dy, bottom_tracks, limit):
        """Sites at one height with the top plate's tab on track and the bottom plate's on its cheapest place,
        each cheaper than limit."""
        shape = self.shape(device)
        top_net, bottom_net = device.nets
        capm, plate, top = shape.capm, shape.plate, shape.top
        top_reach = top.y1 + dy - track.y if track.y < top.y1 + dy else track.y - top.y2 - dy
        found = []
        for dx in range(box.x1 - shape.outline.x2, box.x2 - shape.outline.x1 + 1, CAP_STEP):
            spot = nearest(clip(free[id(track)], top.x1 + dx + TAB_W // 2, top.x2 + dx - TAB_W // 2),
                           track.low, track.high)
            if spot is None:
                continue
            top_cost = net_weight(top_net) * (top_reach + spot[1])
            if limit is not None and top_cost >= limit:
                continue
            if device.name in self.strapped:
                for strap in self.straps(shape, dx, dy, self.spines[bottom_net], (spot[0], track)):
                    site = CapSite(device, shape, dx, dy, (spot[0], track), None,
                                   top_cost + STRAP_WEIGHT * strap.width, strap)
                    if self.finish(site, box, limit):
                        found.append(site)
                continue
            for other in bottom_tracks:
                if other.y + VIA2 // 2 + VIA2_TO_CAP <= capm.y1 + dy:
                    reach = plate.y1 + dy - other.y
                elif other.y - VIA2 // 2 - VIA2_TO_CAP >= capm.y2 + dy:
                    reach = other.y - plate.y2 - dy
                else:
                    continue
                columns = clip(free[id(other)], plate.x1 + dx + LANDING_M3 // 2, plate.x2 + dx - LANDING_M3 // 2)
                place = nearest(free_columns_within(columns, spot[0] - TAB_APART + 1, spot[0] + TAB_APART - 1),
                                other.low, other.high)
                if place is None:
                    continue
                site = CapSite(device, shape, dx, dy, (spot[0], track), (place[0], other),
                               top_cost + net_weight(bottom_net) * (reach + place[1]))
                if self.finish(site, box, limit):
                    found.append(site)
        return found

    def finish(self, site, box, limit):
        """Add the costs of area and cover to a site; True if it stays cheaper than limit."""
        grown = box.union(site.at(site.shape.outline)).union(site.top_tab()).union(site.metal3()[1])
        site.cost += AREA_COST * (grown.width * grown.height - box.width * box.height) / 1000
        site.cost += LIMIT_COST * (max(0, grown.width - BLOCK_LIMIT) + max(0, grown.height - BLOCK_LIMIT))
        if limit is None or site.cost < limit:
            site.cost += self.cover(site)
        return limit is None or site.cost < limit

    def straps(self, shape, dx, dy, spine, top):
        """Straps from a bottom plate to its spine: wide metal3 bands level with the plate's foot, middle and head,
        each clear of the capacitor's own top landing. The via2 array at the spine's end keeps off the MIM layer."""
        plate, capm = shape.plate.moved(dx, dy), shape.capm.moved(dx, dy)
        x, track = top
        landing = centred(x, track.y, LANDING_M3, LANDING_M3)
        found = []
        for y in (plate.y1, plate.cy - STRAP_W // 2, plate.y2 - STRAP_W):
            if plate.x1 >= spine.x2:
                strap = Rect(spine.x1, y, plate.x1 + TAB_OVERLAP, y + STRAP_W)
            elif plate.x2 <= spine.x1:
                strap = Rect(plate.x2 - TAB_OVERLAP, y, spine.x2, y + STRAP_W)
            else:
                strap = Rect(min(spine.x1, plate.x1), y, max(spine.x2, plate.x1), y + STRAP_W)
            if not separated(star_vias(spine, strap), capm, VIA2_TO_CAP):
                continue
            if not separated(strap, landing, M3_WIDE_SPACE):
                continue
            found.append(strap)
        return found

    def cover(self, site):
        """Cost of the other nets' tracks under a capacitor's bottom plate and its strap, which they couple to."""
        total = 0.0
        for rect in [site.at(site.shape.plate)] + ([site.strap] if site.strap else []):
            for track in self.tracks:
                if track.net not in site.device.nets and rect.y1 <= track.y <= rect.y2:
                    total += net_weight(track.net) * max(0, min(track.high, rect.x2) - max(track.low, rect.x1))
        return COVER_COST * total

    def track_free(self, track, landed):
        """Free columns along a track's room, clear of other nets' metal2 and earlier landings."""
        same = [other for other in self.tracks if other.channel == track.channel and other.y == track.y and other is not track]
        low = max([other.high + TRACK_GAP for other in same if other.high < track.low] + [self.left])
        high = min([other.low - TRACK_GAP for other in same if other.low > track.high] + [10 ** 9])
        reach = LANDING_M2 + M2_SPACE
        blocked = [(x - reach + 1, x + reach - 1) for x, other in landed if abs(other.y - track.y) < reach]
        others = blocked + [(first, last) for first, last, net in track.blocked if net != track.net]
        own = [x for x in track.vias if low <= x <= high and not any(first <= x <= last for first, last in others)]
        free = free_columns(low, high, blocked + [(first, last) for first, last, _ in track.blocked])
        return sorted(free + [(x, x) for x in own])

    def draw_site(self, site):
        placed = Placed(site.device, site.shape, site.dx, site.dy)
        self.plan.placed.append(placed)
        if site.strap:
            self.draw_strap(site.device.nets[1], site.strap)
        for plate, landing in (("top", site.top), ("bottom", site.bottom)):
            if landing is None:
                continue
            x, track = landing
            if x < track.low or x > track.high:
                low, high = min(x, track.low), max(x, track.high)
                self.plan.add("metal1", Rect(low - PAD_LONG // 2, track.y - track.width // 2,
                                             high + PAD_LONG // 2, track.y + track.width // 2))
                self.plan.wire(track.net, high - low - (track.high - track.low))
                track.low, track.high = low, high
            self.plan.add("via1", centred(x, track.y, VIA1, VIA1))
            self.plan.add("metal2", centred(x, track.y, LANDING_M2, LANDING_M2))
            self.plan.add("via2", centred(x, track.y, VIA2, VIA2))
            self.plan.add("metal3", centred(x, track.y, LANDING_M3, LANDING_M3))
            if plate == "top":
                tab = site.top_tab()
                self.plan.add("via3", centred(x, track.y, VIA3, VIA3))
                self.plan.add("metal4", tab)
            else:
                tab = site.bottom_tab()
                self.plan.add("metal3", tab)
            self.plan.wire(track.net, tab.height)

    def draw_strap(self, net, strap):
        """The plate's own strap, and the star where it meets the spine: a via2 array under the port's label,
        the only place where the rest of the supply joins it. The spine grows to reach the star if needed."""
        spine = self.spines[net]
        star = Rect(spine.x1, strap.y1, spine.x2, strap.y2)
        self.plan.add("metal3", strap)
        self.plan.add("via2", star_vias(spine, strap))
        if star.y1 < spine.y1 or star.y2 > spine.y2:
            reach = Rect(spine.x1, min(spine.y1, star.y1), spine.x2, max(spine.y2, star.y2))
            self.plan.add("metal2", reach)
            self.metal2.append((net, reach))
            self.plan.wire(net, reach.height - spine.height)
        self.stars[net] = star
        self.plan.wire(net, strap.width)

    # Ports

    def label_ports(self):
        """Label every port on the metal2 pad of its net nearest the block's edge. A supply is labelled on an end
        of its spine, which reaches every rail through a row of vias, or on the star of its strapped capacitor."""
        box = self.plan.outline
        for port in self.ports:
            if port in self.stars:
                self.plan.labels.append((port, "metal3", self.stars[port]))
                continue
            pads = self.pads.get(port)
            if port in self.spines:
                spine = self.spines[port]
                pads = [Rect(spine.x1, spine.y1, spine.x2, spine.y1 + PAD_LONG),
                        Rect(spine.x1, spine.y2 - PAD_LONG, spine.x2, spine.y2)]
            if not pads:
                raise LayoutError(f"port {port} has no metal2 pad to label")
            pad = min(pads, key=lambda rect: (min(rect.x1 - box.x1, box.x2 - rect.x2, rect.y1 - box.y1, box.y2 - rect.y2),
                                              rect.x1, rect.y1))
            self.plan.labels.append((port, "metal2", pad))


def strapped_capacitors(mims, spines):
    """Names of the capacitors that get their own strap: on each supply with a spine, the largest one with its
    bottom plate there. A supply has one port, so only one strap can meet the rest of it there."""
    largest = {}
    for device in mims:
        net = device.nets[1]
        if net in spines and (net not in largest or device.w * device.l > largest[net].w * largest[net].l):
            largest[net] = device
    return {device.name for device in largest.values()}


def star_vias(spine, strap):
    """The via2 array joining a spine to a plate's strap, within both by their enclosures."""
    return Rect(spine.x1 + STAR_M2_MARGIN, strap.y1 + STAR_M3_MARGIN, spine.x2 - STAR_M2_MARGIN,
                strap.y2 - STAR_M3_MARGIN)


def clear_of(site, sites):
    """True if a capacitor's site keeps its distances to the capacitors already placed."""
    mine = site.metal3()
    for other in sites:
        if not separated(site.at(site.shape.outline), other.at(other.shape.outline), CAP_GAP):
            return False
        if any(not separated(rect, zone, 0) for rect in mine[1:] for zone in other.keepout):
            return False
        if any(not separated(rect, zone, 0) for rect in other.metal3()[1:] for zone in site.keepout):
            return False
        if any(not separated(first, second, M4_SPACE) for first in site.metal4() for second in other.metal4()):
            return False
        if any(not separated(first, second, M3_SPACE) for first in mine[1:] for second in other.metal3()[1:]):
            return False
    return True


def free_columns_within(free, low, high):
    """The free intervals less [low, high]."""
    found = []
    for first, last in free:
        if last < low or first > high:
            found.append((first, last))
            continue
        if first < low:
            found.append((first, low - 1))
        if last > high:
            found.append((high + 1, last))
    return found


def cell_heights(placed):
    """Kind, x and the top and bottom pad centres of a transistor's stripes, then of its gate."""
    shape = placed.shape
    found = []
    for x, metal in shape.stripes:
        metal = placed.at(metal)
        found.append(("stripe", placed.x + x, (metal.y2 - PAD_LONG // 2, metal.y1 + PAD_LONG // 2)))
    pad_y = placed.at((shape.low_pads if placed.low else shape.pads)[0][0]).cy
    found.append(("gate", placed.x + shape.stripes[0][0] - GATE_OFFSET, (pad_y, pad_y)))
    return found


def joined_wells(wells):
    """The wells of neighbouring cells and a filler across each gap over the height they share. Well area
    counts as capacitance, so the wells are boxed only if two neighbours share less than the minimum width,
    where fillers would leave notches."""
    fillers = []
    for left, right in zip(wells, wells[1:]):
        low, high = max(left.y1, right.y1), min(left.y2, right.y2)
        if high - low < NWELL_MIN:
            return [bound(wells)]
        fillers.append(Rect(left.x2, low, right.x1, high))
    return list(wells) + fillers


def island_centre(group):
    """Centre line of an island's tap ring, around its members with the hole's margin."""
    return bound(placed.at(placed.shape.outline) for placed in group).grown(ISLAND_HOLE_MARGIN + ISLAND_NWELL_HALF)


def cheapest(plans):
    """The plan with the least weighted wiring among those within the block limit, else the smallest."""
    plans = list(plans)
    if not plans:
        raise LayoutError("no plan to choose from")
    within = [plan for plan in plans if max(plan.outline.width, plan.outline.height) <= BLOCK_LIMIT]
    if within:
        return min(within, key=lambda plan: plan.wiring)
    return min(plans, key=lambda plan: plan.outline.width * plan.outline.height)


def plan_layout(cell, ports, devices, shapes, target=None):
    """Anneal rows at each width and seed, route them, and keep the cheapest plan."""
    arranger = Arranger(shapes)
    pieces = pieces_of(devices)
    if not pieces:
        raise LayoutError(f"{cell} has no transistor to lay out")
    mims = [device for device in devices if device.kind == "mim"]
    moves = min(ANNEAL_MOVES, ANNEAL_MOVES_PER_PAIR * len(pieces) ** 2)
    plans, errors = [], []
    for width in ([target] if target is not None else ROW_WIDTHS):
        annealer = Annealer(pieces, arranger, width, mims)
        for seed in SEEDS:
            rows = annealer.run(moves, seed)
            try:
                plans.append(Builder(cell, ports, devices, shapes).build(rows))
            except LayoutError as error:
                errors.append(f"rows {width / 1000:g} um wide, seed {seed}: {error}")
                print(f"layout: rows {width / 1000:g} um wide, seed {seed}: not routed", flush=True)
                continue
            outline = plans[-1].outline
            print(f"layout: rows {width / 1000:g} um wide, seed {seed}: {outline.width / 1000:.1f} um by "
                  f"{outline.height / 1000:.1f} um, {plans[-1].wiring / 1000:.0f} um of weighted wire", flush=True)
    if not plans:
        raise LayoutError("no plan could be routed:\n  " + "\n  ".join(errors))
    return cheapest(plans)


# Tcl

def um(value):
    return f"{value / 1000:.3f}um"


def box(rect):
    return f"box values {um(rect.x1)} {um(rect.y1)} {um(rect.x2)} {um(rect.y2)}"


PAINT_ORDER = ("dnwell", "nwell", "pwell", "poly", "locali", "polycont", "mcon", "metal1", "via1",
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
        lines.append(f"magic::gencell sky130::{placed.device.model} {name} {gencell_args(placed.device, placed.low)}")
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


# Wiring capacitance

def extract_tcl(gds, cell, labels=()):
    """Sign-off's capacitance-only extraction of a GDS file, on a flat copy of the cell, with internal nets
    labelled first so that the nodes carry their schematic names. A label adds no capacitance."""
    lines = [f"# {cell} capacitance extraction", "# Generated by ottswitchsizer.layout; do not edit.",
             "drc off", "if {[catch {", f'gds read "{gds}"', f'load "{cell}"', "select top cell", "expand"]

    # Flatten first. Extracted by hierarchy, each device cell's substrate merges with the block's, so the body
    # of the devices in a deep n-well island took the substrate capacitance of every net.
    lines += [f"flatten {cell}_flat", f'load "{cell}_flat"']
    lines += [f"box values {um(rect.cx)} {um(rect.cy)} {um(rect.cx)} {um(rect.cy)}; label {net} c metal1"
              for net, rect in labels]
    lines += ["extract do local", "ext2spice lvs", "ext2spice hierarchy off", "ext2spice subcircuit top on",
              "ext2spice cthresh 0", "extract no resistance", "extract do aliases", "extract all",
              f"ext2spice -o {cell}.spice", '} message]} {puts "LAYOUT-ERROR: $message"}', 'puts "EXTRACT-DONE"',
              "quit -noprompt"]
    return "\n".join(lines) + "\n"


def extract_capacitance(gds, cell, folder, labels=()):
    """Extract the capacitance of a GDS file in folder and read it back."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [*folder.glob("*.ext"), *folder.glob("*.spice")]:
        stale.unlink()
    script = folder / f"{cell}_extract.tcl"
    script.write_text(extract_tcl(Path(gds).resolve(), cell, labels))
    run_magic(script, folder, "EXTRACT-DONE")
    output = folder / f"{cell}.spice"
    if not output.is_file():
        raise LayoutError(f"Magic did not write {output}")
    try:
        extraction = parasitics.read(output)
    except parasitics.ParasiticsError as error:
        raise LayoutError(str(error)) from None
    unnamed = [net for net, _ in labels if net.lower() not in extraction.nets]
    if unnamed:
        raise LayoutError(f"{output}: the labels of {', '.join(unnamed)} named no node with capacitance")
    return extraction


def read_budget(record, path, nets):
    """The record's wiring budget as {net: fF}, or None if it sets none."""
    if "wiring_budget_ff" not in record:
        return None
    budget = record["wiring_budget_ff"]
    if not isinstance(budget, dict) or not budget:
        raise LayoutError(f"{path}: wiring_budget_ff must map nets to femtofarads")
    for net, value in budget.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise LayoutError(f"{path}: wiring_budget_ff.{net} must be a positive number of fF, not {value!r}")
        if net not in nets:
            raise LayoutError(f"{path}: wiring_budget_ff.{net}: the schematic has no net {net}")
    return dict(budget)


def wiring_figures(extraction, budget):
    """Total and ground capacitance in fF of every budgeted net, with its budget."""
    missing = [net for net in budget if net.lower() not in extraction.nets]
    if missing:
        raise LayoutError(f"{extraction.source}: no capacitance on the budgeted net {', '.join(missing)}")
    return [(net, extraction.total(net.lower()) * 1e15, extraction.ground(net.lower()) * 1e15, limit)
            for net, limit in budget.items()]


# Command line

def make_layout(netlist, build, width=None, run=True, source=None, budget=None):
    """Probe, plan, write and run the layout script, then extract the budgeted nets; return a summary."""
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
              "tracks": plan.tracks, "spines": plan.spines, "wiring_um": plan.wiring / 1000,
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

    # Extract the written layout, with every routed net other than a port labelled on its track
    report["wiring"] = None
    if budget:
        print(f"layout: extracting the capacitance of {gds}", flush=True)
        labels = [(net, rect.moved(-outline.x1, -outline.y1)) for net, rect in sorted(plan.spots.items())
                  if net not in ports]
        extraction = extract_capacitance(gds, cell, folders["layout"] / "extract", labels)
        report["wiring"] = wiring_figures(extraction, budget)
        report["extraction"] = extraction.source
    return report


def print_report(report, seconds):
    print(f"layout: {report['cell']}: {report['width_um']:.3f} um by {report['height_um']:.3f} um "
          f"({report['width_um'] * report['height_um']:.0f} um2), {report['devices']} devices in "
          f"{report['rows']} rows, {report['tracks']} tracks, {report['spines']} spines, "
          f"{report['wiring_um']:.0f} um of weighted wire")
    print(f"layout: script {report['script']}")
    if "drc_total" in report:
        print(f"layout: Magic DRC, full rules: {report['drc_total']} errors")
        for count, why in report["drc_rules"]:
            print(f"layout:   {count:5d}  {why}")
        print(f"layout: wrote {report['mag']} and {report['gds']}")
        print_wiring(report.get("wiring"), report.get("extraction"))
    else:
        print("layout: Magic was not run on the script")
    print(f"layout: finished in {seconds:.1f} s")


def print_wiring(figures, source=None):
    if not figures:
        print("layout: the design record sets no wiring budget, so the capacitance was not extracted")
        return
    print(f"layout: capacitance extracted to {source}")
    for net, total, ground, limit in figures:
        over = " over budget" if ground > limit else ""
        print(f"layout: ground capacitance of {net}: {ground:.2f} fF (budget {limit:.2f} fF){over}")
        print(f"layout: total capacitance of {net}: {total:.2f} fF")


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
        cell, _, devices = read_netlist(netlist)
        if cell != record["cell"]:
            raise LayoutError(f"{netlist} holds {cell}, the design record names {record['cell']}")
        budget = read_budget(record, args.design, {net for device in devices for net in device.nets})
        source = netlist.resolve().relative_to(root) if netlist.resolve().is_relative_to(root) else netlist
        report = make_layout(netlist, build, args.width, run=not args.script_only, source=str(source),
                             budget=budget)
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    print_report(report, time.monotonic() - started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
