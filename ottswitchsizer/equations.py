"""Sizing equations of bsw_fast"""

import math
from dataclasses import dataclass

import numpy as np
import sympy as sp
from scipy import optimize

from ottswitchsizer import cell, timeline

# Symbols
vdd, vin, Vb = sp.symbols("vdd vin V_b", real=True)
Cb, Ct, Cgnd, Cch, Cm, vm = sp.symbols("C_b C_t C_gnd C_ch C_m v_m", real=True)
Qhold, Qfast, Qleak = sp.symbols("Q_hold Q_fast Q_leak", real=True)
Rs, Ron, Cs, Cout, Ttrack, Tboost = sp.symbols("R_s R_on C_s C_out T_track T_boost", positive=True)
Vds, Isat, Ihalf = sp.symbols("V_ds I_sat I_half", real=True)
Rc, Rb, Cr = sp.symbols("R_c R_b C_r", real=True)

# Charge sharing: the island t, g and gi ends at vin + Vb. It starts from the hold state (Cb at vdd, g and gi
# at 0 V, holding Qhold on the gates that change state), takes Qfast through the fast-charge paths and returns
# Qleak through Mc and Mtp while t is above vdd.
CHARGE_SHARING = ((Cb * vdd + Ct * (vdd - vin) + Cm * (vm - vin) - Cgnd * vin + Qhold + Qfast - Qleak)
                  / (Cb + Ct + Cgnd + Cch + Cm))

# On-resistance and settling, in % of a 1 V step
TAU = (Rs + Ron) * (Cs + Cout)
SETTLING = 100 * sp.exp(-(Ttrack - Tboost) / TAU)

# Gate boost time: the device law of the start-of-track network, a saturation current straight between its
# values at vdd / 2 and vdd, joined to the on-resistance near VDS = 0
SATURATION = Ihalf + (Isat - Ihalf) * (Vds - vdd / 2) / (vdd / 2)
CHANNEL_CURRENT = SATURATION * sp.tanh(Vds / (Ron * SATURATION))

# Refresh: Cb recharges through the top-plate path and Mb, each device following the channel-current law;
# the small-deficit time constant is the sum of their on-resistances times Cb
REFRESH_TAU = (Rc + Rb) * Cr

EXPRESSIONS = {"charge_sharing": CHARGE_SHARING, "settling": SETTLING, "boost_time": CHANNEL_CURRENT,
               "refresh": CHANNEL_CURRENT, "refresh_tau": REFRESH_TAU}

_charge_sharing = sp.lambdify((Cb, Ct, Cgnd, Cch, Cm, vdd, vin, vm, Qhold, Qfast, Qleak), CHARGE_SHARING, "numpy")
_settling = sp.lambdify((Rs, Ron, Cs, Cout, Ttrack, Tboost), SETTLING, "numpy")
saturation_current = sp.lambdify((Ihalf, Isat, Vds, vdd), SATURATION, "math")
channel_current = sp.lambdify((Ihalf, Isat, Vds, vdd, Ron), CHANNEL_CURRENT, "math")
_time_constant = sp.lambdify((Rc, Rb, Cr), REFRESH_TAU, "numpy")

DEVICES_USED = ("ms", "mi", "mb", "mt", "mc", "mp", "md", "m7", "mpi", "mdi", "m11", "m9", "mtv", "mtn", "mtu", "mtp",
                "nand_p", "nand_n", "track_p", "track_n", "hold_p", "hold_n", "mtk_p", "mtk_n")
SOURCE_OHM = 25.0
TRACK_S = 4.5e-9
HOLD_S = 5.5e-9
BOOST_FRACTION = 0.9
HELD_V = 0.9


class EquationError(Exception):
    """A design record or table can't be used by the equations."""


@dataclass
class Device:
    name: str
    kind: str
    w: float
    nf: int

    @property
    def geometry(self):
        return cell.diffusion(self.w, self.nf)


