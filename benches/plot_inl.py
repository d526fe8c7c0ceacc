import argparse
import importlib.util
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("pi_bench", ROOT / "benches" / "pi.py")
pi_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pi_bench)


def read_instants(folder):
    """(codes, instants in ps) of the data interpolator, from the code_instants_ps.txt
    that benches/pi.py leaves in its run folder."""
    path = Path(folder) / "code_instants_ps.txt"
    if not path.is_file():
        raise pi_bench.BenchError(f"no code_instants_ps.txt in {folder}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise pi_bench.BenchError(f"{path}: unreadable ({error})") from None
    if table.shape[1] != 2 or len(table) < 2 or not np.all(np.isfinite(table)):
        raise pi_bench.BenchError(f"{path}: expected two columns of finite numbers")
    return table[:, 0].astype(int), table[:, 1]


def phase_error(instants_ps, period=pi_bench.PERIOD):
    """Each code's phase less the ideal line through the turn, centred as the bench's
    INL is (half the spread between the largest and smallest error), in degrees."""
    phase = pi_bench.unwrap_degrees(np.asarray(instants_ps) * 1e-12, period)
    error = phase - 360.0 / len(phase) * np.arange(len(phase))
    return error - (error.max() + error.min()) / 2


def main():
    parser = argparse.ArgumentParser(description="interpolator phase error against code")
    parser.add_argument("run", type=Path, help="the pi bench's run folder of one corner")
    parser.add_argument("out", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    try:
        codes, instants = read_instants(args.run)
        error = phase_error(instants)
    except pi_bench.BenchError as failure:
        print(f"INL plot: {failure}", file=sys.stderr)
        return 1
    inl = pi_bench.linearity(pi_bench.unwrap_degrees(instants * 1e-12))["inl_deg"]
    figure, axes = plt.subplots(figsize=(5.5, 3.0), dpi=80)
    axes.plot(codes, error, marker="o", markersize=2.5, linewidth=0.8)
    axes.axhline(0, color="k", linewidth=0.6)
    axes.set_xlabel("data interpolator code")
    axes.set_ylabel("phase error (degrees)")
    axes.set_title(f"{args.title} INL {inl:.2f} degrees".strip(), fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}: INL {inl:.3f} degrees")
    return 0


if __name__ == "__main__":
    sys.exit(main())
