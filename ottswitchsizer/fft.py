# Dynamic bench reader

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ottswitchsizer.readers import ReadError, read_wrdata

DYNAMIC_COLUMNS = ("v(clk)", "v(vdd)", "v(vsrc)", "v(vout)", "i(vdd)")
SAMPLED_CYCLES = 100
WARMUP_CYCLES = 2

# Sample instants may stray from an even grid by this fraction of the period (0.2 ps at
# 100 MS/s). It is twice the time resolution of wrdata at numdgt=7 near 1 us, and one sample
# moved by 0.2 ps at full slope leaks about -101 dB, just inside the coherence limit below.
SPACING_TOLERANCE = 2e-5

# An input that is off its bin by d bins leaks about (pi d)^2 / 3 of its power into the other
# bins, and its largest leak (the next bin) is about 20 log10(d) dBc. At -100 dB every leak is
# below -100 dBc (d below 5e-6 bins, 5 Hz at 1 MHz per bin), well under the 92 dB floor of an
# ideal switch. The input samples fall on the falling clk ramp, between the breakpoints at its
# corners, so the error of interpolating them is nearly the same fraction of the sine in every
# cycle and does not leak.
COHERENCE_LIMIT_DB = -100.0

# The output must carry at least this fraction of the input at the signal bin, so that a
# dead switch is not read as a clean one.
GAIN_MIN = 0.5


@dataclass
class Record:
    period: float
    instants: np.ndarray
    holds: np.ndarray
    inputs: np.ndarray
    outputs: np.ndarray
    start: float
    stop: float


@dataclass
class Figures:
    signal_bin: int
    sfdr_db: float
    hd2_db: float
    hd3_db: float
    sndr_db: float
    spur_bin: int
    delay_slope_ps_per_v: float
    idd_ua: float


def clock_edges(waves):
    delta = waves["v(clk)"] - 0.5 * waves["v(vdd)"]
    time = waves.time
    rising, falling = [], []
    for i in np.flatnonzero((delta[:-1] < 0) != (delta[1:] < 0)):
        t = time[i] - delta[i] * (time[i + 1] - time[i]) / (delta[i + 1] - delta[i])
        (rising if delta[i] < 0 else falling).append(float(t))
    return np.array(rising), np.array(falling)


def check_even(path, label, times):
    steps = np.diff(times)
    period = float(np.mean(steps))
    worst = int(np.argmax(np.abs(steps - period)))
    if abs(steps[worst] - period) > SPACING_TOLERANCE * period:
        raise ReadError(f"{path}: {label} are not evenly spaced: {label} {worst} to {worst + 1} "
                        f"are {steps[worst] * 1e9:.6f} ns apart against a mean of {period * 1e9:.6f} ns")
    return period


def sample(waves, warmup=WARMUP_CYCLES):
    missing = [name for name in DYNAMIC_COLUMNS if name not in waves.names]
    if missing:
        raise ReadError(f"{waves.path}: no column {', '.join(missing)}")

    # cycles begin at the rising clk, and the sampled ones need the rising edge after them
    rising, falling = clock_edges(waves)
    needed = warmup + SAMPLED_CYCLES + 1
    if len(rising) < needed:
        complete = max(len(rising) - 1 - warmup, 0)
        raise ReadError(f"{waves.path}: {complete} complete cycles after {warmup} warm-up cycles, "
                        f"{SAMPLED_CYCLES} are needed")
    starts = rising[warmup:needed]

    # sampling instant at the falling clk, held value halfway to the next rising clk
    instants = []
    for start, stop in zip(starts[:-1], starts[1:]):
        inside = falling[(falling > start) & (falling < stop)]
        if len(inside) != 1:
            raise ReadError(f"{waves.path}: {len(inside)} falling clk edges in the cycle "
                            f"from {start * 1e9:.3f} ns")
        instants.append(inside[0])
    instants = np.array(instants)
    holds = 0.5 * (instants + starts[1:])

    period = check_even(waves.path, "sampling instants", instants)
    check_even(waves.path, "hold midpoints", holds)
    return Record(period, instants, holds,
                  np.interp(instants, waves.time, waves["v(vsrc)"]),
                  np.interp(holds, waves.time, waves["v(vout)"]),
                  float(starts[0]), float(starts[-1]))


