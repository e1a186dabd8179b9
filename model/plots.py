#!/usr/bin/env python3
# Datasheet curves from a run of the model and drive benches

import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import crystal, tables  # noqa: E402

CORNERS = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.62 V, -40 C", "ss_hot": "ss, 1.62 V, 85 C",
           "ff_hot": "ff, 1.98 V, 85 C"}
TEMPERATURES = {"tt": 27, "ss_cold": -40, "ss_hot": 85, "ff_hot": 85}


def trim_curve(spec, output, run):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    series = crystal.series_hz()
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    codes = np.arange(tables.CODES)

    # Draw every select of every corner, one colour a corner
    for (corner, label), colour in zip(CORNERS.items(), colours):
        load = tables.read_bank(spec / "model" / corner / "bank.txt")
        for select in range(tables.SELECTS):
            pulling = 1e6 * (crystal.loaded_hz(load[select]) / series - 1)
            axis.plot(codes + tables.CODES * select, pulling, color=colour, linewidth=1.0,
                      label=label if select == 0 else None)

    # Mark the nominal crystal of each specified load
    for load_pf in (6, 8, 10, 12):
        level = 1e6 * (crystal.loaded_hz(1e-12 * load_pf) / series - 1)
        axis.axhline(level, color="0.5", linestyle="--", linewidth=0.8)
        axis.text(4, level + 2, f"{load_pf} pF crystal", fontsize=7, color="0.3")
    axis.set_xticks([tables.CODES * select + 64 for select in range(tables.SELECTS)],
                    [f"SEL = {select}" for select in range(tables.SELECTS)])
    axis.set_xlabel("TRIM code 0 to 127 within each select")
    axis.set_ylabel("ppm above series resonance")
    axis.set_title(f"Frequency against select and code (model from the bank sweep, {run})", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def amplitude_corners(values, output, run):
    rows = [row for row in csv.DictReader(open(values)) if row["row"] == "amplitude"]
    if not rows:
        sys.exit(f"plots.py: {values} holds no amplitude row")
    names = list(CORNERS)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for code, marker, shift in (("0", "o", -0.08), ("127", "s", 0.08)):
        setting = "SEL = 0, code 0" if code == "0" else "SEL = 3, code 127"
        points = {row["where"].split()[0]: float(row["value"]) for row in rows if row["where"].endswith(f"code={code}")}
        if set(points) != set(names):
            sys.exit(f"plots.py: {values} lacks the amplitude at code {code} at some corner")
        axis.scatter([index + shift for index in range(len(names))], [points[name] for name in names],
                     marker=marker, label=setting)
    axis.set_xticks(range(len(names)), [f"{name}\n{TEMPERATURES[name]} C" for name in names])
    axis.axhline(0.3, color="0.5", linestyle="--", linewidth=1)
    axis.axhline(0.6, color="0.5", linestyle="--", linewidth=1)
    axis.set_ylim(0.25, 0.65)
    axis.set_ylabel("XIN amplitude (V peak)")
    axis.set_title(f"Steady amplitude (drive bench, extracted core, {run})", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def startup(spec, output, run):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, label in CORNERS.items():
        data = np.loadtxt(spec / "model" / corner / "startup.txt", ndmin=2)
        axis.semilogy(1e3 * data[:, 0], data[:, 1], label=label, linewidth=1.2)
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("XIN amplitude (V peak)")
    axis.set_title(f"Start-up envelope from 1 uV to 90 % (model, SEL = 3, code 127, {run})", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plots.py SPEC_FOLDER OUTPUT_FOLDER RUN_NAME (SPEC_FOLDER holds BENCH/CORNER runs and values.csv)")
    spec, output, run = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    try:
        trim_curve(spec, output / "trim_curve.png", run)
        amplitude_corners(spec / "values.csv", output / "amplitude_corners.png", run)
        startup(spec, output / "startup.png", run)
    except (OSError, ValueError, tables.TableError) as error:
        sys.exit(f"plots.py: {error}")


if __name__ == "__main__":
    main()
