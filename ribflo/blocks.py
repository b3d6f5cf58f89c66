"""Block benches of RIBFLO that give the lock model its parameters at one corner."""

import math
import re
from pathlib import Path

import numpy as np

from . import decks, spice
from .freq import MeasureError, load_wrdata, rising_edges

TEMPS = (-20, 27, 80)
CLOCK = 4e6             # phase clock of the switched-capacitor bench
CODES = (0, 1, 2, 4, 8, 16, 32, 64)
SLOT = 0.5e-6           # one trim code in the switched-capacitor bench
SWEEP = (0.15, 0.45, 0.002)     # forced VP and VN, V
VCO_LEVELS = (0.25, 0.5, 0.75)
VCO_DWELL = 2.5e-6
NODE_FREQ = 100e3       # probe frequency of the VN capacitance
NOISE_SPAN = (1, 1e6)   # .noise sweep, Hz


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


def wire_estimate(root, net):
    """The macro's wire capacitance on one net, read from the macro netlist."""
    text = (Path(root) / "spice" / "ribflo.spice").read_text()
    match = re.search(rf"^cw_\w+\s+{net}\s+VSS\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasureError(f"no wire estimate on {net} in spice/ribflo.spice")
    return match.group(1)


# DECK PARTS
def preamble(title, run, temp):
    return f"""* {title}
.include {run['header']}
.include {run['netlist']}
.temp {temp}
.options reltol=1e-4 rshunt=1e12

vdda vdda 0 {run['vdd']}
vpd pd 0 0
"""


def bias(vdd, iref_load=True, iota_load=True):
    """The bias block as in the macro, with a PMOS diode on each output that the deck leaves free."""
    lines = ["xbias vdda 0 pd iref iota rst_n ribflo_bias",
             f".nodeset v(xbias.vgn)=0.2 v(xbias.vgp)={vdd - 0.4:.3f} v(xbias.d)={vdd}"]
    if iref_load:
        lines.append("xiref_load iref iref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1")
    if iota_load:
        lines.append("xiota_load iota iota vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1")
    return "\n".join(lines) + "\n"


def static_pins(code, vdd):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(7)) + "\n"


def static_phases(vdd, ph1, ph2):
    """Phase pins held still: ph1 and ph2 give the level of PH1 and PH2, their complements follow."""
    return "\n".join([f"vph1 ph1 0 {vdd if ph1 else 0}", f"vph1b ph1b 0 {0 if ph1 else vdd}",
                      f"vph2 ph2 0 {vdd if ph2 else 0}", f"vph2b ph2b 0 {0 if ph2 else vdd}"]) + "\n"


REFNET = "xref vdda 0 pd iref trim0 trim1 trim2 trim3 trim4 trim5 trim6 ph1 ph1b ph2 ph2b vp vn ribflo_refnet\n"

DRIVE_INVERTER = """.subckt drive_inv vdd vss a y
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends drive_inv
"""


