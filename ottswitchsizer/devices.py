"""Device tables"""

import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import kit
from .cell import MODELS, Mos
from .netlist import line

ROOT = kit.ROOT
TABLES = ROOT / "tables"
RUNS = ROOT / "build" / "tables"
CORNERS = ("tt", "ss_1v62_125", "ss_1v62_m40", "ff_1v98_m40", "ff_1v98_125")
GENERATED = ("written by python -m ottswitchsizer tables from single-device ngspice runs; "
             "do not edit, run the command again instead")

# Simulated kinds with the sign of their terminal voltages; the deep n-well nfet shares the nfet's runs
SIGNS = {"nfet_01v8": 1, "pfet_01v8": -1}
FAMILY = {"nfet_01v8": "nfet", "pfet_01v8": "pfet"}
DNW = "nfet_01v8_dnw"
KINDS = ("nfet_01v8", DNW, "pfet_01v8")
LABELS = {"passive": f"{DNW} well diode and MIM"}
MIM = MODELS["mim"]
WELL_DIODE = "sky130_fd_pr__model__parasitic__diode_pw2dn"

LENGTH_UM = 0.15
FINGER_UM = (1.0, 2.0, 3.0, 4.0, 5.0)
VGS_V = tuple(round(0.05 * index, 2) for index in range(41))
VSB_V = (0.0, 0.3, 0.6, 0.9, 1.2, 1.5)
VR_V = (0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8, 2.0)
SWEEP_STEP_V = 0.005
JUNCTION_STEP_V = 0.1
RON_VDS_V = 0.005
VT_VDS_V = 0.05
VT_CURRENT_A = 100e-9

# Junction runs (W um, nf): the second has the first's drain with twice the gate edge, the third a longer drain
JUNCTION_DEVICES = ((2.0, 1), (4.0, 2), (4.0, 1))
# Well diodes (area um2, perimeter um) of equal area, and MIM squares (side um)
WELL_DIODES = ((100.0, 40.0), (100.0, 104.0))
MIM_SIDES_UM = (5.0, 20.0)
FREQUENCY_HZ = 1e6
QUANTITIES = {
    "ron_ohm_um": ("wf_um", "vsb_v", "vgs_v"),
    "vt_v": ("wf_um", "vsb_v"),
    "idsat_a_per_um": ("wf_um", "vgs_v"),
    "idhalf_a_per_um": ("wf_um", "vgs_v"),
    "cgg_f_per_um": ("wf_um", "vgs_v"),
    "cgd_off_f_per_um": ("wf_um",),
    "cgdo_f_per_um": ("wf_um",),
    "cj_f_per_um2": ("vr_v",),
    "cjsw_f_per_um": ("vr_v",),
    "cjswg_f_per_um": ("vr_v",),
}
WELL_QUANTITIES = {"pw_dnw_cj_f_per_um2": ("vr_v",), "pw_dnw_cjsw_f_per_um": ("vr_v",)}

CONVENTIONS = {
    "units": "W, L, areas and perimeters in um, and every MOS table per um of total gate width, from runs with nf = 1",
    "pfet": "vgs is VSG and vsb is VBS, both positive when the device is more on or its body more reverse biased; "
            "currents and vt are magnitudes",
    "ron_ohm_um": "10 mV over the sum of the BSIM4 channel currents (id) at VDS = +5 mV and -5 mV, times W",
    "vt_v": "VGS at which the drain current is 100 nA x W/L (drawn) at VDS = 50 mV",
    "idsat_a_per_um": "drain current at VDS = vdd of the corner and VSB = 0",
    "idhalf_a_per_um": "drain current at VDS = vdd / 2 of the corner and VSB = 0",
    "cgg_f_per_um": "BSIM4 operating-point cgg plus cgso, cgdo and cgbo, at VDS = VSB = 0",
    "cgd_off_f_per_um": "BSIM4 operating-point -cgd plus cgdo, at VGS = VDS = VSB = 0",
    "cgdo_f_per_um": "BSIM4 gate-drain overlap cgdo alone, which does not change with bias or temperature",
    "junction": "C = cj x AD + cjsw x (PD - W) + cjswg x W for each of drain and source, with AD and PD as the "
                "netlist writes them and W the total gate width, fitted to the BSIM4 capbd of three devices",
    "well": f"p-well to deep n-well junction of {WELL_DIODE}: C = cj x area + cjsw x perimeter, from its "
            "operating-point capacitance",
    "mim": f"{MIM}: C = ca x (w + dw) x (l + dw), from AC runs of two squares",
}


