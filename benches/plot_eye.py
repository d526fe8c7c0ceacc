import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rxlane import corners, measure, spice  # noqa: E402
from rxlane.bench import LANE_VECTORS  # noqa: E402

UI = 1 / 12e9
SIDES = (("v(xlane.sep)", "v(xlane.sen)", "v(xlane.ckd)", "tab:blue"),
         ("v(xlane.sop)", "v(xlane.son)", "v(xlane.ckdb)", "tab:red"))


def read_run(folder):
    """Waveforms of one lane transient, from the lane.txt that benches/lane.py leaves."""
    path = Path(folder) / "lane.txt"
    if not path.is_file():
        raise spice.SimulationError(f"no lane.txt in {folder}")
    time, columns = spice.wrdata_columns(path, len(LANE_VECTORS))
    return time, dict(zip(LANE_VECTORS, columns))


def eye_traces(time, waves, vdd, skip, offsets):
    """(colour, array of traces in V) of each summer output, one trace a rising
    crossing of its slicer clock after skip, over the offsets from that crossing."""
    result = []
    for plus, minus, clock, colour in SIDES:
        difference = waves[plus] - waves[minus]
        edges = measure.crossings(time, waves[clock], vdd / 2, rising=True)
        edges = edges[(edges > skip) & (edges + offsets[-1] < time[-1])]
        if len(edges) == 0:
            raise measure.MeasurementError(f"no {clock} crossing after {skip * 1e9:g} ns")
        result.append((colour, np.array([np.interp(edge + offsets, time, difference)
                                         for edge in edges])))
    return result


def main():
    parser = argparse.ArgumentParser(description="summer eyes of a lane run")
    parser.add_argument("runs", type=Path, nargs="+",
                        help="lane transient folders holding lane.txt (lane or lane_0, lane_1)")
    parser.add_argument("out", type=Path)
    parser.add_argument("--corner", default="tt", help="for the supply, so for the clock threshold")
    parser.add_argument("--skip", type=float, default=5e-9, help="settling time left out (s)")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    vdd = corners.corner(args.corner)["vdd"]
    offsets = np.linspace(-UI, UI, 201)
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=80)
    try:
        for folder in args.runs:
            time, waves = read_run(folder)
            for colour, traces in eye_traces(time, waves, vdd, args.skip, offsets):
                for trace in traces:
                    axes.plot(offsets / UI, 1e3 * trace, color=colour, alpha=0.15, linewidth=0.7)
    except (spice.SimulationError, measure.MeasurementError) as failure:
        print(f"eye plot: {failure}", file=sys.stderr)
        return 1
    axes.axvline(0, color="k", linewidth=0.8)
    axes.set_xlabel("time from the slicer clock edge (UI)")
    axes.set_ylabel("summer output (mV, differential)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
