import numpy as np
import pytest

from ribflo import measure
from ribflo.freq import MeasureError


def second_order_edges(before, final, step_time, stop, damping=0.3, corner=2e5):
    """Rising edges of a clock whose frequency answers a step like a second-order loop."""
    edges, time = [], 0.0
    wd = corner * np.sqrt(1 - damping**2)
    while time < stop:
        edges.append(time)
        if time < step_time:
            freq = before
        else:
            tau = time - step_time
            decay = np.exp(-damping * corner * tau)
            response = 1 - decay * (np.cos(wd * tau) + damping / np.sqrt(1 - damping**2) * np.sin(wd * tau))
            freq = before + (final - before) * response
        time += 1 / freq
    return np.array(edges)


def exponential_edges(before, final, step_time, stop, taus, shares=(1.0,)):
    """Rising edges of a clock whose frequency settles after a step as a sum of exponentials."""
    edges, time = [], 0.0
    while time < stop:
        edges.append(time)
        if time < step_time:
            freq = before
        else:
            decay = sum(share * np.exp(-(time - step_time) / tau) for share, tau in zip(shares, taus))
            freq = final + (before - final) * decay
        time += 1 / freq
    return np.array(edges)


def windowed_edges(freqs, start, window, offset=10e-9):
    """Edges at a given frequency in each window from start, clear of the window ends."""
    edges = []
    for k, freq in enumerate(freqs):
        first = start + k * window + offset
        edges.append(first + np.arange(int((window - 2 * offset) * freq) + 1) / freq)
    return np.concatenate(edges)


def analytic_overshoot(damping):
    return np.exp(-np.pi * damping / np.sqrt(1 - damping**2)) * 100


@pytest.mark.parametrize("before,final", [(4.0e6, 4.1e6), (4.1e6, 4.0e6)])
def test_overshoot_both_directions(before, final):
    edges = second_order_edges(before, final, 20e-6, 120e-6)
    found = measure.overshoot_pct(edges, 20e-6, before, final, cycles=4)
    assert found == pytest.approx(analytic_overshoot(0.3), abs=3)


def test_overshoot_zero_when_overdamped():
    edges = second_order_edges(4.0e6, 4.1e6, 20e-6, 120e-6, damping=0.99)
    assert measure.overshoot_pct(edges, 20e-6, 4.0e6, 4.1e6, cycles=4) < 1


def test_overshoot_needs_a_step():
    edges = np.arange(0, 50e-6, 250e-9)
    with pytest.raises(MeasureError, match="less than"):
        measure.overshoot_pct(edges, 20e-6, 4e6, 4e6)