class TableError(Exception):
    """A device table is missing, damaged or asked for a value outside its grids."""


def round_figures(values, digits=4):
    """Nested lists of floats rounded to a number of significant digits."""
    if isinstance(values, (list, tuple, np.ndarray)):
        return [round_figures(value, digits) for value in values]
    return float(f"{float(values):.{digits}g}")


# Write the decks

def mos_instance(instance, nets, kind, width, fingers=1):
    return line(Mos(instance, MODELS[FAMILY[kind]], *nets.split(), float(width), LENGTH_UM, fingers))


def inner(instance, kind):
    return f"@m.{instance.lower()}.m{MODELS[FAMILY[kind]]}"


def mos_body(kind, vdd):
    """Devices of one kind at each finger width for the gate sweep, and three junction devices."""
    sign = SIGNS[kind]
    lines = ["* sweep sources: gate, body and junction reverse bias", "Vg g 0 0", "Vb b 0 0", "Vr r 0 0"]
    saves = []
    drains = {"p": RON_VDS_V, "n": -RON_VDS_V, "t": VT_VDS_V, "i": vdd, "h": vdd / 2}
    for index, width in enumerate(FINGER_UM):
        lines.append(f"* finger width {width:g} um")
        for role, drain in drains.items():
            name = f"{role}{index}"
            lines.append(f"Vd{name} d{name} 0 {sign * drain:.6g}")
            lines.append(mos_instance(f"X{name}", f"d{name} g 0 b", kind, width))
            saves.append(f"{inner(f'X{name}', kind)}[id]")
        lines.append(mos_instance(f"Xc{index}", "0 g 0 b", kind, width))
        saves += [f"{inner(f'Xc{index}', kind)}[{name}]" for name in ("cgg", "cgso", "cgdo", "cgbo", "cgd")]

    lines.append("* junction devices, off, drain reverse biased")
    junctions = []
    for index, (width, fingers) in enumerate(JUNCTION_DEVICES):
        lines.append(mos_instance(f"Xj{index}", "r 0 0 0", kind, width, fingers))
        junctions.append(f"{inner(f'Xj{index}', kind)}[capbd]")

    control = [
        ".options abstol=1e-15 vntol=1e-9",
        ".control",
        "setseed 1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves + junctions),
        f"dc vg 0 {sign * 2} {sign * SWEEP_STEP_V} vb 0 {-sign * VSB_V[-1]} {-sign * (VSB_V[1] - VSB_V[0]):.6g}",
        "wrdata sweep.txt " + " ".join(saves),
        f"dc vr 0 {sign * VR_V[-1]} {sign * JUNCTION_STEP_V}",
        "wrdata junction.txt " + " ".join(junctions),
        ".endc",
    ]
    return "\n".join(lines + control)


def passive_body():
    """Two p-well to deep n-well diodes under reverse bias and two MIM squares."""
    lines = ["Vr r 0 0"]
    wells = []
    for index, (area, perimeter) in enumerate(WELL_DIODES):
        lines.append(f"Xw{index} 0 r {WELL_DIODE} area={area:g} perim={perimeter:g}")
        wells.append(f"@d.xw{index}.d{WELL_DIODE}[cd]")
    for index, side in enumerate(MIM_SIDES_UM):
        lines.append(f"Vm{index} m{index} 0 0 ac 1")
        lines.append(f"Xm{index} m{index} 0 {MIM} W={side:g} L={side:g} mult=1")
    mims = " ".join(f"real(-imag(i(vm{index}))/(2*pi*frequency))" for index in range(len(MIM_SIDES_UM)))
    control = [
        ".control",
        "setseed 1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save all " + " ".join(wells),
        f"dc vr 0 {VR_V[-1]} {JUNCTION_STEP_V}",
        "wrdata well.txt " + " ".join(wells),
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        f"wrdata mim.txt {mims}",
        ".endc",
    ]
    return "\n".join(lines + control)


def run_deck(folder, title, corner_name, body):
    deck = Path(folder) / "deck.sp"
    kit.write_deck(deck, title, corner_name, body)
    kit.run_ngspice(deck)
    return deck.parent


# Read the runs

