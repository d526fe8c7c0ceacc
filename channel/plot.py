import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from channel import channel, compare  # noqa: E402

OUTPUT = ROOT / "doc" / "plots" / "channel_loss.png"
COLOURS = {"short": "tab:blue", "long": "tab:red"}


def plot_loss(folder, output=OUTPUT):
    """SDD21 of both channels, scikit-rf model and ngspice macromodel, in one PNG."""
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    f_model = np.linspace(50e6, 20e9, 400)
    for name in channel.TARGET_LOSS_DB:
        model = 20 * np.log10(np.abs(channel.sdd21(name, f_model)))
        f_spice, spice_sdd21 = compare.simulate_sdd21(name, Path(folder) / name)
        axes.plot(f_model / 1e9, model, color=COLOURS[name], label=f"{name}, scikit-rf model")
        axes.plot(f_spice[::6] / 1e9, 20 * np.log10(np.abs(spice_sdd21[::6])), "o", markersize=3.5,
                  markerfacecolor="none", color=COLOURS[name], label=f"{name}, ngspice macromodel")
        axes.plot([channel.F_NYQUIST / 1e9], [-channel.TARGET_LOSS_DB[name]], "x", color="black")

    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_xlim(0, 20)
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100)
    plt.close(figure)
    return output


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", help="run folder for the ngspice output (default: a temporary one)")
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args()
    if args.folder:
        print(plot_loss(args.folder, args.output))
    else:
        with tempfile.TemporaryDirectory() as folder:
            print(plot_loss(folder, args.output))