def test_cycles_frequency_known():
    edges = np.arange(0, 20e-6, 250e-9) + 13e-9
    assert measure.cycles_frequency(edges, 5e-6, 8) == pytest.approx(4e6, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.cycles_frequency(edges, 19e-6, 8)


def test_ready_error():
    edges = np.concatenate([np.arange(0, 10e-6, 1 / 3.9e6), 10e-6 + np.arange(0, 10e-6, 250e-9)])
    assert measure.ready_error_pct(edges, 2e-6, 4e6) == pytest.approx(2.5, rel=1e-3)
    assert measure.ready_error_pct(edges, 12e-6, 4e6) == pytest.approx(0, abs=1e-6)


def test_first_rise():
    time = np.array([0, 1e-6, 2e-6, 3e-6])
    value = np.array([0, 0, 1.2, 1.2])
    assert measure.first_rise(time, value, 0.6) == pytest.approx(1.5e-6)
    with pytest.raises(MeasureError):
        measure.first_rise(time, value, 0.6, after=2e-6)


@pytest.mark.parametrize("cold,hot", [(3.99e6, 4.006e6), (4.006e6, 3.99e6)])
def test_drift_picks_worst_in_either_order(cold, hot):
    found = measure.drift_pct({-20: cold, 27: 4.0e6, 80: hot})
    assert found == pytest.approx(0.25, rel=1e-6)


def test_drift_needs_reference():
    with pytest.raises(MeasureError):
        measure.drift_pct({-20: 4e6, 80: 4e6})


@pytest.mark.parametrize("freqs", [[4.0e6, 4.01e6], [4.01e6, 4.0e6]])
def test_supply_change_either_order(freqs):
    assert measure.change_pct(freqs) == pytest.approx(0.25, rel=1e-6)


def test_supply_change_needs_two():
    with pytest.raises(MeasureError):
        measure.change_pct([4e6])


# TAIL TIME CONSTANT
@pytest.mark.parametrize("before,final", [(4.0e6, 4.1e6), (4.1e6, 4.0e6)])
@pytest.mark.parametrize("tau", [5e-6, 20e-6])
def test_tail_time_constant_single_exponential(before, final, tau):
    edges = exponential_edges(before, final, 10e-6, 10e-6 + 8 * tau, [tau])
    assert measure.tail_time_constant(edges, 10e-6, before, final) == pytest.approx(tau, rel=0.02)


@pytest.mark.parametrize("before,final", [(4.0e6, 4.1e6), (4.1e6, 4.0e6)])
def test_tail_time_constant_picks_the_slow_exponential(before, final):
    edges = exponential_edges(before, final, 10e-6, 200e-6, [2e-6, 20e-6], shares=[0.5, 0.5])
    assert measure.tail_time_constant(edges, 10e-6, before, final) == pytest.approx(20e-6, rel=0.05)


def test_tail_time_constant_of_a_ringing_step():
    edges = second_order_edges(4.0e6, 4.1e6, 20e-6, 120e-6)
    assert measure.tail_time_constant(edges, 20e-6, 4.0e6, 4.1e6, cycles=4) == pytest.approx(
        1 / (0.3 * 2e5), rel=0.2)


def test_tail_time_constant_fails_before_settling():
    edges = exponential_edges(4.0e6, 4.1e6, 10e-6, 50e-6, [20e-6])
    with pytest.raises(MeasureError, match="never falls below 5 %"):
        measure.tail_time_constant(edges, 10e-6, 4.0e6, 4.1e6)


def test_tail_time_constant_fails_without_a_step():
    edges = np.arange(0, 100e-6, 1 / 4.1e6)
    with pytest.raises(MeasureError, match="no step seen"):
        measure.tail_time_constant(edges, 10e-6, 4.0e6, 4.1e6)


# TRIM STEP
@pytest.mark.parametrize("before,final", [(4.0e6, 4.1e6), (4.1e6, 4.0e6)])
def test_step_check_passes_the_predicted_step(before, final):
    assert measure.step_check(before, final, final / before) == pytest.approx(1.0, rel=1e-12)
    assert measure.step_check(before, before + 1.05 * (final - before), final / before) == pytest.approx(1.05)


@pytest.mark.parametrize("final", [3.9e6, 4.2e6, 10e6])
def test_step_check_fails_wrong_sign_double_or_runaway(final):
    with pytest.raises(MeasureError, match=r"moved the frequency by .* predicts \+2.500 %"):
        measure.step_check(4.0e6, final, 1.025)


def test_step_check_needs_a_prediction():
    with pytest.raises(MeasureError, match="predicts no step"):
        measure.step_check(4.0e6, 4.1e6, 1.0)


# ACCURACY AFTER READY
@pytest.mark.parametrize("freqs", [[3.99e6] + [4.0e6] * 8 + [4.02e6], [4.02e6] + [4.0e6] * 8 + [3.99e6]])
def test_worst_window_either_order(freqs):
    edges = windowed_edges(freqs, 30e-6, 2e-6)
    assert measure.worst_window_error_pct(edges, 30e-6, 20e-6, 2e-6, 4.0e6) == pytest.approx(0.5, rel=1e-6)


def test_worst_window_fails_on_a_stopped_clock():
    edges = windowed_edges([4.0e6] * 10, 30e-6, 2e-6)
    with pytest.raises(MeasureError, match="edges cover only"):
        measure.worst_window_error_pct(edges[edges < 45.4e-6], 30e-6, 20e-6, 2e-6, 4.0e6)


def test_worst_window_fails_on_a_missing_pulse():
    edges = windowed_edges([4.0e6] * 10, 30e-6, 2e-6)
    with pytest.raises(MeasureError, match="period spread"):
        measure.worst_window_error_pct(np.delete(edges, 60), 30e-6, 20e-6, 2e-6, 4.0e6)


def test_worst_window_needs_whole_windows():
    edges = windowed_edges([4.0e6] * 10, 30e-6, 2e-6)
    with pytest.raises(MeasureError, match="whole number"):
        measure.worst_window_error_pct(edges, 30e-6, 19e-6, 2e-6, 4.0e6)
