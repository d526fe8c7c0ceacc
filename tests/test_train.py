from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from model import train
from rxlane.codes import pi_bits, pi_code, threshold_bits
from rxlane.prbs import prbs


@dataclass
class Codes:
    ctle: int
    dly: int
    tap: int
    thresholds: dict
    pi_data: int
    pi_edge: int


def number(bits):
    return int("".join(map(str, bits)), 2)


def probe(data, edge, ctle=0, dly=0, tap=0, thresholds=(0, 0, 0, 0), rdata=0, locked=0, trained=0):
    """A probe word built field by field from the pin patterns of known codes."""
    fields = {"ctle": ctle, "dly": dly, "tap": tap, "rdata": rdata, "locked": locked, "trained": trained}
    for prefix, code in (("d", data), ("e", edge)):
        sela, selb, wb = pi_bits(code)
        fields.update({prefix + "sela": number(sela), prefix + "selb": number(selb), prefix + "wb": number(wb)})
    for name, code in zip(("thde", "thdo", "thee", "theo"), thresholds):
        fields[name] = number(threshold_bits(code))
    value = 0
    for name, field_value in fields.items():
        low, width = train.PROBE[name]
        assert field_value < 1 << width
        value |= field_value << low
    return value


# PIN DECODING

def test_probe_fields_do_not_overlap_and_fill_the_probe():
    covered = 0
    for low, width in train.PROBE.values():
        mask = ((1 << width) - 1) << low
        assert covered & mask == 0
        covered |= mask
    assert covered == (1 << 89) - 1


def test_decode_pins_known_codes():
    value = probe(data=13, edge=29, ctle=3, dly=0b0111, tap=21, thresholds=(-5, 17, 40, -63))
    codes, row = train.decode_pins(value, Codes, pi_code)
    assert (codes.ctle, codes.dly, codes.tap) == (3, 3, 21)
    assert codes.thresholds == {"de": -5, "do": 17, "ee": 40, "eo": -63}
    assert (codes.pi_data, codes.pi_edge) == (13, 29)
    assert row[:2] == (13, 29)


def test_decode_pins_rotates_both_codes_for_the_model_only():
    value = probe(data=60, edge=12)
    codes, row = train.decode_pins(value, Codes, pi_code, code_offset=7)
    assert (codes.pi_data, codes.pi_edge) == (3, 19)
    assert row[:2] == (60, 12)


def test_decode_pins_refuses_a_garbled_weight():
    value = probe(data=13, edge=29)
    low, _ = train.PROBE["dwb"]
    garbled = (value & ~(0xFF << low)) | (0b0101 << low)
    with pytest.raises(ValueError):
        train.decode_pins(garbled, Codes, pi_code)


def test_threshold_code_sign_and_magnitude():
    assert train.threshold_code(0b0000111) == 7
    assert train.threshold_code(0b1000111) == -7
    assert train.threshold_code(0b0111111) == 63


def test_delay_code_counts_a_thermometer_and_refuses_others():
    assert [train.delay_code(bits) for bits in (0b0000, 0b0001, 0b0011, 0b0111, 0b1111)] == [0, 1, 2, 3, 4]
    for bits in (0b0010, 0b0101, 0b1000):
        with pytest.raises(train.TrainingError):
            train.delay_code(bits)


def test_flags_of_names_each_bit():
    flags = train.flags_of(1 << 2 | 1 << 9)
    assert [name for name, value in flags.items() if value] == ["no_signal", "lock_timeout"]


# FEED

def decisions(d_even=(0, 0, 0, 0), d_odd=(0, 0, 0, 0), e_even=(0, 0, 0, 0), e_odd=(0, 0, 0, 0)):
    return {"d_even": np.array(d_even), "d_odd": np.array(d_odd),
            "e_even": np.array(e_even), "e_odd": np.array(e_odd)}