def power_spectrum(values):
    power = np.abs(np.fft.rfft(values)) ** 2
    power[1:(len(values) + 1) // 2] *= 2
    return power


def alias(index, count):
    index %= count
    return count - index if index > count // 2 else index


def ratio(numerator, denominator):
    return numerator / denominator if denominator > 0 else np.inf


def decibels(value):
    return 10 * np.log10(value) if value > 0 else -np.inf


def coherent_bin(path, inputs):
    power = power_spectrum(inputs)
    signal = int(np.argmax(power[1:])) + 1
    if not power[signal] > 0:
        raise ReadError(f"{path}: the input samples carry no signal")
    leak = decibels((np.sum(power[1:]) - power[signal]) / power[signal])
    if leak > COHERENCE_LIMIT_DB:
        raise ReadError(f"{path}: the input is not coherent: {leak:.1f} dB of its power lies outside "
                        f"bin {signal} of {len(inputs)} (limit {COHERENCE_LIMIT_DB:.0f} dB)")
    return signal


def sampling_slope(waves, record, signal):
    # fit the input sine at the signal frequency over the sampled cycles
    omega = 2 * np.pi * signal / (len(record.instants) * record.period)
    inside = (waves.time >= record.start) & (waves.time <= record.stop)
    time = waves.time[inside]
    basis = np.column_stack([np.ones_like(time), np.cos(omega * time), np.sin(omega * time)])
    (offset, cosine, sine), *_ = np.linalg.lstsq(basis, waves["v(vsrc)"][inside], rcond=None)

    tau = record.instants
    source = offset + cosine * np.cos(omega * tau) + sine * np.sin(omega * tau)
    slope = omega * (sine * np.cos(omega * tau) - cosine * np.sin(omega * tau))

    # a sampling instant that moves by k per volt adds k (s - offset) s' to the samples
    terms = np.column_stack([np.ones_like(tau), source, slope, (source - offset) * slope])
    (_, gain, _, delay), *_ = np.linalg.lstsq(terms, record.outputs, rcond=None)
    return delay / gain * 1e12


def supply_current(waves, start, stop):
    inside = (waves.time > start) & (waves.time < stop)
    time = np.concatenate(([start], waves.time[inside], [stop]))
    current = -np.interp(time, waves.time, waves["i(vdd)"])
    return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time)) / (stop - start)) * 1e6


def analyse(waves, warmup=WARMUP_CYCLES):
    record = sample(waves, warmup)
    count = len(record.outputs)
    signal = coherent_bin(waves.path, record.inputs)

    power = power_spectrum(record.outputs)
    input_power = power_spectrum(record.inputs)
    if power[signal] < GAIN_MIN ** 2 * input_power[signal]:
        raise ReadError(f"{waves.path}: vout carries {np.sqrt(power[signal] / input_power[signal]) * 100:.1f} % "
                        f"of the input at bin {signal}")

    # harmonics fold back about the Nyquist bin
    harmonics = {order: alias(order * signal, count) for order in (2, 3)}
    for order, folded in harmonics.items():
        if folded in (0, signal):
            raise ReadError(f"{waves.path}: harmonic {order} of bin {signal} falls on bin {folded}")

    spurs = power[1:count // 2 + 1].copy()
    spurs[signal - 1] = 0
    spur = int(np.argmax(spurs)) + 1

    figures = Figures(
        signal_bin=signal,
        sfdr_db=decibels(ratio(power[signal], power[spur])),
        hd2_db=decibels(power[harmonics[2]] / power[signal]),
        hd3_db=decibels(power[harmonics[3]] / power[signal]),
        sndr_db=decibels(ratio(power[signal], np.sum(spurs))),
        spur_bin=spur,
        delay_slope_ps_per_v=sampling_slope(waves, record, signal),
        idd_ua=supply_current(waves, record.start, record.stop),
    )

    # a spur of exactly zero or a degenerate fit leaves no figure to judge
    for name, value in vars(figures).items():
        if not np.isfinite(value):
            raise ReadError(f"{waves.path}: {name} is not finite")
    return figures, record


def report(figures, record):
    return [
        f"{len(record.outputs)} samples from {record.instants[0] * 1e9:.3f} ns, "
        f"period {record.period * 1e9:.4f} ns, signal bin {figures.signal_bin}",
        f"sfdr_db = {figures.sfdr_db:.3f}",
        f"hd2_db = {figures.hd2_db:.3f}",
        f"hd3_db = {figures.hd3_db:.3f}",
        f"sndr_db = {figures.sndr_db:.3f}",
        f"spur_bin = {figures.spur_bin}",
        f"delay_slope_ps_per_v = {figures.delay_slope_ps_per_v:.4f}",
        f"idd_ua = {figures.idd_ua:.3f}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ottswitchsizer fft",
                                     description="Print the distortion and supply current of a dynamic bench run.")
    parser.add_argument("run", help="run folder holding dynamic.dat, or the file itself")
    parser.add_argument("--warmup", type=int, default=WARMUP_CYCLES,
                        help=f"clock cycles before the sampled ones (default {WARMUP_CYCLES}, as in the bench)")
    args = parser.parse_args(argv)
    if args.warmup < 0:
        parser.error("--warmup must not be negative")

    run = Path(args.run)
    path = run / "dynamic.dat" if run.is_dir() else run
    try:
        figures, record = analyse(read_wrdata(path), args.warmup)
    except ReadError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("\n".join(report(figures, record)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
