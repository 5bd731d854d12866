"""Specification reader."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
KINDS = ("binding", "stretch")
TRACK_LEVELS = ("high", "low")

# Scale from a key's unit suffix to SI. Temperatures stay in degrees C.
KEY_UNITS = {
    "v": 1.0,
    "c": 1.0,
    "msps": 1e6,
    "ns": 1e-9,
    "ohm": 1.0,
    "pf": 1e-12,
    "mhz": 1e6,
}

# Printed unit of a figure, from its name's suffix, and its scale to SI.
# A decibel figure keeps its value, and a percentage becomes a fraction.
FIGURE_UNITS = {
    "db": ("dB", 1.0),
    "pct": ("%", 1e-2),
    "ps": ("ps", 1e-12),
    "ns": ("ns", 1e-9),
    "us": ("us", 1e-6),
    "v": ("V", 1.0),
    "mv": ("mV", 1e-3),
    "uv": ("uV", 1e-6),
    "ma": ("mA", 1e-3),
    "ua": ("uA", 1e-6),
    "na": ("nA", 1e-9),
    "ohm": ("ohm", 1.0),
    "pf": ("pF", 1e-12),
    "ff": ("fF", 1e-15),
    "mhz": ("MHz", 1e6),
    "um2": ("um2", 1e-12),
}

SECTIONS = {
    "supply": ("vdd_v", "vdd_min_v", "vdd_max_v"),
    "temperature": ("nominal_c", "min_c", "max_c"),
    "process": ("nominal", "swept"),
    "clock": ("sample_rate_msps", "track_ns", "track_level"),
    "input": ("min_v", "max_v", "common_v", "source_ohm"),
    "load": ("sample_cap_pf",),
    "stimulus": ("sine_mhz", "sine_cycles", "record_samples", "warmup_cycles"),
    "mismatch": ("signoff_samples", "datasheet_samples"),
}
ROW_KEYS = ("name", "figure", "min", "max", "unit", "kind", "mismatch", "about")
TOP_KEYS = ("name", "row", *SECTIONS)

NAME_PATTERN = re.compile(r"^[a-z][a-z0-9_]*$")
FIGURE_PATTERN = re.compile(r"^[a-z][a-z0-9_]*\.[a-z][a-z0-9_]*$")


class SpecError(Exception):
    """A specification file that can't be used, with the key at fault."""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str
    kind: str
    mismatch: bool = False
    about: str = ""

    @property
    def binding(self):
        return self.kind == "binding"

    @property
    def scale(self):
        return FIGURE_UNITS[self.figure.rsplit("_", 1)[1]][1]

    def holds(self, value):
        if not math.isfinite(value):
            return False
        if self.min is not None and value < self.min:
            return False
        if self.max is not None and value > self.max:
            return False
        return True

    def limit_text(self):
        parts = []
        if self.min is not None:
            parts.append(f">= {self.min:g} {self.unit}")
        if self.max is not None:
            parts.append(f"<= {self.max:g} {self.unit}")
        return ", ".join(parts)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp_c: float


@dataclass(frozen=True)
class Spec:
    name: str
    vdd: float
    vdd_min: float
    vdd_max: float
    temp_nominal_c: float
    temp_min_c: float
    temp_max_c: float
    process_nominal: str
    swept_processes: tuple[str, ...]
    sample_rate: float
    track_time: float
    track_level: str
    input_min: float
    input_max: float
    input_common: float
    source_resistance: float
    sample_cap: float
    sine_frequency: float
    sine_cycles: int
    record_samples: int
    warmup_cycles: int
    mismatch_signoff_samples: int
    mismatch_datasheet_samples: int
    rows: tuple[Row, ...]

    @property
    def period(self):
        return 1.0 / self.sample_rate

    @property
    def hold_time(self):
        return self.period - self.track_time

    @property
    def input_span(self):
        return self.input_max - self.input_min

    @property
    def input_amplitude(self):
        return self.input_span / 2.0

    def corners(self):
        corners = [Corner(self.process_nominal, self.process_nominal,
                          self.vdd, self.temp_nominal_c)]
        for process in self.swept_processes:
            for vdd in (self.vdd_min, self.vdd_max):
                for temp in (self.temp_min_c, self.temp_max_c):
                    name = f"{process}_{_volt_tag(vdd)}_{_temp_tag(temp)}"
                    corners.append(Corner(name, process, vdd, temp))
        return tuple(corners)

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise KeyError(name)


