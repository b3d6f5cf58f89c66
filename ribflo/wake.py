"""Wake-up of RIBFLO from power-down, at the code that trims the part to 4 MHz."""

import sys
from concurrent.futures import ThreadPoolExecutor

from . import decks, loop, measure, spice, trim
from .freq import MeasureError, load_wrdata, mid_swing, rising_edges

RELEASE = 2e-6
LIMIT = 100e-6        # the specification's ready time
AFTER_READY = 3e-6    # room for the cycles that give the frequency at ready

# The run stops 3 us after READY rises. The settled frequency that the error at ready refers to
# comes from a locked run of the same code from its stored state, which settles in far less
# simulated time than the approach after READY.
BODY = """save v(ready) v(xdut.clk) v(xdut.vn)
stop when v(ready) > HALF
tran STEP LASTu 0 TMAX
let ready_at = time[length(time) - 1]
let last = ready_at + AFTER
delete all
stop when time > $&last
resume
wrdata wake.txt v(ready) v(xdut.clk) v(xdut.vn)"""


def figures(path, settled):
    """Ready time after release, error at ready against the settled frequency, and the peak of VN."""
    time, ready = load_wrdata(path, 1)
    _, clk = load_wrdata(path, 2)
    _, vn = load_wrdata(path, 3)
    ready_time = measure.first_rise(time, ready, mid_swing(ready), after=RELEASE)
    edges = rising_edges(time, clk, mid_swing(clk))
    return {"ready_us": (ready_time - RELEASE) * 1e6,
            "ready_error_pct": measure.ready_error_pct(edges, ready_time, settled),
            "settled_mhz": settled / 1e6,
            "vn_peak_v": float(vn[time > RELEASE].max())}


def wake_run(folder, code, run):
    """The waveform of a wake-up from power-down at one code."""
    def deck(step, limit, careful):
        body = (BODY.replace("LAST", f"{(RELEASE + LIMIT + AFTER_READY) * 1e6:g}")
                .replace("STEP", step).replace("TMAX", limit)
                .replace("HALF", f"{run['vdd'] / 2:g}").replace("AFTER", f"{AFTER_READY:g}"))
        return decks.macro_deck(f"RIBFLO wake-up at code {code}", run, code, body,
                                start=None, params={"pd_before": 1, "tpd": f"{RELEASE * 1e6:g}u"},
                                careful=careful)
    return spice.run_stepped(folder, deck, spice.START_ATTEMPTS) / "wake.txt"


def settled(folder, code, run):
    freq, _, _ = loop.settled_clock(folder, f"RIBFLO locked at code {code}", run, run["temp"], run["vdd"],
                                    code)
    return freq


# The part wakes with its trim pins set, so the acquisition runs at the code that a stored-state run
# of the mid code chooses. Over the corners these codes reach from 25 to 107.
def main():
    try:
        run = decks.context()
        folder = run["folder"]
        code = trim.choose_code(settled(folder / "settled_mid", trim.MID_CODE, run))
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
