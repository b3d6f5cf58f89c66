"""Whole-loop benches of RIBFLO from the locked presets: locked frequency and power, supply change, trim step."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from . import decks, measure, spice
from .freq import (MeasureError, load_wrdata, mid_swing, rising_edges, settled_frequency,
                   window_frequency, window_series)

MID_CODE = 64
WINDOW = decks.WINDOW
SERIES = 4e-6           # windows of the printed settling series

# The locked run ends one window after READY, which the sequencer asserts 122 CLK cycles after
# RST_N (31.4 us at typical). It runs at a 1 ns step limit from the start, because at 2 ns one
# step through a CLK edge flipped the output latch and CLK_OUT left out a pulse. A mismatch sample
# starts from its own stored state, or else from the nominal one (decks.SAMPLE_STOP). The
# undershoot after a trim step creeps back for about 30 us.
LOCKED_STOP = 37e-6
STEP_AFTER = 38e-6
RETRY_EXTRA = 24e-6     # one longer run where the windows still disagree


def clock(path, column=1):
    time, value = load_wrdata(path, column)
    return time, value, mid_swing(value)


def print_series(name, time, value, level, stop):
    for k, freq in enumerate(window_series(time, value, level, 0, stop, SERIES)):
        print(f"{name}_{k:02d}_mhz = {freq / 1e6:.6f}")


def run_deck(folder, title, run, body, attempts=spice.ATTEMPTS, **deck_args):
    """Runs one deck, retried at other time steps where ngspice stalls, and returns its folder."""
    return spice.run_stepped(folder, lambda step, limit, careful: decks.macro_deck(
        title, run, body=body.replace("STEP", step).replace("TMAX", limit), careful=careful,
        **deck_args), attempts)


def settled_clock(folder, title, run, temp, vdd, code, saves="v(xdut.clk)", extra="", stop=0.0,
                  series=None, ready=False, attempts=spice.ATTEMPTS):
    """Settled CLK frequency of a locked run from its warm start, and the folder of the run.

    Where the two last windows still disagree, the run is repeated once, longer.
    """
    start = decks.start_for(run, temp, vdd, code, ready=ready)
    stop = max(stop, start.stop + (decks.SNAPSHOT_SPAN if decks.generating() else 0))
    for attempt in range(2):
        lines = extra(stop) if callable(extra) else extra
        body = "\n".join([f"save {saves}", decks.tran_lines(stop), "wrdata clk.txt v(xdut.clk)", lines])
        done = run_deck(folder / ("run" if attempt == 0 else "longer"), title, run, body, attempts,
                        code=code, temp=temp, vdd=vdd, start=start)
        time, value, level = clock(done / "clk.txt")
        if series and not decks.generating():
            print_series(series, time, value, level, stop)
        try:
            freq = settled_frequency(time, value, level, stop, start.window)
        except MeasureError as error:
            if attempt or "not settled" not in str(error):
                raise
            print(f"note: {error} at {stop * 1e6:g} us from a {start.kind} start; "
                  f"running {RETRY_EXTRA * 1e6:g} us longer", file=sys.stderr)
            stop += RETRY_EXTRA
            continue
        decks.keep_state(done, run, temp, vdd, code)
        return freq, done, stop


# LOCKED FREQUENCY AND POWER
def power_lines(stop):
    return "\n".join(["let power = -v(vdda)*i(vdda)",
                      f"meas tran power_w avg power from={(stop - WINDOW) * 1e6:g}u to={stop * 1e6:g}u",
                      "let power_uw = power_w*1e6",
                      'echo "power_uw = $&power_uw"',
                      "wrdata clk_out.txt v(clk_out)"])


def output_check(folder, settled, stop=LOCKED_STOP, window=WINDOW):
    """CLK_OUT must carry the settled CLK frequency in the last window, after READY."""
    time, value, level = clock(folder / "clk_out.txt")
    output = window_frequency(rising_edges(time, value, level), stop - window, stop)
    if abs(output / settled - 1) > 1e-4:
        raise MeasureError(f"CLK_OUT runs at {output / 1e6:.5f} MHz, CLK at {settled / 1e6:.5f} MHz")
    return output


def power_figure(folder):
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        if line.startswith("power_uw = "):
            return float(line.split("=")[1])
    raise MeasureError(f"no power_uw in {folder / 'run.log'}")


def locked(run):
    """The nominal run measures CLK_OUT after READY and the power; a mismatch sample, CLK alone."""
    title = "RIBFLO locked at the mid code"
    if run.get("seed"):
        freq, _, _ = settled_clock(run["folder"] / "locked", title, run, run["temp"], run["vdd"],
                                   MID_CODE, series="window")
        return {"freq_mhz": freq / 1e6}
    freq, done, stop = settled_clock(run["folder"] / "locked", title, run, run["temp"], run["vdd"],
                                     MID_CODE, saves="v(clk_out) v(xdut.clk) v(ready) i(vdda) v(vdda)",
                                     extra=power_lines, stop=LOCKED_STOP, series="window", ready=True,
                                     attempts=spice.START_ATTEMPTS)
    return {"freq_mhz": output_check(done, freq, stop) / 1e6, "power_uw": power_figure(done)}


# SUPPLY CHANGE
def supply(run):
    """Locked frequency at vdd_min and at vdd_max, each from its own warm start, side by side."""
    supplies = {"low": run["vdd_min"], "high": run["vdd_max"]}
    with ThreadPoolExecutor(max_workers=len(supplies)) as pool:
        found = dict(zip(supplies, pool.map(
            lambda name: settled_clock(run["folder"] / f"supply_{name}", f"RIBFLO locked at {supplies[name]} V",
                                       run, run["temp"], supplies[name], MID_CODE, series=f"{name}_window"),
            supplies)))
    freqs = []
    for name in supplies:
        freqs.append(found[name][0])
        print(f"freq_{name}_mhz = {freqs[-1] / 1e6:.6f}")
    return {"change_pct": measure.change_pct(freqs)}


# TRIM STEP
STEP_LINES = "wrdata clk.txt v(xdut.clk)"


def step_figures(path, step_time, stop, window=WINDOW, before_window=WINDOW):
    time, value, level = clock(path)
    edges = rising_edges(time, value, level)
    before = settled_frequency(time, value, level, step_time, before_window)
    final = settled_frequency(time, value, level, stop, window)
    return {"freq_before_mhz": before / 1e6, "freq_after_mhz": final / 1e6,
            "overshoot_pct": measure.overshoot_pct(edges, step_time, before, final)}


def step(run):
    """TRIM3 rises once the loop has settled, eight codes above the mid code."""
    start = decks.start_for(run, run["temp"], run["vdd"], MID_CODE)
    step_time = start.stop
    stop = step_time + STEP_AFTER
    for attempt in range(2):
        body = "\n".join(["save v(xdut.clk)", f"tran STEP {stop * 1e6:g}u 0 TMAX", STEP_LINES])
        done = run_deck(run["folder"] / ("step" if attempt == 0 else "longer"),
                        "RIBFLO answer to a trim step of eight codes", run, body, code=MID_CODE, start=start,
                        params={"step_bit3": 1, "tstep": f"{step_time * 1e6:g}u"})
        try:
            return step_figures(done / "clk.txt", step_time, stop, before_window=start.window)
        except MeasureError as error:
            if attempt or "not settled" not in str(error):
                raise
            print(f"note: {error} at {stop * 1e6:g} us; running {RETRY_EXTRA * 1e6:g} us longer",
                  file=sys.stderr)
            stop += RETRY_EXTRA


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
