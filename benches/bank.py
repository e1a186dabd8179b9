#!/usr/bin/env python3
# Trim figures of the bank bench

import os
import sys
from pathlib import Path

import numpy as np

MOTIONAL_F = 6e-15
SHUNT_F = 2e-12
CODES = 128


class BankError(Exception):
    pass


def pulling_ppm(load_pf):
    """Series-resonance pulling of the crystal by its load, in ppm."""
    return 1e6 * MOTIONAL_F / (2 * (SHUNT_F + 1e-12 * np.asarray(load_pf, dtype=float)))


def read_table(path):
    """Code, CL and pulling columns of the bench's wrdata table, checked row by row."""
    path = Path(path)
    if not path.exists():
        raise BankError(f"{path} is missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BankError(f"{path} is not a table of numbers: {error}") from None
    if data.shape != (CODES, 3):
        raise BankError(f"{path} has {data.shape[0]} rows of {data.shape[1]} columns, expected {CODES} rows of 3")
    code, load, pulling = data.T
    if not np.array_equal(code, np.arange(CODES)):
        raise BankError(f"{path} does not list the codes 0 to {CODES - 1} in order")
    if not np.all(np.isfinite(data)) or np.any(load <= 0):
        raise BankError(f"{path} holds a non-finite value or a CL that is not positive")

    # Refuse a repeated CL, which is what a failed point leaves behind
    if np.any(np.diff(load) == 0):
        raise BankError(f"{path} repeats a CL between adjacent codes, so a point did not run")
    if not np.allclose(pulling, pulling_ppm(load), rtol=0, atol=1e-3):
        raise BankError(f"{path} has a pulling column that does not follow its CL column")
    return load, pulling


def trim_figures(load_pf):
    """Largest step, wrong-sign steps, and pulling either side of the mid code, in ppm."""
    pulling = pulling_ppm(load_pf)
    steps = np.diff(pulling)
    middle = CODES // 2
    return {"step_ppm": float(np.abs(steps).max()),
            "reversals": int(np.count_nonzero(steps > 0)),
            "up_ppm": float(pulling[0] - pulling[middle]),
            "down_ppm": float(pulling[middle] - pulling[-1])}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        load, _ = read_table(Path(folder, "bank.txt"))
    except BankError as error:
        sys.exit(f"bank.py: {error}")
    print(f"CL {load[0]:.4f} pF at code 0, {load[CODES // 2]:.4f} pF at code {CODES // 2}, "
          f"{load[-1]:.4f} pF at code {CODES - 1}")
    largest = int(np.argmax(np.abs(np.diff(pulling_ppm(load)))))
    print(f"largest step from code {largest} to {largest + 1}")
    for name, value in trim_figures(load).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
