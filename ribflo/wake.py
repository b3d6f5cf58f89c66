"""Wake-up of RIBFLO from power-down, at the mid code and at the code that trims the part to 4 MHz."""

import sys

from . import decks, measure, spice, trim
from .freq import MeasureError, load_wrdata, mid_swing, rising_edges, settled_frequency

RELEASE = 2e-6
STOPS = {"typical": 70e-6, "slow_cold": 100e-6, "fast_hot": 70e-6}    # slow_cold creeps longest
SAME_CODE = 2         # a trimmed code this close to the mid code is not run again
WINDOW = 10e-6

BODY = """save v(ready) v(xdut.clk) v(xdut.vn)
tran STEP STOPu
wrdata wake.txt v(ready) v(xdut.clk) v(xdut.vn)"""


def figures(path, stop=100e-6):
    """Ready time after release, error at ready against the settled frequency, and the peak of VN."""
    time, ready = load_wrdata(path, 1)
    _, clk = load_wrdata(path, 2)
    _, vn = load_wrdata(path, 3)
    ready_time = measure.first_rise(time, ready, mid_swing(ready), after=RELEASE)
    settled = settled_frequency(time, clk, mid_swing(clk), stop, WINDOW)
    edges = rising_edges(time, clk, mid_swing(clk))
    return {"ready_us": (ready_time - RELEASE) * 1e6,
            "ready_error_pct": measure.ready_error_pct(edges, ready_time, settled),
            "settled_mhz": settled / 1e6,
            "vn_peak_v": float(vn[time > RELEASE].max())}


def worst(runs):
    """The largest ready time and ready error over the runs."""
    return {name: max(run[name] for run in runs) for name in ("ready_us", "ready_error_pct")}


def run_code(folder, code, run):
    try:
        stop = STOPS[run["corner"]]
    except KeyError:
        raise MeasureError(f"no wake length for corner {run['corner']}")

    def deck(step, careful):
        body = BODY.replace("STOP", f"{stop * 1e6:g}").replace("STEP", step)
        return decks.macro_deck(f"RIBFLO wake-up at code {code}", run, code, body,
                                start=None, params={"pd_before": 1, "tpd": f"{RELEASE * 1e6:g}u"},
                                careful=careful)
    return figures(spice.run_stepped(folder, deck) / "wake.txt", stop)


def main():
    try:
        run = decks.context()
        folder = run["folder"]
        runs = [run_code(folder / "mid", trim.MID_CODE, run)]
        code = trim.choose_code(runs[0]["settled_mhz"] * 1e6)
        if abs(code - trim.MID_CODE) > SAME_CODE:
            runs.append(run_code(folder / f"code{code}", code, run))
        else:
            print(f"note: the trimmed code {code} is within {SAME_CODE} of the mid code, "
                  "so the mid-code run stands for it", file=sys.stderr)

        for label, run in zip(("mid", "trimmed"), runs):
            for name, value in run.items():
                print(f"{label}_{name} = {value:.4f}")
        print(f"code = {code}")
        for name, value in worst(runs).items():
            print(f"{name} = {value:.4f}")
        print(f"cpu_minutes = {spice.cpu_minutes():.2f}")
    except (MeasureError, KeyError, ValueError) as error:
        return decks.fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
