"""One-point trim of RIBFLO: measure at 27 C with the mid code, choose the pins, verify, then run -20 and 80 C."""

import sys
from concurrent.futures import ThreadPoolExecutor

from . import decks, loop, measure
from .freq import MeasureError
from .trim_table import WEIGHTS_FF

TARGET = 4e6
MID_CODE = 64
TEMPS = (-20, 80)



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


def trim_point(folder, run, temp, code):
    """Settled frequency of one trim point, from the stored state nearest to it."""
    freq, _, _ = loop.settled_clock(folder, f"RIBFLO trim point, code {code} at {temp} C", run, temp,
                                    run["vdd"], code)
    return freq


def trim(run):
    """Mid-code point, code choice, trimmed point and its drift."""
    folder = run["folder"]
    freq_mid = trim_point(folder / "mid_27", run, 27, MID_CODE)
    print(f"freq_mid_mhz = {freq_mid / 1e6:.6f}")
    code = choose_code(freq_mid)
    freq = {27: trim_point(folder / f"code{code}_27", run, 27, code)}

    # one neighbour, where the first choice lands more than half a step away
    step_pct = 100 * min(WEIGHTS_FF) / capacitance(code)
    if abs(freq[27] / TARGET - 1) * 100 > step_pct / 2:
        other = code + 1 if freq[27] > TARGET else code - 1
        if 0 <= other <= 127:
            other_freq = trim_point(folder / f"code{other}_27", run, 27, other)
            if abs(other_freq - TARGET) < abs(freq[27] - TARGET):
                code, freq[27] = other, other_freq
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
