"""Cell model"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

MODELS = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}
KINDS = {model: kind for kind, model in MODELS.items()}
DIFFUSION_UM = 0.29

PORTS = {"bsw_fast": ("vin", "vout", "clk", "en", "vdd", "vss")}

# The design record gives sizes only. Each group holds (instance, kind, nets, record entry) in the order of
# the schematic netlist, under the comment that heads the group there.
TOPOLOGY = {"bsw_fast": (
    ("sampling device, in deep n-well with its p-well on b", (
        ("XMs", "nfet", "vin g vout b", "ms"),
        ("XCs", "mim", "vout vss", "cs"),
    )),
    ("boost capacitor and its bottom plate", (
        ("XCb", "mim", "t b", "cb"),
        ("XMi", "nfet", "vin gi b b", "mi"),
        ("XMb", "nfet", "b hd vss vss", "mb"),
    )),
    ("top plate: pass to g in track, recharge in hold", (
        ("XMt", "pfet", "g mtg t t", "mt"),
        ("XMc", "pfet", "t g vdd t", "mc"),
    )),
    ("g: fast charge in track, pulled to vss through the cascode at the hold edge", (
        ("XMp", "nfet", "g vdd yg vss", "mp"),
        ("XMd", "nfet", "yg hd vss vss", "md"),
        ("XM7", "pfet", "yg hd vdd vdd", "m7"),
    )),
    ("gi: pre-drive in track, lift with g, pulled to vss with g", (
        ("XMpi", "nfet", "gi vdd ygi vss", "mpi"),
        ("XMdi", "nfet", "ygi hd vss vss", "mdi"),
        ("XM11", "pfet", "ygi hd vdd vdd", "m11"),
        ("XM9", "pfet", "gi mtg g t", "m9"),
    )),
    ("Mt gate: pulled to b in track, lifted to vdd at the hold edge, then held at t", (
        ("XMtv", "nfet", "mtg vdd mtn b", "mtv"),
        ("XMtn", "nfet", "mtn mtk b b", "mtn"),
        ("XMtu", "pfet", "mtg mtk vdd t", "mtu"),
        ("XMtp", "pfet", "mtg g t t", "mtp"),
    )),
    ("clock gate: latch open while clk is low, cleared while en is low", (
        ("XMclkp", "pfet", "clkb clk vdd vdd", "logic_p"),
        ("XMclkn", "nfet", "clkb clk vss vss", "logic_n"),
        ("XMlatn", "nfet", "ln clkb en vss", "logic_n"),
        ("XMlatp", "pfet", "ln clk en vdd", "logic_p"),
        ("XMqbp1", "pfet", "qb en vdd vdd", "logic_p"),
        ("XMqbp2", "pfet", "qb ln vdd vdd", "logic_p"),
        ("XMqbn1", "nfet", "qb en nq vss", "logic_n"),
        ("XMqbn2", "nfet", "nq ln vss vss", "logic_n"),
        ("XMfbp1", "pfet", "fp qb vdd vdd", "logic_p"),
        ("XMfbp2", "pfet", "ln clkb fp vdd", "logic_p"),
        ("XMfbn2", "nfet", "ln clk fn vss", "logic_n"),
        ("XMfbn1", "nfet", "fn qb vss vss", "logic_n"),
        ("XMqp", "pfet", "q qb vdd vdd", "logic_p"),
        ("XMqn", "nfet", "q qb vss vss", "logic_n"),
    )),
    ("phases: clk and the latch, a buffer chain to the hold drive, and the Mt gate clock, which falls before hd "
     "rises and rises after hd falls", (
        ("XMtrkbp1", "pfet", "trkb clk vdd vdd", "nand_p"),
        ("XMtrkbp2", "pfet", "trkb q vdd vdd", "nand_p"),
        ("XMtrkbn1", "nfet", "trkb clk na vss", "nand_n"),
        ("XMtrkbn2", "nfet", "na q vss vss", "nand_n"),
        ("XMtrkp", "pfet", "trk trkb vdd vdd", "track_p"),
        ("XMtrkn", "nfet", "trk trkb vss vss", "track_n"),
        ("XMhdp", "pfet", "hd trk vdd vdd", "hold_p"),
        ("XMhdn", "nfet", "hd trk vss vss", "hold_n"),
        ("XMmtkp1", "pfet", "mtkp trkb vdd vdd", "mtk_p"),
        ("XMmtkp2", "pfet", "mtk hd mtkp vdd", "mtk_p"),
        ("XMmtkn1", "nfet", "mtk trkb vss vss", "mtk_n"),
        ("XMmtkn2", "nfet", "mtk hd vss vss", "mtk_n"),
    )),
)}


class DesignError(Exception):
    """The design record can't be turned into a cell."""


