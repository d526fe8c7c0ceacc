import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model.blocks import BlockData  # noqa: E402
from model.stateye import statistical_eye  # noqa: E402
from model.train import TRACE_COLUMNS, train  # noqa: E402

CASES = ROOT / "tests" / "cases"
PLOTS = ROOT / "doc" / "plots"


def training_trace(corner, channel, out):
    blocks = BlockData.load(CASES / f"blocks_{corner}_{channel}.npz")
    result = train(blocks, seed=1, trace=True)
    rows = np.asarray(result.trace)
    column = {name: rows[:, k] for k, name in enumerate(TRACE_COLUMNS)}
    clocks = np.arange(len(rows))
    figure, axes = plt.subplots(3, 1, figsize=(6.0, 5.0), dpi=100, sharex=True)
    axes[0].plot(clocks, column["data"], label="data code", linewidth=0.8)
    axes[0].plot(clocks, column["edge"], label="edge code", linewidth=0.8)
    axes[0].set_ylabel("interpolator")
    axes[1].plot(clocks, column["ctle"], label="CTLE", linewidth=0.8)
    axes[1].plot(clocks, column["dly"], label="delay", linewidth=0.8)
    axes[1].plot(clocks, column["tap"], label="tap", linewidth=0.8)
    axes[1].set_ylabel("code")
    for name in ("de", "do", "ee", "eo"):
        axes[2].plot(clocks, column[name], label=f"threshold {name}", linewidth=0.8)
    axes[2].set_ylabel("threshold code")
    axes[2].set_xlabel("word clocks from reset")
    for axis in axes:
        axis.legend(fontsize=7, loc="upper right")
        axis.grid(alpha=0.3)
    axes[0].set_title(f"training from reset on the model, {corner}, {channel} channel "
                      f"({result.word_clocks} word clocks)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    print(f"{out}: trained in {result.word_clocks} word clocks")


def bathtub(corner, channel, out):
    blocks = BlockData.load(CASES / f"blocks_{corner}_{channel}.npz")
    result = train(blocks, seed=1)
    eye = statistical_eye(blocks, result.codes)
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    errors = np.clip(eye["ber"], 1e-30, 1.0)
    axes.semilogy(eye["offsets_ui"], errors, linewidth=1.0)
    axes.axhline(1e-12, color="k", linewidth=0.8, linestyle="--")
    axes.set_ylim(1e-30, 1.0)
    axes.set_xlabel("sampling offset from the data code's instant (UI)")
    axes.set_ylabel("bit error ratio")
    axes.set_title(f"bathtub, model, {corner}, {channel} channel, 0.7 mV rms noise, 300 fs rms jitter\n"
                   f"{eye['height_mv']:.1f} mV, {eye['width_ui']:.3f} UI at 1e-12, codes trained "
                   "by the logic on the model", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"{out}: {eye['height_mv']:.1f} mV, {eye['width_ui']:.3f} UI at 1e-12, codes trained")


def main():
    parser = argparse.ArgumentParser(description="training trace and bathtub from tests/cases")
    parser.add_argument("--out", type=Path, default=PLOTS)
    parser.add_argument("--bathtub-only", action="store_true")
    args = parser.parse_args()
    if not args.bathtub_only:
        training_trace("tt", "long", args.out / "training_trace_tt_long.png")
    bathtub("ss", "long", args.out / "bathtub_ss_long.png")


if __name__ == "__main__":
    main()