def _volt_tag(volts):
    return f"{volts:.2f}".replace(".", "v")


def _temp_tag(celsius):
    text = f"{celsius:g}"
    return "m" + text[1:] if text.startswith("-") else text


class _Table:
    """One TOML table, read key by key with the key's full name kept for errors."""

    def __init__(self, data, prefix, known):
        self.data = data
        self.prefix = prefix
        self.known = known
        self._reject_unknown()

    def path(self, key):
        return f"{self.prefix}.{key}" if self.prefix else key

    def fail(self, key, message):
        raise SpecError(f"{self.path(key)}: {message}")

    def _reject_unknown(self):
        stems = {}
        for key in self.known:
            stem, _, suffix = key.rpartition("_")
            if stem and suffix in KEY_UNITS:
                stems[stem] = key
        for key in self.data:
            if key in self.known:
                continue
            stem = key.rpartition("_")[0]
            if stem in stems:
                self.fail(key, f"wrong unit, give {self.path(stems[stem])}")
            self.fail(key, "unknown key")

    def get(self, key, default=None, required=True):
        if key not in self.data:
            if required:
                self.fail(key, "missing")
            return default
        return self.data[key]

    def number(self, key, required=True):
        value = self.get(key, required=required)
        if value is None and not required:
            return None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(key, f"expected a number, got {value!r}")
        if not math.isfinite(value):
            self.fail(key, f"expected a finite number, got {value!r}")
        return float(value)

    def si(self, key):
        return self.number(key) * KEY_UNITS[key.rpartition("_")[2]]

    def count(self, key, least):
        value = self.get(key)
        if isinstance(value, bool) or not isinstance(value, int):
            self.fail(key, f"expected a whole number, got {value!r}")
        if value < least:
            self.fail(key, f"{value} is below {least}")
        return value

    def text(self, key, choices=None, required=True, default=""):
        value = self.get(key, default=default, required=required)
        if not isinstance(value, str):
            self.fail(key, f"expected a string, got {value!r}")
        if choices is not None and value not in choices:
            self.fail(key, f"{value!r} is not one of {', '.join(choices)}")
        return value


def _section(data, name):
    if name not in data:
        raise SpecError(f"{name}: missing")
    table = data[name]
    if not isinstance(table, dict):
        raise SpecError(f"{name}: expected a table, got {table!r}")
    return _Table(table, name, SECTIONS[name])


def _read_row(data, index):
    if not isinstance(data, dict):
        raise SpecError(f"row[{index}]: expected a table, got {data!r}")
    name = data.get("name")
    prefix = f"row.{name}" if isinstance(name, str) else f"row[{index}]"
    table = _Table(data, prefix, ROW_KEYS)

    name = table.text("name")
    if not NAME_PATTERN.match(name):
        table.fail("name", f"{name!r} is not a lower-case identifier")
    figure = table.text("figure")
    if not FIGURE_PATTERN.match(figure):
        table.fail("figure", f"{figure!r} is not BENCH.FIGURE")
    suffix = figure.rpartition("_")[2]
    if "_" not in figure or suffix not in FIGURE_UNITS:
        table.fail("figure", f"{figure!r} does not end in a known unit suffix")

    unit = table.text("unit")
    expected = FIGURE_UNITS[suffix][0]
    if unit != expected:
        table.fail("unit", f"{unit!r} does not match the figure's suffix _{suffix} ({expected})")

    low = table.number("min", required=False)
    high = table.number("max", required=False)
    if low is None and high is None:
        table.fail("min", "missing, a row needs min or max")
    if low is not None and high is not None and low > high:
        table.fail("min", f"{low:g} is above {table.path('max')} {high:g}")

    kind = table.text("kind", KINDS)
    mismatch = table.get("mismatch", default=False, required=False)
    if not isinstance(mismatch, bool):
        table.fail("mismatch", f"expected true or false, got {mismatch!r}")
    about = table.text("about", required=False)
    return Row(name, figure, low, high, unit, kind, mismatch, about)


def _parse(text, source):
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        # Quote the offending line, because the parser names only its number
        message = str(error)
        found = re.search(r"line (\d+)", message)
        if found:
            lines = text.splitlines()
            number = int(found.group(1))
            if 1 <= number <= len(lines):
                message += f": {lines[number - 1].strip()}"
        raise SpecError(f"{source}: {message}") from None


