"""Decks that the project's own commands write around the RIBFLO macro."""

import math
import os
import sys
from pathlib import Path

from . import presets, spice
from .freq import MeasureError
from .trim_table import FIXED_FF, WEIGHTS_FF

# The sequencer's co-simulation makes ngspice hold trtol at 1, and the ring needs it. At trtol 3
# to 7 with steps of 4 ns and more, the CLK period scattered by 0.5 to 1.2 ns from one cycle to
# the next and some runs stalled. At trtol 1 a 2 ns step limit reads the same window frequencies
# as 1 ns within 0.005 %, for 30 % less CPU time.
OPTIONS = ".options reltol=1e-3 rshunt=1e12"
CAREFUL_OPTIONS = ".options reltol=1e-4 rshunt=1e12"

# LOCKED PRESETS
# Loop nodes at lock for the mid code at each corner's own supply and temperature, read from
# whole-loop runs. VN sits at VP, which tracks the PTAT bias. A preset only shortens settling:
# every figure is taken after the loop has settled from it.
PRESETS = {
    "typical":   {"vn": 0.2801, "vctrl": 0.4267, "vgn": 0.18, "vgp": 0.78},
    "slow_cold": {"vn": 0.2157, "vctrl": 0.5002, "vgn": 0.24, "vgp": 0.67},
    "fast_hot":  {"vn": 0.3692, "vctrl": 0.3760, "vgn": 0.12, "vgp": 0.99},
}
CORNERS = {"typical": (27, 1.2), "slow_cold": (-20, 1.1), "fast_hot": (80, 1.3)}

# The ring's swing follows VDDA, so lock needs a higher VCTRL at a higher supply (VCO bench,
# VCTRL for 4 MHz at 1.1 and 1.3 V).
VCTRL_PER_VOLT = {"typical": 0.185, "slow_cold": 0.055, "fast_hot": 0.155}

# Lock needs about 0.6 mV less VCTRL for each kelvin (trim points at slow_cold and fast_hot), and
# K_V/f of the VCO bench converts a wanted frequency change into VCTRL.
VCTRL_PER_KELVIN = -0.6e-3
KV_PER_VOLT = {"typical": 2.1, "slow_cold": 1.85, "fast_hot": 2.1}
# Settling from a preset to two 4 us windows that agree within 0.02 %. The loop is
# overdamped and slowest at slow_cold. A run from the corner's table preset rather than from
# another run's end state rings back with a period near 20 us and gets PRESET_EXTRA more.
SETTLE = {"typical": 26e-6, "slow_cold": 38e-6, "fast_hot": 26e-6}
PRESET_EXTRA = 8e-6
RESET_FRACTION = 0.4    # reset-delay node D of the bias, as a share of VDDA


def settle_time(corner):
    try:
        return SETTLE[corner]
    except KeyError:
        raise MeasureError(f"no settling time for corner {corner}")


def preset(corner, temp, vdd=None):
    """Loop preset of a corner at another temperature and supply, with VN scaled as the PTAT bias scales VP."""
    try:
        values = dict(PRESETS[corner])
        corner_temp, corner_vdd = CORNERS[corner]
    except KeyError:
        raise MeasureError(f"no preset for corner {corner}")
    values["vn"] *= (temp + 273.15) / (corner_temp + 273.15)
    values["vctrl"] += VCTRL_PER_KELVIN * (temp - corner_temp)
    if vdd is not None:
        values["vctrl"] += VCTRL_PER_VOLT[corner] * (vdd - corner_vdd)
    return values


def preset_lines(values, vdd):
    """Initial conditions near lock, with PD low from the start.

    The bias core is only guided to its own operating point (.nodeset), so that it starts
    there exactly. The reset-delay node starts below the inverter threshold, so RST_N is low at
    t = 0 and resets the sequencer, then rises within a few microseconds.
    """
    return "\n".join([
        f".nodeset v(xdut.xbias.vgn)={values['vgn']} v(xdut.xbias.vgp)={values['vgp']}",
        f".ic v(xdut.vn)={values['vn']:.4f} v(xdut.vctrl)={values['vctrl']:.4f}",
        f".ic v(xdut.xbias.d)={RESET_FRACTION * vdd:.4f}",
        f".ic v(xdut.xvco.n1)=0 v(xdut.xvco.n2)={vdd} v(xdut.xvco.n3)=0 "
        f"v(xdut.xvco.n4)={vdd} v(xdut.xvco.n5)=0",
    ])


# WARM STARTS
# A stored state of the same condition starts the loop at lock, and two windows follow at once.
# A state of a neighbouring code, temperature or supply has its VCTRL moved by K_V/f and the
# slopes above, and the loop gets longer to settle from it. Without a stored state for this
# netlist the short preset above is used, which kicks the bias start-up branch (RESET_FRACTION).
# From its own state the loop holds lock from the first microsecond: in two exact starts at
# typical (codes 64 and 61, 9 us each), successive 2 us windows from 1 us on moved by at most
# 0.003 %, and the 3 to 5 us window lay within 0.002 % of the 5 to 9 us one. So an exact start ends
# at 5 us with 2 us windows, and every other start keeps 4 us windows.
EXACT_STOP = 5e-6
EXACT_WINDOW = 2e-6
WINDOW = 4e-6
NEAR_STOP = 28e-6

# A mismatch sample is a circuit of its own, so its states are stored under its seed. Until its own
# state is stored, it starts from the nominal state of its condition, which its VCO mismatch puts
# up to 5 % off lock; the loop then rings back for about 40 us.
SAMPLE_STOP = 44e-6


def table_name(run):
    """The stored-state table of a run: its corner's, or its mismatch sample's."""
    seed = run.get("seed")
    return f"{run['corner']}_seed{seed}" if seed else run["corner"]


