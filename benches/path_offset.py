#!/usr/bin/env python3
import argparse
import importlib.util
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import characterise as ch  # noqa: E402
from model.blocks import BlockDataError  # noqa: E402
from model.train import TrainingError  # noqa: E402
from rxlane import corners, measure, spice  # noqa: E402
from rxlane.bench import BIAS, code_levels, code_sources, supplies  # noqa: E402

SPEC = importlib.util.spec_from_file_location("slicer_bench", ROOT / "benches" / "slicer.py")
slicer_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(slicer_bench)

SEEDS = tuple(range(1, 11))   # lane seeds; seed k puts slicer seeds 4k-3 .. 4k on de, do, ee, eo
SIGMA = slicer_bench.SIGMA
TRIM_CTLE = 2                 # CTLE_START of rtl/rx_seq.sv, held through the trim
TRIM_DELAY = 2                # DELAY_START
CTLE_CODES = (0, 1, 2, 3)
RESIDUAL_LIMIT_MV = 10

# The even summer drives the data even and edge odd slicers, the odd summer the
# other two (rx_lane).
SUMMER_OF = {"de": "even", "do": "odd", "ee": "odd", "eo": "even"}
# seeded copies, in the order of their draws
FRONT_END = (("ctle_stage1", "ctle1"), ("ctle_stage2", "ctle2"), ("delay_buf", "delay"),
             ("summer", "sumeven"), ("summer", "sumodd"))
CHECK_INSTANCE = "sumeven"    # the delvtrand check: this summer's Nmainp alone moved
CHECK_DEVICE = "Nmainp"
CHECK_SHIFT = 10e-3
CHECK_BAND = (0.5, 3.0)       # output shift over CHECK_SHIFT that shows delvtrand acting


class BenchError(RuntimeError):
    pass


# SEEDED FRONT END

def front_end_draws(seed, index, count, sigma=SIGMA):
    """count threshold shifts of copy index of a lane seed, N(0, sigma)."""
    return np.random.default_rng([seed, index]).normal(0.0, sigma, count)


def front_end_copies(netlist, tag, seed=None, sigma=SIGMA, shifts=None):
    """Subcircuits of the front end renamed with tag, every transistor with its
    delvtrand drawn for seed, or only the shifts given by instance and device;
    returns the text and the subcircuit of each instance."""
    text, names = "", {}
    for index, (block, instance) in enumerate(FRONT_END):
        subcircuit = slicer_bench.extract_subcircuit(netlist, block)
        devices = slicer_bench.device_names(subcircuit)
        if not devices:
            raise BenchError(f"{block} holds no transistor")
        if shifts is None:
            wanted = dict(zip(devices, front_end_draws(seed, index, len(devices), sigma)))
        else:
            wanted = shifts.get(instance, {})
        names[instance] = f"{instance}_{tag}"
        text += slicer_bench.with_delvtrand(subcircuit, names[instance], wanted)
    return text, names


def front_end_deck(names, vdd, codes=CTLE_CODES, delay=TRIM_DELAY):
    """The lane's front end from rx_term to both summers, tap code 0, its pads
    open at DC as behind the coupling capacitors; an operating point at every
    CTLE code with the fb pins held each way, printing both summers' outputs."""
    lines = supplies(vdd) + [BIAS] + [
        "xterm inp inn vcm vdd 0 rx_term",
        f"xctle1 inp inn c1p c1n ctle1 ctle0 vbn0 vdd 0 {names['ctle1']}",
        f"xctle2 c1p c1n c2p c2n ctle1 ctle0 vbn1 vdd 0 {names['ctle2']}",
        f"xdelay c2p c2n dbp dbn {ch.pins('dly', 4)} vbn2 vdd 0 {names['delay']}",
        f"xsumeven dbp dbn fbp fbn sep sen {ch.pins('tap', 5)} vbn3 vdd 0 {names['sumeven']}",
        f"xsumodd dbp dbn fbn fbp sop son {ch.pins('tap', 5)} vbn4 vdd 0 {names['sumodd']}",
        "vfbp fbps 0 dc 0", "vfbn fbns 0 dc 0", "rfbp fbps fbp 1k", "rfbn fbns fbn 1k",
    ] + ch.wire_loads(("inp", "inn", "vcm", "c1p", "c1n", "c2p", "c2n", "dbp", "dbn",
                       "sep", "sen", "sop", "son"))
    lines += code_sources(code_levels(vdd, codes[0], 0, 0, delay=delay), ("ctle", "dly", "tap"))
    control = []
    for code in codes:
        levels = code_levels(vdd, code, 0, 0, delay=delay)
        control += [f"alter vc_ctle{k} dc {levels[f'ctle{k}']}" for k in range(2)]
        for state in (0, 1):
            control += [f"alter vfbp dc {vdd if state else 0.0}",
                        f"alter vfbn dc {0.0 if state else vdd}", "op",
                        "print v(sep)-v(sen) >> offsets.txt", "print v(sop)-v(son) >> offsets.txt"]
    return "\n".join(lines), "\n".join(control)


