#!/usr/bin/env python3
"""Datasheet curves from the spec folder of a whole sign-off run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ribflo.freq import MeasureError, load_wrdata, mid_swing, rising_edges  # noqa: E402
from ribflo.measure import first_rise, smoothed_frequency  # noqa: E402
from ribflo.report import figures  # noqa: E402
from ribflo.trim import MID_CODE  # noqa: E402
from ribflo.wake import RELEASE  # noqa: E402

CORNERS = ("slow_cold", "typical", "fast_hot")
TEMPS = (-20, 27, 80)
SUPPLIES = (1.1, 1.3)
COLORS = {"slow_cold": "tab:blue", "typical": "tab:green", "fast_hot": "tab:red"}
SIZE = (5, 3)
DPI = 100

# FOLDERS OF A RUN
# signoff names a point at changed conditions after its corner and the change, with every
# character but a word character, dot, plus or minus made an underscore ("typical temp=-20"
# becomes typical_temp_-20).
SUPPLY_LOG = "supply/{corner}_temp_{temp}/command.log"
TRIM_LOG = "trim/{corner}/command.log"
MODEL_LOG = "model/{corner}/command.log"
WAKE_LOG = "wake/{corner}/command.log"
WAKE_RUN = "wake/{corner}/trimmed"
LOCKED_LOG = "locked/typical/command.log"
LOCKED_RUN = "locked/typical/locked"

# WINDOWS OF THE SPECIFICATION
TYPICAL_WINDOW = (3.88, 4.12)       # frequency_typical, MHz
TRIMMED_WINDOW = (3.98, 4.02)       # frequency_trimmed, 4 MHz within 0.5 %
AGREEMENT_PCT = 0.2                 # model_agreement

READY_TOLERANCE = 0.01              # us, waveform against the printed ready time

STEP = re.compile(r"step(\d+)")


def tag(temp):
    return f"{'m' if temp < 0 else ''}{abs(temp)}"


def last_attempt(folder, name):
    """The file that the last attempt of a run wrote under folder.

    A stalled attempt leaves its partial waveform in its own stepN folder, and a run that had not
    settled is repeated under 'longer', so the highest step of the last retry is the one measured.
    """
    for place in (folder / "longer", folder / "run", folder):
        steps = [(int(match.group(1)), path) for path in place.glob(f"step*/{name}")
                 if (match := STEP.fullmatch(path.parent.name))]
        if steps:
            return max(steps)[1]
    raise MeasureError(f"no {name} in any stepN folder under {folder}")


def trajectory(path, column=1, cycles=8):
    """Time in us and the frequency of each run of cycles in MHz."""
    time, value = load_wrdata(path, column)
    middle, freq = smoothed_frequency(rising_edges(time, value, mid_swing(value)), cycles)
    return middle * 1e6, freq / 1e6


# READING THE RUN
def supply_points(run):
    """Frequency at the mid code at each supply, by corner and temperature."""
    points = {}
    for corner in CORNERS:
        for temp in TEMPS:
            found = figures(run / SUPPLY_LOG.format(corner=corner, temp=temp),
                            ("freq_low_mhz", "freq_high_mhz"))
            points[corner, temp] = (found["freq_low_mhz"], found["freq_high_mhz"])
    return points


def trimmed_points(run):
    """Trimmed code and its frequency at each temperature, corner supply."""
    names = {-20: "freq_cold_mhz", 27: "freq_trimmed_mhz", 80: "freq_hot_mhz"}
    points = {}
    for corner in CORNERS:
        found = figures(run / TRIM_LOG.format(corner=corner), ("code", *names.values()))
        points[corner] = (int(found["code"]), [found[names[temp]] for temp in TEMPS])
    return points


def model_points(run):
    """Model and transistor frequencies at the model's trimmed code, corner supply."""
    model = [f"freq_model_mhz_{tag(temp)}" for temp in TEMPS]
    transistor = [f"freq_transistor_mhz_{tag(temp)}" for temp in TEMPS]
    points = {}
    for corner in CORNERS:
        found = figures(run / MODEL_LOG.format(corner=corner), ("code", *model, *transistor))
        points[corner] = (int(found["code"]), [found[name] for name in model],
                          [found[name] for name in transistor])
    return points


def wake_curves(run):
    """Frequency trajectory of the wake-up, the time READY rises and the trim code, by corner.

    The ready time printed by the bench must match the waveform, which shows that the waveform
    is the one that the bench measured.
    """
    curves = {}
    for corner in CORNERS:
        found = figures(run / WAKE_LOG.format(corner=corner), ("ready_us", "code"))
        printed, code = found["ready_us"], int(found["code"])
        path = last_attempt(run / WAKE_RUN.format(corner=corner), "wake.txt")
        time, ready = load_wrdata(path, 1)
        ready_time = first_rise(time, ready, mid_swing(ready), after=RELEASE) * 1e6
        if abs(ready_time - RELEASE * 1e6 - printed) > READY_TOLERANCE:
            raise MeasureError(f"READY rises {ready_time - RELEASE * 1e6:.4f} us after release in {path}, "
                               f"the bench printed {printed:.4f} us")
        curves[corner] = (*trajectory(path, column=2), ready_time, code)
    return curves


