#!/usr/bin/env python3
"""Training from reset with one slicer's raw offset and no other, logic on the model.

Every slicer, both signs and each offset given, at tt, ss and ff on both
channels of the committed block data (tests/cases), with no register write: the
lane must end trained with no failure flag, trim_sat clear and every trim within
one step of its best code. The table goes to standard output and, with --doc, to
a file that says it was generated here.
"""
import argparse
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

SLICERS = ("de", "do", "ee", "eo")
CORNERS = ("tt", "ss", "ff")
CHANNELS = ("long", "short")
CHANNEL_DB = {"long": 16, "short": 5}
OFFSETS_MV = (45.0, 114.0)          # the largest path offset of the mismatch run is 114 mV


class SweepError(RuntimeError):
    pass


def best_code(threshold_volts, offset_mv):
    """Threshold code whose trip point best cancels a raw offset of offset_mv."""
    table = np.asarray(threshold_volts, dtype=float)
    if table.shape != (127,) or not np.all(np.isfinite(table)):
        raise SweepError(f"a threshold table needs 127 finite values, not {table.shape}")
    return int(np.argmin(np.abs(table + offset_mv * 1e-3))) - 63


def verdict(trained, flags, trims, best, trim_sat):
    """Reasons a finished training does not meet the case; empty when it does."""
    missing = [name for name in SLICERS if name not in trims or name not in best]
    if missing or len(trim_sat) != 4:
        raise SweepError(f"a result without trims or trim_sat for {missing or 'trim_sat'}")
    reasons = [] if trained else ["not trained"]
    reasons += [f"flag {name}" for name, value in sorted(flags.items()) if value]
    if any(trim_sat):
        reasons.append("trim_sat")
    reasons += [f"{name} trim {trims[name]} against {best[name]}" for name in SLICERS
                if abs(trims[name] - best[name]) > 1]
    return reasons


def run_one(case, work):
    """One training; returns the table's row as a dict."""
    from model import train
    from model.blocks import BlockData
    corner, channel, slicer, offset = case
    path = ROOT / "tests" / "cases" / f"blocks_{corner}_{channel}.npz"
    if not path.is_file():
        raise SweepError(f"no block data at {path}")
    blocks = BlockData.load(path)
    offsets = {name: 0.0 for name in SLICERS}
    offsets[slicer] = offset
    best = {name: best_code(blocks.threshold_volts, value) for name, value in offsets.items()}
    folder = Path(work) / f"{corner}_{channel}_{slicer}_{offset:+.0f}"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        result = train.train(blocks, offsets_mv=offsets, work=folder)
        details, trained = result.details, True
    except train.TrainingError as error:
        if error.details is None:
            raise
        details, trained = error.details, False
    flags = {name: bool(details["flags"][name]) for name in train.FAILURE_FLAGS}
    trims = {name: int(details["trims"][name]) for name in SLICERS}
    reasons = verdict(trained and details["flags"]["trained"], flags, trims, best,
                      details["trim_sat"])
    return {"case": case, "word_clocks": int(details["word_clocks"]), "trims": trims, "best": best,
            "reasons": reasons}


def table(rows):
    lines = ["| Corner | Channel | Slicer | Offset | Word clocks | Trims de / do / ee / eo | "
             "Best codes | Verdict |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        corner, channel, slicer, offset = row["case"]
        trims = " / ".join(str(row["trims"][name]) for name in SLICERS)
        best = " / ".join(str(row["best"][name]) for name in SLICERS)
        result = "trained" if not row["reasons"] else "MISS: " + ", ".join(row["reasons"])
        lines.append(f"| {corner} | {CHANNEL_DB[channel]} dB | {slicer} | {offset:+.0f} mV | "
                     f"{row['word_clocks']:,} | {trims} | {best} | {result} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "slicer_offsets")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("CORES", "2")))
    parser.add_argument("--offsets", type=float, nargs="+", default=OFFSETS_MV)
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    parser.add_argument("--doc", type=Path, help="write the table here as well")
    parser.add_argument("--run", default="", help="names the run in the document")
    args = parser.parse_args()

    from model import train
    train.build(jobs=args.cores)
    cases = [(corner, channel, slicer, sign * magnitude) for corner in args.corners
             for channel in CHANNELS for magnitude in args.offsets for slicer in SLICERS
             for sign in (1, -1)]
    started = time.time()
    with ProcessPoolExecutor(max_workers=args.cores) as pool:
        rows = list(pool.map(run_one, cases, [args.work] * len(cases)))
    misses = sum(bool(row["reasons"]) for row in rows)
    lines = table(rows)
    summary = (f"{len(rows) - misses} of {len(rows)} trained with every trim within one step "
               f"of its best code; {misses} missed ({time.time() - started:.0f} s of wall time "
               f"on {args.cores} processes)")
    print("\n".join(lines))
    print(summary)
    if args.doc:
        head = ["# Training with one slicer's offset", "",
                "Generated by `scripts/slicer_offsets.py` (`make slicer-offsets`); do not edit. "
                "Logic on the model, the committed block data of each corner and channel, 0.7 mV "
                "rms noise and 300 fs rms jitter, seed 1, from reset with no register write; one "
                "slicer's raw offset, the others at zero.", ""]
        if args.run:
            head += [f"Run: {args.run}.", ""]
        args.doc.write_text("\n".join(head + lines + ["", summary, ""]))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
