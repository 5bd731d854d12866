"""Start of track of bsw_fast from the device tables"""

import math

import numpy as np
from scipy import integrate

from ottswitchsizer import equations

VGS_GRID = np.linspace(0.0, 2.0, 81)
CLOCK_EDGE_S = 20e-12
STOP_S = 2e-9
MAX_STEP_S = 2e-12

# Nodes in the order of the state vector
NODES = ("na", "trkb", "trk", "hd", "mtkp", "mtk", "mtn", "mtg", "yg", "g", "ygi", "gi", "t", "b")


class Transistor:
    """Channel current of one device from its tabulated Ron, saturation current and threshold."""

    def __init__(self, model, name, vdd):
        device = model.device(name)
        self.name = name
        self.pfet = device.kind.startswith("pfet")
        table = model.table
        self.ron = np.array([table.ron(device.kind, device.w, device.nf, v, 0.0) for v in VGS_GRID])
        self.idsat = np.array([table.idsat(device.kind, device.w, device.nf, v) for v in VGS_GRID])
        self.idhalf = np.array([table.idhalf(device.kind, device.w, device.nf, v) for v in VGS_GRID])
        self.vsb = np.array(table.grids["vsb_v"])
        self.vt = np.array([table.vt(device.kind, device.w, device.nf, v) for v in self.vsb])
        self.vdd = vdd

    def current(self, gate, first, second, body):
        """Current from the first channel terminal to the second."""
        high, low = max(first, second), min(first, second)
        if self.pfet:
            drive, reverse = high - gate, body - high
        else:
            drive, reverse = gate - low, low - body
        shift = np.interp(max(reverse, 0.0), self.vsb, self.vt) - self.vt[0]
        drive = min(max(drive - shift, 0.0), 2.0)
        spread = high - low
        half = float(np.interp(drive, VGS_GRID, self.idhalf))
        full = float(np.interp(drive, VGS_GRID, self.idsat))
        if half <= 0 or full <= 0 or spread == 0:
            return 0.0
        resistance = float(np.interp(drive, VGS_GRID, self.ron))
        # Keep the straight saturation line from crossing zero at small VDS, where the triode part rules
        if equations.saturation_current(half, full, spread, self.vdd) < 0.5 * half:
            magnitude = 0.5 * half * math.tanh(spread / (resistance * 0.5 * half))
        else:
            magnitude = equations.channel_current(half, full, spread, self.vdd, resistance)
        return magnitude if first >= second else -magnitude


def node_capacitances(model):
    """Capacitance of each node to ground, and Cb between t and b."""
    m = model
    vdd = m.vdd

    def gates(*names):
        return sum(m.gate_average(name) for name in names)

    def miller(*names):
        return sum(2 * m.overlap(name) for name in names)

    def drains(*names, vr=None):
        swing = vdd if vr is None else vr
        return sum(m.junction_average(name, "d", 0.0, swing) for name in names)

    def sources(*names, vr=None):
        swing = vdd if vr is None else vr
        return sum(m.junction_average(name, "s", 0.0, swing) for name in names)

    # A gate-drain overlap between two nodes that swing apart counts twice on each of them
    capacitance = {
        "na": sources("nand_n") + drains("nand_n"),
        "trkb": gates("track_p", "track_n", "mtk_p", "mtk_n") + 2 * drains("nand_p") + drains("nand_n")
        + miller("track_p", "track_n", "mtk_p", "mtk_n", "nand_p", "nand_p", "nand_n"),
        "trk": gates("hold_p", "hold_n") + drains("track_p", "track_n") + miller("hold_p", "hold_n", "track_p", "track_n"),
        "hd": gates("md", "mdi", "mb", "m7", "m11", "mtk_p", "mtk_n") + drains("hold_p", "hold_n")
        + miller("md", "mdi", "mb", "m7", "m11", "mtk_p", "mtk_n", "hold_p", "hold_n"),
        "mtkp": drains("mtk_p") + sources("mtk_p"),
        "mtk": gates("mtn", "mtu") + drains("mtk_p") + 2 * drains("mtk_n") + miller("mtn", "mtu", "mtk_p", "mtk_n", "mtk_n"),
        "mtn": drains("mtn") + sources("mtv"),
        "mtg": gates("mt", "m9") + drains("mtu", "mtp", "mtv") + miller("mtu"),
        "yg": drains("md", "m7") + sources("mp") + miller("md", "m7"),
        "g": m.gate_average("ms") + drains("mp") + m.overlap("mp") + gates("mc", "mtp"),
        "ygi": drains("mdi", "m11") + sources("mpi") + miller("mdi", "m11"),
        "gi": m.gate_average("mi") + drains("mpi") + m.overlap("mpi"),
        "t": sources("mc", "mtu", vr=0.3),
        "b": drains("ms", "mb", vr=0.3) + sources("ms", "mi", vr=0.3),
    }
    return capacitance, m.capacitor("cb")


