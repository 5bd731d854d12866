# Stress deck generator

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

PORTS = ("vin", "vout", "clk", "en", "vdd", "vss")
BENCH_NETS = ("vin", "vout", "clk", "en", "vdd", "0")
BOOSTED_NETS = frozenset({"g", "gi", "t", "mtg"})
REQUIRED_NETS = ("g", "t")
INSTANCE = "xdut"

# stimulus times in ps
PERIOD_PS = 10_000
RISE_PS = 5_500
EDGE_PS = 50
INPUT_CHANGE_PS = 1_000
LAST_CYCLE = 29
ENABLE_RISE_PS = 23_000
ENABLE_FALL_PS = 297_750
STEP_FIRST_CYCLE = 23
STEP_LAST_CYCLE = 28
STOP_PS = 310_000
MAX_STEP_PS = 20

# input levels in V
INPUT_MID = 0.9
LOW_LEVEL = 0.4
HIGH_LEVEL = 1.4


class SchematicError(Exception):
    pass


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.body)

    @property
    def boosted(self):
        return any(net in BOOSTED_NETS for net in self.nets)


@dataclass(frozen=True)
class Schematic:
    cell: str
    ports: tuple
    devices: tuple

    def nets(self):
        seen = []
        for device in self.devices:
            for net in device.nets:
                if net not in seen:
                    seen.append(net)
        return seen


