import pytest

from ribflo import trim
from ribflo.freq import MeasureError


def test_mid_code_kept_at_target():
    assert trim.choose_code(4.0e6) == 64


@pytest.mark.parametrize("freq_mid,direction", [(4.2e6, +1), (3.8e6, -1)])
def test_code_moves_the_right_way(freq_mid, direction):
    code = trim.choose_code(freq_mid)
    assert (code - 64) * direction > 0
    predicted = freq_mid * trim.capacitance(64) / trim.capacitance(code)
    step = min(trim.WEIGHTS_FF) / trim.capacitance(code)
    assert abs(predicted / 4e6 - 1) <= step / 2 + 1e-9


# A listed miss (signoff/pending, trim-monotonic): the drawn array steps down from code 63 to 64.
@pytest.mark.xfail(strict=True, reason="the drawn trim array is not monotonic (code 64 below code 63)")
def test_capacitance_is_monotonic():
    values = [trim.capacitance(code) for code in range(128)]
    assert all(later > earlier for earlier, later in zip(values, values[1:]))


@pytest.mark.parametrize("freq_mid", [2.0e6, 8.0e6])
def test_out_of_range_fails(freq_mid):
    with pytest.raises(MeasureError, match="no code reaches"):
        trim.choose_code(freq_mid)


# WALK TO THE TARGET
def falling(code):
    """4.05 MHz at code 25, 12 kHz less for each code above."""
    return 4.05e6 - 12e3 * (code - 25)


def test_walk_reaches_the_crossing_upwards():
    measured = []
    code, freq = trim.walk(25, falling(25), lambda c: measured.append(c) or falling(c))
    assert (code, measured) == (29, [26, 27, 28, 29])
    assert freq == falling(29)


def test_walk_reaches_the_crossing_downwards():
    measured = []
    code, _ = trim.walk(33, falling(33), lambda c: measured.append(c) or falling(c))
    assert (code, measured) == (29, [32, 31, 30, 29])


def test_walk_keeps_a_first_choice_within_half_a_step():
    code, _ = trim.walk(29, 4.0005e6, lambda c: pytest.fail("no neighbour is needed"))
    assert code == 29


def test_walk_stops_after_its_steps():
    code, _ = trim.walk(10, falling(10), falling)
    assert code == 14
