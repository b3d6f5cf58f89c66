"""Wake-up of RIBFLO from power-down, at the code that the one-point trim at 27 C chooses."""

import sys
from concurrent.futures import ThreadPoolExecutor

from . import decks, loop, measure, spice, trim
from .freq import MeasureError, clock_edges, load_wrdata, mid_swing

RELEASE = 2e-6
LIMIT = 100e-6        # the specification's ready time
SPAN = 20e-6          # judged after READY, in windows of WINDOW
WINDOW = 2e-6
AFTER_READY = SPAN + 1e-6


def figures(path, settled):
    """Ready time after release, the worst window after READY against the settled frequency, and the peak of VN."""
    time, ready = load_wrdata(path, 1)
    _, clk = load_wrdata(path, 2)
    _, vn = load_wrdata(path, 3)
    ready_time = measure.first_rise(time, ready, mid_swing(ready), after=RELEASE)
    if time[-1] < ready_time + SPAN:
        raise MeasureError(f"{path} ends {(time[-1] - ready_time) * 1e6:.2f} us after READY, "
                           f"before the {SPAN * 1e6:g} us that are judged")
    edges = clock_edges(time, clk)
    return {"ready_us": (ready_time - RELEASE) * 1e6,
            "ready_error_pct": measure.worst_window_error_pct(edges, ready_time, SPAN, WINDOW, settled),
            "settled_mhz": settled / 1e6,
            "vn_peak_v": float(vn[time > RELEASE].max())}


def wake_run(folder, code, run):
    """The waveform of a wake-up from power-down at one code."""
    def condition(step, limit, careful):
        controls = {"tstep": step, "tmax": limit, "tlimit": RELEASE + LIMIT + AFTER_READY,
                    "ready_level": run["vdd"] / 2, "after_ready": AFTER_READY}
        return decks.condition_text(run["temp"], run["vdd"], code, controls,
                                    params={"pd_before": 1, "tpd": f"{RELEASE * 1e6:g}u"}, careful=careful)
    return decks.run_bench(folder, "wake.sp", run, condition, spice.START_ATTEMPTS) / "wake.txt"


def settled(folder, code, run):
    freq, _, _ = loop.settled_clock(folder, f"locked at code {code}", run, run["temp"], run["vdd"], code)
    return freq


# The part wakes with its trim pins set, at the corner's own temperature and supply, so the code is
# the one that the trim at 27 C chooses at the corner's process and supply.
def main():
    try:
        run = decks.context()
        folder = run["folder"]
        code, _ = trim.one_point(run, folder / "trim_27")
        with ThreadPoolExecutor(max_workers=2) as pool:
            wave = pool.submit(wake_run, folder / "trimmed", code, run)
            freq = settled(folder / f"settled_code{code}", code, run)
            found = figures(wave.result(), freq)

        print(f"code = {code}")
        for name, value in found.items():
            print(f"{name} = {value:.4f}")
        print(f"cpu_minutes = {spice.cpu_minutes():.2f}")
    except (MeasureError, KeyError, ValueError) as error:
        return decks.fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
