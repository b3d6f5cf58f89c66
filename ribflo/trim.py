"""One-point trim of RIBFLO: measure at 27 C with the mid code, choose the pins, verify, then run -20 and 80 C.

Each point starts from the loop state that the point before it ended at.
"""

import sys
from concurrent.futures import ThreadPoolExecutor

from . import decks, measure, spice
from .freq import MeasureError, load_wrdata, mid_swing, settled_frequency
from .trim_table import FIXED_FF, WEIGHTS_FF

TARGET = 4e6
MID_CODE = 64
WINDOW = 4e-6
TEMPS = (-20, 80)



def capacitance(code):
    return FIXED_FF + sum(weight for bit, weight in enumerate(WEIGHTS_FF) if code >> bit & 1)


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


def body(step, stop):
    return "\n".join([f"save v(xdut.clk) v(xdut.vn) v(xdut.vctrl)",
                      f"tran {step} {stop * 1e6:g}u",
                      "wrdata clk.txt v(xdut.clk)",
                      decks.end_state_lines(stop)])


def locked_frequency(folder, run, temp, code, start, stop):
    """Settled frequency of one trim point, and the loop state it ended at."""
    done = spice.run_stepped(folder, lambda step, careful: decks.macro_deck(
        f"RIBFLO trim point, code {code} at {temp} C", run, code, body(step, stop), temp=temp,
        start=start, careful=careful))
    time, value = load_wrdata(done / "clk.txt")
    return (settled_frequency(time, value, mid_swing(value), stop, WINDOW),
            decks.end_state(done, run["corner"]))


def moved(state, from_temp, to_temp):
    """A loop state carried to another temperature, VN scaled with the PTAT bias."""
    return dict(state, vn=state["vn"] * (to_temp + 273.15) / (from_temp + 273.15),
                vctrl=state["vctrl"] + decks.VCTRL_PER_KELVIN * (to_temp - from_temp))


def main():
    try:
        run = decks.context()
        folder = run["folder"]
        settle = decks.settle_time(run["corner"])
        freq_mid, state = locked_frequency(folder / "mid_27", run, 27, MID_CODE,
                                           decks.preset(run["corner"], 27), settle + decks.PRESET_EXTRA)
        print(f"freq_mid_mhz = {freq_mid / 1e6:.6f}")
        code = choose_code(freq_mid)
        freq = {}
        freq[27], trimmed = locked_frequency(
            folder / f"code{code}_27", run, 27, code,
            decks.retuned(state, run["corner"], capacitance(MID_CODE) / capacitance(code)), settle)

        # one neighbour, where the first choice lands more than half a step away
        step_pct = 100 * min(WEIGHTS_FF) / capacitance(code)
        if abs(freq[27] / TARGET - 1) * 100 > step_pct / 2:
            other = code + 1 if freq[27] > TARGET else code - 1
            if 0 <= other <= 127:
                other_freq, other_state = locked_frequency(
                    folder / f"code{other}_27", run, 27, other,
                    decks.retuned(trimmed, run["corner"], capacitance(code) / capacitance(other)), settle)
                if abs(other_freq - TARGET) < abs(freq[27] - TARGET):
                    code, freq[27], trimmed = other, other_freq, other_state
        print(f"code = {code}")
        print(f"freq_trimmed_mhz = {freq[27] / 1e6:.6f}")
        print(f"error_pct = {abs(freq[27] / TARGET - 1) * 100:.4f}")

        with ThreadPoolExecutor(max_workers=len(TEMPS)) as pool:
            ends = pool.map(lambda temp: locked_frequency(folder / f"code{code}_{temp}", run, temp,
                                                          code, moved(trimmed, 27, temp), settle), TEMPS)
            for temp, (found, _) in zip(TEMPS, ends):
                freq[temp] = found
                print(f"freq_{'cold' if temp < 27 else 'hot'}_mhz = {freq[temp] / 1e6:.6f}")
        print(f"drift_pct = {measure.drift_pct(freq):.4f}")
        print(f"cpu_minutes = {spice.cpu_minutes():.2f}")
    except MeasureError as error:
        return decks.fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