# REFERENCE NETWORK, DC
def reference_deck(run, temp):
    start, stop, step = SWEEP
    return (preamble(f"RIBFLO model bench: reference network at {temp} C", run, temp)
            + bias(run["vdd"], iref_load=False) + static_pins(64, run["vdd"])
            + static_phases(run["vdd"], True, False) + REFNET + f"""
* VP and VN forced together, each through its own meter
vforce force 0 0.3
vmeter_p force vp 0
vmeter_n force vn 0

.control
save i(vmeter_p) i(vmeter_n) v(xbias.vgn) v(xbias.vgp)
dc vforce {start} {stop} {step}
wrdata reference.txt i(vmeter_p) i(vmeter_n)
op
let vgn = v(xbias.vgn)
let vgp = v(xbias.vgp)
echo "vgn = $&vgn"
echo "vgp = $&vgp"
.endc
.end
""")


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
def vco_deck(run, temp, levels=VCO_LEVELS):
    steps = []
    for k, level in enumerate(levels):
        begin = k * VCO_DWELL
        steps += [f"{begin + 1e-9 if k else 0:.9g} {level}", f"{begin + VCO_DWELL:.9g} {level}"]
    vdd = run["vdd"]
    return (preamble(f"RIBFLO model bench: VCO against VCTRL at {temp} C", run, temp) + f"""
vctrl_src ctrl_src 0 pwl({' '.join(steps)})
rctrl ctrl_src vctrl 10k
xvco vdda 0 pd vctrl clk ribflo_vco
cw_clk clk 0 {wire_estimate(run['root'], 'CLK')}
xphases vdda 0 pd clk ph1 ph1b ph2 ph2b ribflo_phases
vready ready 0 0
vrst rst_n 0 {vdd}
xoutbuf vdda 0 clk ready rst_n clk_out ribflo_outbuf
.ic v(xvco.n1)=0 v(xvco.n2)={vdd} v(xvco.n3)=0 v(xvco.n4)={vdd} v(xvco.n5)=0

.control
save v(clk)
tran 0.5n {len(levels) * VCO_DWELL * 1e6:g}u
wrdata clk.txt v(clk)
.endc
.end
""")


def vco_figures(folder, vdd, levels=VCO_LEVELS):
    """Frequency at each VCTRL level, over the last 60 % of its dwell."""
    time, value = load_wrdata(Path(folder) / "clk.txt")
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
def trim_sources(vdd, rate, codes):
    """Trim pins stepping through the codes, one slot each, after one static slot."""
    lines = []
    for bit in range(7):
        points = ["0 0"]
        level = 0
        for k, code in enumerate(codes):
            wanted = vdd if code >> bit & 1 else 0
            if wanted != level:
                edge = (k + 1) * SLOT
                points += [f"{edge:.9g} {level}", f"{edge + rate:.9g} {wanted}"]
                level = wanted
        lines += [f"vtrim{bit} trim{bit}_src 0 pwl({' '.join(points)})",
                  f"rtrim{bit} trim{bit}_src trim{bit} 10k"]
    return "\n".join(lines) + "\n"


def clocked_phases(run, start):
    """The phase generator clocked at CLOCK from start through two kit inverters."""
    vdd = run["vdd"]
    period = 1 / CLOCK
    return f"""vclk clk_src 0 pulse(0 {vdd} {start:.9g} 0.5n 0.5n {period / 2 - 0.5e-9:.9g} {period:.9g})
vdrive drive 0 {vdd}
xinv1 drive 0 clk_src clk_n drive_inv
xinv2 drive 0 clk_n clk drive_inv
cw_clk clk 0 {wire_estimate(run['root'], 'CLK')}
xphases vdda 0 pd clk ph1 ph1b ph2 ph2b ribflo_phases
"""


def switched_deck(run, temp, hold, codes=CODES):
    vdd = run["vdd"]
    stop = (len(codes) + 1) * SLOT
    return (preamble(f"RIBFLO model bench: switched capacitance and phase gap at {temp} C", run, temp)
            + bias(vdd, iref_load=False) + trim_sources(vdd, 2e-9, codes) + f"""
* CLOCK THROUGH TWO KIT INVERTERS, FROM THE FIRST SLOT ON
""" + clocked_phases(run, SLOT) + REFNET + f"""
* VN AND VP HELD AT THE LOCKED LEVEL, EACH THROUGH A METER
vhold hold 0 {hold:.6f}
vmeter_n hold vn 0
vmeter_p hold vp 0
{DRIVE_INVERTER}
.control
save i(vmeter_n) i(vmeter_p) v(ph1) v(ph2)
tran 0.5n {stop * 1e6:g}u 0 1n
let differential = i(vmeter_n) - i(vmeter_p)
meas tran i_static avg differential from={0.5 * SLOT * 1e6:g}u to={SLOT * 1e6:g}u
echo "i_static = $&i_static"
""" + "\n".join(
        f"meas tran packet_{k} avg differential from={((k + 1.5) * SLOT) * 1e6:g}u to={(k + 2) * SLOT * 1e6:g}u\n"
        f'echo "packet_{k} = $&packet_{k}"' for k in range(len(codes))) + """
wrdata phases.txt v(ph1) v(ph2)
.endc
.end
""")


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
SHARING_STOP = 12e-6
SHARING_WINDOW = 2e-6   # eight whole clock periods


