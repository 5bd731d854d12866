"""Static ngspice cases of the equations"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ottswitchsizer import kit, netlist, readers
from ottswitchsizer.cell import DesignError, from_record

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "equations"
STEP_DECK = ROOT / "benches" / "step.sp"

# Timing of the track deck
CLOCK_RISE_S = 10e-9
STATE_S = 14e-9
PROBE_A = 50e-6

TRACK_NAMES = ("g_v", "t_v", "b_v", "gi_v", "mtg_v", "vin_v", "vout_before", "vout_after", "vin_after",
               "ms_gds", "mi_gds", "mt_gds", "ms_cgg", "mi_cgg", "ms_cgso", "ms_cgdo", "ms_cgbo", "mc_charge",
               "mtp_charge")
REFRESH_NAMES = ("t_start", "b_start", "t_end", "b_end", "mc_gds", "mb_gds")


class CaseError(Exception):
    """A static case did not run or printed what can't be read."""


@dataclass
class TrackCase:
    corner: str
    vin: float
    vdd: float
    vb: float
    ron: float
    ron_gds: float
    r_mi: float
    r_mt: float
    cgg_ms: float
    cgg_mi: float
    leak_c: float
    t90_ns: float

    @property
    def loss(self):
        return self.vdd - self.vb


@dataclass
class RefreshCase:
    corner: str
    vdd: float
    deficit_start: float
    deficit_end: float
    r_mc: float
    r_mb: float


def measures(text, names, source):
    """Values printed as 'name = number' by ngspice; every name must be there and finite."""
    found = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)", text, re.M):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    missing = [name for name in names if name not in found]
    if missing:
        raise CaseError(f"{source}: no value printed for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise CaseError(f"{source}: {', '.join(bad)} not finite")
    return {name: found[name] for name in names}


def write_netlist(record, folder):
    """The cell's schematic from a design record, written into the run folder."""
    path = Path(folder) / f"{record['cell']}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    try:
        path.write_text(netlist.render(from_record(record)))
    except DesignError as error:
        raise CaseError(str(error)) from None
    return path


def run_deck(deck, corner, folder, cell, params):
    title, body = Path(deck).read_text().split("\n", 1)
    body = re.sub(r"^\.end\s*$", "", body, flags=re.M | re.I)
    body += "\n" + "\n".join(f".param {name}={value:.9g}" for name, value in params.items()) + "\n"
    run = Path(folder) / Path(deck).name
    try:
        entry = kit.write_deck(run, title, corner, body, includes=[cell.resolve()])
        output = kit.run_ngspice(run)
    except kit.KitError as error:
        raise CaseError(str(error)) from None
    return output, entry


def track_case(record, corner, vin, folder):
    """Charge sharing, Ron and boost rise of one track phase after a long hold, DC input."""
    folder = Path(folder)
    cell = write_netlist(record, folder)
    output, entry = run_deck(DECKS / "track.sp", corner, folder, cell, {"vin_dc": vin, "iprobe": PROBE_A})
    values = measures(output, TRACK_NAMES, folder / "track.sp")

    # Read the boost rise as the step bench does, up to the state before the probe
    try:
        waves = readers.read_wrdata(folder / "track.dat")
        rising, _ = readers.crossings(waves.time, waves["v(clk)"], entry["vdd"] / 2)
        if len(rising) != 1:
            raise CaseError(f"{folder / 'track.dat'}: {len(rising)} rising clock edges, one expected")
        t90_ns, _ = readers.boost_t90(waves, rising[0], STATE_S)
    except readers.ReadError as error:
        raise CaseError(str(error)) from None

    # Take Ron from the drop across Ms before and after the probe current
    drop = (values["vin_after"] - values["vout_after"]) - (values["vin_v"] - values["vout_before"])
    for name in ("ms_gds", "mi_gds", "mt_gds"):
        if values[name] <= 0:
            raise CaseError(f"{folder / 'track.sp'}: {name} is {values[name]:.4g}, so the device is not on")
    return TrackCase(
        corner=corner, vin=vin, vdd=entry["vdd"], vb=values["g_v"] - values["vin_v"], ron=drop / PROBE_A,
        ron_gds=1 / values["ms_gds"], r_mi=1 / values["mi_gds"], r_mt=1 / values["mt_gds"],
        cgg_ms=values["ms_cgg"] + values["ms_cgso"] + values["ms_cgdo"] + values["ms_cgbo"], cgg_mi=values["mi_cgg"],
        leak_c=values["mc_charge"] + values["mtp_charge"], t90_ns=t90_ns)


def refresh_case(record, corner, deficit, folder):
    """Cb voltage through one hold phase, starting short of vdd by the deficit."""
    folder = Path(folder)
    cell = write_netlist(record, folder)
    output, entry = run_deck(DECKS / "refresh.sp", corner, folder, cell, {"deficit": deficit})
    values = measures(output, REFRESH_NAMES, folder / "refresh.sp")
    for name in ("mc_gds", "mb_gds"):
        if values[name] <= 0:
            raise CaseError(f"{folder / 'refresh.sp'}: {name} is {values[name]:.4g}, so the device is not on")
    return RefreshCase(
        corner=corner, vdd=entry["vdd"],
        deficit_start=entry["vdd"] - (values["t_start"] - values["b_start"]),
        deficit_end=entry["vdd"] - (values["t_end"] - values["b_end"]),
        r_mc=1 / values["mc_gds"], r_mb=1 / values["mb_gds"])


def step_boost(record, corner, folder, level="hi"):
    """Boost time of the step bench's held phase at one input level, on the schematic."""
    folder = Path(folder)
    cell = write_netlist(record, folder)
    run_deck(STEP_DECK, corner, folder, cell, {})
    try:
        phases = readers.analyse_step(readers.read_wrdata(folder / "step.dat"))
    except readers.ReadError as error:
        raise CaseError(str(error)) from None
    held = [phase.t90_ns for phase in phases if phase.kind == "held" and phase.level == level]
    if not held:
        raise CaseError(f"{folder / 'step.dat'}: no held phase at the {level} level")
    return max(held)
