"""One-point trim of RIBFLO: measure at 27 C with the mid code, choose the pins, verify, then run -20 and 80 C."""

import sys
from concurrent.futures import ThreadPoolExecutor

from . import decks, loop, measure
from .freq import MeasureError
from .trim_table import WEIGHTS_FF

TARGET = 4e6
MID_CODE = 64
TEMPS = (-20, 80)
WALK_STEPS = 4          # codes measured past the first choice at most

capacitance = decks.capacitance


def choose_code(freq_mid, target=TARGET):
    """Code whose capacitance brings the mid-code frequency to the target."""
    wanted = capacitance(MID_CODE) * freq_mid / target
    lowest, highest = capacitance(0), capacitance(127)
    step = min(WEIGHTS_FF)
    if wanted < lowest - step / 2 or wanted > highest + step / 2:
        raise MeasureError(
            f"no code reaches {target / 1e6:.3f} MHz: {freq_mid / 1e6:.4f} MHz at code {MID_CODE} "
            f"needs {wanted:.1f} fF, the trim spans {lowest:.1f} to {highest:.1f} fF")
    return min(range(128), key=lambda code: abs(capacitance(code) - wanted))


def walk(code, freq, measure, target=TARGET, steps=WALK_STEPS):
    """Neighbouring codes measured one at a time towards the target, until the frequency crosses it.

    The code nearest the target is kept. The table's first choice can be two codes off at a
    corner, because the drawn weights do not add up exactly.
    """
    found = {code: freq}
    half_step_pct = 50 * min(WEIGHTS_FF) / capacitance(code)
    current = code
    for _ in range(steps):
        if abs(found[current] / target - 1) * 100 <= half_step_pct:
            break
        direction = 1 if found[current] > target else -1
        other = current + direction
        if not 0 <= other <= 127:
            break
        found[other] = measure(other)
        crossed = (found[other] > target) != (found[current] > target)
        current = other
        if crossed:
            break
    best = min(sorted(found), key=lambda c: abs(found[c] - target))
    return best, found[best]


def trim_point(folder, run, temp, code):
    """Settled frequency of one trim point, from the stored state nearest to it."""
    freq, _, _ = loop.settled_clock(folder, f"RIBFLO trim point, code {code} at {temp} C", run, temp,
                                    run["vdd"], code)
    return freq


def one_point(run, folder):
    """The code that the trim at 27 C chooses, with its frequency there."""
    freq_mid = trim_point(folder / "mid_27", run, 27, MID_CODE)
    print(f"freq_mid_mhz = {freq_mid / 1e6:.6f}")
    code = choose_code(freq_mid)
    first = trim_point(folder / f"code{code}_27", run, 27, code)
    return walk(code, first, lambda other: trim_point(folder / f"code{other}_27", run, 27, other))


def trim(run):
    """Mid-code point, code choice, trimmed point and its drift."""
    folder = run["folder"]
    code, trimmed = one_point(run, folder)
    freq = {27: trimmed}
    print(f"code = {code}")
    print(f"freq_trimmed_mhz = {freq[27] / 1e6:.6f}")
    print(f"error_pct = {abs(freq[27] / TARGET - 1) * 100:.4f}")

    with ThreadPoolExecutor(max_workers=len(TEMPS)) as pool:
        found = pool.map(lambda temp: trim_point(folder / f"code{code}_{temp}", run, temp, code), TEMPS)
        for temp, value in zip(TEMPS, found):
            freq[temp] = value
            print(f"freq_{'cold' if temp < 27 else 'hot'}_mhz = {freq[temp] / 1e6:.6f}")
    print(f"drift_pct = {measure.drift_pct(freq):.4f}")


def main():
    return decks.command(trim)


if __name__ == "__main__":
    sys.exit(main())