def sharing_deck(run, temp, hold, vctrl, code):
    """VN free to dip as the switched capacitors take their charge, with the OTA on VN and VP.

    VN starts at the locked level, and the servo resistor keeps its mean there within a few mV.
    """
    vdd = run["vdd"]
    return (preamble(f"RIBFLO model bench: charge sharing on VN at {temp} C, code {code}", run, temp)
            + bias(vdd, iref_load=False, iota_load=False) + static_pins(code, vdd) + f"""
* CLOCK THROUGH TWO KIT INVERTERS
""" + clocked_phases(run, SLOT) + REFNET + f"""
* THE OTA ON VN AND VP, OUTPUT HELD AT THE LOCKED VCTRL
xota vdda 0 pd iota vn vp vctrl ribflo_ota
vctrl vctrl 0 {vctrl:.6f}
cw_vn vn 0 {wire_estimate(run['root'], 'VN')}
cw_vp vp 0 {wire_estimate(run['root'], 'VP')}

* SERVO ON VN
vhold hold 0 {hold:.6f}
rservo hold vn {SHARING_SERVO:g}
.ic v(vn)={hold:.6f}
{DRIVE_INVERTER}
.control
save v(vn) v(vp)
tran 0.5n {SHARING_STOP * 1e6:g}u 0 1n
meas tran vn_mean avg v(vn) from={(SHARING_STOP - SHARING_WINDOW) * 1e6:g}u to={SHARING_STOP * 1e6:g}u
meas tran vp_mean avg v(vp) from={(SHARING_STOP - SHARING_WINDOW) * 1e6:g}u to={SHARING_STOP * 1e6:g}u
echo "vn_mean = $&vn_mean"
echo "vp_mean = $&vp_mean"
.endc
.end
""")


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
def node_deck(run, temp, hold, vctrl, code=64):
    """Capacitance on VN with PH1 high, that is C_VN with one C_S connected.

    With both phases low the plates of C_S float, the operating point fails and ngspice falls
    back on a transient one, which moved the result by 1.5 % between two runs.
    """
    vdd = run["vdd"]
    return (preamble(f"RIBFLO model bench: capacitance on VN at {temp} C", run, temp)
            + bias(vdd, iref_load=False, iota_load=False) + static_pins(code, vdd)
            + static_phases(vdd, True, False) + REFNET + f"""
* THE OTA ON VN AND VP, OUTPUT HELD AT THE LOCKED VCTRL
xota vdda 0 pd iota vn vp vctrl ribflo_ota
vctrl vctrl 0 {vctrl:.6f}
cw_vn vn 0 {wire_estimate(run['root'], 'VN')}
cw_vp vp 0 {wire_estimate(run['root'], 'VP')}

* VN held at the locked level, with the probe
vhold hold 0 dc {hold:.6f} ac 1
vmeter_n hold vn 0

.control
save i(vmeter_n)
ac lin 1 {NODE_FREQ:g} {NODE_FREQ:g}
let c_node = imag(i(vmeter_n))/(2*pi*{NODE_FREQ:g})
echo "c_node = $&c_node"
.endc
.end
""")


def node_figures(folder):
    text = (Path(folder) / "run.log").read_text(errors="replace")
    value = figures(text, ["c_node"], Path(folder) / "run.log")
    if value["c_node"] <= 0:
        raise MeasureError(f"the capacitance on VN is not positive in {folder}")
    return value