def diffusion(width, fingers):
    """Drain and source areas (um2) and perimeters (um) of a device drawn as fingers."""
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return {
        "ad": drains * finger * DIFFUSION_UM, "as": sources * finger * DIFFUSION_UM,
        "pd": 2 * drains * (finger + DIFFUSION_UM), "ps": 2 * sources * (finger + DIFFUSION_UM),
    }


def nanometres(um):
    return int(round(um * 1000))


@dataclass(frozen=True)
class Mos:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w_um: float
    l_um: float
    nf: int

    @property
    def kind(self):
        return KINDS[self.model]

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.body)

    @property
    def junctions(self):
        """ad, as (um2), pd and ps (um) of the fingers."""
        return diffusion(self.w_um, self.nf)


@dataclass(frozen=True)
class Mim:
    name: str
    model: str
    top: str
    bottom: str
    w_um: float
    l_um: float

    @property
    def kind(self):
        return "mim"

    @property
    def nets(self):
        return (self.top, self.bottom)


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: tuple
    capacitors: tuple
    sized_at: str = None
    method: str = None
    source: str = None
    groups: tuple = ()

    def instances(self):
        """MOS devices and MIM capacitors in netlist order."""
        if not self.groups:
            return self.devices + self.capacitors
        return tuple(item for _, members in self.sections() for item in members)

    def sections(self):
        """(comment, instances) of each group, in netlist order."""
        by_name = {item.name: item for item in self.devices + self.capacitors}
        return tuple((comment, tuple(by_name[name] for name in names)) for comment, names in self.groups)

    def nets(self):
        """Ports, then the nets of the instances as they first appear."""
        found = list(self.ports)
        for item in self.instances():
            found += [net for net in item.nets if net not in found]
        return found

    def layout_devices(self):
        """Fields of layout.Device for every instance, in netlist order, so that Device(**entry) builds it.

        Each entry holds the kit model name, the kind (nfet, pfet or mim), the nets in SPICE order (d g s b, or
        the top and bottom plate), the width and length in integer nm and the number of fingers (1 for a MIM).
        The finger, grid and minimum-size checks stay with the layout generator.
        """
        return [{"name": item.name, "model": item.model, "kind": item.kind, "nets": item.nets,
                 "w": nanometres(item.w_um), "l": nanometres(item.l_um), "nf": getattr(item, "nf", 1)}
                for item in self.instances()]


# Design record

def read_json(path):
    path = Path(path)
    try:
        return path, json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DesignError(f"{path}: {error}") from None


def check_record(record, source):
    if not isinstance(record, dict):
        raise DesignError(f"{source}: the design record is not a JSON object")
    for key in ("cell", "devices", "capacitors"):
        if key not in record:
            raise DesignError(f"{source}: the design record has no '{key}'")
    for key in ("devices", "capacitors"):
        if not isinstance(record[key], dict) or not all(isinstance(entry, dict) for entry in record[key].values()):
            raise DesignError(f"{source}: '{key}' must map each name to a table of sizes")
    return record


def read_record(path):
    """The design record as a checked table, without its sizes checked."""
    path, record = read_json(path)
    return check_record(record, path)


def sizes(record, group, name, keys):
    entry = record[group].get(name)
    if entry is None:
        raise DesignError(f"the design record has no {group[:-1]} '{name}'")
    values = {}
    for key in keys:
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
            raise DesignError(f"{group}.{name}.{key} must be a positive number, not {value!r}")
        values[key] = value
    return values


def instance(name, kind, nets, entry, record):
    nets = tuple(nets.split())
    if kind == "mim":
        size = sizes(record, "capacitors", entry, ("w", "l"))
        return Mim(name, MODELS[kind], *nets, float(size["w"]), float(size["l"]))

    size = sizes(record, "devices", entry, ("w", "l", "nf"))
    fingers = int(size["nf"])
    if fingers != size["nf"]:
        raise DesignError(f"devices.{entry}.nf must be a whole number")
    return Mos(name, MODELS[kind], *nets, float(size["w"]), float(size["l"]), fingers)


def from_record(record, source="the design record"):
    check_record(record, source)
    name = record["cell"]
    if not isinstance(name, str) or name not in TOPOLOGY:
        raise DesignError(f"{source}: no topology for cell {name!r}, only for {', '.join(sorted(TOPOLOGY))}")

    # Size every instance in netlist order, so the first bad entry is the one reported
    devices, capacitors, groups = [], [], []
    for comment, members in TOPOLOGY[name]:
        for member in members:
            item = instance(*member, record)
            (capacitors if isinstance(item, Mim) else devices).append(item)
        groups.append((comment, tuple(member[0] for member in members)))
    return Cell(name, PORTS[name], tuple(devices), tuple(capacitors), record.get("sized_at"), record.get("method"),
                str(source), tuple(groups))


def load(path):
    path, record = read_json(path)
    return from_record(record, path.as_posix())
