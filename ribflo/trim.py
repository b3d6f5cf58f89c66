"""One-point trim of RIBFLO: measure at 27 C with the mid code, choose the pins, verify, then run -20 and 80 C."""

import sys
from pathlib import Path

from . import decks, measure, spice
from .freq import MeasureError, load_wrdata, mid_swing, settled_frequency

TARGET = 4e6
MID_CODE = 64
STOP = 56e-6
WINDOW = 8e-6
TEMPS = (-20, 80)

# C_S of the refnet bench at typical in fF: code 0, then the weight of each pin TRIM0..TRIM6
FIXED_FF = 298.35
WEIGHTS_FF = (1.697, 3.410, 6.868, 13.746, 27.491, 55.020, 110.050)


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


def deck(temp, code, root, header, netlist, step):
    body = f"""save v(xdut.clk)
reset
tran {step} {STOP * 1e6:g}u
wrdata clk.txt v(xdut.clk)"""
    return decks.macro_deck(f"RIBFLO trim point, code {code} at {temp} C", root, header, netlist,
                            temp, code, body)


def locked_frequency(folder, temp, code, context):
    done = spice.run_stepped(folder, lambda step: deck(temp, code, step=step, **context))
    time, value = load_wrdata(done / "clk.txt")
    return settled_frequency(time, value, mid_swing(value), STOP, WINDOW)


def main():
    try:
        root, header, netlist, folder = decks.context()
        context = {"root": root, "header": header, "netlist": netlist}
        freq_mid = locked_frequency(folder / "mid_27", 27, MID_CODE, context)
        print(f"freq_mid_mhz = {freq_mid / 1e6:.6f}")
        code = choose_code(freq_mid)
        freq = {27: locked_frequency(folder / f"code{code}_27", 27, code, context)}

        # one neighbour, where the first choice lands more than half a step away
        step_pct = 100 * min(WEIGHTS_FF) / capacitance(code)
        if abs(freq[27] / TARGET - 1) * 100 > step_pct / 2:
            other = code + 1 if freq[27] > TARGET else code - 1
            if 0 <= other <= 127:
                other_freq = locked_frequency(folder / f"code{other}_27", 27, other, context)
                if abs(other_freq - TARGET) < abs(freq[27] - TARGET):
                    code, freq[27] = other, other_freq
        print(f"code = {code}")
        print(f"freq_trimmed_mhz = {freq[27] / 1e6:.6f}")
        print(f"error_pct = {abs(freq[27] / TARGET - 1) * 100:.4f}")

        for temp in TEMPS:
            freq[temp] = locked_frequency(folder / f"code{code}_{temp}", temp, code, context)
            print(f"freq_{'cold' if temp < 27 else 'hot'}_mhz = {freq[temp] / 1e6:.6f}")
        print(f"drift_pct = {measure.drift_pct(freq):.4f}")
    except MeasureError as error:
        return decks.fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