def grid_rows(scale, grid, label):
    """Row of the sweep scale nearest each grid value; the sweep must hit every one."""
    rows = []
    for value in grid:
        row = int(np.argmin(np.abs(np.abs(scale) - value)))
        if abs(abs(scale[row]) - value) > 1e-6:
            raise kit.KitError(f"the {label} sweep misses {value:g} V")
        rows.append(row)
    return rows


def extract_mos(folder, kind):
    sweep = kit.read_columns(folder / "sweep.txt")
    points = round(2 / SWEEP_STEP_V) + 1
    if len(sweep["v-sweep"]) != points * len(VSB_V):
        raise kit.KitError(f"{folder / 'sweep.txt'} holds {len(sweep['v-sweep'])} rows, not {points * len(VSB_V)}")
    gate = np.abs(sweep["v-sweep"][:points])
    rows = grid_rows(gate, VGS_V, "gate")
    table = {name: [] for name in QUANTITIES if not name.startswith("cj")}

    def column(name):
        return sweep[name].reshape(len(VSB_V), points)

    def current(role, index):
        return column(f"{inner(f'X{role}{index}', kind)}[id]")

    for index, width in enumerate(FINGER_UM):
        # Take the channel current, because the terminal currents carry the 1 pA/V gmin of the reverse-biased
        # source junction, which buries the off current. BSIM4 gives it from the device's effective drain,
        # so it is positive at either sign of VDS.
        forward, reverse = current("p", index), current("n", index)
        if not (np.all(forward > 0) and np.all(reverse > 0)):
            raise kit.KitError(f"{folder}: {kind} at {width:g} um has a channel current that is not positive")
        table["ron_ohm_um"].append(2 * RON_VDS_V / (forward + reverse)[:, rows] * width)

        # Interpolate the threshold in log current between sweep points
        current_vt = np.abs(current("t", index))
        target = VT_CURRENT_A * width / LENGTH_UM
        thresholds = []
        for bias, trace in zip(VSB_V, current_vt):
            above = np.nonzero(trace >= target)[0]
            if len(above) == 0 or above[0] == 0:
                raise kit.KitError(f"{folder}: {kind} at {width:g} um and VSB {bias:g} V never crosses {target:.3g} A")
            high = above[0]
            low = high - 1
            fraction = math.log(target / trace[low]) / math.log(trace[high] / trace[low])
            thresholds.append(gate[low] + fraction * (gate[high] - gate[low]))
        table["vt_v"].append(thresholds)

        table["idsat_a_per_um"].append(np.abs(current("i", index))[0, rows] / width)
        table["idhalf_a_per_um"].append(np.abs(current("h", index))[0, rows] / width)

        # Add the overlap terms, which the operating-point cgg leaves out
        capacitor = inner(f"Xc{index}", kind)
        total = sum(column(f"{capacitor}[{name}]") for name in ("cgg", "cgso", "cgdo", "cgbo"))
        table["cgg_f_per_um"].append(total[0, rows] / width)
        gate_drain = -column(f"{capacitor}[cgd]") + column(f"{capacitor}[cgdo]")
        table["cgd_off_f_per_um"].append(gate_drain[0, rows[0]] / width)
        table["cgdo_f_per_um"].append(column(f"{capacitor}[cgdo]")[0, rows[0]] / width)

    table.update(extract_junction(folder, kind))
    return {name: round_figures(value) for name, value in table.items()}


def extract_junction(folder, kind):
    """Area, side and gate-edge coefficients from the drain junctions of three devices."""
    data = kit.read_columns(folder / "junction.txt")
    rows = grid_rows(data["v-sweep"], VR_V, "junction")
    geometry = []
    for width, fingers in JUNCTION_DEVICES:
        words = dict(word.split("=") for word in mos_instance("X", "d g s b", kind, width, fingers).split() if "=" in word)
        area, perimeter = float(words["ad"]), float(words["pd"])
        geometry.append([area, perimeter - width, width])
    capacitance = np.array([data[f"{inner(f'Xj{index}', kind)}[capbd]"][rows] for index in range(len(JUNCTION_DEVICES))])
    coefficients = np.linalg.solve(np.array(geometry), capacitance)
    return dict(zip(("cj_f_per_um2", "cjsw_f_per_um", "cjswg_f_per_um"), coefficients))


