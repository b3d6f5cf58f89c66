"""Phase margin of the frequency-locked loop at one corner, from block benches."""

import argparse
import math
import os
import re
import shutil
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import blocks, decks, model
from .corners import header as corner_header
from .freq import MeasureError

LOCK = 4e6              # the trimmed loop's frequency
MID_CODE = blocks.MID_CODE
AC_SWEEP = (1e-3, 100e6, 20)    # OTA response: start and stop in Hz, points per decade
KV_STEP = 0.03          # VCTRL either side of the lock level in the second VCO bench, V
OUT_TOLERANCE = 0.02    # OTA output against the wanted VCTRL at its operating point, V
FLAT_DB = 0.5           # droop allowed over the first decade of the OTA sweep
CONFIG = "signoff/ribflo.toml"
OWN_RUNS = Path("build/margin")


# LOOP GAIN
def loop_gain(freq, ota, k_v, v_n, c_s, c_vn, clock):
    """A K_V 2 C_S V_N / (s C_VN + 2 C_S f), without the sampling delay."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    return np.asarray(ota, dtype=complex) * k_v * 2 * c_s * v_n / (s * c_vn + 2 * c_s * clock)


def crossover(freq, loop, delay=0.0):
    """Unity-gain frequency, phase margin and the delay's phase there, in Hz and degrees.

    The delay is added after the rest of the phase is unwrapped, because it turns by many
    circles at the top of the sweep and would break the unwrapping there.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(freq) < 3 or loop.shape != freq.shape:
        raise MeasureError(f"a loop gain needs three or more points on its frequencies, not {len(loop)} on {len(freq)}")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the loop gain's frequencies are not positive and rising")
    if not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise MeasureError("the loop gain holds a value that is zero or not finite")

    phase = np.degrees(np.unwrap(np.angle(loop)))
    if not -135 < phase[0] < 45:
        raise MeasureError(f"the loop gain's phase is {phase[0]:.0f} degrees at {freq[0]:g} Hz, so the feedback is positive")

    level = np.log(np.abs(loop))
    above = level > 0
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if len(changes) == 0:
        raise MeasureError(f"the loop gain does not cross unity between {freq[0]:g} and {freq[-1]:g} Hz")
    if len(changes) > 1:
        raise MeasureError(f"the loop gain crosses unity {len(changes)} times, near "
                           + ", ".join(f"{freq[k]:.4g}" for k in changes) + " Hz")
    k = changes[0]
    if not above[k]:
        raise MeasureError(f"the loop gain rises through unity near {freq[k]:.4g} Hz and never falls back")

    share = level[k] / (level[k] - level[k + 1])
    unity = math.exp(math.log(freq[k]) + share * math.log(freq[k + 1] / freq[k]))
    delay_phase = -360 * unity * delay
    margin = 180 + phase[k] + share * (phase[k + 1] - phase[k]) + delay_phase
    return {"freq": unity, "margin": margin, "delay_phase": delay_phase}


def vco_gain(vco, freq):
    """K_V in Hz/V where the VCO runs at freq, from a parabola in log f through its levels."""
    level = blocks.control_voltage(vco, freq)
    fit = np.polyfit(np.array(vco["levels"]), np.log(np.array(vco["freqs"])), 2)
    return freq * float(np.polyval(np.polyder(fit), level))


def dc_gain(freq, ota):
    """The OTA's gain at the first point of its sweep, which must lie below its dominant pole."""
    freq, magnitude = np.asarray(freq, dtype=float), np.abs(np.asarray(ota, dtype=complex))
    decade = np.searchsorted(freq, 10 * freq[0])
    if decade >= len(freq):
        raise MeasureError("the OTA sweep spans less than a decade")
    droop = 20 * math.log10(magnitude[0] / magnitude[decade])
    if abs(droop) > FLAT_DB:
        raise MeasureError(f"the OTA gain moves by {droop:.2f} dB over the first decade of its sweep, "
                           "so the sweep does not start below the dominant pole")
    return float(magnitude[0])


