# Kit models and ngspice runs for tests

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from ottswitchsizer import kit as kitmodule

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bsw_fast.limits.toml"


def corner(name):
    return kitmodule.corner(name, LIMITS)


def corner_header(name):
    """Model includes, temperature and supply of one corner, in the order that signoff writes them."""
    return kitmodule.corner_header(name, LIMITS)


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
