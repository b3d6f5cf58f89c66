"""Lock model of RIBFLO at 27 C against supply, OTA offset and resistor spread, from block benches at one corner."""

import argparse
import dataclasses
import sys
import tomllib
from pathlib import Path

from . import decks, margin, model, report
from .freq import MeasureError

TEMP = model.REFERENCE_TEMP
OFFSET_STEPS = (-2, -1, 0, 1, 2)        # added to the measured V_OS, mV
R_STEPS = (-10, -5, 0, 5, 10)           # R against its measured value, %
OWN_RUNS = Path("build/sweep")
SUMMARY = ("model_freq_low_mhz", "model_freq_high_mhz", "model_supply_change_pct")


# SWEEP ARITHMETIC
def supply_change_pct(low, high):
    """|f_high / f_low - 1| in percent."""
    if not (low > 0 and high > 0):
        raise MeasureError(f"a supply change needs two positive frequencies, not {low} and {high}")
    return abs(high / low - 1) * 100


def offset_sweep(parameters, steps=OFFSET_STEPS):
    """Mid-code frequency with each step added to the offset at 27 C.

    I_N is read again from the mirror sweep at the moved VN level, as it is for the measured offset.
    """
    measured = parameters["offset"][TEMP]
    freqs = {}
    for step in steps:
        moved = dict(parameters, offset={**parameters["offset"], TEMP: measured + step * 1e-3})
        freqs[step] = model.locked_frequency(model.mid_lock(moved))
    return freqs


def resistance_sweep(lock, steps=R_STEPS):
    """Frequency with R moved by each step in percent, every other parameter held."""
    return {step: model.locked_frequency(dataclasses.replace(lock, resistance=lock.resistance * (1 + step / 100)))
            for step in steps}


def sensitivity_pct(freq_by_step):
    """df/f in percent per unit step at step 0, from the nearest step on either side."""
    steps = sorted(freq_by_step)
    if 0 not in freq_by_step or steps[0] >= 0 or steps[-1] <= 0:
        raise MeasureError(f"a sensitivity needs step 0 and a step on either side, not {steps}")
    below = max(step for step in steps if step < 0)
    above = min(step for step in steps if step > 0)
    return (freq_by_step[above] - freq_by_step[below]) / (freq_by_step[0] * (above - below)) * 100


def supplies(run):
    """The supplies to run at, with the range's ends named low and high."""
    found = decks.supply_range()
    low, high = found["vdd_min"], found["vdd_max"]
    if not 0 < low < high:
        raise MeasureError(f"the supply range {low} to {high} V is not rising and positive")
    return {"low": low, "high": high, "corner": run["vdd"]}


# NAMES
def supply_tag(vdd):
    return f"{vdd:.2f}".replace(".", "p")


def offset_tag(step):
    return f"{'m' if step < 0 else ''}{abs(step):g}mv"


def resistance_tag(step):
    return f"{1 + step / 100:.2f}".replace(".", "p")


# BLOCK BENCHES
def parameters_by_supply(run, volts):
    """Block figures at 27 C for each distinct supply, each in its own folder."""
    found = {}
    for vdd in sorted(set(volts)):
        at_supply = dict(run, vdd=vdd, folder=Path(run["folder"]) / f"vdd_{supply_tag(vdd)}")
        found[vdd] = model.block_parameters(at_supply, temps=(TEMP,))
    return found


# REPORT
def print_parameters(vdd, parameters):
    lock = model.mid_lock(parameters)
    tag = supply_tag(vdd)
    print(f"model_vctrl_{tag} = {parameters['vctrl'][TEMP]:.4f}")
    print(f"model_r_kohm_{tag} = {lock.resistance / 1e3:.4f}")
    print(f"model_ratio_{tag} = {lock.ratio:.6f}")
    print(f"model_v_p_{tag} = {lock.v_p:.5f}")
    print(f"model_offset_uv_{tag} = {lock.offset * 1e6:.2f}")
    print(f"model_c_s_ff_{tag} = {lock.c_s * 1e15:.3f}")
    print(f"model_c_vn_pf_{tag} = {lock.c_vn * 1e12:.4f}")
    print(f"model_t_gap_ns_{tag} = {lock.t_gap * 1e9:.3f}")


def sweep(run):
    volts = supplies(run)
    found = parameters_by_supply(run, volts.values())
    for vdd in sorted(found):
        print_parameters(vdd, found[vdd])

    # SUPPLY
    low = model.locked_frequency(model.mid_lock(found[volts["low"]]))
    high = model.locked_frequency(model.mid_lock(found[volts["high"]]))
    print(f"model_freq_low_mhz = {low / 1e6:.6f}")
    print(f"model_freq_high_mhz = {high / 1e6:.6f}")
    print(f"model_supply_change_pct = {supply_change_pct(low, high):.4f}")

    # OFFSET AND RESISTOR SPREAD AT THE CORNER SUPPLY
    parameters = found[volts["corner"]]
    by_offset = offset_sweep(parameters)
    for step, freq in by_offset.items():
        print(f"model_freq_vos_{offset_tag(step)}_mhz = {freq / 1e6:.6f}")
    print(f"model_offset_sensitivity_pct_per_mv = {sensitivity_pct(by_offset):.4f}")
    by_resistance = resistance_sweep(model.mid_lock(parameters))
    for step, freq in by_resistance.items():
        print(f"model_freq_r_{resistance_tag(step)}_mhz = {freq / 1e6:.6f}")
    print(f"model_r_sensitivity_pct_per_pct = {sensitivity_pct(by_resistance):.4f}")


# CORNER LOGS
def summary(paths):
    """The supply figures of each corner's saved log, one line each."""
    for path in paths:
        corner = Path(path).stem
        found = report.figures(path, SUMMARY)
        print(f"{corner}: " + ", ".join(f"{name} = {found[name]:.6g}" for name in SUMMARY))


def main(argv=None):
    parser = argparse.ArgumentParser(description="lock model against supply, OTA offset and resistor spread")
    parser.add_argument("--corner", help="run at this corner outside sign-off, under build/sweep")
    parser.add_argument("--summary", nargs="+", metavar="LOG", help="print the supply figures of saved corner logs")
    args = parser.parse_args(argv)
    if args.summary:
        try:
            summary(args.summary)
        except MeasureError as error:
            return decks.fail(error)
        return 0
    if args.corner:
        try:
            margin.prepare(args.corner, Path.cwd(), OWN_RUNS)
        except (MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
            return decks.fail(error)
    return decks.command(sweep)


if __name__ == "__main__":
    sys.exit(main())
