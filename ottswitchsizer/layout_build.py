"""Layout builder"""

from ottswitchsizer.layout_capacitors import Capacitors
from ottswitchsizer.layout_devices import device_key
from ottswitchsizer.layout_geometry import LayoutError, Rect, bound, centred
from ottswitchsizer.layout_place import (
    Arranger, Placed, Plan, Ring, island_overhead, net_weight, segments, stack_rows,
)
from ottswitchsizer.layout_route import (
    Entry, Terminal, Track, assign_tracks, check_stubs, free_columns, nearest, track_centres,
)
from ottswitchsizer.layout_rules import (
    APART, BODY_PAD_W, BRIDGE_H, GATE_OFFSET, ISLAND_HOLE_MARGIN, ISLAND_NWELL_HALF, ISLAND_TAP_TO_DNW, LANDING_M2,
    LICON_SPACE, LI_AROUND_LICON, M2_SPACE, MCON, MCON_END, NWELL_MIN, PAD_LONG, POLY_AROUND_LICON, POLY_BAR_TO_DIFF,
    RAIL_VIA_MARGIN, RING_LI, ROW_SHIFTS, SHORT_TRACK, SPINE_END, SPINE_SPACE, SPINE_TO_ROWS, STUB_W, SUBSTRATE,
    SUPPLY, TRACK_W, VIA1, VIA1_SPACE, WIDE_NETS, WIDE_SPINE_W, WIDE_TRACK_W,
)


class Builder(Capacitors):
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