# OTA OFFSET AND INPUT NOISE
def ota_deck(run, temp, common, vctrl):
    vdd = run["vdd"]
    return (preamble(f"RIBFLO model bench: OTA offset at {temp} C", run, temp)
            + bias(vdd, iota_load=False) + f"""
* INN AT VP, INP OFFSET FROM IT
vcommon inn 0 {common:.6f}
vid inp inn dc 0 ac 0

* THE VCO INPUT AS LOAD
xota vdda 0 pd iota inp inn out ribflo_ota
cw_vctrl out 0 {wire_estimate(run['root'], 'VCTRL')}
vpd_vco pd_vco 0 {vdd}
xvco vdda 0 pd_vco out clk ribflo_vco

.control
save v(out)
dc vid -4m 4m 4u
wrdata ota.txt v(out)
.endc
.end
""")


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


def ota_noise_deck(run, temp, common, vctrl, offset):
    """Input noise of the OTA, with OUT held near the locked VCTRL by 1 GOhm.

    An open OTA at its offset has no operating point that converges. The hold resistor sets one,
    and its own noise, referred to the input, is about 2 nV/sqrt(Hz), well below the OTA's.
    """
    vdd = run["vdd"]
    start, stop = NOISE_SPAN
    return (preamble(f"RIBFLO model bench: OTA input noise at {temp} C", run, temp)
            + bias(vdd, iota_load=False) + f"""
vcommon inn 0 {common:.6f}
vid inp inn dc {offset:.6e} ac 1
xota vdda 0 pd iota inp inn out ribflo_ota
cw_vctrl out 0 {wire_estimate(run['root'], 'VCTRL')}
vpd_vco pd_vco 0 {vdd}
xvco vdda 0 pd_vco out clk ribflo_vco
vhold hold 0 {vctrl:.6f}
rhold out hold 1e9

.control
noise v(out) vid dec 20 {start:g} {stop:g}
setplot noise1
wrdata ota_noise.txt inoise_spectrum
.endc
.end
""")


# NOISE OF THE REFERENCE NETWORK
def reference_noise_deck(run, temp, code, r_sc, level):
    """The reference network with an ideal resistor in place of the switched pair on VN.

    The resistor has the switched pair's mean resistance, 1/(2 f C_S), and its thermal noise
    equals the sampled kT/C noise of two packets a period. It stands in for noise only.
    """
    start, stop = NOISE_SPAN
    vdd = run["vdd"]
    # The noise analysis's own operating point fails to converge without an AC input and the
    # larger DC iteration limit.
    head = preamble(f"RIBFLO model bench: noise of the reference network at {temp} C", run, temp)
    head = head.replace("vpd pd 0 0", "vpd pd 0 dc 0 ac 1").replace("rshunt=1e12", "rshunt=1e12 itl1=1000")
    return (head
            + bias(vdd, iref_load=False) + static_pins(code, vdd)
            + static_phases(vdd, True, False) + REFNET + f"""
rsc vn 0 {r_sc:.6g}
.nodeset v(vn)={level:.4f} v(vp)={level:.4f}
cw_vn vn 0 {wire_estimate(run['root'], 'VN')}
cw_vp vp 0 {wire_estimate(run['root'], 'VP')}

.control
op
let v_diff = v(vn) - v(vp)
echo "v_diff = $&v_diff"
noise v(vn,vp) vpd dec 20 {start:g} {stop:g}
setplot noise1
wrdata reference_noise.txt onoise_spectrum
.endc
.end
""")


def noise_spectrum(path):
    """Frequency and a noise density in V/sqrt(Hz), which must be positive and finite."""
    freq, density = load_wrdata(path)
    if np.any(density <= 0):
        raise MeasureError(f"{path} holds a noise density that is not positive")
    return freq, density


# RUNNING
def simulate(folder, deck):
    """Runs a block deck in its own folder, and returns that folder.

    A DC operating point that fails gmin and source stepping is refused, because ngspice then
    takes one from a transient, which leaves floating nodes wherever the transient stopped.
    """
    text = spice.run(folder, deck)
    if "source stepping failed" in text:
        raise MeasureError(f"no DC operating point in {Path(folder) / 'run.log'}")
    return Path(folder)
