import pytest

from rxlane.codes import pi_bits, pi_code


def test_every_code_comes_back_from_its_bits():
    assert [pi_code(*pi_bits(code)) for code in range(64)] == list(range(64))


def test_select_of_an_idle_mux_is_ignored():
    sela, selb, wb = pi_bits(8)            # odd pair 1 at f = 0: every cell on mux B
    assert sum(wb) == 8
    assert pi_code([0, 0, 0, 0], selb, wb) == 8
    assert pi_code([1, 1, 0, 0], selb, wb) == 8
    sela, selb, wb = pi_bits(16)           # even pair 2 at f = 0: every cell on mux A
    assert pi_code(sela, [1, 0, 0, 1], wb) == 16


def test_pairs_that_wrap_and_odd_pairs():
    assert pi_code([0, 0, 0, 1], [1, 0, 0, 0], [0, 0, 0, 0, 0, 0, 1, 1]) == 62   # ck7 with ck0
    assert pi_code([0, 0, 1, 0], [0, 0, 0, 1], [0, 0, 0, 1, 1, 1, 1, 1]) == 11   # ck1 with ck2


@pytest.mark.parametrize("sela, selb, wb", [
    ([0, 0, 0, 1], [0, 0, 1, 1], [0, 0, 0, 0, 0, 0, 1, 1]),   # two phases on mux B
    ([0, 0, 0, 0], [0, 0, 0, 1], [0, 0, 0, 0, 0, 0, 0, 1]),   # no phase on a loaded mux
    ([0, 0, 0, 1], [0, 0, 0, 1], [0, 0, 0, 0, 1, 0, 1, 1]),   # wb not a thermometer
    ([0, 0, 0, 1], [0, 0, 1, 0], [0, 0, 0, 0, 0, 0, 1, 1]),   # ck0 with ck3 is no pair
])
def test_patterns_no_code_makes_fail(sela, selb, wb):
    with pytest.raises(ValueError):
        pi_code(sela, selb, wb)


def test_wrong_lengths_and_values_fail():
    with pytest.raises(ValueError):
        pi_code([0, 0, 1], [0, 0, 0, 1], [0] * 8)
    with pytest.raises(ValueError):
        pi_code([0, 0, 0, 2], [0, 0, 0, 1], [0] * 8)