def summer_offsets(values, codes=CTLE_CODES):
    """Each summer's output offset (V) at each CTLE code, the mean of the two fb
    states, and the largest move between fb states, from the printed values in
    deck order (code, fb state, even then odd)."""
    values = np.asarray(values, dtype=float)
    if values.shape != (4 * len(codes),) or not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"{values.size} offsets printed, {4 * len(codes)} expected")
    table = values.reshape(len(codes), 2, 2)
    offsets = {summer: {code: float(table[k, :, column].mean()) for k, code in enumerate(codes)}
               for column, summer in enumerate(("even", "odd"))}
    return offsets, float(np.abs(table[:, 0, :] - table[:, 1, :]).max())


def run_front_end(setting, tag, names, library):
    body, control = front_end_deck(names, setting.vdd)
    ch.run(setting, tag, ch.deck(f"front-end offset at the summer outputs, {tag}", library,
                                 body, control))
    values = ch.printed_values(setting.work / tag / "offsets.txt", 4 * len(CTLE_CODES))
    return summer_offsets(values)


# SLICER PATHS

def slicer_seeds(lane_seeds):
    """Slicer seeds of each lane seed, by slicer, as the slicer bench groups them."""
    slicers = slicer_bench.SLICERS
    return {seed: {name: 4 * (seed - 1) + k + 1 for k, name in enumerate(slicers)}
            for seed in lane_seeds}


def path_offsets(front, lane_seeds, code=TRIM_CTLE):
    """The front end's offset (V) at each slicer seed's input, at one CTLE code."""
    found = {}
    for seed, group in slicer_seeds(lane_seeds).items():
        if seed not in front:
            raise BenchError(f"no front-end offsets for lane seed {seed}")
        for name, slicer_seed in group.items():
            found[slicer_seed] = front[seed][SUMMER_OF[name]][code]
    return found


def residuals_at_codes(per_seed, front, lane_seeds, trim_code=TRIM_CTLE, codes=CTLE_CODES):
    """Each slicer's path residual (mV) at every CTLE code, its trim held: the
    residual at the trim's code moved by the front end's change of offset."""
    rows = {row["seed"]: row for row in per_seed}
    table = {}
    for seed, group in slicer_seeds(lane_seeds).items():
        for name, slicer_seed in group.items():
            if slicer_seed not in rows:
                raise BenchError(f"no residual for slicer seed {slicer_seed}")
            summer = front[seed][SUMMER_OF[name]]
            table[slicer_seed] = {code: rows[slicer_seed]["residual"]
                                  - (summer[code] - summer[trim_code]) * 1e3 for code in codes}
    return table


# ONE CORNER

def run(corner, work, lane_seeds=SEEDS, cores=1, wscale=None):
    work = Path(work).resolve()
    setting = ch.make_setting(corner, wscale, work / "front_end")
    vdd = setting.vdd

    nominal_text, nominal = front_end_copies(setting.netlist, "nominal", shifts={})
    check_text, check = front_end_copies(setting.netlist, "check",
                                         shifts={CHECK_INSTANCE: {CHECK_DEVICE: CHECK_SHIFT}})
    base, _ = run_front_end(setting, "nominal", nominal, setting.library() + nominal_text)
    moved, _ = run_front_end(setting, "check", check, setting.library() + check_text)
    shift = moved["even"][TRIM_CTLE] - base["even"][TRIM_CTLE]
    if not CHECK_BAND[0] <= abs(shift) / CHECK_SHIFT <= CHECK_BAND[1]:
        raise BenchError(f"delvtrand of {CHECK_DEVICE} {CHECK_SHIFT * 1e3:.0f} mV moved the even "
                         f"summer's output by {shift * 1e3:.2f} mV")

    front, fb_moves = {}, []
    for seed in lane_seeds:
        text, names = front_end_copies(setting.netlist, f"s{seed:02d}", seed)
        (work / "front_end" / f"seed{seed:02d}.sp").write_text(text)
        front[seed], move = run_front_end(setting, f"seed{seed:02d}", names,
                                          setting.library() + text)
        fb_moves.append(move)

    seeds = tuple(sorted(s for group in slicer_seeds(lane_seeds).values() for s in group.values()))
    slicer_netlist = (ROOT / "circuits" / "slicer.sp").read_text()
    figures, per_seed, statuses, groups, seconds = slicer_bench.run_corner(
        corner, corners.header(corner, wscale), slicer_netlist, vdd, work / "slicers", cores,
        seeds, stop=slicer_bench.TRIM_STOP, path_offsets=path_offsets(front, lane_seeds))
    at_codes = residuals_at_codes(per_seed, front, lane_seeds)
    return {"front": front, "nominal": base, "check_shift": shift, "fb_move": max(fb_moves),
            "figures": figures, "per_seed": per_seed, "statuses": statuses, "groups": groups,
            "at_codes": at_codes, "seconds": dict(setting.seconds, **seconds)}


