#!/usr/bin/env python3
# Lookup in the gm/ID tables

import argparse
from pathlib import Path

import numpy as np


def load(device, corner="tt"):
    return np.genfromtxt(Path(__file__).parent / f"{device}_{corner}.csv", delimiter=",", comments="#")


def at_gm_id(table, length, gm_id):
    """Interpolate every column at one gm/ID on the falling branch of one length."""
    rows = table[np.isclose(table[:, 0], length)]

    # Skip the leakage floor, where short pfets show a false gm/ID peak
    rows = rows[rows[:, 2] >= 1e-9]
    rows = rows[np.argmax(rows[:, 3]):]
    order = np.argsort(rows[:, 3])
    return {name: float(np.interp(gm_id, rows[order, 3], rows[order, column]))
            for column, name in enumerate(["l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "cgg_per_um_ff", "vth"])}


def main():
    parser = argparse.ArgumentParser(description="width for a current at a gm/ID")
    parser.add_argument("device", choices=["nfet_01v8", "pfet_01v8"])
    parser.add_argument("length", type=float)
    parser.add_argument("gm_id", type=float)
    parser.add_argument("current", type=float, nargs="?", default=1e-6)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    point = at_gm_id(load(args.device, args.corner), args.length, args.gm_id)
    width = args.current / point["id_per_um"]
    print(f"{args.device} L={args.length} gm/ID={args.gm_id}: VGS={point['vgs']:.3f} V, ID/W={point['id_per_um']:.3g} A/um, "
          f"gm/gds={point['gm_gds']:.1f}, W={width:.3g} um for {args.current:.3g} A, Cgg={point['cgg_per_um_ff'] * width:.3g} fF")


if __name__ == "__main__":
    main()