def locked_curve(run):
    """Frequency trajectory of the nominal locked run, once its log shows that the bench ended."""
    figures(run / LOCKED_LOG, ("freq_mhz",))
    return trajectory(last_attempt(run / LOCKED_RUN, "clk.txt"))


def read_run(run):
    """Every figure and waveform of the curves, read before anything is drawn."""
    return {"supply": supply_points(run), "trim": trimmed_points(run), "model": model_points(run),
            "wake": wake_curves(run), "locked": locked_curve(run)}


# DRAWING
def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def draw_temperature(data, path):
    fig, (before, after) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharex=True)
    before.axhspan(*TYPICAL_WINDOW, color="0.9", label="frequency_typical")
    for corner in CORNERS:
        mean = [sum(data["supply"][corner, temp]) / 2 for temp in TEMPS]
        before.plot(TEMPS, mean, "o-", color=COLORS[corner], label=corner)
    before.set(xlabel="temperature (C)", ylabel="f (MHz)",
               title=f"Code {MID_CODE}, mean of {SUPPLIES[0]:g} and {SUPPLIES[1]:g} V")

    after.axhspan(*TRIMMED_WINDOW, color="0.9", label="4 MHz within 0.5 %")
    for corner in CORNERS:
        code, freqs = data["trim"][corner]
        after.plot(TEMPS, freqs, "o-", color=COLORS[corner], label=f"code {code}")
    after.set(xlabel="temperature (C)", title="Trimmed at 27 C, corner supply")

    for axis in (before, after):
        axis.title.set_fontsize(8)
        axis.legend(fontsize=6)
    save(fig, path)


def draw_supply(data, path):
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    styles = dict(zip(TEMPS, ("--", "-", ":")))
    for corner in CORNERS:
        for temp in TEMPS:
            axis.plot(SUPPLIES, data["supply"][corner, temp], "o", linestyle=styles[temp],
                      color=COLORS[corner])
    handles = [Line2D([], [], color=COLORS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="0.3", linestyle=styles[temp], label=f"{temp} C") for temp in TEMPS]
    axis.legend(handles=handles, fontsize=6, ncol=2)
    axis.set(xlabel="VDDA (V)", ylabel="f (MHz)", xticks=SUPPLIES,
             title=f"Locked frequency at code {MID_CODE} against supply")
    axis.title.set_fontsize(9)
    save(fig, path)


def draw_wake(data, path):
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        time, freq, ready_time, code = data["wake"][corner]
        axis.plot(time, freq, color=COLORS[corner], label=f"{corner}, code {code}")
        axis.plot(ready_time, np.interp(ready_time, time, freq), "o", color=COLORS[corner])
    handles, _ = axis.get_legend_handles_labels()
    handles.append(Line2D([], [], marker="o", color="0.3", linestyle="", label="READY rises"))
    axis.legend(handles=handles, fontsize=7)
    axis.set(xlabel=f"time (us), PD released at {RELEASE * 1e6:g} us", ylabel="f, 8-cycle average (MHz)",
             title="Wake-up with the trim pins set")
    axis.title.set_fontsize(9)
    save(fig, path)


def draw_model(data, path):
    fig, (freq_axis, error_axis) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharex=True)
    error_axis.axhspan(-AGREEMENT_PCT, AGREEMENT_PCT, color="0.9", label="model_agreement")
    for corner in CORNERS:
        code, model, transistor = data["model"][corner]
        freq_axis.plot(TEMPS, model, "-", color=COLORS[corner], label=f"{corner}, code {code}")
        freq_axis.plot(TEMPS, transistor, "o", color=COLORS[corner])
        error = [(m / t - 1) * 100 for m, t in zip(model, transistor)]
        error_axis.plot(TEMPS, error, "o-", color=COLORS[corner])
    freq_axis.set(xlabel="temperature (C)", ylabel="f (MHz)", title="Model (lines), transistors (dots)")
    error_axis.set(xlabel="temperature (C)", ylabel="difference (%)", title="Model against transistors")
    freq_axis.legend(fontsize=6)
    error_axis.legend(fontsize=6)
    for axis in (freq_axis, error_axis):
        axis.title.set_fontsize(8)
    save(fig, path)


def draw_locked(data, path):
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    time, freq = data["locked"]
    axis.plot(time, freq)
    axis.axhspan(*TYPICAL_WINDOW, color="0.9")
    axis.set(xlabel="time (us)", ylabel="f, 8-cycle average (MHz)",
             title=f"Locked run at code {MID_CODE} from the preset, typical")
    axis.title.set_fontsize(9)
    save(fig, path)


DRAWINGS = {"freq_temperature.png": draw_temperature, "freq_supply.png": draw_supply,
            "wake.png": draw_wake, "model.png": draw_model, "locked_settling.png": draw_locked}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="spec folder of a whole sign-off run")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args(argv)

    try:
        if not args.run.is_dir():
            raise MeasureError(f"{args.run} is not a folder")
        data = read_run(args.run)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for name, draw in DRAWINGS.items():
        draw(data, args.out / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