def parse(text, source="<spec>"):
    data = _parse(text, source)
    top = _Table(data, "", TOP_KEYS)
    name = top.text("name")

    # Supply and temperature
    supply = _section(data, "supply")
    vdd = supply.si("vdd_v")
    vdd_min = supply.si("vdd_min_v")
    vdd_max = supply.si("vdd_max_v")
    if vdd_min <= 0:
        supply.fail("vdd_min_v", f"{vdd_min:g} V is not above 0 V")
    if vdd_min > vdd:
        supply.fail("vdd_min_v", f"{vdd_min:g} V is above supply.vdd_v {vdd:g} V")
    if vdd_max < vdd:
        supply.fail("vdd_max_v", f"{vdd_max:g} V is below supply.vdd_v {vdd:g} V")

    temperature = _section(data, "temperature")
    temp_nominal = temperature.si("nominal_c")
    temp_min = temperature.si("min_c")
    temp_max = temperature.si("max_c")
    if temp_min < -273.15:
        temperature.fail("min_c", f"{temp_min:g} C is below absolute zero")
    if temp_min > temp_nominal:
        temperature.fail("min_c", f"{temp_min:g} C is above temperature.nominal_c {temp_nominal:g} C")
    if temp_max < temp_nominal:
        temperature.fail("max_c", f"{temp_max:g} C is below temperature.nominal_c {temp_nominal:g} C")

    # Process corners
    process = _section(data, "process")
    process_nominal = process.text("nominal", PROCESSES)
    swept = process.get("swept")
    if not isinstance(swept, list) or not swept:
        process.fail("swept", f"expected a list of processes, got {swept!r}")
    for item in swept:
        if item not in PROCESSES:
            process.fail("swept", f"{item!r} is not one of {', '.join(PROCESSES)}")
    if len(set(swept)) != len(swept):
        process.fail("swept", "a process is listed twice")

    # Clock
    clock = _section(data, "clock")
    sample_rate = clock.si("sample_rate_msps")
    if sample_rate <= 0:
        clock.fail("sample_rate_msps", f"{sample_rate / 1e6:g} MS/s is not above 0")
    period = 1.0 / sample_rate
    track_time = clock.si("track_ns")
    if track_time <= 0:
        clock.fail("track_ns", f"{track_time * 1e9:g} ns is not above 0")
    if track_time >= period:
        clock.fail("track_ns", f"{track_time * 1e9:g} ns leaves no hold phase "
                               f"in the {period * 1e9:g} ns clock period")
    track_level = clock.text("track_level", TRACK_LEVELS)

    # Input range and source
    source = _section(data, "input")
    input_min = source.si("min_v")
    input_max = source.si("max_v")
    input_common = source.si("common_v")
    if input_min < 0:
        source.fail("min_v", f"{input_min:g} V is below 0 V")
    if input_min >= input_max:
        source.fail("min_v", f"{input_min:g} V is not below input.max_v {input_max:g} V")
    if input_max > vdd_min:
        source.fail("max_v", f"{input_max:g} V is above supply.vdd_min_v {vdd_min:g} V")
    if not input_min < input_common < input_max:
        source.fail("common_v", f"{input_common:g} V is not inside "
                                f"{input_min:g} V to {input_max:g} V")
    source_resistance = source.si("source_ohm")
    if source_resistance <= 0:
        source.fail("source_ohm", f"{source_resistance:g} ohm is not above 0")

    load = _section(data, "load")
    sample_cap = load.si("sample_cap_pf")
    if sample_cap <= 0:
        load.fail("sample_cap_pf", f"{sample_cap * 1e12:g} pF is not above 0")

    # Coherent sine record
    stimulus = _section(data, "stimulus")
    sine_frequency = stimulus.si("sine_mhz")
    sine_cycles = stimulus.count("sine_cycles", 1)
    record_samples = stimulus.count("record_samples", 2)
    if 2 * sine_cycles >= record_samples:
        stimulus.fail("sine_cycles", f"{sine_cycles} cycles in {record_samples} samples "
                                     "is not below half the sampling rate")
    if math.gcd(sine_cycles, record_samples) != 1:
        stimulus.fail("sine_cycles", f"{sine_cycles} and {record_samples} samples share a "
                                     "factor, so samples repeat phases")
    coherent = sample_rate * sine_cycles / record_samples
    if not math.isclose(sine_frequency, coherent, rel_tol=1e-9):
        stimulus.fail("sine_mhz", f"{sine_frequency / 1e6:g} MHz is not {sine_cycles} cycles in "
                                  f"{record_samples} samples ({coherent / 1e6:g} MHz)")
    warmup_cycles = stimulus.count("warmup_cycles", 0)

    mismatch = _section(data, "mismatch")
    signoff_samples = mismatch.count("signoff_samples", 1)
    datasheet_samples = mismatch.count("datasheet_samples", 1)

    # Rows
    rows_data = top.get("row")
    if not isinstance(rows_data, list) or not rows_data:
        top.fail("row", "expected one or more [[row]] tables")
    rows = tuple(_read_row(item, index) for index, item in enumerate(rows_data))
    seen = set()
    for row in rows:
        if row.name in seen:
            raise SpecError(f"row.{row.name}.name: listed twice")
        seen.add(row.name)

    return Spec(
        name=name,
        vdd=vdd,
        vdd_min=vdd_min,
        vdd_max=vdd_max,
        temp_nominal_c=temp_nominal,
        temp_min_c=temp_min,
        temp_max_c=temp_max,
        process_nominal=process_nominal,
        swept_processes=tuple(swept),
        sample_rate=sample_rate,
        track_time=track_time,
        track_level=track_level,
        input_min=input_min,
        input_max=input_max,
        input_common=input_common,
        source_resistance=source_resistance,
        sample_cap=sample_cap,
        sine_frequency=sine_frequency,
        sine_cycles=sine_cycles,
        record_samples=record_samples,
        warmup_cycles=warmup_cycles,
        mismatch_signoff_samples=signoff_samples,
        mismatch_datasheet_samples=datasheet_samples,
        rows=rows,
    )


