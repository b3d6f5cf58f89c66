from pathlib import Path

import numpy as np
import pytest

from ribflo import sweep
from ribflo.freq import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LOG = CASES / "sweep_corner.log"


def parameters(t_gap=2e-9, mirror_slope=0.0):
    """The hand-worked lock of the lock-equation tests at 27 C: 300 kOhm, V_P = 0.3 V, C_S = 0.4 pF, C_VN = 6 pF.

    The mirror gives 1 uA at VN = V_P, rising by mirror_slope of that per volt.
    """
    volts = np.linspace(0.15, 0.45, 151)
    reference = {"v_p": 0.3, "resistance": 300e3, "i_p": 1e-6,
                 "sweep": (volts, 1e-6 * (1 + mirror_slope * (volts - 0.3)))}
    return {"reference": {27: reference}, "offset": {27: 0.0}, "c_vn": {27: 6e-12}, "vctrl": {27: 0.43},
            "weights": {"capacitance": {64: 0.4e-12}, "t_gap": t_gap}, "sharing_mid": 1.0}


# SUPPLY CHANGE
@pytest.mark.parametrize("low,high,expected", [(4.0e6, 4.008e6, 0.2), (4.008e6, 4.0e6, 0.1996008)])
def test_supply_change_against_the_low_supply(low, high, expected):
    assert sweep.supply_change_pct(low, high) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("low,high", [(0.0, 4e6), (4e6, -4e6), (float("nan"), 4e6)])
def test_supply_change_needs_positive_frequencies(low, high):
    with pytest.raises(MeasureError):
        sweep.supply_change_pct(low, high)


def test_supplies_from_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD_MIN", "1.1")
    monkeypatch.setenv("SIGNOFF_VDD_MAX", "1.3")
    assert sweep.supplies({"vdd": 1.2}) == {"low": 1.1, "high": 1.3, "corner": 1.2}


@pytest.mark.parametrize("low,high", [(None, "1.3"), ("1.1V", "1.3"), ("1.3", "1.1")])
def test_supplies_missing_garbled_or_reversed_fail(monkeypatch, low, high):
    monkeypatch.delenv("SIGNOFF_vdd_min", raising=False)
    if low is None:
        monkeypatch.delenv("SIGNOFF_VDD_MIN", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD_MIN", low)
    monkeypatch.setenv("SIGNOFF_VDD_MAX", high)
    with pytest.raises(MeasureError):
        sweep.supplies({"vdd": 1.2})


# OFFSET AND RESISTOR SWEEPS
def test_offset_sweep_by_hand():
    # 4.040633 MHz at the measured offset and 4.027195 MHz at +1 mV, as worked by hand for the lock equation
    found = sweep.offset_sweep(parameters())
    assert list(found) == [-2, -1, 0, 1, 2]
    assert found[0] == pytest.approx(4.040633e6, rel=2e-6)
    assert found[1] == pytest.approx(4.027195e6, rel=2e-6)


def test_offset_sensitivity_is_minus_one_over_v_p():
    # Without a gap e holds still, so df/f = -dV/V_P: -0.3333 % per mV, within 1 / (1 - (1/300)^2)
    found = sweep.offset_sweep(parameters(t_gap=0))
    assert sweep.sensitivity_pct(found) == pytest.approx(-100 / 300, rel=1e-4)


def test_offset_sweep_reads_the_mirror_at_the_moved_level():
    # I_N rising by 10 % per volt adds 0.01 % per mV: (1.0001 / 1.003333 - 0.9999 / 0.996667) / 2
    found = sweep.offset_sweep(parameters(t_gap=0, mirror_slope=0.1))
    assert sweep.sensitivity_pct(found) == pytest.approx(-0.323337, rel=1e-4)


def test_offset_sweep_adds_to_the_measured_offset():
    measured = parameters()
    measured["offset"][27] = 1e-3
    assert sweep.offset_sweep(measured, steps=(0,))[0] == pytest.approx(4.027195e6, rel=2e-6)


def test_resistance_sweep_by_hand():
    # 4.036458 MHz without a gap, divided by the scale of R
    lock = sweep.model.mid_lock(parameters(t_gap=0))
    found = sweep.resistance_sweep(lock)
    assert list(found) == [-10, -5, 0, 5, 10]
    assert found[-10] == pytest.approx(4.484953e6, rel=2e-6)
    assert found[5] == pytest.approx(3.844246e6, rel=2e-6)
    # (1/1.05 - 1/0.95) / 10 % in percent
    assert sweep.sensitivity_pct(found) == pytest.approx(-1.002506, rel=1e-5)


# SENSITIVITY
@pytest.mark.parametrize("freqs", [{-1: 1.02, 0: 1.0, 1: 0.99}, {1: 0.99, 0: 1.0, -1: 1.02}])
def test_sensitivity_with_unequal_sides_in_either_order(freqs):
    assert sweep.sensitivity_pct(freqs) == pytest.approx(-1.5, rel=1e-9)


def test_sensitivity_takes_the_nearest_steps():
    assert sweep.sensitivity_pct({-2: 0.5, -1: 1.01, 0: 1.0, 1: 0.99, 2: 5.0}) == pytest.approx(-1.0, rel=1e-9)


@pytest.mark.parametrize("freqs", [{-1: 1.01, 1: 0.99}, {0: 1.0, 1: 0.99, 2: 0.98}, {-2: 1.02, -1: 1.01, 0: 1.0}])
def test_sensitivity_needs_the_centre_and_both_sides(freqs):
    with pytest.raises(MeasureError):
        sweep.sensitivity_pct(freqs)


# NAMES
def test_printed_tags():
    assert [sweep.offset_tag(step) for step in sweep.OFFSET_STEPS] == ["m2mv", "m1mv", "0mv", "1mv", "2mv"]
    assert [sweep.resistance_tag(step) for step in sweep.R_STEPS] == ["0p90", "0p95", "1p00", "1p05", "1p10"]
    assert sweep.supply_tag(1.1) == "1p10"


# CORNER LOGS
def test_summary_of_a_corner_log(tmp_path, capsys):
    log = tmp_path / "typical.log"
    log.write_text(LOG.read_text())
    sweep.summary([log])
    assert capsys.readouterr().out == ("typical: model_freq_low_mhz = 3.96, model_freq_high_mhz = 3.966, "
                                       "model_supply_change_pct = 0.1515\n")


def cut(text):
    return text[:text.index("model_supply_change_pct")]


def garble(text):
    return text.replace("model_freq_high_mhz = 3.966000", "model_freq_high_mhz = 3.96#000")


@pytest.mark.parametrize("change", [cut, garble])
def test_summary_of_a_truncated_or_garbled_log_fails(tmp_path, change):
    log = tmp_path / "typical.log"
    log.write_text(change(LOG.read_text()))
    with pytest.raises(MeasureError):
        sweep.summary([log])


def test_summary_of_a_missing_log_fails(tmp_path):
    assert sweep.main(["--summary", str(tmp_path / "typical.log")]) == 1


def test_unknown_corner_fails(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert sweep.main(["--corner", "no_such_corner"]) == 1
    assert not (ROOT / sweep.OWN_RUNS / "no_such_corner").exists()
