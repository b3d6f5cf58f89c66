"""Block benches of RIBFLO that give the lock model its parameters at one corner."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import decks, spice
from .freq import MeasureError, load_wrdata, rising_edges

TEMPS = (-20, 27, 80)
CLOCK = 4e6             # phase clock of the switched-capacitor bench
CODES = (0, 1, 2, 4, 8, 16, 32, 64)
SLOTS = 8               # trim-code slots in the switched-capacitor deck
SLOT = 0.5e-6           # one trim code in the switched-capacitor bench
VCO_LEVELS = (0.25, 0.5, 0.75)
VCO_DWELL = 2.5e-6
MID_CODE = 64


context = decks.context


# READING RESULTS
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(text, names, source):
    """Values printed as 'name = number'. Each name must be there with a finite number."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line)
        if match and match.group(1) in names:
            if not re.fullmatch(NUMBER, match.group(2)):
                raise MeasureError(f"{match.group(1)} in {source} is not a number: {match.group(2)}")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in {source}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} in {source} is {value}")
    return found


def columns(path, count):
    """The signal columns of an ngspice wrdata file with count vectors over one scale."""
    scale, first = load_wrdata(path, 1)
    signals = [first] + [load_wrdata(path, k)[1] for k in range(2, count + 1)]
    return scale, signals


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_value(word):
    """A SPICE number with its scale factor, such as 12f or 8.7fF."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?f?", word.strip().lower())
    if not match:
        raise MeasureError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def wire_estimate(root, net):
    """The macro's capacitance estimates on one net, added up, from the macro netlist.

    A net can carry more than one (CLK has its wire and the sequencer's input pin).
    """
    text = (Path(root) / "spice" / "ribflo.spice").read_text()
    found = re.findall(rf"^cw_\w+\s+{net}\s+VSS\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise MeasureError(f"no wire estimate on {net} in spice/ribflo.spice")
    return sum(spice_value(word) for word in found)


# CONDITIONS
BENCHES = Path("benches")
WIRES = ("CLK", "VN", "VP", "VCTRL")
NUMBER_FORMAT = ".9g"


@dataclass
class Bench:
    deck: str           # under benches/
    temp: float
    vdd: float
    params: dict = field(default_factory=dict)


def circuit(run):
    """The circuit include: the run's header and cells, and the macro's wire estimates."""
    wires = " ".join(f"cw_{net.lower()}={wire_estimate(run['root'], net):.4g}" for net in WIRES)
    return f".include {run['header']}\n.include {run['netlist']}\n.param {wires}\n"


def condition(bench):
    """The condition include: temperature, supply and the deck's own parameters."""
    lines = [f".temp {bench.temp:g}", f".param vdd={bench.vdd:{NUMBER_FORMAT}}"]
    for name, value in bench.params.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise MeasureError(f"{name} of {bench.deck} is {value}")
        lines.append(f".param {name}={value:{NUMBER_FORMAT}}")
    return "\n".join(lines) + "\n"


# REFERENCE NETWORK, DC
def reference_bench(run, temp):
    return Bench("model/reference.sp", temp, run["vdd"], {"code": MID_CODE})


def reference_figures(folder):
    """V_P, R, I_P and I_N against VN from the forced sweep.

    The meter on VP carries V/R less I_P, so VP's natural level is its zero and 1/R the slope there
    less the mirror's own output conductance, which the VN meter shows.
    """
    volts, (into_p, into_n) = columns(Path(folder) / "reference.txt", 2)
    if not np.all(np.diff(into_p) > 0):
        raise MeasureError(f"the VP meter current is not monotonic in {folder}")
    if into_p[0] >= 0 or into_p[-1] <= 0:
        raise MeasureError(f"VP has no natural level inside {volts[0]:.3f} to {volts[-1]:.3f} V in {folder}")
    v_p = float(np.interp(0.0, into_p, volts))
    near = np.abs(volts - v_p) <= 0.011
    if np.count_nonzero(near) < 5:
        raise MeasureError(f"too few sweep points near VP in {folder}")
    slope_p = np.polyfit(volts[near], into_p[near], 1)[0]
    slope_n = np.polyfit(volts[near], into_n[near], 1)[0]
    conductance = slope_p - slope_n
    if conductance <= 0:
        raise MeasureError(f"the reference resistor reads a conductance of {conductance:.3e} S in {folder}")
    resistance = 1 / conductance
    bias_nodes = figures((Path(folder) / "run.log").read_text(errors="replace"), ["vgn", "vgp"],
                         Path(folder) / "run.log")
    return {"v_p": v_p, "resistance": resistance, "i_p": v_p / resistance,
            "sweep": (volts, -into_n), **bias_nodes}


def mirror_output(reference, volts):
    """I_N at a VN level, from the sweep."""
    grid, current = reference["sweep"]
    if not grid[0] <= volts <= grid[-1]:
        raise MeasureError(f"VN of {volts:.3f} V is outside the reference sweep")
    return float(np.interp(volts, grid, current))


# VCO, FREQUENCY AGAINST VCTRL
def vco_bench(run, temp, levels=VCO_LEVELS):
    if len(levels) != 3:
        raise MeasureError(f"the VCO deck takes three VCTRL levels, not {len(levels)}")
    params = {f"vctrl{k + 1}": float(level) for k, level in enumerate(levels)}
    return Bench("model/vco.sp", temp, run["vdd"], {**params, "dwell": VCO_DWELL})


def vco_figures(folder, vdd, levels=VCO_LEVELS):
    """Frequency at each VCTRL level, over the last 60 % of its dwell."""
    time, value = load_wrdata(Path(folder) / "clk.txt")
    if time[-1] < (len(levels) - 0.01) * VCO_DWELL:
        raise MeasureError(f"the clock in {folder} ends at {time[-1] * 1e6:.3f} us, before the last level")
    edges = rising_edges(time, value, vdd / 2)
    freqs = []
    for k in range(len(levels)):
        inside = edges[(edges >= (k + 0.4) * VCO_DWELL) & (edges <= (k + 1) * VCO_DWELL)]
        if len(inside) < 3:
            raise MeasureError(f"the VCO gives {len(inside)} edges at VCTRL = {levels[k]} V in {folder}")
        freqs.append((len(inside) - 1) / (inside[-1] - inside[0]))
    if not all(b > a for a, b in zip(freqs, freqs[1:])):
        raise MeasureError(f"VCO frequency does not rise with VCTRL in {folder}: {freqs}")
    return {"levels": tuple(levels), "freqs": tuple(freqs)}


def control_voltage(vco, freq):
    """VCTRL for a frequency, on a parabola through the three levels in log f."""
    levels, freqs = np.array(vco["levels"]), np.log(np.array(vco["freqs"]))
    if not freqs[0] <= math.log(freq) <= freqs[-1]:
        raise MeasureError(f"{freq / 1e6:.4f} MHz is outside the VCO bench's "
                           f"{vco['freqs'][0] / 1e6:.3f} to {vco['freqs'][-1] / 1e6:.3f} MHz")
    fit = np.polyfit(levels, freqs, 2)
    low, high = levels[0], levels[-1]
    for _ in range(60):
        middle = (low + high) / 2
        if np.polyval(fit, middle) < math.log(freq):
            low = middle
        else:
            high = middle
    return (low + high) / 2


# SWITCHED CAPACITORS AND PHASE GAP
def switched_bench(run, temp, hold, codes=CODES):
    """The switched-capacitance deck at up to SLOTS codes; the slots past the last code repeat it."""
    if not 1 <= len(codes) <= SLOTS:
        raise MeasureError(f"the switched-capacitance deck takes 1 to {SLOTS} codes, not {len(codes)}")
    if any(not 0 <= code <= 127 for code in codes):
        raise MeasureError(f"a trim code is outside 0 to 127: {codes}")
    filled = tuple(codes) + (codes[-1],) * (SLOTS - len(codes))
    params = {"hold": hold, "clock": CLOCK, "slot": SLOT, "slots": len(codes)}
    params.update({f"code{k + 1}": int(code) for k, code in enumerate(filled)})
    return Bench("model/switched.sp", temp, run["vdd"], params)


def switched_figures(folder, hold, vdd, codes=CODES):
    """C_S at each code, and the gap between the phases in the last slot.

    The clock's start kicks the mirror's gate, which then takes microseconds to settle, so the
    current into VN is taken against the current into VP, which carries the same disturbance.
    """
    text = (Path(folder) / "run.log").read_text(errors="replace")
    names = ["i_static"] + [f"packet_{k}" for k in range(len(codes))]
    values = figures(text, names, Path(folder) / "run.log")
    capacitance = {code: (values[f"packet_{k}"] - values["i_static"]) / (2 * CLOCK * hold)
                   for k, code in enumerate(codes)}
    if any(value <= 0 for value in capacitance.values()):
        raise MeasureError(f"a switched capacitance is not positive in {folder}: {capacitance}")

    time, (ph1, ph2) = columns(Path(folder) / "phases.txt", 2)
    if time[-1] < (len(codes) + 1 - 0.01) * SLOT:
        raise MeasureError(f"the phases in {folder} end at {time[-1] * 1e6:.3f} us, before the last slot")
    last = time >= time[-1] - SLOT
    time, ph1, ph2 = time[last], ph1[last], ph2[last]
    ph1_falls, ph2_falls = rising_edges(time, -ph1, -vdd / 2), rising_edges(time, -ph2, -vdd / 2)
    ph1_rises, ph2_rises = rising_edges(time, ph1, vdd / 2), rising_edges(time, ph2, vdd / 2)
    gaps = []
    for falls, rises in ((ph1_falls, ph2_rises), (ph2_falls, ph1_rises)):
        for fall in falls:
            after = rises[rises > fall]
            if len(after) and after[0] - fall < 1 / (4 * CLOCK):
                gaps.append(after[0] - fall)
    if len(gaps) < 2:
        raise MeasureError(f"no phase gap found in {folder}")
    return {"capacitance": capacitance, "t_gap": float(np.mean(gaps))}


# CHARGE SHARING ON VN
SHARING_SERVO = 200e3   # holds the mean of VN near the locked level, and leaves its ripple free


def sharing_bench(run, temp, hold, vctrl, code):
    """VN free to dip as the switched capacitors take their charge, with the OTA on VN and VP."""
    return Bench("model/sharing.sp", temp, run["vdd"],
                 {"hold": hold, "vctrl": vctrl, "code": code, "clock": CLOCK, "slot": SLOT, "servo": SHARING_SERVO})


def sharing_figures(folder, reference, hold, c_s):
    """e as the loop sees it, from I = 2 f C_S VN / (1 - e) at the mean of VN.

    The mean current into the switched capacitors is I_N, scaled by the bias as VP shows it,
    plus the servo's current.
    """
    text = (Path(folder) / "run.log").read_text(errors="replace")
    values = figures(text, ["vn_mean", "vp_mean"], Path(folder) / "run.log")
    vn, vp = values["vn_mean"], values["vp_mean"]
    if min(vn, vp, c_s) <= 0:
        raise MeasureError(f"VN, VP or C_S is not positive in {folder}: {vn}, {vp}, {c_s}")
    i_n = mirror_output(reference, vn) * vp / reference["v_p"]
    taken = i_n + (hold - vn) / SHARING_SERVO
    return {"e": 1 - 2 * CLOCK * c_s * vn / taken, "vn_mean": vn, "vp_mean": vp}


# CAPACITANCE ON VN
def node_bench(run, temp, hold, vctrl, code=MID_CODE):
    """Capacitance on VN with PH1 high, that is C_VN with one C_S connected."""
    return Bench("model/node.sp", temp, run["vdd"], {"hold": hold, "vctrl": vctrl, "code": code})


def node_figures(folder):
    text = (Path(folder) / "run.log").read_text(errors="replace")
    value = figures(text, ["c_node"], Path(folder) / "run.log")
    if value["c_node"] <= 0:
        raise MeasureError(f"the capacitance on VN is not positive in {folder}")
    return value


# OTA OFFSET AND INPUT NOISE
def ota_bench(run, temp, common):
    return Bench("model/ota_offset.sp", temp, run["vdd"], {"common": common})


def ota_figures(folder, vctrl):
    """Input offset where OUT crosses the locked VCTRL, interpolated from the transfer."""
    vid, (out,) = columns(Path(folder) / "ota.txt", 1)
    if not (out[0] < vctrl < out[-1]):
        raise MeasureError(f"the OTA output does not cross {vctrl:.3f} V within +-4 mV in {folder}")
    rising = np.nonzero((out[:-1] < vctrl) & (out[1:] >= vctrl))[0]
    if len(rising) != 1:
        raise MeasureError(f"the OTA output crosses {vctrl:.3f} V {len(rising)} times in {folder}")
    k = rising[0]
    offset = vid[k] + (vctrl - out[k]) * (vid[k + 1] - vid[k]) / (out[k + 1] - out[k])
    return {"offset": float(offset)}


def ota_noise_bench(run, temp, common, vctrl, offset):
    """Input noise of the OTA at its offset, with OUT held near the locked VCTRL by 1 GOhm."""
    return Bench("model/ota_noise.sp", temp, run["vdd"], {"common": common, "vctrl": vctrl, "offset": offset})


# NOISE OF THE REFERENCE NETWORK
def reference_noise_bench(run, temp, code, r_sc, level):
    """The reference network with a resistor of the switched pair's mean resistance on VN."""
    return Bench("model/reference_noise.sp", temp, run["vdd"], {"code": code, "r_sc": r_sc, "level": level})


def noise_spectrum(path):
    """Frequency and a noise density in V/sqrt(Hz), which must be positive and finite."""
    freq, density = load_wrdata(path)
    if np.any(density <= 0):
        raise MeasureError(f"{path} holds a noise density that is not positive")
    return freq, density


# RUNNING
def simulate(folder, run, bench):
    """Runs a block deck in its own folder at its condition, and returns that folder.

    A DC operating point that fails gmin and source stepping is refused, because ngspice then
    takes one from a transient, which leaves floating nodes wherever the transient stopped.
    """
    deck = Path(run["root"]) / BENCHES / bench.deck
    text = spice.run_deck(folder, deck, circuit(run), condition(bench))
    if "source stepping failed" in text:
        raise MeasureError(f"no DC operating point in {Path(folder) / 'run.log'}")
    return Path(folder)
