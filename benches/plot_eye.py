import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rxlane import measure, spice  # noqa: E402

# column order of lane.txt, as benches/lane.py writes it
VECTORS = ["sep", "sen", "sop", "son", "ckd", "ckdb", "cks0", "clk_1g5",
           "qde3", "qde2", "qde1", "qde0", "qdo3", "qdo2", "qdo1", "qdo0", "idd"]


def main():
    parser = argparse.ArgumentParser(description="summer eye of a lane run")
    parser.add_argument("run", type=Path, help="the lane run's lane folder, holding lane.txt")
    parser.add_argument("out", type=Path)
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--skip", type=float, default=5e-9, help="settling time left out (s)")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    time, columns = spice.wrdata_columns(args.run / "lane.txt", len(VECTORS))
    waves = dict(zip(VECTORS, columns))
    ui = 1 / 12e9
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for plus, minus, clock, colour in (("sep", "sen", "ckd", "tab:blue"),
                                       ("sop", "son", "ckdb", "tab:red")):
        diff = waves[plus] - waves[minus]
        edges = measure.crossings(time, waves[clock], args.vdd / 2, rising=True)
        edges = edges[(edges > args.skip) & (edges + ui < time[-1])]
        offsets = np.linspace(-ui, ui, 201)
        for edge in edges:
            axes.plot(offsets / ui, 1e3 * np.interp(edge + offsets, time, diff),
                      color=colour, alpha=0.15, linewidth=0.7)
    axes.axvline(0, color="k", linewidth=0.8)
    axes.set_xlabel("time from the slicer clock edge (UI)")
    axes.set_ylabel("summer output (mV, differential)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