def feedback_sign(root):
    """+1 where VN drives the OTA's INP in the macro, -1 where it drives INN."""
    text = (Path(root) / "spice" / "ribflo.spice").read_text()
    match = re.search(r"^xota\s+(.+?)\s+ribflo_ota\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasureError("no OTA instance in spice/ribflo.spice")
    nets = [net.upper() for net in match.group(1).split()]
    if len(nets) != 7:
        raise MeasureError(f"the OTA instance in spice/ribflo.spice has {len(nets)} pins, not 7")
    inputs = (nets[4], nets[5])       # INP, INN
    if inputs == ("VN", "VP"):
        return 1
    if inputs == ("VP", "VN"):
        return -1
    raise MeasureError(f"the OTA inputs in spice/ribflo.spice are {inputs}, not VN and VP")


# OTA RESPONSE
def ota_bench(run, temp, common, resistance, vctrl):
    start, stop, points = AC_SWEEP
    return blocks.Bench("margin/ota_ac.sp", temp, run["vdd"],
                        {"common": common, "resistance": resistance, "vctrl": vctrl,
                         "ac_start": start, "ac_stop": stop, "ac_points": points})


def ota_response(path, sweep=AC_SWEEP):
    """Frequency and complex gain from the OTA bench's file, which must hold the whole sweep."""
    start, stop, points = sweep
    freq, (real, imag) = blocks.columns(path, 2)
    wanted = round(points * math.log10(stop / start)) + 1
    if len(freq) != wanted or not math.isclose(freq[0], start, rel_tol=1e-6) \
            or not math.isclose(freq[-1], stop, rel_tol=1e-6):
        raise MeasureError(f"{path} holds {len(freq)} points from {freq[0]:g} to {freq[-1]:g} Hz, "
                           f"not {wanted} from {start:g} to {stop:g} Hz")
    return freq, real + 1j * imag


def ota_figures(folder, vctrl):
    level = blocks.figures((Path(folder) / "run.log").read_text(errors="replace"), ["out_level"],
                           Path(folder) / "run.log")["out_level"]
    if abs(level - vctrl) > OUT_TOLERANCE:
        raise MeasureError(f"the OTA output sits at {level:.4f} V, not at the VCTRL of {vctrl:.4f} V, in {folder}")
    return ota_response(Path(folder) / "ota_ac.txt")


# BLOCK BENCHES
def loop_parameters(run):
    """Every figure of the loop gain at the run's own temperature."""
    temp = run["temp"]
    vdd = run["vdd"]
    first = model.parallel([
        ("reference", lambda: model.bench(run, "reference", blocks.reference_bench(run, temp), blocks.reference_figures)),
        ("vco", lambda: model.bench(run, "vco", blocks.vco_bench(run, temp),
                                    lambda folder: blocks.vco_figures(folder, vdd)))])
    reference = first["reference"]
    v_p = reference["v_p"]
    vctrl = blocks.control_voltage(first["vco"], LOCK)
    levels = (vctrl - KV_STEP, vctrl, vctrl + KV_STEP)

    second = model.parallel([
        ("vco", lambda: model.bench(run, "vco_near", blocks.vco_bench(run, temp, levels),
                                    lambda folder: blocks.vco_figures(folder, vdd, levels))),
        ("ota", lambda: model.bench(run, "ota_ac", ota_bench(run, temp, v_p, reference["resistance"], vctrl),
                                    lambda folder: ota_figures(folder, vctrl))),
        ("node", lambda: model.bench(run, "node", blocks.node_bench(run, temp, v_p, vctrl, MID_CODE),
                                     blocks.node_figures)),
        ("switched", lambda: model.bench(run, "switched", blocks.switched_bench(run, temp, v_p, (MID_CODE,)),
                                         lambda folder: blocks.switched_figures(folder, v_p, vdd, (MID_CODE,))))])

    # At lock the pair draws I_N at V_N = V_P, so 2 C_S f = I_N / V_P at every code.
    conductance = blocks.mirror_output(reference, v_p) / v_p
    freq, ota = second["ota"]
    return {"freq": freq, "ota": ota, "v_n": v_p, "vctrl": vctrl,
            "k_v": vco_gain(second["vco"], LOCK),
            "c_s": conductance / (2 * LOCK),
            "c_vn": second["node"]["c_node"] - second["switched"]["capacitance"][MID_CODE]}


def report(run):
    found = loop_parameters(run)
    sign = feedback_sign(run["root"])
    loop = loop_gain(found["freq"], sign * found["ota"], found["k_v"], found["v_n"], found["c_s"], found["c_vn"], LOCK)
    result = crossover(found["freq"], loop, delay=1 / (2 * LOCK))
    pole = 2 * found["c_s"] * LOCK / (2 * math.pi * found["c_vn"])
    print(f"ota_gain_db = {20 * math.log10(dc_gain(found['freq'], found['ota'])):.2f}")
    print(f"vctrl = {found['vctrl']:.4f}")
    print(f"k_v_mhz_per_v = {found['k_v'] / 1e6:.4f}")
    print(f"v_n = {found['v_n']:.4f}")
    print(f"c_s_ff = {found['c_s'] * 1e15:.2f}")
    print(f"c_vn_pf = {found['c_vn'] * 1e12:.4f}")
    print(f"pole_khz = {pole / 1e3:.2f}")
    print(f"crossover_khz = {result['freq'] / 1e3:.3f}")
    print(f"delay_phase_deg = {result['delay_phase']:.3f}")
    print(f"phase_margin_deg = {result['margin']:.2f}")


# RUNS OUTSIDE SIGN-OFF
def configuration(root, name):
    """A sign-off configuration with its included files merged, lists of tables joined."""
    with open(Path(root) / name, "rb") as handle:
        table = tomllib.load(handle)
    includes = table.pop("include", [])
    for other in [includes] if isinstance(includes, str) else includes:
        for key, value in configuration(root, other).items():
            if isinstance(value, list) and isinstance(table.get(key), list):
                table[key] = table[key] + value
            else:
                table.setdefault(key, value)
    return table


def corner_netlist(table, root, extracted):
    """The library's cells, the drawn ones as extracted by signoff extract."""
    drawn = {cell["name"] for cell in table.get("cell", []) if "layout" in cell}
    parts = []
    for name in table["library"]["cells"]:
        path = Path(extracted) / f"{name}.spice" if name in drawn else \
            Path(root) / table["library"]["schematic"].format(cell=name)
        if not path.is_file():
            raise MeasureError(f"no netlist of {name} at {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


def prepare(corner_name, root, runs=OWN_RUNS):
    """Header, netlist and settings of one corner, written under runs as signoff sim would pass them.

    The drawn cells are read from runs/cells, where signoff extract has put them.
    """
    table = configuration(root, CONFIG)
    corners = {corner["name"]: corner for corner in table.get("corner", [])}
    if corner_name not in corners:
        raise MeasureError(f"no corner {corner_name} in {CONFIG}; there are {', '.join(corners)}")
    corner = corners[corner_name]
    # Emptied first, so that a run that fails leaves no old results behind.
    folder = Path(root) / runs / corner_name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(corner_header(corner, os.environ.get("PDK_ROOT", "/opt/pdk")))
    (folder / "cells.spice").write_text(corner_netlist(table, root, Path(root) / runs / "cells"))
    os.environ.update({"SIGNOFF_HEADER": str(folder / "header.spice"),
                       "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                       "SIGNOFF_DIR": str(folder),
                       "SIGNOFF_CORNER": corner_name,
                       "SIGNOFF_PROCESS": corner["process"],
                       "SIGNOFF_TEMP": str(corner["temp"]),
                       "SIGNOFF_VDD": str(corner["vdd"])})
    os.environ.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in corner.get("params", {}).items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop phase margin from block benches")
    parser.add_argument("--corner", help="run at this corner outside sign-off")
    parser.add_argument("--runs", type=Path, default=OWN_RUNS,
                        help=f"folder of the corner runs, with the extracted cells in cells/ (default {OWN_RUNS})")
    args = parser.parse_args(argv)
    if args.corner:
        try:
            prepare(args.corner, Path.cwd(), args.runs)
        except (MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
            return decks.fail(error)
    return decks.command(report)


if __name__ == "__main__":
    sys.exit(main())
