import math
from pathlib import Path

import numpy as np
import pytest

from ribflo import freq

CASES = Path(__file__).resolve().parent / "cases"
HIGH = 1.2
EDGE = 2e-9
TAU = 10e-6


def measure(name, stop=60e-6, window=10e-6):
    time, value = freq.load_wrdata(CASES / name)
    return freq.settled_frequency(time, value, stop, window, window, TAU).freq


def chirp(frequency, stop, first=17e-9):
    """Rising-edge times of a clock whose frequency follows a function of time."""
    edges, time = [], first
    while time < stop:
        edges.append(time)
        time += 1 / frequency(time + 0.5 / frequency(time))
    return np.array(edges)


def waveform(edges, stop, duty=0.5, tops=None):
    """Piecewise-linear clock with a ramp at each edge, its mid-swing crossing EDGE / 2 later."""
    periods = np.diff(edges, append=edges[-1] + (edges[-1] - edges[-2]))
    tops = np.full(len(edges), HIGH) if tops is None else tops
    falls = edges + duty * periods
    keep = falls + EDGE < stop
    edges, falls, tops = edges[keep], falls[keep], tops[keep]
    time = np.column_stack([edges, edges + EDGE, falls, falls + EDGE]).ravel()
    value = np.column_stack([0 * tops, tops, tops, 0 * tops]).ravel()
    return np.concatenate([[0.0], time, [stop]]), np.concatenate([[0.0], value, [0.0]])


def relaxation(final, offset, tau, sign):
    """Frequency that starts offset away from final, below it for sign -1, and decays with tau."""
    return lambda time: final * (1 + sign * offset * math.exp(-time / tau))


# KNOWN ANSWERS
def test_known_period():
    assert measure("clock_4mhz.txt", stop=59e-6) == pytest.approx(4e6, rel=1e-6)
    assert measure("clock_3m2hz.txt", stop=59e-6) == pytest.approx(3.2e6, rel=1e-6)


def test_rising_edge_not_falling():
    time, value = freq.load_wrdata(CASES / "clock_4mhz.txt")
    for edges in (freq.clock_edges(time, value), freq.rising_edges(time, value, 0.6)):
        assert edges[0] == pytest.approx(38e-9, abs=1e-12)
        assert np.allclose(np.diff(edges), 250e-9, rtol=1e-9)


def test_ripple_averages_out():
    assert measure("clock_ripple.txt", stop=59e-6) == pytest.approx(4e6, rel=1e-4)


@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_duty_does_not_move_the_frequency(duty):
    time, value = waveform(chirp(lambda t: 3.7e6, 20e-6), 20e-6, duty=duty)
    assert freq.settled_frequency(time, value, 20e-6, 4e-6, 4e-6, TAU).freq == pytest.approx(3.7e6, rel=1e-6)


def test_window_series_on_edges():
    time, value = freq.load_wrdata(CASES / "clock_3m2hz.txt")
    series = freq.window_series(freq.clock_edges(time, value), 1e-6, 59.5e-6, 4.5e-6)
    assert len(series) == 13
    assert series == pytest.approx([3.2e6] * 13, rel=1e-6)


# BROKEN CLOCKS
def test_stopped_clock_fails():
    time, value = freq.load_wrdata(CASES / "clock_stopped.txt")
    with pytest.raises(freq.MeasureError, match="edges cover only"):
        freq.settled_frequency(time, value, 5e-6, 2e-6, 2e-6, TAU)


def test_late_start_in_a_window_fails():
    edges = np.arange(1.6e-6, 5e-6, 250e-9)
    assert freq.window_frequency(edges, 1.3e-6, 3.3e-6) == pytest.approx(4e6, rel=1e-9)
    with pytest.raises(freq.MeasureError, match="edges cover only"):
        freq.window_frequency(edges, 1e-6, 3e-6)


def test_missing_pulse_fails():
    time, value = freq.load_wrdata(CASES / "clock_missing.txt")
    with pytest.raises(freq.MeasureError, match="period spread"):
        freq.settled_frequency(time, value, 5e-6, 2e-6, 2e-6, TAU)


def test_runt_is_no_edge():
    time, value = freq.load_wrdata(CASES / "clock_runt.txt")
    full = freq.clock_edges(time, value)
    assert len(full) == 80
    assert np.allclose(np.diff(full), 250e-9, rtol=1e-9)
    assert len(freq.rising_edges(time, value, freq.mid_swing(value))) == 85
    assert measure("clock_runt.txt", stop=20e-6, window=4e-6) == pytest.approx(4e6, rel=1e-9)


def test_runt_in_place_of_a_pulse_fails_on_spread():
    edges = chirp(lambda t: 4e6, 10e-6)
    tops = np.where(np.arange(len(edges)) == 22, 0.55 * HIGH, HIGH)
    time, value = waveform(edges, 10e-6, tops=tops)
    assert len(freq.clock_edges(time, value)) == len(edges) - 1
    with pytest.raises(freq.MeasureError, match="period spread"):
        freq.settled_frequency(time, value, 10e-6, 4e-6, 4e-6, TAU)


def test_small_swing_fails():
    time, value = waveform(chirp(lambda t: 4e6, 10e-6), 10e-6)
    with pytest.raises(freq.MeasureError, match="swings only"):
        freq.clock_edges(time, value * 0.05)


# SETTLING
@pytest.mark.parametrize("sign", [-1, 1])
@pytest.mark.parametrize("amplitude,tau,offset", [(0.005, 60e-6, 0.0025), (0.01, 300e-6, 0.0088)])
def test_slow_relaxation_is_not_settled(sign, amplitude, tau, offset):
    window = 4e-6
    stop = tau * math.log(amplitude / offset) + window / 2
    time, value = waveform(chirp(relaxation(4e6, amplitude, tau, sign), stop), stop)
    with pytest.raises(freq.MeasureError, match="not settled.*apart"):
        freq.settled_frequency(time, value, stop, window, 12e-6, TAU)


