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