class Model:
    """A design record bound to the device table of one corner."""

    def __init__(self, record, table):
        self.record = record
        self.table = table
        self.vdd = float(table.corner["vdd"])
        self.devices = {}

        # Take each device's kind from the cell's topology; an nfet whose body is not vss sits in deep n-well
        try:
            built = cell.from_record(record)
        except cell.DesignError as error:
            raise EquationError(str(error)) from None
        for _, group in cell.TOPOLOGY[built.name]:
            for _, kind, nets, entry in group:
                if kind == "mim" or entry in self.devices:
                    continue
                body = nets.split()[3]
                table_kind = "pfet_01v8" if kind == "pfet" else "nfet_01v8" if body == "vss" else "nfet_01v8_dnw"
                sizes = record["devices"][entry]
                self.devices[entry] = Device(entry, table_kind, float(sizes["w"]), int(sizes["nf"]))

    def device(self, name):
        if name not in self.devices:
            raise EquationError(f"the design record has no device '{name}'")
        return self.devices[name]

    def capacitor(self, name):
        sizes = self.record.get("capacitors", {}).get(name)
        if sizes is None:
            raise EquationError(f"the design record has no capacitor '{name}'")
        return self.table.mim(float(sizes["w"]), float(sizes["l"]))

    # device quantities
    def ron(self, name, vgs, vsb=0.0):
        device = self.device(name)
        return float(self.table.ron(device.kind, device.w, device.nf, _clip(vgs, 0.0, 2.0), vsb))

    def vt(self, name, vsb=0.0):
        device = self.device(name)
        return float(self.table.vt(device.kind, device.w, device.nf, vsb))

    def gate_charge(self, name, v0, v1):
        """Gate charge moved when VGS (VSG for a pfet) goes from v0 to v1; below 0 V the 0 V value holds."""
        device = self.device(name)
        if v1 == v0:
            return 0.0
        volts = np.linspace(v0, v1, 41)
        values = np.array([float(self.table.cgg(device.kind, device.w, device.nf, _clip(v, 0.0, 2.0))) for v in volts])
        return float(np.trapezoid(values, volts))

    def gate_average(self, name):
        """Gate capacitance averaged over a full logic swing."""
        return self.gate_charge(name, 0.0, self.vdd) / self.vdd

    def overlap(self, name):
        """Gate-drain overlap alone; the channel's share is in the gate charge."""
        device = self.device(name)
        return float(self.table.cgdo(device.kind, device.w, device.nf))

    def junction_charge(self, name, terminal, vr0, vr1):
        """Charge moved when a drain or source junction's reverse bias goes from vr0 to vr1."""
        device = self.device(name)
        geometry = device.geometry
        area, perimeter = geometry[f"a{terminal}"], geometry[f"p{terminal}"]
        if vr1 == vr0:
            return 0.0
        volts = np.linspace(vr0, vr1, 21)
        values = np.array([float(self.table.junction(device.kind, area, perimeter, _clip(v, 0.0, 2.0), device.w)) for v in volts])
        return float(np.trapezoid(values, volts))

    def junction_average(self, name, terminal, vr0, vr1):
        if abs(vr1 - vr0) < 1e-9:
            return self.junction_charge(name, terminal, vr0, vr0 + 1e-3) / 1e-3
        return self.junction_charge(name, terminal, vr0, vr1) / (vr1 - vr0)


def _clip(value, low, high):
    return min(max(value, low), high)


def _solve(function, low, high, what):
    try:
        return optimize.brentq(function, low, high, xtol=1e-7)
    except ValueError:
        raise EquationError(f"no solution for {what} between {low:.3g} and {high:.3g}") from None


# precharge levels

def pass_level(model, name, gate):
    """Highest level an nfet with its gate at `gate` passes, with the body effect."""
    return _solve(lambda level: gate - model.vt(name, vsb=_clip(level, 0.0, 1.5)) - level, 0.0, gate, f"{name}'s pass level")


# start of track

