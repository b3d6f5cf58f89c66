"""Figures of the RIBFLO benches, from waveforms and frequencies."""

import math

import numpy as np

from .freq import MeasureError, rising_edges, window_frequency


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


def settle_time(middle, error, share):
    """Time after which |error| stays below share, interpolated between samples."""
    index = np.nonzero(np.abs(error) >= share)[0]
    if len(index) == 0:
        return None
    last = index[-1]
    if last == len(error) - 1:
        raise MeasureError(
            f"the frequency is still {abs(error[-1]) * 100:.1f} % of the step from its final value "
            f"at the last cycle, it never falls below {share * 100:g} %")
    high, low = abs(error[last]), abs(error[last + 1])
    fraction = (high - share) / (high - low)
    return middle[last] + fraction * (middle[last + 1] - middle[last])


def tail_time_constant(edges, step_time, before, final, cycles=8, upper=0.3, lower=0.05):
    """Slowest time constant of the answer to a step, from the time the error takes from upper to lower."""
    if not 0 < lower < upper < 1:
        raise MeasureError(f"shares must satisfy 0 < lower < upper < 1, not {lower} and {upper}")
    step = final - before
    if abs(step) < 1e-4 * final:
        raise MeasureError("the step moved the frequency by less than 0.01 %")
    middle, freq = smoothed_frequency(edges, cycles)
    after = middle > step_time
    middle, error = middle[after], (freq[after] - final) / step

    late = settle_time(middle, error, lower)
    early = settle_time(middle, error, upper)
    if early is None:
        raise MeasureError(f"no step seen: after {step_time * 1e6:.3f} us the frequency never lies "
                           f"{upper * 100:g} % of the step or more from its final value")
    return (late - early) / math.log(upper / lower)


def step_check(before, final, predicted_ratio, tolerance=0.1):
    """Ratio of the measured to the predicted step, which must lie within tolerance of one."""
    measured = final / before - 1
    predicted = predicted_ratio - 1
    if predicted == 0:
        raise MeasureError("the trim table predicts no step")
    if abs(measured - predicted) > tolerance * abs(predicted):
        raise MeasureError(
            f"the step moved the frequency by {measured * 100:+.3f} %, the trim table predicts "
            f"{predicted * 100:+.3f} % (tolerance {tolerance * 100:g} % of it)")
    return measured / predicted


def worst_window_error_pct(edges, start, span, window, settled):
    """Largest distance of a window's frequency from the settled value over a span, in percent."""
    if not window > 0 or not settled > 0:
        raise MeasureError(f"window and settled frequency must be positive, not {window} and {settled}")
    count = round(span / window)
    if count < 1 or abs(span / window - count) > 1e-6:
        raise MeasureError(
            f"a span of {span * 1e6:g} us does not hold a whole number of {window * 1e6:g} us windows")
    return max(abs(window_frequency(edges, start + k * window, start + (k + 1) * window) / settled - 1)
               for k in range(count)) * 100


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
