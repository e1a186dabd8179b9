#!/usr/bin/env python3
# Plot of XIN, XOUT and CLK from a top bench run

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).parent))
from measure import MeasureError, read_wrdata  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_top.py RUN_FOLDER OUTPUT.png")
    records = sorted(Path(sys.argv[1]).glob("**/top.txt"), key=lambda path: (path.parent.name != "tt", str(path)))
    if not records:
        sys.exit(f"plot_top.py: no top.txt under {sys.argv[1]}")
    try:
        table = read_wrdata(records[0], ["xin", "xout", "clk", "supply"])
    except MeasureError as error:
        sys.exit(f"plot_top.py: {error}")

    # Show the last 200 ns
    inside = table["time"] >= table["time"][-1] - 200e-9
    time = (table["time"][inside] - table["time"][inside][0]) * 1e9
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for name in ("xin", "xout", "clk"):
        axis.plot(time, table[name][inside], label=name.upper(), linewidth=1)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voltage (V)")
    axis.set_title(f"{records[0].parent.name}: XIN, XOUT and CLK at the end of the top bench")
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    print(f"wrote {sys.argv[2]} from {records[0]}")


if __name__ == "__main__":
    main()