@pytest.mark.parametrize("sign", [-1, 1])
@pytest.mark.parametrize("offset,tau", [(0.0025, 60e-6), (0.0088, 300e-6)])
def test_slow_relaxation_from_a_stored_state_is_not_settled(sign, offset, tau):
    frequency = relaxation(4e6, offset, tau, sign)
    time, value = waveform(chirp(frequency, 5e-6), 5e-6)
    with pytest.raises(freq.MeasureError, match="not settled.*from its final value"):
        freq.exact_frequency(time, value, 5e-6, 2e-6, frequency(0), 0.0, TAU)


def test_tail_that_moves_slowly_is_not_settled():
    time, value = waveform(chirp(relaxation(4e6, 0.01, TAU, -1), 50e-6), 50e-6)
    with pytest.raises(freq.MeasureError, match="not settled.*from its final value"):
        freq.settled_frequency(time, value, 32e-6, 2e-6, 2e-6, TAU)


@pytest.mark.parametrize("sign", [-1, 1])
def test_clean_settle_is_accepted(sign):
    tau = 8e-6
    time, value = waveform(chirp(relaxation(4e6, 0.01, tau, sign), 50e-6), 50e-6)
    found = freq.settled_frequency(time, value, 50e-6, 4e-6, 12e-6, tau)
    assert found.freq == pytest.approx(4e6, rel=1e-4)
    assert found.bound < freq.DISTANCE
    assert found.bound == pytest.approx(found.gap / (math.exp(12e-6 / tau) - 1), rel=1e-9)
    assert found.bound == pytest.approx(abs(found.freq / 4e6 - 1), rel=0.05)
    assert np.sign(found.freq - found.earlier) == -sign


def test_stored_state_at_lock_is_accepted():
    time, value = waveform(chirp(lambda t: 4e6, 5e-6), 5e-6)
    found = freq.exact_frequency(time, value, 5e-6, 2e-6, 4e6, 1e-4, TAU)
    assert found.freq == pytest.approx(4e6, rel=1e-9)
    assert found.bound == pytest.approx(1e-4, rel=1e-6)


@pytest.mark.parametrize("sign", [-1, 1])
def test_stored_state_off_lock_bound_reaches_the_final_value(sign):
    frequency = relaxation(4e6, 1e-4, TAU, sign)
    time, value = waveform(chirp(frequency, 5e-6), 5e-6)
    found = freq.exact_frequency(time, value, 5e-6, 2e-6, frequency(0), 0.0, TAU)
    assert found.bound == pytest.approx(1e-4, rel=0.05)


def test_stored_frequency_that_differs_fails():
    time, value = waveform(chirp(lambda t: 4e6, 5e-6), 5e-6)
    with pytest.raises(freq.MeasureError, match="not settled.*stored with the state"):
        freq.exact_frequency(time, value, 5e-6, 2e-6, 4.004e6, 0.0, TAU)


def test_unsettled_clock_fails():
    with pytest.raises(freq.MeasureError, match="not settled"):
        measure("clock_unsettled.txt", stop=40e-6)


# INPUTS
def test_truncated_waveform_fails():
    with pytest.raises(freq.MeasureError, match="ends at"):
        measure("clock_truncated.txt")


def test_waveform_that_starts_late_fails():
    time, value = freq.load_wrdata(CASES / "clock_4mhz.txt")
    late = time > 30e-6
    with pytest.raises(freq.MeasureError, match="starts at"):
        freq.settled_frequency(time[late], value[late], 59e-6, 10e-6, 20e-6, TAU)
    with pytest.raises(freq.MeasureError, match="starts at"):
        freq.exact_frequency(time[late], value[late], 59e-6, 15e-6, 4e6, 0.0, TAU)


def test_garbled_file_fails():
    with pytest.raises(freq.MeasureError, match="not numbers"):
        freq.load_wrdata(CASES / "clock_garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(freq.MeasureError, match="cannot read"):
        freq.load_wrdata(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(freq.MeasureError, match="no samples"):
        freq.load_wrdata(empty)


def test_short_window_fails():
    time, value = freq.load_wrdata(CASES / "clock_4mhz.txt")
    with pytest.raises(freq.MeasureError, match="fewer than"):
        freq.settled_frequency(time, value, 59e-6, 1e-6, 1e-6, TAU)


def test_command_prints_figure_or_nothing(capsys):
    assert freq.main([str(CASES / "clock_4mhz.txt"), "--stop", "59e-6", "--tau", "10e-6"]) == 0
    assert capsys.readouterr().out.strip() == "freq_mhz = 4.000000"
    assert freq.main([str(CASES / "clock_4mhz.txt"), "--stop", "59e-6", "--window", "4e-6",
                      "--separation", "12e-6", "--tau", "10e-6", "--series", "51e-6"]) == 0
    assert capsys.readouterr().out.split("\n") == [
        "freq_mhz_window0 = 4.000000", "freq_mhz_window1 = 4.000000", "freq_mhz = 4.000000", ""]
    assert freq.main([str(CASES / "clock_truncated.txt"), "--stop", "59e-6", "--tau", "10e-6"]) == 1
    assert capsys.readouterr().out == ""
    assert freq.main([str(CASES / "clock_stopped.txt"), "--stop", "5e-6", "--window", "2e-6",
                      "--tau", "10e-6", "--series", "1e-6"]) == 1
    assert capsys.readouterr().out == ""