def load(path):
    try:
        with open(path, "rb") as handle:
            raw = handle.read()
    except OSError as error:
        raise SpecError(f"{path}: {error.strerror}") from None
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        raise SpecError(f"{path}: not UTF-8 ({error.reason})") from None
    return parse(text, str(path))


def summary(spec):
    lines = [
        f"specification  {spec.name}",
        f"supply         {spec.vdd:g} V, {spec.vdd_min:g} V to {spec.vdd_max:g} V",
        f"temperature    {spec.temp_nominal_c:g} C, {spec.temp_min_c:g} C to {spec.temp_max_c:g} C",
        f"corners        {len(spec.corners())} ({spec.process_nominal} nominal, "
        f"{' '.join(spec.swept_processes)} at the extremes)",
        f"clock          {spec.sample_rate / 1e6:g} MS/s, period {spec.period * 1e9:g} ns, "
        f"track {spec.track_time * 1e9:g} ns while clk is {spec.track_level}",
        f"input          {spec.input_min:g} V to {spec.input_max:g} V about "
        f"{spec.input_common:g} V, {spec.source_resistance:g} ohm source",
        f"sampling cap   {spec.sample_cap * 1e12:g} pF",
        f"sine           {spec.sine_frequency / 1e6:g} MHz ({spec.sine_cycles} cycles in "
        f"{spec.record_samples} samples), {spec.warmup_cycles} warm-up cycles",
        f"mismatch       {spec.mismatch_signoff_samples} samples at sign-off, "
        f"{spec.mismatch_datasheet_samples} for the datasheet",
        "",
    ]
    width = max(len(row.name) for row in spec.rows)
    figure_width = max(len(row.figure) for row in spec.rows)
    limit_width = max(len(row.limit_text()) for row in spec.rows)
    lines.append(f"{'row':<{width}}  {'figure':<{figure_width}}  {'limit':<{limit_width}}  kind")
    for row in spec.rows:
        kind = row.kind + (", mismatch" if row.mismatch else "")
        lines.append(f"{row.name:<{width}}  {row.figure:<{figure_width}}  "
                     f"{row.limit_text():<{limit_width}}  {kind}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ottswitchsizer spec",
                                     description="Read a specification and print it.")
    parser.add_argument("file", help="specification TOML file")
    args = parser.parse_args(argv)

    try:
        spec = load(args.file)
    except SpecError as error:
        print(f"ottswitchsizer spec: {error}", file=sys.stderr)
        return 2
    print(summary(spec))
    return 0
