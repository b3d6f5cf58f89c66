"""Whole-loop benches of RIBFLO from the locked presets: locked frequency and power, supply change, trim step."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from . import decks, measure, spice
from .freq import (MeasureError, load_wrdata, mid_swing, rising_edges, settled_frequency,
                   window_frequency, window_series)

MID_CODE = 64
WINDOW = 4e-6
SERIES = 4e-6           # windows of the printed settling series

# The locked run ends one window after READY, the others once two windows agree.
LOCKED_STOP = 37e-6
STEP_EXTRA = 16e-6      # the undershoot after a trim step rings back for about 20 us


def clock(path, column=1):
    time, value = load_wrdata(path, column)
    return time, value, mid_swing(value)


def print_series(name, time, value, level, stop):
    for k, freq in enumerate(window_series(time, value, level, 0, stop, SERIES)):
        print(f"{name}_{k:02d}_mhz = {freq / 1e6:.6f}")


def run_deck(folder, title, run, body, **deck_args):
    """Runs one deck, retried at other print steps where ngspice stalls, and returns its folder."""
    return spice.run_stepped(folder, lambda step, careful: decks.macro_deck(
        title, run, body=body.replace("STEP", step), careful=careful, **deck_args))


# LOCKED FREQUENCY AND POWER
LOCKED_BODY = f"""save v(clk_out) v(xdut.clk) v(ready) i(vdda) v(vdda)
tran STEP {LOCKED_STOP * 1e6:g}u
wrdata clk_out.txt v(clk_out)
wrdata clk.txt v(xdut.clk)
let power = -v(vdda)*i(vdda)
meas tran power_w avg power from={(LOCKED_STOP - WINDOW) * 1e6:g}u to={LOCKED_STOP * 1e6:g}u
let power_uw = power_w*1e6
echo "power_uw = $&power_uw"
"""


def locked_figures(folder, stop=LOCKED_STOP, window=WINDOW):
    """Settled CLK frequency, which CLK_OUT must carry in the last window, after READY."""
    time, value, level = clock(folder / "clk.txt")
    print_series("window", time, value, level, stop)
    settled = settled_frequency(time, value, level, stop, window)

    time, value, level = clock(folder / "clk_out.txt")
    output = window_frequency(rising_edges(time, value, level), stop - window, stop)
    if abs(output / settled - 1) > 1e-4:
        raise MeasureError(f"CLK_OUT runs at {output / 1e6:.5f} MHz, CLK at {settled / 1e6:.5f} MHz")
    return {"freq_mhz": output / 1e6}


def power_figure(folder):
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        if line.startswith("power_uw = "):
            return float(line.split("=")[1])
    raise MeasureError(f"no power_uw in {folder / 'run.log'}")


def locked(run):
    done = run_deck(run["folder"] / "locked", "RIBFLO locked at the mid code", run, LOCKED_BODY,
                    code=MID_CODE)
    figures = locked_figures(done)
    figures["power_uw"] = power_figure(done)
    return figures


# SUPPLY CHANGE
SUPPLY_BODY = """save v(xdut.clk)
tran STEP STOPu
wrdata clk.txt v(xdut.clk)
"""


def supply(run):
    """Locked frequency at vdd_min and at vdd_max, each from its own preset run, side by side."""
    supplies = {"low": run["vdd_min"], "high": run["vdd_max"]}
    stop = decks.settle_time(run["corner"]) + decks.PRESET_EXTRA
    body = SUPPLY_BODY.replace("STOP", f"{stop * 1e6:g}")
    with ThreadPoolExecutor(max_workers=len(supplies)) as pool:
        done = dict(zip(supplies, pool.map(
            lambda name: run_deck(run["folder"] / f"supply_{name}", f"RIBFLO locked at {supplies[name]} V",
                                  run, body, code=MID_CODE, vdd=supplies[name]),
            supplies)))
    freqs = []
    for name in supplies:
        time, value, level = clock(done[name] / "clk.txt")
        print_series(f"{name}_window", time, value, level, stop)
        freqs.append(settled_frequency(time, value, level, stop, WINDOW))
        print(f"freq_{name}_mhz = {freqs[-1] / 1e6:.6f}")
    return {"change_pct": measure.change_pct(freqs)}


# TRIM STEP
STEP_BODY = """save v(xdut.clk)
tran STEP STOPu
wrdata clk.txt v(xdut.clk)
"""


def step_figures(path, step_time, stop, window=WINDOW):
    time, value, level = clock(path)
    edges = rising_edges(time, value, level)
    before = settled_frequency(time, value, level, step_time, window)
    final = settled_frequency(time, value, level, stop, window)
    return {"freq_before_mhz": before / 1e6, "freq_after_mhz": final / 1e6,
            "overshoot_pct": measure.overshoot_pct(edges, step_time, before, final)}


def step(run):
    """TRIM3 rises once the loop has settled, eight codes above the mid code."""
    step_time = decks.settle_time(run["corner"]) + decks.PRESET_EXTRA
    stop = step_time + decks.settle_time(run["corner"]) + STEP_EXTRA
    done = run_deck(run["folder"] / "step", "RIBFLO answer to a trim step of eight codes", run,
                    STEP_BODY.replace("STOP", f"{stop * 1e6:g}"), code=MID_CODE,
                    params={"step_bit3": 1, "tstep": f"{step_time * 1e6:g}u"})
    return step_figures(done / "clk.txt", step_time, stop)


BENCHES = {"locked": locked, "supply": supply, "step": step}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        run = decks.context()
        if args.bench == "supply":
            run.update(decks.supply_range())
        for name, value in BENCHES[args.bench](run).items():
            print(f"{name} = {value:.6f}")
        print(f"cpu_minutes = {spice.cpu_minutes():.2f}")
    except MeasureError as error:
        return decks.fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
