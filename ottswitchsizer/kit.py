"""Kit corners and ngspice runs"""

import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bsw_fast.limits.toml"
TIMEOUT_S = 900


class KitError(Exception):
    """A corner, a kit file or an ngspice run is not usable."""


def corners(limits=LIMITS):
    try:
        entries = tomllib.loads(Path(limits).read_text())["corner"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise KitError(f"{limits}: no corner table ({error})") from None
    return {entry["name"]: entry for entry in entries}


def corner(name, limits=LIMITS):
    table = corners(limits)
    if name not in table:
        raise KitError(f"unknown corner '{name}'; the specification's corners are {', '.join(table)}")
    return table[name]


def corner_header(name, limits=LIMITS):
    """Model includes, temperature and supply of one corner, in the order that signoff writes them."""
    entry = corner(name, limits)
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"
    if not combined.is_dir():
        raise KitError(f"no kit models at {combined}")
    process = entry["process"]
    res, cap = entry.get("res", "nom"), entry.get("cap", "nom")
    rescap = "res_typical__cap_typical" if (res, cap) == ("nom", "nom") else f"res_{res}__cap_{cap}"
    lines = [f".param {key}=1" for key in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0"]
    includes = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
                f"continuous/parameters_cap_{cap}.spice"]
    includes += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    includes += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    for include in includes:
        path = combined / include
        if not path.is_file():
            raise KitError(f"kit file {path} is missing")
        lines.append(f".include {path}")
    lines += [f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    return "\n".join(lines), entry


def write_deck(path, title, corner_name, body, includes=(), limits=LIMITS):
    """A deck with the corner's models, the given includes and body, and the supply repeated last."""
    header, entry = corner_header(corner_name, limits)
    text = [title, header] + [f".include {include}" for include in includes]
    # Repeat the supply after the body, because a later .param of the body's own would win
    text += [body.rstrip(), f".param vdd={entry['vdd']}", ".end", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))
    return entry


def run_ngspice(deck, timeout=TIMEOUT_S):
    """Run a deck in its own folder on one thread; return ngspice's output."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise KitError("ngspice is not on PATH")
    deck = Path(deck)

    # Read the kit's models in HSPICE compatibility, as the sign-off runs do; without it the fast models
    # fail their parameter check at 125 C
    (deck.parent / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(deck.parent), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=deck.parent, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise KitError(f"{deck}: ngspice ran past {timeout} s") from None
    output = result.stdout + result.stderr
    (deck.parent / f"{deck.stem}.log").write_text(output)
    if result.returncode != 0:
        raise KitError(f"{deck}: ngspice exited {result.returncode}: {output[-1500:]}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "failed" in lowered and "measure" in lowered:
            raise KitError(f"{deck}: ngspice reported '{line.strip()}'")
    return output


def read_columns(path):
    """Columns of a wrdata or wrs file with a header line, by lower-case name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise KitError(f"{path}: {error}") from None
    if not lines:
        raise KitError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    try:
        values = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise KitError(f"{path}: {error}") from None
    if values.ndim != 2 or values.shape[0] < 1 or values.shape[1] != len(names):
        raise KitError(f"{path}: the columns do not match the header")
    return {name: values[:, index] for index, name in enumerate(names)}
