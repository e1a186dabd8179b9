#!/usr/bin/env python3
# Trim figures of the bank bench

import os
import sys
from pathlib import Path

import numpy as np

MOTIONAL_F = 6e-15
SHUNT_F = 2e-12
CODES = 128
SELECTS = 4
COLUMNS = ["sel", "code", "cl_pf", "pull_ppm"]


class BankError(Exception):
    pass


def pulling_ppm(load_pf):
    """Series-resonance pulling of the crystal by its load, in ppm."""
    return 1e6 * MOTIONAL_F / (2 * (SHUNT_F + 1e-12 * np.asarray(load_pf, dtype=float)))


def read_table(path):
    """CL and pulling of the bench's wrdata table as arrays indexed [sel, code], checked row by row."""
    path = Path(path)
    if not path.exists():
        raise BankError(f"{path} is missing")
    with path.open() as handle:
        header = handle.readline().split()
    if header != COLUMNS:
        raise BankError(f"{path} has the columns {header}, expected {COLUMNS}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BankError(f"{path} is not a table of numbers: {error}") from None
    rows = SELECTS * CODES
    if data.shape != (rows, len(COLUMNS)):
        raise BankError(f"{path} has {data.shape[0]} rows of {data.shape[1]} columns, "
                        f"expected {rows} rows of {len(COLUMNS)}")
    select, code, load, pulling = data.T
    if not (np.array_equal(select, np.repeat(np.arange(SELECTS), CODES))
            and np.array_equal(code, np.tile(np.arange(CODES), SELECTS))):
        raise BankError(f"{path} does not list the codes 0 to {CODES - 1} at the selects 0 to {SELECTS - 1} in order")
    if not np.all(np.isfinite(data)) or np.any(load <= 0):
        raise BankError(f"{path} holds a non-finite value or a CL that is not positive")
    load = load.reshape(SELECTS, CODES)
    pulling = pulling.reshape(SELECTS, CODES)

    # Refuse a repeated CL, which is what a failed point leaves behind
    if np.any(np.diff(load, axis=1) == 0):
        raise BankError(f"{path} repeats a CL between adjacent codes, so a point did not run")
    if not np.allclose(pulling, pulling_ppm(load), rtol=0, atol=1e-3):
        raise BankError(f"{path} has a pulling column that does not follow its CL column")
    return load, pulling


def trim_figures(load_pf):
    """Largest step, wrong-sign steps, and pulling either side of the mid code of one select, in ppm."""
    pulling = pulling_ppm(load_pf)
    steps = np.diff(pulling)
    middle = CODES // 2
    return {"step_ppm": float(np.abs(steps).max()),
            "reversals": int(np.count_nonzero(steps > 0)),
            "up_ppm": float(pulling[0] - pulling[middle]),
            "down_ppm": float(pulling[middle] - pulling[-1])}


def select_figures(load_pf):
    """Least overlap of adjacent selects, steps within every select, and the top CL.

    A higher select pulls lower, so the overlap of selects s and s + 1 is the pulling at
    code 0 of s + 1 above the pulling at code 127 of s."""
    load_pf = np.asarray(load_pf, dtype=float)
    if load_pf.shape != (SELECTS, CODES):
        raise BankError(f"the selects need a CL table of {SELECTS} by {CODES}, not {load_pf.shape}")
    pulling = pulling_ppm(load_pf)
    steps = np.diff(pulling, axis=1)
    overlaps = pulling[1:, 0] - pulling[:-1, -1]
    return {"overlap_ppm": float(overlaps.min()),
            "select_step_ppm": float(np.abs(steps).max()),
            "select_reversals": int(np.count_nonzero(steps > 0)),
            "cl_top_pf": float(load_pf[-1, -1])}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        load, pulling = read_table(Path(folder, "bank.txt"))
        figures = trim_figures(load[0])
        figures.update(select_figures(load))
    except BankError as error:
        sys.exit(f"bank.py: {error}")

    # Span of every select
    for select in range(SELECTS):
        steps = np.abs(np.diff(pulling[select]))
        print(f"select {select}: CL {load[select, 0]:.4f} to {load[select, -1]:.4f} pF, "
              f"pulling {pulling[select, 0]:.2f} to {pulling[select, -1]:.2f} ppm "
              f"({pulling[select, 0] - pulling[select, -1]:.2f} ppm), largest step {steps.max():.3f} ppm "
              f"from code {int(np.argmax(steps))}")
    for select in range(SELECTS - 1):
        print(f"selects {select} and {select + 1} overlap by {pulling[select + 1, 0] - pulling[select, -1]:.2f} ppm")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