def net_vector(net):
    net = net.lower()
    if net in ("0", "vss"):
        return None
    if net in PORTS:
        return f"v({net})"
    return f"v({INSTANCE}.{net})"


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue

        # drop inline comments
        line = re.split(r"\s[$;]", " " + line, maxsplit=1)[0].strip()
        if not line:
            continue

        if line.startswith("+"):
            if not lines:
                raise SchematicError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def read_schematic(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SchematicError(f"{path}: cannot read schematic ({error.strerror})") from None

    lines = logical_lines(text)
    defined = {line.split()[1].lower() for _, line in lines
               if line.split()[0].lower() == ".subckt" and len(line.split()) > 1}

    # find the cell
    start = next((i for i, (_, line) in enumerate(lines) if line.split()[0].lower() == ".subckt"), None)
    if start is None:
        raise SchematicError(f"{path}: no .subckt line")
    header = lines[start][1].split()
    if len(header) < 2:
        raise SchematicError(f"{path}: line {lines[start][0]}: .subckt without a name")
    cell = header[1].lower()
    ports = []
    for token in header[2:]:
        if "=" in token or token.lower() == "params:":
            break
        ports.append(token.lower())
    if tuple(ports) != PORTS:
        raise SchematicError(f"{path}: cell {cell} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")

    # collect its MOS devices
    devices = []
    names = set()
    ended = False
    for number, line in lines[start + 1:]:
        lower = line.lower()
        if lower.startswith(".ends"):
            ended = True
            break
        if lower.startswith(".subckt"):
            raise SchematicError(f"{path}: line {number}: nested .subckt in {cell}")
        if lower.startswith("m"):
            raise SchematicError(f"{path}: line {number}: MOS {line.split()[0]} must be an X instance of a kit device")
        if not lower.startswith("x"):
            continue

        tokens = re.sub(r"\s*=\s*", "=", lower).split()
        positional = []
        for token in tokens:
            if "=" in token:
                break
            positional.append(token)
        if len(positional) < 3:
            raise SchematicError(f"{path}: line {number}: cannot read instance '{line}'")
        name, model, terminals = positional[0], positional[-1], positional[1:-1]
        if model in defined:
            raise SchematicError(f"{path}: line {number}: {name} instantiates {model}, the cell must be flat")
        if "fet" not in model:
            continue
        if len(terminals) != 4:
            raise SchematicError(f"{path}: line {number}: MOS {name} has {len(terminals)} terminals, expected d g s b")
        if name in names:
            raise SchematicError(f"{path}: line {number}: device {name} defined twice")
        names.add(name)
        devices.append(Mos(name, *terminals, model))

    if not ended:
        raise SchematicError(f"{path}: no .ends for {cell}")
    if not devices:
        raise SchematicError(f"{path}: no MOS device in {cell}")

    schematic = Schematic(cell, tuple(ports), tuple(devices))
    missing = [net for net in REQUIRED_NETS if net not in schematic.nets()]
    if missing:
        raise SchematicError(f"{path}: no MOS terminal on net {', '.join(missing)} in {cell}")
    return schematic


def time_text(ps):
    return "0" if ps == 0 else f"{ps / 1000:g}n"


def pwl(points, indent="+ "):
    pairs = [f"{time_text(ps)} {value}" for ps, value in points]
    rows = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return "PWL(\n" + "\n".join(indent + row for row in rows) + ")"


def clock_points():
    points = [(0, 0)]
    for cycle in range(LAST_CYCLE + 1):
        rise = cycle * PERIOD_PS + RISE_PS
        points += [(rise, 0), (rise + EDGE_PS, "{vdd}")]
        if cycle < LAST_CYCLE:
            fall = (cycle + 1) * PERIOD_PS
            points += [(fall, "{vdd}"), (fall + EDGE_PS, 0)]
    return points


def level_points():
    first = STEP_FIRST_CYCLE * PERIOD_PS + INPUT_CHANGE_PS
    points = [(0, INPUT_MID), (first, INPUT_MID), (first + EDGE_PS, LOW_LEVEL)]
    level = LOW_LEVEL
    for cycle in range(STEP_FIRST_CYCLE + 1, STEP_LAST_CYCLE + 1):
        change = cycle * PERIOD_PS + INPUT_CHANGE_PS
        following = HIGH_LEVEL if level == LOW_LEVEL else LOW_LEVEL
        points += [(change, level), (change + EDGE_PS, following)]
        level = following
    return points


def stress_deck(schematic, source, output="OUTPUT"):
    first_step = STEP_FIRST_CYCLE * PERIOD_PS + INPUT_CHANGE_PS
    enable = [(0, 0), (ENABLE_RISE_PS, 0), (ENABLE_RISE_PS + EDGE_PS, "{vdd}"),
              (ENABLE_FALL_PS, "{vdd}"), (ENABLE_FALL_PS + EDGE_PS, 0)]
    window = [(0, 1), (first_step, 1), (first_step + EDGE_PS, 0)]

    vectors = []
    for net in ("vdd",) + tuple(schematic.nets()):
        vector = net_vector(net)
        if vector is not None and vector not in vectors:
            vectors.append(vector)

    device_lines = [f"* {device.name} {' '.join(device.nets)} {device.model}" for device in schematic.devices]
    instance = " ".join(BENCH_NETS)

    lines = [
        f"{schematic.cell} stress bench: generated by ottswitchsizer.stressgen from {source}, do not edit",
        f"* Regenerate with: python -m ottswitchsizer stress-deck {source} -o {output}",
        "",
        ".param vdd=1.8",
        "",
        "* supply",
        "Vdd vdd 0 {vdd}",
        "",
        f"* clock: 10 ns period, held high from the track phase of cycle {LAST_CYCLE}",
        "Vclk clk 0 " + pwl(clock_points()),
        "",
        f"* enable: low until {ENABLE_RISE_PS / 1000:g} ns, falls mid-track at {ENABLE_FALL_PS / 1000:g} ns",
        "Ven en 0 " + pwl(enable),
        "",
        "* input: 0.9 V, a 49 MHz full-scale sine from 30 ns, then 0.4 V and 1.4 V steps in the hold phase",
        "Vwave wave 0 SIN(0 0.5 49Meg 30n 0)",
        "Vwindow window 0 " + pwl(window),
        "Vlevel level 0 " + pwl(level_points()),
        "Bsrc vsrc 0 V = v(level) + v(window) * v(wave)",
        "Rs vsrc vin 25",
        "",
        f"Xdut {instance} {schematic.cell}",
        "",
        "* MOS devices of the cell (d g s b model)",
        *device_lines,
        "",
        ".options klu reltol=1e-4",
        f".tran {MAX_STEP_PS}p {time_text(STOP_PS)}",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata stress.dat " + " ".join(vectors),
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ottswitchsizer stress-deck",
                                     description="Write the stress bench of a cell from its schematic.")
    parser.add_argument("schematic")
    parser.add_argument("-o", "--output", help="deck to write (default: standard output)")
    args = parser.parse_args(argv)

    try:
        schematic = read_schematic(args.schematic)
    except SchematicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    output = Path(args.output).as_posix() if args.output else "OUTPUT"
    deck = stress_deck(schematic, Path(args.schematic).as_posix(), output)
    if args.output:
        try:
            Path(args.output).write_text(deck)
        except OSError as error:
            print(f"error: {args.output}: cannot write deck ({error.strerror})", file=sys.stderr)
            return 1
        print(f"wrote {args.output}: {len(schematic.devices)} MOS devices, {len(schematic.nets())} nets")
    else:
        sys.stdout.write(deck)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
