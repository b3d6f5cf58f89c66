"""Whole-loop runs of the RIBFLO macro: the circuit and condition includes of the decks in benches/."""

import math
import os
import sys
from pathlib import Path

from . import presets, spice
from .freq import MeasureError
from .trim_table import FIXED_FF, WEIGHTS_FF

BENCHES = Path(__file__).resolve().parent.parent / "benches"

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

# The ring's swing follows VDDA, so lock needs a higher VCTRL at a higher supply (VCO bench,
# VCTRL for 4 MHz at 1.1 and 1.3 V).
VCTRL_PER_VOLT = {"typical": 0.185, "slow_cold": 0.055, "fast_hot": 0.155}

# Lock needs about 0.6 mV less VCTRL for each kelvin (trim points at slow_cold and fast_hot), and
# K_V/f of the VCO bench converts a wanted frequency change into VCTRL.
VCTRL_PER_KELVIN = -0.6e-3
KV_PER_VOLT = {"typical": 2.1, "slow_cold": 1.85, "fast_hot": 2.1}

# SETTLING
# A settled figure bounds its distance from the final value for the slowest time constant of the
# loop at its corner. The step bench measures that time constant on the tail of its answer, from
# 10 to 1 % of the step, and fails where it is longer than TAU. In 125 us step runs at typical and
# slow_cold the tail read 5.0 and 5.1 us, and 6.3 and 10.4 us nearer the window noise.
TAU = {"typical": 10e-6, "slow_cold": 12e-6, "fast_hot": 10e-6}
WINDOW = 4e-6
SEPARATION = 12e-6      # between the two windows of a run that does not start at its own lock

# From the short preset the loop settles to two windows that agree within 0.02 % in SETTLE, and it
# rings back with a period near 20 us. The windows of the distance bound need SEPARATION more.
SETTLE = {"typical": 26e-6, "slow_cold": 38e-6, "fast_hot": 26e-6}
PRESET_EXTRA = 8e-6 + SEPARATION
RESET_FRACTION = 0.4    # reset-delay node D of the bias, as a share of VDDA

# A stored state of the same condition starts the loop at lock. Its run ends at 5 us, and the last
# 2 us window must agree with the frequency that was stored with the state, within the bound that
# a state off lock would show after 4 us at the corner's TAU. A state of a neighbouring code,
# temperature or supply has its VCTRL moved by K_V/f and the slopes above, and settles from there.
EXACT_STOP = 5e-6
EXACT_WINDOW = 2e-6
NEAR_STOP = 28e-6 + SEPARATION - 4e-6

# A mismatch sample is a circuit of its own, so its states are stored under its seed. Until its own
# state is stored, it starts from the short preset, which its VCO mismatch puts up to 5 % off
# lock; the loop then rings back for about 40 us.
SAMPLE_STOP = 44e-6 + SEPARATION - 4e-6


def corner_setting(table, corner):
    try:
        return table[corner]
    except KeyError:
        raise MeasureError(f"no setting for corner {corner}")


def tau(corner):
    return corner_setting(TAU, corner)


def preset(run, temp, vdd=None):
    """Loop preset of the run's corner at a temperature and supply, with VN scaled as the PTAT bias scales VP."""
    corner = run["corner"]
    values = dict(corner_setting(PRESETS, corner))
    values["vn"] *= (temp + 273.15) / (run["temp"] + 273.15)
    values["vctrl"] += VCTRL_PER_KELVIN * (temp - run["temp"])
    if vdd is not None:
        values["vctrl"] += corner_setting(VCTRL_PER_VOLT, corner) * (vdd - run["vdd"])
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
def table_name(run):
    """The stored-state table of a run: its corner's, or its mismatch sample's."""
    seed = run.get("seed")
    return f"{run['corner']}_seed{seed}" if seed else run["corner"]


def capacitance(code):
    """Switched capacitance of a trim code, in fF, from the trim table."""
    return FIXED_FF + sum(weight for bit, weight in enumerate(WEIGHTS_FF) if code >> bit & 1)


class Start:
    def __init__(self, lines, kind, stop, window=WINDOW, stored=None):
        self.lines, self.kind, self.stop, self.window, self.stored = lines, kind, stop, window, stored