def simulate(model, vin, stop=STOP_S, wiring=None):
    """Node voltages from the rising clock edge (its 50 % point at 0 s) until stop.

    wiring adds ground capacitance (F) to named nodes, for a budget of the layout's wiring.
    """
    m = model
    vdd = m.vdd
    devices = {name: Transistor(m, name, vdd) for name in (
        "nand_p", "nand_n", "track_p", "track_n", "hold_p", "hold_n", "mtk_p", "mtk_n", "md", "m7", "mp",
        "mdi", "m11", "mpi", "m9", "mtv", "mtn", "mtu", "mtp", "mt", "mc", "mi", "mb")}
    capacitance, cb = node_capacitances(m)
    for node, value in (wiring or {}).items():
        if node not in capacitance:
            raise ValueError(f"no node {node} in the start-of-track network")
        capacitance[node] += value
    index = {name: number for number, name in enumerate(NODES)}
    c_ground = np.array([capacitance[name] for name in NODES])

    # Couple t and b through Cb
    matrix = np.diag(c_ground)
    t_index, b_index = index["t"], index["b"]
    matrix[t_index, t_index] += cb
    matrix[b_index, b_index] += cb
    matrix[t_index, b_index] -= cb
    matrix[b_index, t_index] -= cb
    inverse = np.linalg.inv(matrix)

    def clock(time):
        return vdd * min(max((time + CLOCK_EDGE_S / 2) / CLOCK_EDGE_S, 0.0), 1.0)

    def rates(time, state):
        v = dict(zip(NODES, state))
        clk = clock(time)
        q = vdd
        flow = dict.fromkeys(NODES, 0.0)

        def channel(name, gate, first, second, body):
            current = devices[name].current(gate, v.get(first, first) if isinstance(first, str) else first,
                                            v.get(second, second) if isinstance(second, str) else second, body)
            if isinstance(first, str):
                flow[first] -= current
            if isinstance(second, str):
                flow[second] += current
            return current

        # clock gate output: NAND of clk and q, then two inverters
        channel("nand_p", clk, vdd, "trkb", vdd)
        channel("nand_p", q, vdd, "trkb", vdd)
        channel("nand_n", clk, "trkb", "na", 0.0)
        channel("nand_n", q, "na", 0.0, 0.0)
        channel("track_p", v["trkb"], vdd, "trk", vdd)
        channel("track_n", v["trkb"], "trk", 0.0, 0.0)
        channel("hold_p", v["trk"], vdd, "hd", vdd)
        channel("hold_n", v["trk"], "hd", 0.0, 0.0)

        # Mt gate clock: NOR of trkb and hd
        channel("mtk_p", v["trkb"], vdd, "mtkp", vdd)
        channel("mtk_p", v["hd"], "mtkp", "mtk", vdd)
        channel("mtk_n", v["trkb"], "mtk", 0.0, 0.0)
        channel("mtk_n", v["hd"], "mtk", 0.0, 0.0)

        # g and gi: fast charge and the stack
        channel("m7", v["hd"], vdd, "yg", vdd)
        channel("md", v["hd"], "yg", 0.0, 0.0)
        channel("mp", vdd, "g", "yg", 0.0)
        channel("m11", v["hd"], vdd, "ygi", vdd)
        channel("mdi", v["hd"], "ygi", 0.0, 0.0)
        channel("mpi", vdd, "gi", "ygi", 0.0)
        channel("m9", v["mtg"], "gi", "g", v["t"])

        # Mt and its gate
        channel("mtv", vdd, "mtg", "mtn", v["b"])
        channel("mtn", v["mtk"], "mtn", "b", v["b"])
        channel("mtu", v["mtk"], vdd, "mtg", v["t"])
        channel("mtp", v["g"], "mtg", "t", v["t"])
        channel("mt", v["mtg"], "g", "t", v["t"])

        # top and bottom plate
        channel("mc", v["g"], "t", vdd, v["t"])
        channel("mi", v["gi"], vin, "b", v["b"])
        channel("mb", v["hd"], "b", 0.0, 0.0)
        currents = np.array([flow[name] for name in NODES])
        return inverse @ currents

    start = dict.fromkeys(NODES, 0.0)
    start.update(na=0.0, trkb=vdd, trk=0.0, hd=vdd, mtkp=vdd, mtk=0.0, mtn=0.0, mtg=vdd, t=vdd)
    begin = -CLOCK_EDGE_S
    solution = integrate.solve_ivp(rates, (begin, stop), [start[name] for name in NODES], method="LSODA",
                                   max_step=MAX_STEP_S, rtol=1e-5, atol=1e-7)
    if not solution.success:
        raise RuntimeError(f"start-of-track integration failed: {solution.message}")
    return solution.t, {name: solution.y[number] for number, name in enumerate(NODES)}, devices


def first_time(times, values, condition):
    hits = np.flatnonzero(condition(values))
    return float(times[hits[0]]) if hits.size else math.inf


def recharge(model, deficit, hold_s):
    """Cb's deficit after hold_s of recharge through Mc, Mtu with Mtp, and Mb, from a known deficit."""
    m = model
    vdd = m.vdd
    devices = {name: Transistor(m, name, vdd) for name in ("mc", "mtu", "mtp", "mb")}
    capacitance, cb = node_capacitances(m)

    # Nodes t, b and mtg, with Cb between t and b; g sits at 0 V, hd at vdd and mtk at 0 V in hold
    matrix = np.array([[capacitance["t"] + cb, -cb, 0.0],
                       [-cb, capacitance["b"] + cb, 0.0],
                       [0.0, 0.0, capacitance["mtg"]]])
    inverse = np.linalg.inv(matrix)

    def rates(time, state):
        t, b, mtg = state
        top = devices["mc"].current(0.0, vdd, t, t)
        lift = devices["mtu"].current(0.0, vdd, mtg, t)
        hold = devices["mtp"].current(0.0, mtg, t, t)
        bottom = devices["mb"].current(vdd, b, 0.0, 0.0)
        return inverse @ np.array([top + hold, -bottom, lift - hold])

    start = [vdd - deficit, 0.0, vdd - deficit]
    solution = integrate.solve_ivp(rates, (0.0, hold_s), start, method="LSODA", rtol=1e-8, atol=1e-10,
                                   max_step=5e-12)
    if not solution.success:
        raise RuntimeError(f"recharge integration failed: {solution.message}")
    t, b, _ = solution.y[:, -1]
    return vdd - (t - b)
