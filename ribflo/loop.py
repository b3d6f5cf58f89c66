"""Whole-loop benches of RIBFLO from stored lock states: locked frequency and power, supply change, trim step."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import decks, measure, spice, trim_table
from .freq import (MeasureError, clock_edges, exact_frequency, load_wrdata, settled_frequency,
                   window_frequency, window_series)

MID_CODE = 64
STEP_CODES = 8          # TRIM3
SERIES = 4e-6           # windows of the printed settling series

# The locked run ends one window after READY, which the sequencer asserts 122 CLK cycles after
# RST_N (31.4 us at typical), and it needs the windows of the distance bound before that. It runs
# at a 1 ns step limit from the start, because at 2 ns one step through a CLK edge flipped the
# output latch and CLK_OUT left out a pulse. After a trim step the loop rings back for about
# 35 us at slow_cold, and the windows of the distance bound follow.
LOCKED_STOP = 37e-6
STEP_AFTER = 48e-6
RETRY_EXTRA = 24e-6     # one longer run where the windows still disagree

# A locked loop holds the mean of VN at VP within the OTA's offset (sigma near 0.42 mV over the
# mismatch samples), and VCTRL well inside the OTA's swing. A loop that runs away leaves VCTRL at a
# rail and VN far from VP, however steady its frequency.
LOCK_OFFSET = 3e-3
VCTRL_MARGIN = 0.05


class NotLocked(MeasureError):
    """A run whose loop is not at lock, with its mean VN - VP and VCTRL over the last window."""

    def __init__(self, message, offset, vctrl):
        super().__init__(message)
        self.offset = offset
        self.vctrl = vctrl


def print_series(name, edges, stop):
    """Window frequencies from the first edge on, a record of the settling that no figure is taken from."""
    if len(edges) == 0:
        raise MeasureError("no clock edges in the run")
    for k, freq in enumerate(window_series(edges, edges[0], stop, SERIES)):
        print(f"{name}_{k:02d}_mhz = {freq / 1e6:.6f}")


def lock_check(path, stop, window, vdd):
    """Mean VN against mean VP, and VCTRL, over the last window of a run."""
    time, vn = load_wrdata(path, 1)
    _, vp = load_wrdata(path, 2)
    _, vctrl = load_wrdata(path, 3)
    inside = time >= stop - window
    if time[-1] < stop * (1 - 1e-9) or np.count_nonzero(inside) < 10:
        raise MeasureError(f"{path} does not cover the last window to {stop * 1e6:g} us")
    offset = float(np.mean(vn[inside]) - np.mean(vp[inside]))
    level = float(np.mean(vctrl[inside]))
    if abs(offset) > LOCK_OFFSET:
        raise NotLocked(f"not locked: mean VN is {offset * 1e3:+.2f} mV from VP in {path}", offset, level)
    if not VCTRL_MARGIN < level < vdd - VCTRL_MARGIN:
        raise NotLocked(f"not locked: VCTRL sits at {level:.3f} V of {vdd:g} V in {path}", offset, level)
    return {"offset": offset, "vctrl": level}


def settled(time, value, stop, start, corner, exact):
    """Settled frequency of a run: against the stored frequency from its own state, else from two windows far apart."""
    if exact:
        return exact_frequency(time, value, stop, start.window, start.stored.freq, start.stored.bound,
                               decks.tau(corner))
    return settled_frequency(time, value, stop, decks.WINDOW, decks.SEPARATION, decks.tau(corner))


def locked_condition(temp, vdd, code, start, stop, window):
    def condition(step, limit, careful):
        keep = decks.generating() is not None
        controls = {"tstep": step, "tstop": stop, "tmax": limit, "window_start": stop - window,
                    "keep_state": 1 if keep else 0,
                    "tkeep": max(stop - decks.SNAPSHOT_SPAN, 0) if keep else 0}
        return decks.condition_text(temp, vdd, code, controls, start.lines, careful=careful)
    return condition


def settled_clock(folder, title, run, temp, vdd, code, **options):
    """Settled CLK frequency of a locked run, the run's folder and its stop."""
    found, done, stop = settled_run(folder, title, run, temp, vdd, code, **options)
    return found.freq, done, stop


