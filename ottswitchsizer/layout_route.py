"""Routing channels of the layout"""

from dataclasses import dataclass, field

from ottswitchsizer.layout_geometry import GRID, LayoutError
from ottswitchsizer.layout_place import net_weight
from ottswitchsizer.layout_rules import CHANNEL_MARGIN, M1_SPACE, M2_SPACE, MAX_JOGS, PAD_LONG, STUB_W, TRACK_GAP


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
