"""The model bench: block simulations at the corner, the logic trained on their
model for both channels, the statistical eyes at the trained codes, the PRBS
checker's count after training and the coarse-pair changes after the
data-delay loop has finished.

One logic with no strap must train on both channels at every corner, so both
are characterised and trained at nominal wire load. The coarse-change run
trains on the long channel only. With doubled wire loads only the long
channel's eye is asked for, so the short channel and the coarse-change run are
left out there.
"""
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.characterise import CharacterisationError, characterise_channels  # noqa: E402
from model.lane import WANDER_PERIOD_UI, WANDER_PS, Codes, describe  # noqa: E402
from model.search import codes_for  # noqa: E402
from model.stateye import statistical_eye  # noqa: E402
from model.train import TrainingError, prbs_count, train  # noqa: E402
from rxlane import corners, measure, spice  # noqa: E402

FIGURE_NAMES = {"long": "16db", "short": "5db"}
TRAIN_SEED = 1
PRBS_WORDS = 65536        # word clocks counted by the PRBS checker after training, 16 bits each
LOCKED_UI = 1_000_000
START_CODE = 24           # first code of a pair, or one a UI away


def main():
    parser = argparse.ArgumentParser(description="statistical eye of the lane on its model")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wscale", type=float)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--work", type=Path)
    args = parser.parse_args()

    environment = corners.from_environment()
    if environment is not None:
        work = environment["dir"] / "characterise"
        corner = environment["corner"]
        wscale = environment["wscale"]
    else:
        work = args.work or ROOT / "build" / "model" / args.corner
        corner = args.corner
        wscale = args.wscale or 1
    nominal = wscale == 1
    channels = ("long", "short") if nominal else ("long",)
    blocks = characterise_channels(corner, channels, args.cores, work, environment, args.wscale)

    rate = next(iter(blocks.values())).rate
    print(f"transmitter wander in every training: {WANDER_PS:.2f} ps peak, sinusoidal, period "
          f"{WANDER_PERIOD_UI} UI ({rate / WANDER_PERIOD_UI / 1e3:.1f} kHz)")
    figures = {}
    for channel, data in blocks.items():
        name = FIGURE_NAMES[channel]
        data.save(work / f"blocks_{channel}.npz")
        # The long channel trains from reset, then again with its lock point moved
        # onto the first code of a pair, and counts coarse-pair changes in the locked
        # window after dil_done. The eye takes the first training's codes. A
        # training that fails gives trained = 0 and the eye at the codes the logic
        # was left holding; the coarse-change figures then stay unprinted.
        long = channel == "long"
        counted = long and nominal
        try:
            result = train(data, seed=TRAIN_SEED, work=work,
                           locked_ui=LOCKED_UI if counted else 0,
                           start_code=START_CODE if counted else None, prbs_words=PRBS_WORDS)
            first = result.details.get("first", result.details)
            figures[f"trained_{name}"] = 1
            figures[f"errors_{name}"], figures[f"bits_{name}"] = prbs_count(first)
        except TrainingError as failure:
            if failure.details is None:
                raise
            print(f"{channel} channel: {failure}; the eye below is at the codes the logic was "
                  "left holding", file=sys.stderr)
            result = None
            first = failure.details.get("first", failure.details)
            figures[f"trained_{name}"] = 0
            figures[f"bits_{name}"] = 0
        codes = Codes(**first["codes"])
        print(f"{channel} channel: {first['word_clocks']} word clocks of training from reset: "
              f"{describe(codes)}")
        eye = statistical_eye(data, codes)
        figures[f"eye_height_{name}_mv"] = eye["height_mv"]
        figures[f"eye_width_{name}_ui"] = eye["width_ui"]
        figures[f"training_word_clocks_{name}"] = first["word_clocks"]
        # DR4: the eye at every delay code, the tap and data sample re-chosen at each
        for dly in range(5):
            delayed, delayed_eye = codes_for(data, codes.ctle, dly)
            print(f"  dly {dly} (tap {delayed.tap}, pi {delayed.pi_data}, codes chosen on the "
                  f"model, not trained): {delayed_eye['height_mv']:.1f} mV, "
                  f"{delayed_eye['width_ui']:.3f} UI")
        if counted and result is not None:
            seen = [int(code) for code in result.details["data_codes"]]
            print(f"coarse-change run: trained again with the lock point before the delay loop at "
                  f"{result.dil['start_mean']:.2f}, {result.codes.dly - 2:+d} delay notches to "
                  f"{result.dil['mean']:.2f}; coarse changes before dil_done {result.coarse_before}; "
                  f"data codes {min(seen)} to {max(seen)} in the window")
            figures["coarse_changes"] = result.coarse_changes
            figures["locked_ui"] = result.locked_ui

    print("statistical eye at 1e-12 on the summer output, model, assuming 0.7 mV rms noise "
          "and 300 fs rms jitter, at the codes the logic trained")
    print(f"errors and bits: the logic's PRBS7 checker over {PRBS_WORDS} word clocks on the "
          "trained codes right after training, bits of the words it held lock, on the bit-level "
          "model with the same noise, jitter and transmitter wander")
    times = os.times()
    figures["model_cpu_s"] = times.user + times.system + times.children_user + times.children_system
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, CharacterisationError,
            TrainingError, OSError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