def capacitance(code):
    """Switched capacitance of a trim code, in fF, from the trim table."""
    return FIXED_FF + sum(weight for bit, weight in enumerate(WEIGHTS_FF) if code >> bit & 1)


class Start:
    def __init__(self, lines, kind, stop, window=WINDOW):
        self.lines, self.kind, self.stop, self.window = lines, kind, stop, window


def start_for(run, temp, vdd, code, capacitance=capacitance, ready=False):
    """The initial conditions of a locked run and the stop that they need.

    A run that needs READY starts from the short preset. From a stored state with the delay chain
    reset, the sequencer did not reach READY within 37 us.
    """
    found, nominal = None, False
    if not ready:
        found = presets.find(table_name(run), temp, vdd, code, run["netlist"], made=generating())
        if found is None and run.get("seed"):
            found, nominal = presets.find(run["corner"], temp, vdd, code, run["netlist"], made=generating()), True
    if found is None:
        values = preset(run["corner"], temp, vdd)
        return Start(preset_lines(values, vdd), "table", settle_time(run["corner"]) + PRESET_EXTRA)
    values, exact, (found_temp, found_vdd, found_code) = found
    if exact and not nominal:
        return Start(presets.ic_lines(values), "exact", EXACT_STOP, EXACT_WINDOW)
    shift = VCTRL_PER_KELVIN * (temp - found_temp) + VCTRL_PER_VOLT[run["corner"]] * (vdd - found_vdd)
    if found_code != code:
        shift += math.log(capacitance(found_code) / capacitance(code)) / KV_PER_VOLT[run["corner"]]
    values["xdut.vctrl"] = values["xdut.vctrl"] + shift
    values["xdut.vn"] = values["xdut.vn"] * (temp + 273.15) / (found_temp + 273.15)
    if nominal:
        return Start(presets.ic_lines(values), "nominal", SAMPLE_STOP)
    return Start(presets.ic_lines(values), "near", NEAR_STOP)


# STORED STATES
# With RIBFLO_PRESET_OUT set (make presets), locked runs keep every node over their last
# microseconds and store the state of the last point there.
SNAPSHOT_SPAN = 9e-6


def generating():
    folder = os.environ.get("RIBFLO_PRESET_OUT")
    return Path(folder) if folder else None


def tran_lines(stop):
    """The transient of a locked run, with every node kept over its end while presets are made."""
    if generating() is None:
        return f"tran STEP {stop * 1e6:g}u 0 TMAX"
    return "\n".join(["save all", "set filetype=binary",
                      f"tran STEP {stop * 1e6:g}u {(stop - SNAPSHOT_SPAN) * 1e6:g}u TMAX",
                      "write end.raw"])


def keep_state(done, run, temp, vdd, code):
    """Stores the last state of a settled run while presets are made."""
    out = generating()
    raw = Path(done) / "end.raw"
    if out is None:
        return
    presets.save_snapshot(out, table_name(run), temp, vdd, code, run["netlist"], presets.read_raw_end(raw))
    raw.unlink()


def context():
    """Project root, sign-off header and netlist of this run, its folder, corner and supply."""
    try:
        return {"root": Path.cwd(),
                "header": os.environ["SIGNOFF_HEADER"],
                "netlist": os.environ["SIGNOFF_NETLIST"],
                "folder": Path(os.environ["SIGNOFF_DIR"]),
                "corner": os.environ["SIGNOFF_CORNER"],
                "temp": float(os.environ["SIGNOFF_TEMP"]),
                "vdd": float(os.environ["SIGNOFF_VDD"]),
                "seed": os.environ.get("SIGNOFF_SEED") or None}
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set")
    except ValueError as error:
        raise MeasureError(f"unreadable corner setting: {error}")


def supply_range():
    """The specification's supply range, from the corner's parameters."""
    found = {}
    for name in ("vdd_min", "vdd_max"):
        value = os.environ.get(f"SIGNOFF_{name.upper()}", os.environ.get(f"SIGNOFF_{name}"))
        if value is None:
            raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"SIGNOFF_{name.upper()} is not a number: {value}")
    return found


def macro_deck(title, run, code, body, temp=None, vdd=None, start=None, params=None,
               careful=False):
    """A deck with the macro at a temperature, supply and trim code; body holds the control lines.

    start is a Start, a dict of loop node values for the short preset, or None for a run from
    power-down.
    """
    root = run["root"]
    vdd = run["vdd"] if vdd is None else vdd
    temp = run["temp"] if temp is None else temp
    macro = (Path(root) / "spice" / "ribflo.spice").read_text().replace("$ROOT", str(root))
    changes = {f"b{bit}": code >> bit & 1 for bit in range(7)}
    changes.update(params or {})
    alter = "\n".join(f"alterparam {name} = {value}" for name, value in changes.items())
    if isinstance(start, Start):
        initial = start.lines
    else:
        initial = preset_lines(start, vdd) if start else ""
    return f"""* {title}
.include {run['header']}
.include {run['netlist']}
.temp {temp}
.param vdd={vdd}
{macro}
.include {root}/benches/macro.inc
{CAREFUL_OPTIONS if careful else OPTIONS}
{initial}

.control
{alter}
reset
{body}
.endc
.end
"""


def command(bench):
    """Runs a bench command on this run's settings, then prints its CPU minutes; returns the exit status."""
    try:
        bench(context())
        print(f"cpu_minutes = {spice.cpu_minutes():.2f}")
    except MeasureError as error:
        return fail(error)
    return 0


def fail(error):
    print(f"error: {error}", file=sys.stderr)
    return 1