def extract_passive(folder):
    well = kit.read_columns(folder / "well.txt")
    rows = grid_rows(well["v-sweep"], VR_V, "well")
    capacitance = np.array([well[f"@d.xw{index}.d{WELL_DIODE}[cd]"][rows] for index in range(len(WELL_DIODES))])
    area, perimeter = np.linalg.solve(np.array(WELL_DIODES), capacitance)

    # Two squares give ca and dw from the square root of C, which is linear in the side
    mim = kit.read_columns(folder / "mim.txt")
    roots = [math.sqrt(float(column[0])) for name, column in mim.items() if name != "frequency"]
    slope = (roots[1] - roots[0]) / (MIM_SIDES_UM[1] - MIM_SIDES_UM[0])
    return {
        "well": {"pw_dnw_cj_f_per_um2": round_figures(area), "pw_dnw_cjsw_f_per_um": round_figures(perimeter)},
        "mim": {"ca_f_per_um2": round_figures(slope ** 2), "dw_um": round_figures(roots[0] / slope - MIM_SIDES_UM[0])},
    }


# Run the corners

def run_worker(corner_name, worker, runs):
    """One deck in its own folder; returns the worker's tables."""
    entry = kit.corner(corner_name)
    folder = Path(runs) / corner_name / worker
    title = f"* {worker} device table at {corner_name}"
    if worker == "passive":
        return extract_passive(run_deck(folder, title, corner_name, passive_body()))
    return extract_mos(run_deck(folder, title, corner_name, mos_body(worker, entry["vdd"])), worker)


def assemble(corner_name, results):
    entry = kit.corner(corner_name)
    entries = {}
    for kind in KINDS:
        if kind == DNW:
            entries[kind] = {"model": MODELS["nfet"], "placement": "deep n-well, body on its own p-well",
                             "mos": "nfet_01v8", **results["passive"]["well"]}
        else:
            entries[kind] = {"model": MODELS[FAMILY[kind]], **results[kind]}
    return {
        "generated": GENERATED,
        "corner": {key: entry[key] for key in ("name", "process", "vdd", "temp")},
        "kit": os.environ.get("PDK", "sky130A"),
        "length_um": LENGTH_UM,
        "conventions": CONVENTIONS,
        "grids": {"wf_um": list(FINGER_UM), "vgs_v": list(VGS_V), "vsb_v": list(VSB_V), "vr_v": list(VR_V)},
        "devices": entries,
        "mim": {"model": MIM, **results["passive"]["mim"]},
    }


def dump(record):
    """JSON with the innermost lists on one line each, to keep the file short and readable."""
    def write(value, depth):
        pad = "  " * depth
        if isinstance(value, dict):
            items = [f'{pad}  {json.dumps(key)}: {write(item, depth + 1)}' for key, item in value.items()]
            return "{\n" + ",\n".join(items) + f"\n{pad}}}"
        if isinstance(value, list) and value and isinstance(value[0], list):
            return "[\n" + ",\n".join(f"{pad}  {write(item, depth + 1)}" for item in value) + f"\n{pad}]"
        return json.dumps(value)
    return write(record, 0) + "\n"


def generate(corner_names, output=TABLES, runs=RUNS, report=print):
    """Run every corner's decks in parallel, one thread each, and write one table per corner."""
    workers = [*SIGNS, "passive"]
    tasks = [(name, worker) for name in corner_names for worker in workers]
    results = {name: {} for name in corner_names}
    with ThreadPoolExecutor(max_workers=min(len(tasks), os.cpu_count() or 1)) as pool:
        futures = {task: pool.submit(run_worker, *task, runs) for task in tasks}
        for (name, worker), future in futures.items():
            results[name][worker] = future.result()
            report(f"tables: {name} {LABELS.get(worker, worker)} done")

    written = []
    for name in corner_names:
        path = Path(output) / f"{name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(dump(assemble(name, results[name])))
        report(f"tables: wrote {path}")
        written.append(path)
    return written


# Load and look up