def start_of_track(model, vin_value, wiring=None):
    """The start-of-track network from the clock edge: Mt's start, the boost rise and the charges it moves."""
    m = model
    times, nodes, devices = timeline.simulate(m, vin_value, wiring=wiring)
    vtp = abs(m.vt("mt"))
    hd_fall = timeline.first_time(times, nodes["hd"], lambda values: values < m.vdd / 2)
    connected = np.flatnonzero((times > hd_fall) & (nodes["mtg"] < nodes["t"] - vtp))
    if not np.isfinite(hd_fall) or not connected.size:
        raise EquationError(f"Mt never connects at vin {vin_value} V: the start condition mtg < t - |Vtp| is never met")
    at = connected[0]

    # Boost rise: g - vin at 90 % of its value at the end of the run
    boost = nodes["g"] - vin_value
    final = float(boost[-1])
    reached = np.flatnonzero(boost >= BOOST_FRACTION * final)
    if final <= 0 or not reached.size:
        raise EquationError(f"g never rises above vin at vin {vin_value} V")

    # Charges delivered by the fast-charge paths and returned from t through Mc and Mtp
    def charge(name, gate, first, second, body):
        points = zip(*np.broadcast_arrays(gate, first, second, body))
        return float(np.trapezoid([devices[name].current(*point) for point in points], times))

    fast = (charge("mp", m.vdd, nodes["yg"], nodes["g"], 0.0)
            + charge("mpi", m.vdd, nodes["ygi"], nodes["gi"], 0.0))
    leak = (charge("mc", nodes["g"], nodes["t"], m.vdd, nodes["t"])
            + charge("mtp", nodes["g"], nodes["t"], nodes["mtg"], nodes["t"]))
    return {"t_hd": hd_fall, "t_mt": float(times[at]), "t90": float(times[reached[0]]), "b_mt": float(nodes["b"][at]),
            "g_mt": float(nodes["g"][at]), "fast": fast, "leak": leak, "vb_network": final}


# charge sharing

def hold_charge(model, vin_value, vout_value):
    """Charge on the island's side of the gates that change state between hold and track.

    In hold, g, gi and Cb's bottom plate sit at 0 V, t and mtg at vdd, so Ms and Mi keep only their overlap
    charge to the input and the held sample, Mc and Mtp are on with their channels at vdd, Mt and M9 keep
    their overlap charge to g and gi, and the cascodes Mp and Mpi are on with half of their channel on g
    and gi. The cascodes are off in track.
    """
    m = model

    def channel(name):
        return m.gate_charge(name, 0.0, m.vdd) - 2 * m.overlap(name) * m.vdd

    return -(m.overlap("ms") * (vin_value + vout_value) + m.overlap("mi") * vin_value
             + m.gate_charge("mc", 0.0, m.vdd) - m.overlap("mc") * m.vdd + m.gate_charge("mtp", 0.0, m.vdd)
             + (m.overlap("mt") + 2 * m.overlap("m9")) * m.vdd + 0.5 * (channel("mp") + channel("mpi")))


def charge_sharing(model, vin_value, start=None, vout_value=HELD_V):
    """Vb in track from charge conservation on the island t, g, gi."""
    m = model
    vdd_value = m.vdd
    line = start or start_of_track(m, vin_value)
    cb_value = m.capacitor("cb")
    vm_value = min(vin_value, pass_level(m, "mtv", vdd_value))
    q_hold = hold_charge(m, vin_value, vout_value)

    def terms(vb_value):
        final = vin_value + vb_value
        # g and gi to fixed nodes: drain junctions of the cascodes and overlaps to their gates on vdd
        c_gnd = ((m.junction_charge("mp", "d", 0.0, final) + m.junction_charge("mpi", "d", 0.0, final)) / final
                 + m.overlap("mp") + m.overlap("mpi") + m.overlap("mc"))
        # gates of Ms and Mi over their channels, from 0 V in hold
        c_ch = (m.gate_charge("ms", 0.0, vb_value) + m.gate_charge("mi", 0.0, vb_value)) / vb_value
        # t to vdd: source junctions of Mc and Mtu on the well t
        c_t = m.junction_average("mc", "s", 0.0, final - vdd_value) + m.junction_average("mtu", "s", 0.0, final - vdd_value)
        # mtg: gates of Mt and M9 in inversion, drain junctions of Mtu and Mtp on the well t
        c_m = ((m.gate_charge("mt", 0.0, vb_value) + m.gate_charge("m9", 0.0, vb_value)) / vb_value
               + m.junction_average("mtu", "d", 0.0, final - vm_value) + m.junction_average("mtp", "d", 0.0, final - vm_value))
        return {"c_t": c_t, "c_gnd": c_gnd, "c_ch": c_ch, "c_m": c_m}

    def predicted(vb_value):
        c = terms(vb_value)
        return float(_charge_sharing(cb_value, c["c_t"], c["c_gnd"], c["c_ch"], c["c_m"], vdd_value, vin_value,
                                     vm_value, q_hold, line["fast"], line["leak"]))

    vb_value = _solve(lambda value: predicted(value) - value, 0.2, 1.2 * vdd_value, "Vb")
    capacitances = terms(vb_value)
    return {"vb": vb_value, "loss": vdd_value - vb_value, "cb": cb_value, "c_island": sum(capacitances.values()),
            "vm": vm_value, "hold": q_hold, **capacitances, **line}


