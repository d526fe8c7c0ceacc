"""The statistical eye at each CTLE code with the lane's tap, which only subtracts
h1, beside a tap that could take either sign, from committed block data."""
import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.blocks import BlockData  # noqa: E402
from model.search import DELAY_CODE, codes_for  # noqa: E402
from model.stateye import statistical_eye  # noqa: E402

CASES = ROOT / "tests" / "cases"


def h1_at(blocks, codes):
    """Main cursor and h1 of the pulse at the data sample of the codes, in volts."""
    instant = blocks.sampling_instant("ckd", codes.pi_data)
    cursors = np.interp(instant + blocks.ui * np.arange(-64, 64), blocks.pulse_time,
                        blocks.pulse(codes.ctle, codes.dly), left=0, right=0)
    main = int(np.argmax(cursors))
    return cursors[main], cursors[main + 1]


def negative_tap(blocks):
    """The same blocks with the tap adding h1 where the lane's subtracts it."""
    return dataclasses.replace(blocks, tap_amplitude=-np.asarray(blocks.tap_amplitude))


def best_negative(blocks, codes):
    """Tap code and eye height in mV of the tallest eye with the tap's sign reversed."""
    reversed_tap = negative_tap(blocks)
    heights = [statistical_eye(reversed_tap, dataclasses.replace(codes, tap=tap))["height_mv"]
               for tap in range(len(blocks.tap_amplitude))]
    return int(np.argmax(heights)), max(heights)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append")
    parser.add_argument("--cases", type=Path, default=CASES)
    args = parser.parse_args()
    print("| corner | channel | CTLE | main, mV | h1, mV | tap | eye, mV | eye, UI "
          "| reversed tap | its eye, mV |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for corner in args.corner or ("ss",):
        for channel in ("long", "short"):
            blocks = BlockData.load(args.cases / f"blocks_{corner}_{channel}.npz")
            for ctle in range(4):
                codes, eye = codes_for(blocks, ctle, DELAY_CODE)
                main_cursor, h1 = h1_at(blocks, codes)
                tap, height = best_negative(blocks, codes)
                print(f"| {corner} | {channel} | {ctle} | {main_cursor * 1e3:.1f} | {h1 * 1e3:+.2f} "
                      f"| {codes.tap} | {eye['height_mv']:.1f} | {eye['width_ui']:.3f} "
                      f"| {tap} | {height:.1f} |")


if __name__ == "__main__":
    main()
