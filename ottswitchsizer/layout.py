"""Switch layout generator"""

import argparse
import math
import sys
import time
from pathlib import Path

from ottswitchsizer.layout_build import Builder
from ottswitchsizer.layout_devices import read_mag
from ottswitchsizer.layout_geometry import LAMBDA, LayoutError, Rect
from ottswitchsizer.layout_magic import (
    extract_capacitance, fixed_bbox, magic_figures, probe, run_magic, wiring_figures, write_tcl,
)
from ottswitchsizer.layout_place import Annealer, Arranger, check_overlaps, cheapest, pieces_of
from ottswitchsizer import cell as cellmodel
from ottswitchsizer.layout_reader import from_cell
from ottswitchsizer.layout_rules import ANNEAL_MOVES, ANNEAL_MOVES_PER_PAIR, ROW_WIDTHS, SEEDS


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


def make_layout(cell, ports, devices, build, width=None, run=True, source=None, budget=None):
    """Probe, plan, write and run the layout script, then extract the budgeted nets; return a summary."""
    build = Path(build).resolve()
    folders = {name: build / name for name in ("layout", "mag", "gds")}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)

    print(f"layout: {cell}: {len(devices)} devices; drawing each kind once to read its geometry", flush=True)
    shapes = probe(devices, folders["layout"] / f"{cell}_probe")
    plan = plan_layout(cell, ports, devices, shapes, None if width is None else int(round(width * 1000)))
    check_overlaps(plan)
    gds = folders["gds"] / f"{cell}.gds"
    script = folders["layout"] / f"{cell}.tcl"
    script.write_text(write_tcl(plan, gds, source or cell))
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
    parser.add_argument("--build", help="build folder (default: build/ beside the design folder)")
    parser.add_argument("--width", type=float, help="row width in um (default: the one giving the least area)")
    parser.add_argument("--script-only", action="store_true", help="write the script without running it")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        try:
            model = cellmodel.load(args.design)
            record = cellmodel.read_record(args.design)
        except cellmodel.DesignError as error:
            raise LayoutError(str(error)) from None
        root = Path(args.design).resolve().parent.parent
        build = Path(args.build) if args.build else root / "build"
        design = Path(args.design).resolve()
        source = str(design.relative_to(root)) if design.is_relative_to(root) else str(design)
        cell, ports, devices = from_cell(model, source)
        budget = read_budget(record, args.design, {net for device in devices for net in device.nets})
        report = make_layout(cell, ports, devices, build, args.width, run=not args.script_only, source=source,
                             budget=budget)
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    print_report(report, time.monotonic() - started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
