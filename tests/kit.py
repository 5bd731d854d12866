# Kit models and ngspice runs for tests

import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bsw_fast.limits.toml"


def corner(name):
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    assert name in corners, f"no corner {name} in {LIMITS}"
    return corners[name]


def corner_header(name):
    """Model includes, temperature and supply of one corner, in the order that signoff writes them."""
    entry = corner(name)
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"
    assert combined.is_dir(), f"no kit models at {combined}"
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
        assert path.is_file(), f"kit file {path} is missing"
        lines.append(f".include {path}")
    lines += [f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    return "\n".join(lines), entry


def run_deck(deck, cell, corner_name, folder, data):
    """Run a deck with the kit models of a corner and the cell; return the written columns."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    header, entry = corner_header(corner_name)
    title, rest = Path(deck).read_text().split("\n", 1)
    folder.mkdir(parents=True, exist_ok=True)
    run = folder / Path(deck).name
    # Repeat the supply after the deck too, because a later .param of the deck's own would win
    body = rest.rstrip()
    if body.lower().endswith(".end"):
        body = body[:-4].rstrip()
    run.write_text(f"{title}\n{header}\n.include {cell}\n{body}\n.param vdd={entry['vdd']}\n.end\n")

    # Read the kit's models in HSPICE compatibility, as the sign-off runs do; without it the fast models
    # fail their parameter check at 125 C
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run([ngspice, "-b", run.name], cwd=folder, env=environment, capture_output=True, text=True,
                            timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    lines = (folder / data).read_text().splitlines()
    names = lines[0].split()
    values = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    assert values.shape[0] > 2 and values.shape[1] == len(names), f"{data} holds no waveforms"
    return {name.lower(): values[:, index] for index, name in enumerate(names)}, entry