def start_for(run, temp, vdd, code, capacitance=capacitance, ready=False):
    """The initial conditions of a locked run and the stop that they need.

    A run that needs READY starts from the short preset. From a stored state with the delay chain
    reset, the sequencer did not reach READY within 37 us. So does a mismatch sample whose own
    state is not stored, because the nominal circuit's states belong to another seed.
    """
    found = None
    if not ready:
        found = presets.find(table_name(run), temp, vdd, code, presets.run_key(run), made=generating())
    if found is None:
        values = preset(run, temp, vdd)
        stop = corner_setting(SETTLE, run["corner"]) + PRESET_EXTRA
        return Start(preset_lines(values, vdd), "table", max(stop, SAMPLE_STOP) if run.get("seed") else stop)
    stored, exact, (found_temp, found_vdd, found_code) = found
    values = dict(stored.values)
    if exact:
        return Start(presets.ic_lines(values), "exact", EXACT_STOP, EXACT_WINDOW, stored)
    shift = VCTRL_PER_KELVIN * (temp - found_temp) + corner_setting(VCTRL_PER_VOLT, run["corner"]) * (vdd - found_vdd)
    if found_code != code:
        shift += math.log(capacitance(found_code) / capacitance(code)) / corner_setting(KV_PER_VOLT, run["corner"])
    values["xdut.vctrl"] = values["xdut.vctrl"] + shift
    values["xdut.vn"] = values["xdut.vn"] * (temp + 273.15) / (found_temp + 273.15)
    return Start(presets.ic_lines(values), "near", NEAR_STOP)


# STORED STATES
# With RIBFLO_PRESET_OUT set (make presets), locked runs keep every node over their last
# microseconds and store the state of the last point there, with the frequency it settled at.
SNAPSHOT_SPAN = SEPARATION + WINDOW + 1e-6


def generating():
    folder = os.environ.get("RIBFLO_PRESET_OUT")
    return Path(folder) if folder else None


def keep_state(done, run, temp, vdd, code, settled):
    """Stores the last state of a settled run while presets are made."""
    out = generating()
    raw = Path(done) / "end.raw"
    if out is None:
        return
    presets.save_snapshot(out, table_name(run), temp, vdd, code, presets.run_key(run),
                          presets.read_raw_end(raw), settled.freq, settled.bound)
    raw.unlink()


# INCLUDES
def circuit_text(run):
    """circuit.inc of a whole-loop run: the header, the cells, the macro and its fixture."""
    root = Path(run["root"])
    try:
        macro = (root / "spice" / "ribflo.spice").read_text().replace("$ROOT", str(root))
    except OSError as error:
        raise MeasureError(f"cannot read the macro: {error.strerror}")
    return "\n".join([f".include {run['header']}", f".include {run['netlist']}", macro,
                      f".include {root / 'benches' / 'macro.inc'}", ""])


def condition_text(temp, vdd, code, controls, start_lines="", params=None, careful=False):
    """condition.inc of one run: temperature, supply, trim pins, bench parameters, control values and initial conditions."""
    values = {"vdd": vdd}
    values.update({f"b{bit}": code >> bit & 1 for bit in range(7)})
    values.update(params or {})
    lines = [f".temp {temp:g}"]
    lines += [f".param {name}={value}" for name, value in values.items()]
    lines += [f".csparam {name}={value:.9g}" for name, value in controls.items()]
    lines += [CAREFUL_OPTIONS if careful else OPTIONS, start_lines, ""]
    return "\n".join(lines)


def run_bench(folder, deck, run, condition, attempts=spice.ATTEMPTS):
    """Runs a deck of benches/ at every attempt's step settings until one converges; returns its folder.

    condition(step, limit, careful) gives the condition include of an attempt.
    """
    circuit = circuit_text(run)
    for attempt, (step, limit, careful) in enumerate(attempts):
        done = Path(folder) / f"step{attempt}"
        try:
            spice.run_deck(done, BENCHES / deck, circuit, condition(float(step.rstrip("n")) * 1e-9,
                                                                    float(limit.rstrip("n")) * 1e-9, careful))
            return done
        except spice.Stalled as error:
            print(f"note: {error}; trying the next attempt", file=sys.stderr)
    raise MeasureError(f"ngspice stopped converging at every attempt in {folder}")


# SETTINGS OF THE RUN
def context():
    """Project root, sign-off header and netlist of this run, its folder, corner and supply."""
    try:
        run = {"root": Path.cwd(),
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
    return run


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
