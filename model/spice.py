# ngspice runs of the model's command benches

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(Exception):
    pass


def environment(name):
    if name not in os.environ:
        raise SimulationError(f"{name} is not set; run this through signoff")
    return os.environ[name]


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def supply():
    return float(environment("SIGNOFF_VDD"))


def deck_head(title):
    """Title, the corner's models and cells from signoff, and the project's own subcircuits."""
    lines = [f"* {title}",
             f".include {environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}",
             f".include {ROOT / 'benches' / 'xtal.spice'}",
             f".include {ROOT / 'spice' / 'graxtal.spice'}",
             f".include {ROOT / 'benches' / 'forced.spice'}"]
    return "\n".join(lines) + "\n"


def run(name, deck, folder=None, outputs=()):
    """Run one deck in batch mode and fail on any error or missing output file."""
    folder = Path(folder or run_folder())
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    print(f"running {path.name}", flush=True)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line for line in log.splitlines()
                if re.search(r"\berror\b|\bfatal\b|aborted|timestep too small", line, re.I)
                and "no error" not in line.lower()]
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:3]) or f"exit status {result.returncode}"
        raise SimulationError(f"{name}: {detail} (see {folder / (name + '.log')})")
    for output in outputs:
        if not (folder / output).exists():
            raise SimulationError(f"{name}: {output} was not written (see {folder / (name + '.log')})")
    return log


def printed(log, name):
    """Value of a 'name = number' line that a deck printed."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if not found:
        raise SimulationError(f"the run printed no value of {name}")
    return float(found[-1])


def read_columns(path, count):
    """Value columns of a wrdata file with a shared scale (set wr_singlescale)."""
    path = Path(path)
    try:
        data = np.loadtxt(path, ndmin=2, skiprows=1)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path} can't be read: {error}") from None
    if data.shape[1] != count + 1 or data.shape[0] < 1 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {count + 1}, or a non-finite value")
    return data
