"""Extracted netlist capacitance"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from ottswitchsizer import cell

# In track these nets all move with vin, so a capacitor among them adds no input-dependent charge to the
# boosted island. Only capacitance to the other nets (supplies and logic) counts as ground capacitance.
FOLLOWING = frozenset({"g", "gi", "t", "b", "mtg", "mtn", "vin", "vout"})

WIRING_NETS = ("g", "gi", "t", "b", "mtg")
LUMP = "vss"
WIRING_FLOOR_FF = 0.05

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?f?", re.I)


class ParasiticsError(Exception):
    """An extracted netlist can't be read."""


def spice_value(text):
    """A SPICE number with its scale suffix and an optional unit F, or None."""
    match = VALUE.fullmatch(text)
    if match is None:
        return None
    value = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    return value if math.isfinite(value) else None


def net_of(node):
    """The net of an extracted node: RC extraction names the pieces of a net NET__piece."""
    return node.split("__", 1)[0].lower()


def logical_lines(path):
    """(line number, words) of every element line, with continuations joined and comments dropped."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ParasiticsError(f"{path}: {getattr(error, 'strerror', None) or error}") from None

    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"(?:^|\s)[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ParasiticsError(f"{path}:{number}: continuation before any line")
            lines[-1][1].extend(line.lstrip()[1:].split())
        else:
            lines.append((number, line.split()))
    return lines


def read_capacitors(path):
    """Every capacitor of an extracted netlist as (net, net, farads)."""
    capacitors = []
    for number, words in logical_lines(path):
        if not words[0].lower().startswith("c"):
            continue
        if len(words) != 4:
            raise ParasiticsError(f"{path}:{number}: {words[0]} needs two nodes and a value, "
                                  f"found {len(words) - 1} fields")
        value = spice_value(words[3])
        if value is None:
            raise ParasiticsError(f"{path}:{number}: {words[0]} has the value {words[3]!r}, which is not a number")
        capacitors.append((net_of(words[1]), net_of(words[2]), value))
    if not capacitors:
        raise ParasiticsError(f"{path}: no capacitor in the file")
    return capacitors


class Extraction:
    """Capacitance between every pair of nets of one extracted netlist, in farads."""

    def __init__(self, capacitors, source):
        self.source = str(source)
        self.pairs = {}
        for first, second, value in capacitors:
            # Pieces of one net joined by a capacitor only hold charge within the net
            if first == second:
                continue
            key = tuple(sorted((first, second)))
            self.pairs[key] = self.pairs.get(key, 0.0) + value

    @property
    def nets(self):
        return {net for pair in self.pairs for net in pair}

    def to(self, net):
        """Capacitance of net to each other net."""
        found = {}
        for (first, second), value in self.pairs.items():
            if net in (first, second):
                other = second if first == net else first
                found[other] = found.get(other, 0.0) + value
        return found

    def total(self, net):
        return sum(self.to(net).values())

    def ground(self, net):
        return sum(value for other, value in self.to(net).items() if other not in FOLLOWING)


def read(path):
    return Extraction(read_capacitors(path), path)


def wiring(extraction, known, nets=WIRING_NETS):
    """Capacitors of the given nets to every net as [net, net, fF], with nets unknown to the cell lumped
    on vss, and the capacitance of each given net that was left out as too small."""
    # Lump, then round, so that many small pieces on one unknown net are kept together
    lumped = {}
    for (first, second), value in extraction.pairs.items():
        if first not in nets and second not in nets:
            continue
        first, second = (net if net in known else LUMP for net in (first, second))
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        lumped[key] = lumped.get(key, 0.0) + value * 1e15

    capacitors, dropped = [], {net: 0.0 for net in nets}
    for (first, second), value in sorted(lumped.items()):
        if value < WIRING_FLOOR_FF:
            for net in (first, second):
                if net in dropped:
                    dropped[net] += value
            continue
        capacitors.append([first, second, round(value, 2)])
    return capacitors, dropped


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ottswitchsizer wiring",
                                     description="Write the lumped wiring capacitors of an extracted netlist.")
    parser.add_argument("extracted", help="extracted SPICE netlist")
    parser.add_argument("--design", required=True, help="design record of the cell, for example designs/bsw_fast.json")
    parser.add_argument("-o", "--output", required=True, help="wiring file to write (JSON)")
    parser.add_argument("--from", dest="origin", help="what the extraction is of, for example the layout and commit")
    parser.add_argument("--nets", default=",".join(WIRING_NETS),
                        help=f"nets whose capacitors are written (default {','.join(WIRING_NETS)})")
    args = parser.parse_args(argv)
    nets = tuple(net.strip().lower() for net in args.nets.split(",") if net.strip())

    # Read everything before writing, so that a bad input leaves no file
    try:
        if not nets:
            raise ParasiticsError(f"{args.extracted}: no net to write")
        extraction = read(args.extracted)
        known = {net.lower() for net in cell.load(args.design).nets()}
        missing = [net for net in nets if net not in known]
        if missing:
            raise ParasiticsError(f"{args.design}: no net {', '.join(missing)}")
        absent = [net for net in nets if net not in extraction.nets]
        if absent:
            raise ParasiticsError(f"{args.extracted}: no capacitor on net {', '.join(absent)}")
        capacitors, dropped = wiring(extraction, known, nets)
        if not capacitors:
            raise ParasiticsError(f"{args.extracted}: every capacitor of {', '.join(nets)} is under "
                                  f"{WIRING_FLOOR_FF} fF")
    except (ParasiticsError, cell.DesignError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2

    # Write one capacitor a line
    origin = f"{args.origin}, " if args.origin else ""
    source = f"{origin}{args.extracted} (nets not in the cell of {args.design} lumped on {LUMP})"
    if not source.isprintable():
        print(f"wiring: {args.output}: the source must be one printable line", file=sys.stderr)
        return 2
    rows = ",\n".join(f"  {json.dumps(entry)}" for entry in capacitors)
    left_out = json.dumps({net: round(value, 4) for net, value in dropped.items()})
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(f'{{\n "source": {json.dumps(source)},\n "capacitors": [\n{rows}\n ],\n'
                      f' "dropped_ff": {left_out}\n}}\n')

    for net in nets:
        print(f"wiring: {net}: {extraction.total(net) * 1e15:.2f} fF in all, "
              f"{extraction.ground(net) * 1e15:.2f} fF to ground, {dropped[net]:.3f} fF under "
              f"{WIRING_FLOOR_FF} fF left out")
    print(f"wiring: wrote {len(capacitors)} capacitors to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
