"""Equations beside their static ngspice cases"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from ottswitchsizer import cases, cell, devices, equations, kit

TOLERANCE_PCT = 10.0
RON_INPUTS = (0.4, 0.9, 1.4)
SHARING_INPUTS = (0.4, 1.4)
BOOST_INPUT = 1.4
REFRESH_DEFICIT_V = 0.2
GROUPS = ("ron", "charge_sharing", "boost", "refresh", "capacitance")


@dataclass
class Comparison:
    name: str
    corner: str
    unit: str
    predicted: float
    simulated: float

    @property
    def difference_pct(self):
        return difference_pct(self.predicted, self.simulated)

    @property
    def passed(self):
        return abs(self.difference_pct) <= TOLERANCE_PCT


def difference_pct(predicted, simulated):
    """Difference of a prediction from its simulation, in % of the simulation."""
    if not (math.isfinite(predicted) and math.isfinite(simulated)):
        raise ValueError(f"cannot compare {predicted!r} with {simulated!r}")
    if simulated == 0:
        raise ValueError("the simulated value is 0, so no difference in % can be taken")
    return (predicted - simulated) / abs(simulated) * 100


def worst(comparisons):
    """The comparison farthest from its simulation."""
    if not comparisons:
        raise ValueError("no comparisons")
    return max(comparisons, key=lambda entry: abs(entry.difference_pct))


def tag(volts):
    return f"{volts:.1f}".replace(".", "v")


def compare_corner(record, corner, folder, groups=GROUPS, step=False, log=print):
    """Run the static cases of one corner and set each equation beside its case."""
    folder = Path(folder)
    table = devices.load_table(corner)
    model = equations.Model(record, table)
    results = []
    inputs = sorted(set((RON_INPUTS if "ron" in groups else ()) + (SHARING_INPUTS if "charge_sharing" in groups else ())
                        + ((BOOST_INPUT,) if {"boost", "capacitance"} & set(groups) else ())))
    for vin in inputs:
        log(f"equations: {corner}, vin {vin} V: track case and start-of-track model")
        case = cases.track_case(record, corner, vin, folder / f"track_{tag(vin)}")
        start = equations.start_of_track(model, vin)
        sharing = equations.charge_sharing(model, vin, start)
        if "ron" in groups and vin in RON_INPUTS:
            results.append(Comparison(f"ron_{tag(vin)}", corner, "ohm", equations.on_resistance(model, vin, sharing["vb"]),
                                      case.ron))
        if "charge_sharing" in groups and vin in SHARING_INPUTS:
            results.append(Comparison(f"vb_{tag(vin)}", corner, "V", sharing["vb"], case.vb))
            results.append(Comparison(f"loss_{tag(vin)}", corner, "V", sharing["loss"], case.loss))
        if "boost" in groups and vin == BOOST_INPUT:
            results.append(Comparison(f"boost_{tag(vin)}", corner, "ns", equations.boost_time(model, vin, start)["boost_ns"],
                                      case.t90_ns))
        if "capacitance" in groups and vin == BOOST_INPUT:
            device = model.device("ms")
            predicted = table.cgg(device.kind, device.w, device.nf, min(sharing["vb"], 2.0))
            results.append(Comparison("cgg_ms", corner, "fF", predicted * 1e15, case.cgg_ms * 1e15))
    if "refresh" in groups:
        log(f"equations: {corner}: refresh case")
        case = cases.refresh_case(record, corner, REFRESH_DEFICIT_V, folder / "refresh")
        predicted = equations.refresh(model, case.deficit_start)["deficit_end"]
        results.append(Comparison("refresh_deficit", corner, "mV", predicted * 1e3, case.deficit_end * 1e3))
    if step:
        log(f"equations: {corner}: step bench")
        simulated = cases.step_boost(record, corner, folder / "step")
        predicted = equations.boost_time(model, BOOST_INPUT)["boost_ns"]
        results.append(Comparison("boost_step_bench", corner, "ns", predicted, simulated))
    return results


def report(comparisons):
    lines = [f"{'case':18s} {'corner':12s} {'equation':>10s} {'ngspice':>10s} {'diff %':>8s}  unit  verdict"]
    for entry in comparisons:
        verdict = "ok" if entry.passed else f"past {TOLERANCE_PCT:g} %"
        lines.append(f"{entry.name:18s} {entry.corner:12s} {entry.predicted:10.4g} {entry.simulated:10.4g} "
                     f"{entry.difference_pct:+8.2f}  {entry.unit:5s} {verdict}")
    return lines


def check_record(record):
    """Refuse a design record that lacks a device or capacitor of the cell."""
    needed = set(equations.DEVICES_USED)
    missing = sorted(needed - set(record["devices"]))
    if missing:
        raise cell.DesignError(f"the design record has no device {', '.join(missing)}")
    for name in ("cb", "cs"):
        if name not in record["capacitors"]:
            raise cell.DesignError(f"the design record has no capacitor '{name}'")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ottswitchsizer equations",
                                     description="set each equation beside its static ngspice case at one corner")
    parser.add_argument("design", help="designs/CELL.json")
    parser.add_argument("--corner", required=True, help="a corner of the specification, such as tt")
    parser.add_argument("--only", action="append", choices=GROUPS, help="run only these groups (repeatable)")
    parser.add_argument("--step", action="store_true", help="also compare the boost time with the step bench")
    parser.add_argument("--run", default=None, help="run folder (default build/equations/CORNER)")
    args = parser.parse_args(argv)

    try:
        record = cell.read_record(args.design)
        check_record(record)
        kit.corner(args.corner)
        devices.load_table(args.corner)
    except (cell.DesignError, kit.KitError, devices.TableError) as error:
        print(f"equations: {args.design}: {error}", file=sys.stderr)
        return 2

    folder = Path(args.run or f"build/equations/{args.corner}")
    try:
        comparisons = compare_corner(record, args.corner, folder, tuple(args.only or GROUPS), args.step)
    except (cases.CaseError, equations.EquationError, devices.TableError, kit.KitError) as error:
        print(f"equations: {args.corner}: {error}", file=sys.stderr)
        return 1

    for line in report(comparisons):
        print(line)
    misses = [entry for entry in comparisons if not entry.passed]
    farthest = worst(comparisons)
    print(f"equations: {len(comparisons) - len(misses)} of {len(comparisons)} within {TOLERANCE_PCT:g} %, "
          f"farthest {farthest.name} at {farthest.difference_pct:+.2f} %")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