# on-resistance and settling

def on_resistance(model, vin_value, vb_value=None):
    if vb_value is None:
        vb_value = charge_sharing(model, vin_value)["vb"]
    return model.ron("ms", vb_value, 0.0)


def settling(model, vin_value, boost_s):
    m = model
    sharing = charge_sharing(m, vin_value)
    ron_value = on_resistance(m, vin_value, sharing["vb"])
    cs_value = m.capacitor("cs")
    c_out = m.junction_average("ms", "s", 0.0, 0.01)
    pct = float(_settling(SOURCE_OHM, ron_value, cs_value, c_out, TRACK_S, boost_s))
    return {"ron": ron_value, "tau": (SOURCE_OHM + ron_value) * (cs_value + c_out), "settling_pct": pct}


# gate boost time

def boost_time(model, vin_value, start=None):
    """From the 50 % point of the rising clock until g - vin reaches 90 % of its final value."""
    m = model
    line = start or start_of_track(m, vin_value)
    return {"boost_ns": line["t90"] * 1e9, "t_mt_ns": line["t_mt"] * 1e9, "t_hd_ns": line["t_hd"] * 1e9,
            "b_mt": line["b_mt"], "r_mi": m.ron("mi", line["vb_network"]), "r_mt": m.ron("mt", line["vb_network"])}


# refresh

def refresh(model, deficit, hold_s=HOLD_S):
    """Deficit of Cb left after one hold phase, from a known deficit at its start.

    Cb recharges from vdd through Mc, and through Mtu and Mtp in series while mtk is low, and its bottom
    plate goes to vss through Mb. The network follows the channel-current law; the time constant of its
    on-resistances is reported beside it.
    """
    m = model
    direct = m.ron("mc", m.vdd)
    indirect = m.ron("mtu", m.vdd) + m.ron("mtp", m.vdd)
    r_c = direct * indirect / (direct + indirect)
    r_b = m.ron("mb", m.vdd)
    c_r = m.capacitor("cb")
    try:
        end = timeline.recharge(m, deficit, hold_s)
    except RuntimeError as error:
        raise EquationError(str(error)) from None
    return {"deficit_end": end, "r_top": r_c, "r_mb": r_b, "tau_ns": float(_time_constant(r_c, r_b, c_r)) * 1e9}


def cycle_deficit(model, vin_value, sharing=None, hold_s=HOLD_S):
    """Deficit of Cb at the start of track in steady operation, from the track loss alone.

    Cb gives up vdd - Vb in track and keeps the fraction k = exp(-T_hold / tau) of its deficit through the
    hold phase, so the deficit settles at (vdd - Vb) k / (1 - k). The charge that the stack draws from t
    at hold entry is not counted yet.
    """
    sharing = sharing or charge_sharing(model, vin_value)
    kept = math.exp(-hold_s / (refresh(model, 0.01, hold_s)["tau_ns"] * 1e-9))
    return sharing["loss"] * kept / (1 - kept)
