"""Placement of the layout"""

import itertools
import math
import random
from dataclasses import dataclass, field

from ottswitchsizer.layout_devices import Device, device_key
from ottswitchsizer.layout_geometry import LayoutError, Rect, bound
from ottswitchsizer.layout_rules import (
    ANNEAL_COOLING, ANNEAL_SAMPLES, BLOCK_LIMIT, CAP_PAIR_WEIGHT, FEED_STEP, GATE_OFFSET, HEIGHT_COST,
    ISLAND_HOLE_MARGIN, ISLAND_ISLAND, ISLAND_NFET, ISLAND_NWELL, ISLAND_NWELL_HALF, NEAR, NET_WEIGHTS, OVER_COST,
    PFET_NFET, ROW_GAP, ROW_STEP, SUBSTRATE, SUPPLY, SUPPLY_WEIGHT, WELL_SPACES, WELL_WELL,
)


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


def check_overlaps(plan):
    """Raise if the outlines of two placed transistors, or of two placed capacitors, overlap. The capacitors lie
    over the rows on metal3 and metal4, above the transistors' metal1, so a capacitor over a transistor is allowed."""
    found = []
    for first, second in itertools.combinations(plan.placed, 2):
        if (first.device.kind == "mim") != (second.device.kind == "mim"):
            continue
        one, other = first.at(first.shape.outline), second.at(second.shape.outline)
        if one.overlaps(other):
            found.append((first.device.name, one, second.device.name, other))
    if not found:
        return

    # Name the first pair and count the rest
    first, one, second, other = found[0]
    area = (min(one.x2, other.x2) - max(one.x1, other.x1)) * (min(one.y2, other.y2) - max(one.y1, other.y1))
    more = f", and {len(found) - 1} more pairs overlap" if len(found) > 1 else ""
    raise LayoutError(f"devices {first} and {second} overlap by {area / 1e6:.3f} um2 "
                      f"({first} at {outline_text(one)}, {second} at {outline_text(other)}){more}")


def outline_text(rect):
    return f"({rect.x1 / 1000:g}, {rect.y1 / 1000:g}) to ({rect.x2 / 1000:g}, {rect.y2 / 1000:g}) um"


def net_weight(net):
    if net in (SUPPLY, SUBSTRATE):
        return SUPPLY_WEIGHT
    return NET_WEIGHTS.get(net, 1.0)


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


def cheapest(plans):
    """The plan with the least weighted wiring among those within the block limit, else the smallest."""
    plans = list(plans)
    if not plans:
        raise LayoutError("no plan to choose from")
    within = [plan for plan in plans if max(plan.outline.width, plan.outline.height) <= BLOCK_LIMIT]
    if within:
        return min(within, key=lambda plan: plan.wiring)
    return min(plans, key=lambda plan: plan.outline.width * plan.outline.height)