def settled_run(folder, title, run, temp, vdd, code, stop=0.0, series=None, ready=False,
                attempts=spice.ATTEMPTS, report_unlocked=False):
    """Settled figure of a locked run (benches/locked.sp) from its warm start, the run's folder and its stop.

    Where the windows still disagree, the run is repeated once, longer and judged on two windows
    far apart. The title names the run in notes. A loop that is not at lock stops the run, except
    with report_unlocked, where its steady frequency is returned, its lock offset printed, and
    its state not stored.
    """
    start = decks.start_for(run, temp, vdd, code, ready=ready)
    exact = start.kind == "exact" and decks.generating() is None
    if not exact:
        stop = max(stop, start.stop, decks.SNAPSHOT_SPAN + 1e-6)
    if start.kind == "exact" and decks.generating() is not None:
        # Storing again over a stored state: a state taken with READY high moves by up to 0.05 %
        # once the run holds READY low (slow_cold), so the run goes on to the near stop.
        stop = max(stop, decks.NEAR_STOP)
    stop = max(stop, start.stop)
    for attempt in range(2):
        window = start.window if exact else decks.WINDOW
        done = decks.run_bench(folder / ("run" if attempt == 0 else "longer"), "locked.sp", run,
                               locked_condition(temp, vdd, code, start, stop, window), attempts)
        time, value = load_wrdata(done / "clk.txt")
        if series and not decks.generating():
            print_series(series, clock_edges(time, value), stop)
        try:
            found = settled(time, value, stop, start, run["corner"], exact)
            lock = lock_check(done / "loop.txt", stop, window, vdd)
        except NotLocked as error:
            if not report_unlocked:
                raise
            print(f"note: {title}: {error}; the figure is the frequency of a loop that is not locked",
                  file=sys.stderr)
            print(f"lock_offset_mv = {error.offset * 1e3:.3f}")
            print(f"vctrl_v = {error.vctrl:.4f}")
            return found, done, stop
        except MeasureError as error:
            if attempt or "not settled" not in str(error):
                raise
            print(f"note: {title}: {error} at {stop * 1e6:g} us from a {start.kind} start; "
                  f"running {RETRY_EXTRA * 1e6:g} us longer", file=sys.stderr)
            stop = max(stop + RETRY_EXTRA, decks.NEAR_STOP)
            exact = False
            continue
        if report_unlocked:
            print(f"lock_offset_mv = {lock['offset'] * 1e3:.3f}")
            print(f"vctrl_v = {lock['vctrl']:.4f}")
        decks.keep_state(done, run, temp, vdd, code, found)
        return found, done, stop


# LOCKED FREQUENCY AND POWER
def output_check(folder, settled_freq, stop=LOCKED_STOP, window=decks.WINDOW):
    """CLK_OUT must carry the settled CLK frequency in the last window, after READY."""
    time, value = load_wrdata(folder / "clk_out.txt")
    output = window_frequency(clock_edges(time, value), stop - window, stop)
    if abs(output / settled_freq - 1) > 1e-4:
        raise MeasureError(f"CLK_OUT runs at {output / 1e6:.5f} MHz, CLK at {settled_freq / 1e6:.5f} MHz")
    return output


def power_figure(folder):
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        if line.startswith("power_uw = "):
            return float(line.split("=")[1])
    raise MeasureError(f"no power_uw in {folder / 'run.log'}")


def locked(run):
    """The nominal run measures CLK_OUT after READY and the power; a mismatch sample, CLK alone.

    A loop that is not at lock still gives its steady frequency here, so that frequency_typical
    and the mismatch sigma judge what the clock does; every other whole-loop bench stops there.
    """
    title = "locked at the mid code"
    if run.get("seed"):
        found, _, _ = settled_run(run["folder"] / "locked", title, run, run["temp"], run["vdd"],
                                  MID_CODE, series="window", report_unlocked=True)
        print(f"bound_pct = {found.bound * 100:.4f}")
        return {"freq_mhz": found.freq / 1e6}
    found, done, stop = settled_run(run["folder"] / "locked", title, run, run["temp"], run["vdd"],
                                    MID_CODE, stop=LOCKED_STOP, series="window", ready=True,
                                    attempts=spice.START_ATTEMPTS, report_unlocked=True)
    print(f"bound_pct = {found.bound * 100:.4f}")
    return {"freq_mhz": output_check(done, found.freq, stop) / 1e6, "power_uw": power_figure(done)}