class DeviceTable:
    """Tables of one corner, interpolated for whole devices in SI units; widths and lengths in um."""

    def __init__(self, path, record, corner_name):
        self.path = Path(path)
        self.record = record
        try:
            self._check(corner_name)
        except (KeyError, TypeError, ValueError) as error:
            self._fail(f"the table is damaged ({type(error).__name__}: {error})")
        self.corner = dict(record["corner"])
        self.grids = {name: np.array(values, dtype=float) for name, values in record["grids"].items()}
        self.interpolators = {}

    def _fail(self, message):
        raise TableError(f"{self.path}: {message}")

    def _check(self, corner_name):
        record = self.record
        if not isinstance(record, dict):
            self._fail("the table is not a JSON object")
        for key in ("generated", "corner", "kit", "grids", "devices", "mim"):
            if key not in record:
                self._fail(f"the table has no '{key}'")
        found = record["corner"].get("name") if isinstance(record["corner"], dict) else None
        if found != corner_name:
            self._fail(f"the table is of corner '{found}', not '{corner_name}'")

        grids = {}
        for name in ("wf_um", "vgs_v", "vsb_v", "vr_v"):
            if name not in record["grids"]:
                self._fail(f"the table has no grid '{name}'")
            grid = np.array(record["grids"][name], dtype=float)
            if grid.ndim != 1 or len(grid) < 2 or not np.all(np.diff(grid) > 0):
                self._fail(f"grid '{name}' must be a rising list of two or more values")
            grids[name] = grid

        for kind in KINDS:
            if kind not in record["devices"]:
                self._fail(f"the table has no device '{kind}'")
            expected = WELL_QUANTITIES if kind == DNW else QUANTITIES
            for name, axes in expected.items():
                if name not in record["devices"][kind]:
                    self._fail(f"device '{kind}' has no '{name}'")
                values = np.array(record["devices"][kind][name], dtype=float)
                shape = tuple(len(grids[axis]) for axis in axes)
                if values.shape != shape:
                    self._fail(f"{kind} {name} has shape {values.shape}, but its grids {axes} make {shape}")
                if not np.all(np.isfinite(values)):
                    self._fail(f"{kind} {name} holds a value that is not finite")
        if not np.all(np.array(record["devices"]["nfet_01v8"]["ron_ohm_um"]) > 0) or \
                not np.all(np.array(record["devices"]["pfet_01v8"]["ron_ohm_um"]) > 0):
            self._fail("ron_ohm_um must be positive")
        for name in ("ca_f_per_um2", "dw_um"):
            if not isinstance(record["mim"].get(name), (int, float)):
                self._fail(f"mim has no number '{name}'")

    def _device(self, kind):
        if kind not in KINDS:
            raise TableError(f"{self.path}: unknown device kind '{kind}'; the table has {', '.join(KINDS)}")
        return self.record["devices"]["nfet_01v8" if kind == DNW else kind]

    def _within(self, quantity, label, values, grid):
        """Values inside a grid, or TableError naming the quantity and the first value outside it."""
        grid = self.grids[grid]
        values = np.asarray(values, dtype=float)
        slack = 1e-9 * max(1.0, abs(grid[-1]))
        outside = (values < grid[0] - slack) | (values > grid[-1] + slack) | ~np.isfinite(values)
        if np.any(outside):
            value = values[outside].flat[0]
            raise TableError(f"{quantity}: {label} {value:g} is outside the table's {grid[0]:g} to {grid[-1]:g}")
        return np.clip(values, grid[0], grid[-1])

    def _finger(self, quantity, w, nf):
        if isinstance(nf, bool) or not isinstance(nf, (int, float, np.integer)) or nf < 1 or not float(nf).is_integer():
            raise TableError(f"{quantity}: nf {nf!r} must be a whole number of one or more")
        return self._within(quantity, "finger width (um)", w / nf, "wf_um")

    def _lookup(self, kind, name, *coordinates):
        """Linear interpolation over the quantity's grids, in log for Ron, which spans decades."""
        key = (kind if kind != DNW else "nfet_01v8", name)
        if key not in self.interpolators:
            values = np.array(self._device(kind)[name], dtype=float)
            if name == "ron_ohm_um":
                values = np.log(values)
            axes = [self.grids[axis] for axis in QUANTITIES[name]]
            self.interpolators[key] = RegularGridInterpolator(axes, values)
        points = np.broadcast_arrays(*coordinates)
        result = self.interpolators[key](np.stack([np.ravel(point) for point in points], axis=-1))
        if name == "ron_ohm_um":
            result = np.exp(result)
        result = result.reshape(points[0].shape)
        return float(result) if result.ndim == 0 else result

    def ron(self, kind, w, nf, vgs, vsb):
        """On-resistance (ohm) at VDS near 0."""
        self._device(kind)
        finger = self._finger("ron", w, nf)
        vgs = self._within("ron", "vgs (V)", vgs, "vgs_v")
        vsb = self._within("ron", "vsb (V)", vsb, "vsb_v")
        return self._lookup(kind, "ron_ohm_um", finger, vsb, vgs) / w

    def vt(self, kind, w, nf, vsb):
        """Threshold (V), a magnitude for the pfet."""
        self._device(kind)
        finger = self._finger("vt", w, nf)
        return self._lookup(kind, "vt_v", finger, self._within("vt", "vsb (V)", vsb, "vsb_v"))

    def idsat(self, kind, w, nf, vgs):
        """Drain current (A) at VDS = vdd and VSB = 0."""
        self._device(kind)
        finger = self._finger("idsat", w, nf)
        return self._lookup(kind, "idsat_a_per_um", finger, self._within("idsat", "vgs (V)", vgs, "vgs_v")) * w

    def idhalf(self, kind, w, nf, vgs):
        """Drain current (A) at VDS = vdd / 2 and VSB = 0."""
        self._device(kind)
        finger = self._finger("idhalf", w, nf)
        return self._lookup(kind, "idhalf_a_per_um", finger, self._within("idhalf", "vgs (V)", vgs, "vgs_v")) * w

    def cgg(self, kind, w, nf, vgs):
        """Total gate capacitance (F) at VDS = VSB = 0."""
        self._device(kind)
        finger = self._finger("cgg", w, nf)
        return self._lookup(kind, "cgg_f_per_um", finger, self._within("cgg", "vgs (V)", vgs, "vgs_v")) * w

    def cgdo(self, kind, w, nf):
        """Gate-drain overlap capacitance (F), without the channel's share."""
        self._device(kind)
        return self._lookup(kind, "cgdo_f_per_um", self._finger("cgdo", w, nf)) * w

    def cgd_off(self, kind, w, nf):
        """Gate-drain capacitance (F) at VGS = VDS = 0."""
        self._device(kind)
        return self._lookup(kind, "cgd_off_f_per_um", self._finger("cgd_off", w, nf)) * w

    def junction(self, kind, area_um2, perimeter_um, vr, gate_um=0.0):
        """Source or drain junction (F) at reverse bias vr.

        The perimeter is PD or PS as the netlist writes it, and gate_um is the gate edge within it, the total
        gate width W of the device. Leaving gate_um at 0 treats the whole perimeter as field edge, which
        understates a MOS junction by (cjswg - cjsw) x W.
        """
        device = self._device(kind)
        vr = self._within("junction", "vr (V)", vr, "vr_v")
        grid = self.grids["vr_v"]
        area, side, edge = (np.interp(vr, grid, device[name]) for name in ("cj_f_per_um2", "cjsw_f_per_um", "cjswg_f_per_um"))
        result = area * area_um2 + side * (perimeter_um - gate_um) + edge * gate_um
        return float(result) if np.ndim(result) == 0 else result

    def well(self, area_um2, perimeter_um, vr):
        """P-well to deep n-well junction (F) at reverse bias vr."""
        device = self.record["devices"][DNW]
        vr = self._within("well", "vr (V)", vr, "vr_v")
        grid = self.grids["vr_v"]
        result = (np.interp(vr, grid, device["pw_dnw_cj_f_per_um2"]) * area_um2
                  + np.interp(vr, grid, device["pw_dnw_cjsw_f_per_um"]) * perimeter_um)
        return float(result) if np.ndim(result) == 0 else result

    def mim(self, w, l):
        """MIM capacitor (F) of w by l um."""
        mim = self.record["mim"]
        return mim["ca_f_per_um2"] * (w + mim["dw_um"]) * (l + mim["dw_um"])


def load_table(corner_name, folder=TABLES):
    path = Path(folder) / f"{corner_name}.json"
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise TableError(f"{path}: no readable table ({error.strerror or error}); run python -m ottswitchsizer tables") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: the table is not valid JSON ({error})") from None
    return DeviceTable(path, record, corner_name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ottswitchsizer tables", description="write device tables from single-device ngspice runs")
    parser.add_argument("--corner", action="append", metavar="NAME", help=f"default: {', '.join(CORNERS)}")
    parser.add_argument("-o", "--output", default=str(TABLES), help="folder of the tables (default: tables/)")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the run folders (default: build/tables/)")
    args = parser.parse_args(argv)
    names = list(dict.fromkeys(args.corner or CORNERS))
    try:
        for name in names:
            kit.corner(name)
    except kit.KitError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 2
    try:
        generate(names, args.output, args.runs)
    except kit.KitError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