def test_pack_feed_puts_the_first_cycle_high_and_index_three_highest():
    quiet = decisions()
    assert train.pack_feed(decisions(d_even=(0, 0, 0, 1)), quiet) == 1 << 31
    assert train.pack_feed(decisions(d_even=(1, 0, 0, 0)), quiet) == 1 << 28
    assert train.pack_feed(quiet, decisions(e_odd=(1, 0, 0, 0))) == 1
    assert train.pack_feed(quiet, decisions(d_odd=(0, 1, 0, 0))) == 1 << 9


def test_pack_feed_refuses_garbled_decisions():
    with pytest.raises(train.TrainingError):
        train.pack_feed(decisions(d_even=(0, 2, 0, 0)), decisions())
    with pytest.raises((train.TrainingError, KeyError)):
        train.pack_feed({"d_even": np.zeros(4)}, decisions())
    with pytest.raises(train.TrainingError):
        train.pack_feed(decisions(d_even=(0, 0, 0)), decisions())


# TRANSMITTER

@pytest.mark.parametrize("order", [7, 31])
def test_transmitter_sends_the_project_prbs(order):
    source = train.Transmitter(f"prbs{order}", seed=1)
    count = 3 * train.Transmitter.BLOCK // 2          # crosses a block boundary
    sent = np.concatenate([source.next(8) for _ in range(count // 8)])
    reference = 2.0 * prbs(order, order + count, seed=1)[order:] - 1.0
    assert np.array_equal(sent, reference)


def test_transmitter_levels_and_unknown_pattern():
    assert set(train.Transmitter("ones").next(8)) == {1.0}
    assert set(train.Transmitter("zeros").next(8)) == {-1.0}
    assert set(train.Transmitter("none").next(8)) == {0.0}
    with pytest.raises(ValueError):
        train.Transmitter("prbs15")


def test_transmitter_idle_until_a_word_clock_then_the_sequence_from_its_start():
    source = train.Transmitter("prbs7", seed=1, idle_until=3, idle_pattern="zeros")
    idle = np.concatenate([source.next(8) for _ in range(6)])
    assert set(idle) == {-1.0} and len(idle) == 3 * 16
    sent = np.concatenate([source.next(8) for _ in range(20)])
    assert np.array_equal(sent, 2.0 * prbs(7, 7 + 160, seed=1)[7:] - 1.0)


def test_transmitter_outage_pauses_the_sequence():
    source = train.Transmitter("prbs7", seed=1)
    reference = 2.0 * prbs(7, 7 + 64, seed=1)[7:] - 1.0
    first = np.concatenate([source.next(8) for _ in range(2)])          # word clock 0
    source.outage(2, 1)
    second = np.concatenate([source.next(8) for _ in range(2)])         # word clock 1
    gap = np.concatenate([source.next(8) for _ in range(2)])            # word clock 2
    rest = np.concatenate([source.next(8) for _ in range(2)])
    assert set(gap) == {0.0}
    assert np.array_equal(np.concatenate([first, second, rest]), reference[:48])


def test_transmitter_refuses_a_bad_idle_or_outage():
    with pytest.raises(ValueError):
        train.Transmitter("prbs7", idle_pattern="prbs31")
    with pytest.raises(ValueError):
        train.Transmitter("prbs7", idle_until=-1)
    source = train.Transmitter("prbs7")
    for _ in range(4):
        source.next(8)
    with pytest.raises(ValueError):
        source.outage(1, 10)            # already on the line
    with pytest.raises(ValueError):
        source.outage(5, 0)



@pytest.mark.parametrize("pattern", ["prbs7", "prbs31", "ones"])
def test_inverted_transmitter_negates_every_symbol(pattern):
    true = train.Transmitter(pattern, seed=1)
    inverted = train.Transmitter(pattern, seed=1, inverted=True)
    for _ in range(3):
        sent = true.next(8)
        assert np.array_equal(inverted.next(8), -sent) and set(sent) <= {-1.0, 1.0}


def test_manual_threshold_bits_decode_back():
    for code in (-63, -7, 0, 7, 63):
        assert train.threshold_code(train.threshold_bits_of(code)) == code
    assert train.threshold_bits_of(-7) == 0b1000111


# RESULTS

def result(**raised):
    flags = {name: False for name in train.STATUS_BITS}
    flags.update(raised)
    return {"flags": flags, "stopped": False}


def test_failures_of_a_good_training_is_empty():
    assert train.failures(result(trained=True, locked=True, dil_done=True)) == []


def test_failures_names_every_raised_flag():
    reasons = train.failures(result(trained=True, dlev_sat=True, lock_timeout=True))
    assert reasons == ["dlev_sat", "lock_timeout"]
    assert train.failures(result(trim_sat=True, fail=True)) == ["trim_sat", "fail", "not trained"]


def test_failures_counts_a_stopped_run():
    stopped = result(trained=False)
    stopped["stopped"] = True
    assert train.failures(stopped) == ["not trained", "stopped at the word-clock limit"]


def test_start_code_off_a_boundary_is_refused():
    with pytest.raises(ValueError):
        train.train(blocks=None, start_code=12)


def test_simulation_that_cannot_run_raises(tmp_path):
    with pytest.raises(train.TrainingError):
        train.simulate("model.train", tmp_path / "work", build_dir=tmp_path / "no_build")


def test_held_ctle_passes_one_code_at_every_code():
    from model.blocks import BlockData
    from pathlib import Path
    blocks = BlockData.load(Path(__file__).resolve().parent / "cases" / "blocks_tt_long.npz")
    held = train.held_ctle(blocks, 1)
    for code in range(4):
        assert np.array_equal(held.pulses[code], blocks.pulses[1])
        assert held.pulse_direct[code].tolist() == blocks.pulse_direct[1].tolist()
    assert not np.array_equal(blocks.pulses[0], blocks.pulses[1])   # the original is untouched
    assert held.meta["held_ctle"] == 1 and "held_ctle" not in blocks.meta
    with pytest.raises(ValueError):
        train.held_ctle(blocks, 4)


class Stop(Exception):
    pass


def test_training_paths_are_absolute_from_a_relative_folder(tmp_path, monkeypatch):
    import json
    from model.blocks import BlockData
    blocks = BlockData.load(Path(__file__).resolve().parent / "cases" / "blocks_tt_long.npz")
    seen = {}

    def simulate(module, work, extra_env=None, **options):
        seen["work"] = Path(work)
        seen["config"] = json.loads(Path(extra_env[train.CONFIG_VARIABLE]).read_text())
        raise Stop

    monkeypatch.chdir(tmp_path)
    (tmp_path / "runs").mkdir()
    monkeypatch.setattr(train, "build", lambda *args, **options: None)
    monkeypatch.setattr(train, "simulate", simulate)
    with pytest.raises(Stop):
        train.train(blocks, work="runs")
    assert seen["work"].is_absolute()
    assert Path(seen["config"]["blocks"]).is_absolute()
    assert Path(seen["config"]["result_file"]).is_absolute()


# PRBS WINDOW

def test_prbs_count_gives_sixteen_bits_a_locked_word():
    window = {"words": 4096, "locked_words": 4096, "errors": 3}
    assert train.prbs_count({"prbs": window}) == (3, 65536)


def test_prbs_count_takes_only_the_locked_words():
    window = {"words": 4096, "locked_words": 1000, "errors": 40}
    assert train.prbs_count({"prbs": window}) == (40, 16000)


@pytest.mark.parametrize("result", [
    {},
    {"prbs": None},
    {"prbs": {"words": 10, "locked_words": 11, "errors": 0}},
    {"prbs": {"words": 10, "locked_words": -1, "errors": 0}},
    {"prbs": {"words": 10, "locked_words": 10, "errors": -2}},
])
def test_prbs_count_refuses_a_missing_or_garbled_window(result):
    with pytest.raises(train.TrainingError):
        train.prbs_count(result)


def test_prbs_locked_bit_is_the_status_flag():
    assert train.flags_of(1 << train.PRBS_LOCKED_BIT)["prbs_locked"]
    assert not any(flag for name, flag in train.flags_of(1 << train.PRBS_LOCKED_BIT).items()
                   if name != "prbs_locked")
