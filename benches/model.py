import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.characterise import CharacterisationError, characterise_channels  # noqa: E402
from model.search import codes_for, search_codes  # noqa: E402
from model.train import TrainingError, train  # noqa: E402
from rxlane import corners, measure, spice  # noqa: E402

FIGURE_NAMES = {"long": "16db", "short": "5db"}
TRAIN_SEED = 1
LOCKED_UI = 1_000_000
START_CODE = 24           # a coarse boundary


def describe(codes):
    return (f"ctle {codes.ctle}, dly {codes.dly}, tap {codes.tap}, pi {codes.pi_data}/"
            f"{codes.pi_edge}, thresholds {codes.thresholds['de']}")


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
    else:
        work = args.work or ROOT / "build" / "model" / args.corner
    blocks = characterise_channels(args.corner, tuple(FIGURE_NAMES), args.cores, work,
                                   environment, args.wscale)

    # CODES
    # The eye figures use codes searched on the model, not trained: the CTLE code
    # with the widest statistical eye, the tap nearest h1, the data sample at the
    # eye centre, delay code 2 and every threshold at its zero-offset code.
    figures = {}
    for channel, data in blocks.items():
        data.save(work / f"blocks_{channel}.npz")
        codes, eye, tried = search_codes(data)
        print(f"{channel} channel, codes searched on the model (not trained): {describe(codes)}")
        for ctle, (_, other) in sorted(tried.items()):
            print(f"  ctle {ctle}: {other['height_mv']:.1f} mV, {other['width_ui']:.3f} UI")
        for dly in range(5):
            delayed, delayed_eye = codes_for(data, codes.ctle, dly)
            print(f"  dly {dly} (tap {delayed.tap}, pi {delayed.pi_data}): "
                  f"{delayed_eye['height_mv']:.1f} mV, {delayed_eye['width_ui']:.3f} UI")
        figures[f"eye_height_{FIGURE_NAMES[channel]}_mv"] = eye["height_mv"]
        figures[f"eye_width_{FIGURE_NAMES[channel]}_ui"] = eye["width_ui"]

    # TRAINING
    # The logic trains on the long channel's model from reset, then trains again
    # with its lock point moved onto a coarse boundary and counts coarse-pair
    # changes over the locked window after dil_done.
    try:
        result = train(blocks["long"], seed=TRAIN_SEED, locked_ui=LOCKED_UI, start_code=START_CODE,
                       work=work)
    except TrainingError as failure:
        print(f"training on the model failed, so no coarse-change figure: {failure}",
              file=sys.stderr)
        result = None
    if result is not None:
        codes = result.codes
        print(f"trained on the long channel's model in {result.word_clocks} word clocks: "
              f"{describe(codes)}; coarse changes before dil_done {result.coarse_before}")
        figures["coarse_changes"] = result.coarse_changes
        figures["locked_ui"] = result.locked_ui

    print("statistical eye at 1e-12 on the summer output, model, assuming 0.7 mV rms noise "
          "and 300 fs rms jitter")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, CharacterisationError,
            OSError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
