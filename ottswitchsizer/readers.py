# Step and stress waveform readers

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ottswitchsizer import cell
from ottswitchsizer.stressgen import LOW_LEVEL, HIGH_LEVEL, boosted, check_cell, net_vector

FULL_SCALE = HIGH_LEVEL - LOW_LEVEL
LEVEL_TOLERANCE = 1e-3
SETTLING_WINDOW = 0.1
HELD_WINDOW = 0.05
BOOST_FRACTION = 0.9
HOLD_THRESHOLD = 0.5

STEP_COLUMNS = ("v(clk)", "v(vdd)", "v(vsrc)", "v(vin)", "v(vout)", "v(xdut.g)")


class ReadError(Exception):
    pass


class Waveforms:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data
        self.time = data[:, 0]

    def __getitem__(self, name):
        try:
            return self.data[:, self.names.index(name.lower())]
        except ValueError:
            raise ReadError(f"{self.path}: no column {name}") from None

    def at(self, name, t):
        return float(np.interp(t, self.time, self[name]))


def read_wrdata(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReadError(f"{path}: cannot read waveforms ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise ReadError(f"{path}: empty file")

    # header from wr_vecnames, one time column from wr_singlescale
    names = [name.lower() for name in lines[0][1]]
    if names[0] != "time":
        raise ReadError(f"{path}: header does not start with time")
    if len(set(names)) != len(names):
        raise ReadError(f"{path}: repeated column names (was wr_singlescale set?)")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise ReadError(f"{path}: line {number}: {len(fields)} values for {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ReadError(f"{path}: line {number}: cannot read a number in '{' '.join(fields)}'") from None
    if len(rows) < 2:
        raise ReadError(f"{path}: fewer than two rows of data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise ReadError(f"{path}: row {row + 1} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ReadError(f"{path}: time goes backwards")
    return Waveforms(path, names, data)


def crossings(time, values, level):
    delta = values - level
    rising, falling = [], []
    for i in np.flatnonzero((delta[:-1] < 0) != (delta[1:] < 0)):
        t = time[i] + (time[i + 1] - time[i]) * (0 - delta[i]) / (delta[i + 1] - delta[i])
        (rising if delta[i] < 0 else falling).append(float(t))
    return rising, falling


def window(waves, name, start, stop):
    inside = (waves.time > start) & (waves.time < stop)
    return np.concatenate(([waves.at(name, start)], waves[name][inside], [waves.at(name, stop)]))


def level_name(value):
    for name, level in (("lo", LOW_LEVEL), ("hi", HIGH_LEVEL)):
        if abs(value - level) <= LEVEL_TOLERANCE:
            return name
    return None


# step bench

@dataclass
class TrackPhase:
    rise: float
    fall: float
    kind: str
    level: str = None
    settling_pct: float = None
    t90_ns: float = None
    boost_v: float = None
    hold_delay_ns: float = None


def boost_t90(waves, rise, fall):
    times = np.concatenate(([rise], waves.time[(waves.time > rise) & (waves.time < fall)], [fall]))
    boost = window(waves, "v(xdut.g)", rise, fall) - window(waves, "v(vin)", rise, fall)
    final = boost[-1]
    if final <= 0:
        raise ReadError(f"track phase at {rise * 1e9:.3f} ns: v(g) - v(vin) ends at {final:.4f} V, "
                        "so it never reaches 90 % of a boost")
    target = BOOST_FRACTION * final
    if boost[0] >= target:
        raise ReadError(f"track phase at {rise * 1e9:.3f} ns: v(g) - v(vin) is already at 90 % "
                        "of its final value at the rising clock edge")
    i = int(np.argmax(boost >= target))
    t90 = times[i - 1] + (times[i] - times[i - 1]) * (target - boost[i - 1]) / (boost[i] - boost[i - 1])
    return (t90 - rise) * 1e9, float(final)


def hold_delay(waves, rise, fall, stop):
    times = np.concatenate(([fall], waves.time[(waves.time > fall) & (waves.time < stop)], [stop]))
    overdrive = window(waves, "v(xdut.g)", fall, stop) - window(waves, "v(vin)", fall, stop)
    if overdrive[0] <= HOLD_THRESHOLD:
        raise ReadError(f"track phase at {rise * 1e9:.3f} ns: v(g) - v(vin) is already {overdrive[0]:.4f} V "
                        f"at the falling clock edge, not above {HOLD_THRESHOLD} V")
    below = overdrive < HOLD_THRESHOLD
    if not below.any():
        raise ReadError(f"track phase at {rise * 1e9:.3f} ns: v(g) - v(vin) does not fall through "
                        f"{HOLD_THRESHOLD} V between {fall * 1e9:.3f} ns and {stop * 1e9:.3f} ns")
    i = int(np.argmax(below))
    crossing = times[i - 1] + (times[i] - times[i - 1]) * (HOLD_THRESHOLD - overdrive[i - 1]) / (
        overdrive[i] - overdrive[i - 1])
    return (crossing - fall) * 1e9


def hold_slope(held):
    pairs = [(high, low) for high in held if high.level == "hi" for low in held if low.level == "lo"]
    if not pairs:
        raise ReadError("no pair of held cases at both input levels for the hold slope")

    # signed slope of the pair with the largest magnitude, in ps/V
    slopes = [(high.hold_delay_ns - low.hold_delay_ns) * 1e3 / FULL_SCALE for high, low in pairs]
    return max(slopes, key=abs)


def analyse_step(waves):
    missing = [name for name in STEP_COLUMNS if name not in waves.names]
    if missing:
        raise ReadError(f"{waves.path}: no column {', '.join(missing)}")

    half = 0.5 * waves["v(vdd)"]
    rising, falling = crossings(waves.time, waves["v(clk)"], half)

    phases = []
    for rise in rising:
        fall = next((t for t in falling if t > rise), None)
        if fall is None:
            continue
        cycle_start = max([t for t in falling if t < rise], default=float(waves.time[0]))
        stop = next((t for t in rising if t > fall), float(waves.time[-1]))
        source = waves.at("v(vsrc)", fall)
        start = waves.at("v(vout)", rise)
        level = level_name(source)
        track_source = window(waves, "v(vsrc)", rise, fall)
        cycle_source = window(waves, "v(vsrc)", cycle_start, fall)
        other = {"lo": HIGH_LEVEL, "hi": LOW_LEVEL}.get(level)

        phase = TrackPhase(rise, fall, "skipped", level)
        if level and np.ptp(track_source) <= LEVEL_TOLERANCE and abs(start - other) <= SETTLING_WINDOW:
            phase.kind = "settling"
            phase.settling_pct = abs(waves.at("v(vout)", fall) - source) / FULL_SCALE * 100
        elif level and np.ptp(cycle_source) <= LEVEL_TOLERANCE and abs(start - source) <= HELD_WINDOW:
            phase.kind = "held"
            phase.t90_ns, phase.boost_v = boost_t90(waves, rise, fall)
            phase.hold_delay_ns = hold_delay(waves, rise, fall, stop)
        phases.append(phase)

    if not phases:
        raise ReadError(f"{waves.path}: no complete track phase")
    for kind in ("settling", "held"):
        for level in ("lo", "hi"):
            if not any(p.kind == kind and p.level == level for p in phases):
                raise ReadError(f"{waves.path}: no {kind} case with the input at {level} "
                                f"({LOW_LEVEL if level == 'lo' else HIGH_LEVEL} V)")
    return phases


def step_report(phases):
    settling = [p for p in phases if p.kind == "settling"]
    held = [p for p in phases if p.kind == "held"]
    skipped = len(phases) - len(settling) - len(held)

    lines = [f"track phases: {len(phases)}, settling {len(settling)}, held {len(held)}, skipped {skipped}"]
    for p in phases:
        label = p.kind
        if p.kind == "settling":
            label += " rise" if p.level == "hi" else " fall"
        elif p.kind == "held":
            label += f" {p.level}"
        lines.append(f"track {p.rise * 1e9:.3f} ns to {p.fall * 1e9:.3f} ns: {label}")

    # settling
    lines += [f"settling_pct = {p.settling_pct:.7f}" for p in settling]
    lines += [f"settling_rise_pct = {p.settling_pct:.7f}" for p in settling if p.level == "hi"]
    lines += [f"settling_fall_pct = {p.settling_pct:.7f}" for p in settling if p.level == "lo"]

    # boost
    lines += [f"boost_t90_ns = {p.t90_ns:.5f}" for p in held]
    for level in ("lo", "hi"):
        lines += [f"boost_t90_{level}_ns = {p.t90_ns:.5f}" for p in held if p.level == level]
    for level in ("lo", "hi"):
        lines += [f"vboost_{level}_v = {p.boost_v:.5f}" for p in held if p.level == level]

    # hold entry
    lines += [f"hold_delay_ns = {p.hold_delay_ns:.5f}" for p in held]
    for level in ("lo", "hi"):
        lines += [f"hold_delay_{level}_ns = {p.hold_delay_ns:.5f}" for p in held if p.level == level]
    slope = hold_slope(held)
    lines.append(f"hold_slope_ps_per_v = {abs(slope):.3f}")
    lines.append(f"hold_slope_signed_ps_per_v = {slope:.3f}")
    return lines


# stress bench

@dataclass
class DeviceStress:
    name: str
    boosted: bool
    vgs: float
    vgs_time: float
    vgd: float
    vgd_time: float


def net_voltage(waves, net):
    vector = net_vector(net)
    if vector is None:
        return np.zeros_like(waves.time)
    if vector not in waves.names:
        raise ReadError(f"{waves.path}: no column {vector} for net {net}")
    return waves[vector]


def analyse_stress(waves, model):
    stresses = []
    for device in model.devices:
        gate = net_voltage(waves, device.gate)
        vgs = np.abs(gate - net_voltage(waves, device.source))
        vgd = np.abs(gate - net_voltage(waves, device.drain))
        i, j = int(np.argmax(vgs)), int(np.argmax(vgd))
        stresses.append(DeviceStress(device.name.lower(), boosted(device),
                                     float(vgs[i]), float(waves.time[i]), float(vgd[j]), float(waves.time[j])))
    return stresses


def worst(stresses, pair):
    chosen = stresses[0]
    for stress in stresses[1:]:
        if getattr(stress, pair) > getattr(chosen, pair):
            chosen = stress
    return chosen


def stress_report(waves, stresses, corner=None):
    lines = []
    groups = (("", stresses),
              ("_boosted", [s for s in stresses if s.boosted]),
              ("_logic", [s for s in stresses if not s.boosted]))
    for suffix, group in groups:
        if not group:
            raise ReadError(f"no{suffix.replace('_', ' ')} devices in the cell")
        for pair in ("vgs", "vgd"):
            lines.append(f"{pair}{suffix}_max_v = {getattr(worst(group, pair), pair):.4f}")

    for stress in stresses:
        lines.append(f"stress_{stress.name}_v = {max(stress.vgs, stress.vgd):.4f}")

    for pair, terminal in (("vgs", "source"), ("vgd", "drain")):
        chosen = worst(stresses, pair)
        where = f", corner {corner}" if corner else ""
        lines.append(f"worst {pair}: {chosen.name} gate-{terminal} {getattr(chosen, pair):.4f} V "
                     f"at {getattr(chosen, pair + '_time') * 1e9:.3f} ns{where}")

    lines.append(f"vdd_minus_t_max_v = {np.max(waves['v(vdd)'] - waves['v(xdut.t)']):.4f}")
    lines.append(f"g_off_v = {abs(waves['v(xdut.g)'][-1]):.4f}")
    return lines


# command line

def data_file(run, name):
    run = Path(run)
    return run / name if run.is_dir() else run


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ottswitchsizer read",
                                     description="Print the figures of a step or stress bench run.")
    benches = parser.add_subparsers(dest="bench", required=True)
    step = benches.add_parser("step", help="settling, boost time and hold delay from step.dat")
    step.add_argument("run", help="run folder holding step.dat, or the file itself")
    stress = benches.add_parser("stress", help="gate stress of every MOS device from stress.dat")
    stress.add_argument("run", help="run folder holding stress.dat, or the file itself")
    stress.add_argument("--design", required=True, help="design record that the deck was generated from")
    args = parser.parse_args(argv)

    try:
        model = check_cell(cell.load(args.design)) if args.bench == "stress" else None
    except cell.DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    try:
        if args.bench == "step":
            lines = step_report(analyse_step(read_wrdata(data_file(args.run, "step.dat"))))
        else:
            waves = read_wrdata(data_file(args.run, "stress.dat"))
            lines = stress_report(waves, analyse_stress(waves, model), os.environ.get("SIGNOFF_CORNER"))
    except ReadError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
