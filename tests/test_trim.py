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
