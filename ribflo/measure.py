"""Figures of the RIBFLO benches, from waveforms and frequencies."""

import numpy as np

from .freq import MeasureError, rising_edges


def first_rise(time, value, level, after=0.0):
    """First upward crossing of level after a given time."""
    edges = rising_edges(time, value, level)
    edges = edges[edges >= after]
    if len(edges) == 0:
        raise MeasureError(f"no rising crossing of {level:.3f} V after {after * 1e6:.3f} us")
    return edges[0]


def cycles_frequency(edges, start, cycles):
    """Average frequency over a number of whole cycles from the first edge after start."""
    after = edges[edges >= start]
    if len(after) < cycles + 1:
        raise MeasureError(f"fewer than {cycles} cycles after {start * 1e6:.3f} us")
    return cycles / (after[cycles] - after[0])


def ready_error_pct(edges, ready_time, settled, cycles=8):
    """Distance of the frequency at ready from its settled value, in percent."""
    return abs(cycles_frequency(edges, ready_time, cycles) - settled) / settled * 100


def smoothed_frequency(edges, cycles):
    """Frequency of each run of cycles, placed at the run's middle."""
    if len(edges) < cycles + 1:
        raise MeasureError(f"fewer than {cycles} cycles in the waveform")
    span = edges[cycles:] - edges[:-cycles]
    middle = (edges[cycles:] + edges[:-cycles]) / 2
    return middle, cycles / span


def overshoot_pct(edges, step_time, before, final, cycles=8):
    """Largest excursion past the final frequency after a step, as a share of the step."""
    step = final - before
    if abs(step) < 1e-4 * final:
        raise MeasureError("the step moved the frequency by less than 0.01 %")
    middle, freq = smoothed_frequency(edges, cycles)
    after = freq[middle > step_time]
    if len(after) == 0:
        raise MeasureError("no cycles after the step")
    beyond = (after - final) / step
    return max(0.0, float(np.max(beyond))) * 100


def drift_pct(freq_by_temp, reference=27):
    """Largest distance from the reference temperature's frequency, in percent."""
    if reference not in freq_by_temp:
        raise MeasureError(f"no frequency at {reference} C")
    base = freq_by_temp[reference]
    others = [f for temp, f in freq_by_temp.items() if temp != reference]
    if not others:
        raise MeasureError("no temperature besides the reference")
    return max(abs(f - base) / base for f in others) * 100


def change_pct(freqs):
    """Spread of frequencies over supply, against their lowest, in percent."""
    if len(freqs) < 2:
        raise MeasureError("a supply change needs two frequencies")
    return (max(freqs) - min(freqs)) / min(freqs) * 100
