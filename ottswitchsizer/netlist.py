"""Schematic netlist writer"""

import argparse
import json
import math
import sys
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
MIM = "sky130_fd_pr__cap_mim_m3_1"
DIFFUSION_UM = 0.29


class DesignError(Exception):
    """The design record can't be turned into a netlist."""


def read_json(path):
    path = Path(path)
    try:
        return path, json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DesignError(f"{path}: {error}") from None


def load(path):
    path, record = read_json(path)
    if not isinstance(record, dict):
        raise DesignError(f"{path}: the design record is not a JSON object")
    for key in ("cell", "devices", "capacitors"):
        if key not in record:
            raise DesignError(f"{path}: the design record has no '{key}'")
    for key in ("devices", "capacitors"):
        if not isinstance(record[key], dict) or not all(isinstance(entry, dict) for entry in record[key].values()):
            raise DesignError(f"{path}: '{key}' must map each name to a table of sizes")
    return record


def _size(record, group, name, keys):
    sizes = record[group].get(name)
    if sizes is None:
        raise DesignError(f"the design record has no {group[:-1]} '{name}'")
    values = {}
    for key in keys:
        value = sizes.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
            raise DesignError(f"{group}.{name}.{key} must be a positive number, not {value!r}")
        values[key] = value
    return values


def diffusion(width, fingers):
    """Drain and source areas (um2) and perimeters (um) of a device drawn as fingers."""
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return {
        "ad": drains * finger * DIFFUSION_UM, "as": sources * finger * DIFFUSION_UM,
        "pd": 2 * drains * (finger + DIFFUSION_UM), "ps": 2 * sources * (finger + DIFFUSION_UM),
    }


def mos_line(record, instance, nets, kind, name):
    """One MOS instance with the junction areas and perimeters of its fingers."""
    if kind not in MODELS:
        raise DesignError(f"the template asks for a MOS of kind '{kind}', which is neither nfet nor pfet")
    size = _size(record, "devices", name, ("w", "l", "nf"))
    width, length, fingers = size["w"], size["l"], int(size["nf"])
    if fingers != size["nf"]:
        raise DesignError(f"devices.{name}.nf must be a whole number")
    geometry = diffusion(width, fingers)
    words = [instance, nets, MODELS[kind], f"L={length:.10g}", f"W={width:.10g}", f"nf={fingers}"]
    words += [f"{key}={value:.6g}" for key, value in geometry.items()]
    return " ".join(words)


def mim_line(record, instance, nets, name):
    size = _size(record, "capacitors", name, ("w", "l"))
    return f"{instance} {nets} {MIM} W={size['w']:.10g} L={size['l']:.10g} mult=1"


def load_wiring(path):
    """Lumped wiring capacitors of an extraction, as (first net, second net, farads) with their source."""
    path, wiring = read_json(path)
    if not isinstance(wiring, dict) or not isinstance(wiring.get("capacitors"), list) or not wiring["capacitors"]:
        raise DesignError(f"{path}: the wiring file needs a non-empty list 'capacitors'")
    source = wiring.get("source")
    if not isinstance(source, str) or not source.strip() or not source.isprintable():
        raise DesignError(f"{path}: the wiring file must name the extraction it came from in 'source', on one line")
    capacitors = []
    for index, entry in enumerate(wiring["capacitors"], start=1):
        if not (isinstance(entry, list) and len(entry) == 3 and all(isinstance(net, str) and net for net in entry[:2])):
            raise DesignError(f"{path}: capacitor {index} must be [net, net, femtofarads]")
        first, second, value = entry
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
            raise DesignError(f"{path}: capacitor {index} ({first} to {second}) must be a positive number of fF, not {value!r}")
        # Compare nets in lower case, because ngspice reads G and g as one net
        if first.lower() == second.lower():
            raise DesignError(f"{path}: capacitor {index} joins {first} to itself")
        capacitors.append((first, second, value * 1e-15))
    return source.strip(), capacitors


def wiring_text(wiring):
    if wiring is None:
        return ""
    source, capacitors = wiring
    lines = ["", f"* lumped wiring capacitance from {source}; a design variant, never laid out or signed off"]
    lines += [f"Cwire{index} {first} {second} {value:.4g}" for index, (first, second, value) in enumerate(capacitors, start=1)]
    return "\n".join(lines) + "\n"


def cell_nets(text):
    """Ports and instance nets of a rendered subcircuit, in lower case as ngspice reads them."""
    nets = set()
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower() == ".subckt":
            nets.update(word.lower() for word in words[2:])
        elif words and words[0][0] in "Xx":
            nets.update(word.lower() for word in words[1:-1])
    return nets


def render(record, source="the design record", wiring=None):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    template = environment.get_template(f"{record['cell']}.spice.j2")
    kind = "schematic" if wiring is None else "design variant with lumped wiring"
    header = (f"* {record['cell']} {kind}: generated by ottswitchsizer.netlist from {source}, do not edit\n"
              f"* sized at {record.get('sized_at', 'an unnamed corner')} by {record.get('method', 'an unnamed method')}")

    def fill(extra):
        return template.render(
            header=header,
            wiring=extra,
            mos=lambda instance, nets, kind, name: mos_line(record, instance, nets, kind, name),
            mim=lambda instance, nets, name: mim_line(record, instance, nets, name),
        )

    text = fill("")
    if wiring is None:
        return text

    # Refuse a wiring net the cell lacks, which would only add a floating node
    nets = cell_nets(text)
    for index, (first, second, _) in enumerate(wiring[1], start=1):
        for net in (first, second):
            if net.lower() not in nets:
                raise DesignError(f"wiring capacitor {index} names '{net}', which is no net of {record['cell']}")
    return fill(wiring_text(wiring))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ottswitchsizer netlist", description="write a cell's schematic netlist from its design record")
    parser.add_argument("design", help="designs/CELL.json")
    parser.add_argument("-o", "--output", help="default: cells/CELL.spice")
    parser.add_argument("--wiring", help="JSON file of lumped wiring capacitors to add, for a design variant")
    args = parser.parse_args(argv)
    if args.wiring and not args.output:
        print("netlist: --wiring needs -o, so that a variant never replaces the cell's own netlist", file=sys.stderr)
        return 2
    try:
        record = load(args.design)
        wiring = load_wiring(args.wiring) if args.wiring else None
        # Name the record by its folder and file only, so the header is the same from any working folder
        design = Path(args.design).resolve()
        text = render(record, f"{design.parent.name}/{design.name}", wiring)
    except (DesignError, jinja2.TemplateError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 2
    output = Path(args.output or f"cells/{record['cell']}.spice")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"netlist: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