# SUPPLY CHANGE
def supply(run):
    """Locked frequency at vdd_min and at vdd_max, each from its own warm start, side by side."""
    supplies = {"low": run["vdd_min"], "high": run["vdd_max"]}
    with ThreadPoolExecutor(max_workers=len(supplies)) as pool:
        found = dict(zip(supplies, pool.map(
            lambda name: settled_run(run["folder"] / f"supply_{name}", f"locked at {supplies[name]} V",
                                       run, run["temp"], supplies[name], MID_CODE, series=f"{name}_window"),
            supplies)))
    freqs = []
    for name in supplies:
        freqs.append(found[name][0].freq)
        print(f"freq_{name}_mhz = {freqs[-1] / 1e6:.6f}")
        print(f"{name}_bound_pct = {found[name][0].bound * 100:.4f}")
    return {"change_pct": measure.change_pct(freqs)}


# TRIM STEP
def step_figures(path, step_time, stop, start, corner, exact, predicted_ratio):
    """Frequency before and after the step, overshoot, the slowest time constant and the step against the trim table."""
    time, value = load_wrdata(path)
    edges = clock_edges(time, value)
    before = settled(time, value, step_time, start, corner, exact)
    final = settled_frequency(time, value, stop, decks.WINDOW, decks.SEPARATION, decks.tau(corner))
    share = measure.step_check(before.freq, final.freq, predicted_ratio)
    tau = measure.tail_time_constant(edges, step_time, before.freq, final.freq, upper=0.1, lower=0.01)
    if tau > decks.tau(corner):
        raise MeasureError(f"the loop settles with a time constant of {tau * 1e6:.2f} us, longer than the "
                           f"{decks.tau(corner) * 1e6:g} us that the settled figures assume at {corner}")
    return {"freq_before_mhz": before.freq / 1e6, "freq_after_mhz": final.freq / 1e6,
            "step_share": share, "tau_us": tau * 1e6,
            "overshoot_pct": measure.overshoot_pct(edges, step_time, before.freq, final.freq)}


def step(run):
    """TRIM3 rises once the loop has settled, eight codes above the mid code."""
    start = decks.start_for(run, run["temp"], run["vdd"], MID_CODE)
    exact = start.kind == "exact"
    step_time = start.stop
    stop = step_time + STEP_AFTER
    # The measured codes, not the fitted weights: the fit misses code 72 less code 64 by 1.15 fF at
    # typical, a third of the 10 % that the step is held to.
    predicted = trim_table.CODES_FF[MID_CODE] / trim_table.CODES_FF[MID_CODE + STEP_CODES]
    for attempt in range(2):
        def condition(step_size, limit, careful, stop=stop):
            controls = {"tstep": step_size, "tstop": stop, "tmax": limit}
            return decks.condition_text(run["temp"], run["vdd"], MID_CODE, controls, start.lines,
                                        params={"step_bit3": 1, "tstep": f"{step_time * 1e6:g}u"}, careful=careful)
        done = decks.run_bench(run["folder"] / ("step" if attempt == 0 else "longer"), "step.sp", run, condition)
        try:
            lock_check(done / "loop.txt", stop, decks.WINDOW, run["vdd"])
            return step_figures(done / "clk.txt", step_time, stop, start, run["corner"], exact, predicted)
        except MeasureError as error:
            if attempt or "not settled" not in str(error):
                raise
            # A state stored with READY high can start a small relaxation, so the step then waits for
            # the two windows of a long start before it comes.
            if exact:
                exact = False
                step_time = max(step_time, decks.NEAR_STOP)
                stop = step_time + STEP_AFTER
            else:
                stop += RETRY_EXTRA
            print(f"note: {error}; running again with the step at {step_time * 1e6:g} us and the end at "
                  f"{stop * 1e6:g} us", file=sys.stderr)


BENCHES = {"locked": locked, "supply": supply, "step": step}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)

    def bench(run):
        if args.bench == "supply":
            run.update(decks.supply_range())
        for name, value in BENCHES[args.bench](run).items():
            print(f"{name} = {value:.6f}")
    return decks.command(bench)


if __name__ == "__main__":
    sys.exit(main())