def report(corner, result, lane_seeds):
    front, figures = result["front"], result["figures"]
    rows = {row["seed"]: row for row in result["per_seed"]}
    print(f"{corner}: path offset at each slicer, delvtrand {SIGMA * 1e3:.0f} mV sigma on every "
          f"front-end and slicer device; front end and trips from transistors, trim from the "
          f"logic on the model with the front-end offset and the slicer's own table, CTLE code "
          f"{TRIM_CTLE}, delay code {TRIM_DELAY}, tap code 0")
    print(f"{'seed':>4} {'slicer':>6} {'front_mv':>9} {'own_mv':>8} {'path_mv':>8} {'trim':>5} "
          f"{'residual_mv':>12} {'worst_ctle_mv':>14}")
    worst_codes = []
    for seed, group in slicer_seeds(lane_seeds).items():
        for name, slicer_seed in group.items():
            row = rows[slicer_seed]
            codes = result["at_codes"][slicer_seed]
            _, other = slicer_bench.worst(list(codes.values()))
            worst_codes.append(other)
            flag = "" if abs(row["residual"]) <= RESIDUAL_LIMIT_MV else f"  over {RESIDUAL_LIMIT_MV} mV"
            print(f"{seed:4d} {name:>6} {row['front']:9.3f} {row['raw']:8.3f} "
                  f"{row['raw'] - row['front']:8.3f} {row['trim']:+5d} {row['residual']:12.3f} "
                  f"{other:14.3f}{flag}")
    for k, (group, status) in enumerate(zip(result["groups"], result["statuses"])):
        print(f"training {k} (slicer seeds {', '.join(f'{s}:{n}' for s, n in group.items())}): "
              f"{status}")
    print("ngspice's own time of each deck: "
          + ", ".join(f"{name} {value:.0f} s" for name, value in sorted(result["seconds"].items())))
    fronts = [front[seed][summer][TRIM_CTLE] for seed in lane_seeds for summer in ("even", "odd")]
    _, front_worst = slicer_bench.worst(fronts)
    _, codes_worst = slicer_bench.worst(worst_codes)
    values = {
        "lane_seeds": len(lane_seeds),
        "front_end_offset_worst_mv": abs(front_worst) * 1e3,
        "front_end_offset_rms_mv": float(np.sqrt(np.mean(np.square(fronts)))) * 1e3,
        "front_end_nominal_even_mv": result["nominal"]["even"][TRIM_CTLE] * 1e3,
        "front_end_nominal_odd_mv": result["nominal"]["odd"][TRIM_CTLE] * 1e3,
        "front_end_check_shift_mv": result["check_shift"] * 1e3,
        "front_end_fb_move_mv": result["fb_move"] * 1e3,
        "path_offset_before_mv": figures["offset_before_mv"],
        "path_offset_before_seed": figures["offset_before_seed"],
        "path_residual_mv": figures["residual_offset_mv"],
        "path_residual_seed": figures["residual_offset_seed"],
        "path_residual_any_ctle_mv": abs(codes_worst),
        "path_trim_miss_steps": figures["trim_miss_steps"],
        "path_trim_miss_seed": figures["trim_miss_seed"],
        "path_cpu_s": slicer_bench.cpu_seconds(),
    }
    for key, value in values.items():
        print(f"{key} = {value:d}" if isinstance(value, (int, np.integer)) else f"{key} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset of each slicer's path after the trim")
    parser.add_argument("--corner", default="ss", choices=("tt", "ss", "ff"))
    parser.add_argument("--wscale", type=float)
    parser.add_argument("--out", type=Path, required=True, help="run folder, one subfolder a corner")
    parser.add_argument("--cores", type=int, default=1)
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first N lane seeds")
    args = parser.parse_args(argv)
    if not 1 <= args.seeds <= len(SEEDS):
        parser.error(f"--seeds takes 1 to {len(SEEDS)}")
    lane_seeds = SEEDS[:args.seeds]
    try:
        result = run(args.corner, args.out / args.corner, lane_seeds, args.cores, args.wscale)
    except (BenchError, slicer_bench.BenchError, BlockDataError, ch.CharacterisationError,
            spice.SimulationError, measure.MeasurementError, TrainingError, OSError) as error:
        print(f"path-offset bench failed at {args.corner}: {error}", file=sys.stderr)
        return 1
    report(args.corner, result, lane_seeds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
