"""Lock model of RIBFLO from block benches at one corner, with the one-point trim and a jitter estimate."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

import numpy as np

from . import blocks, decks, loop, measure, spice
from .freq import MeasureError

TARGET = 4e6
MID_CODE = blocks.MID_CODE
REFERENCE_TEMP = 27
CANDIDATES = 3          # codes each side of the first choice that are measured directly
EXTENSIONS = 3          # times the window of measured codes may move
JITTER_SPAN = 1e-3      # accumulated-jitter interval, s
WORKERS = 2             # ngspice runs at a time

# Slow switches can only lose part of the instant sharing, and k read 0.90 to 1.012 over the
# corners and -20 to 80 C. A k outside 0.8 to 1.05 has no physical cause here and stands for a
# wrong C_S or C_VN.
SHARING_RANGE = (0.8, 1.05)


# LOCK EQUATION
@dataclass
class Lock:
    resistance: float   # R, Ohm
    ratio: float        # I_N / I_P
    v_p: float          # I_P R, V
    offset: float       # V_OS, mean VN less VP at lock, V
    c_s: float          # switched capacitance at the code, F
    c_vn: float         # everything on VN but C_S, F
    t_gap: float        # both phases low, s
    sharing: float = 1.0    # e measured with VN free, over the instant-sharing e, at 4 MHz


def sharing_error(c_s, c_vn, t_gap, t_half, sharing=1.0):
    """e of the charge sharing on VN, k C_S (1 - t_gap/T_half)^2 / (2 (C_VN + C_S)).

    The switches take a few ns to share the charge, so the charge-sharing bench measures the
    factor k, which is below 1 where they are slow.
    """
    if not 0 <= t_gap < t_half:
        raise MeasureError(f"phase gap {t_gap * 1e9:.2f} ns does not fit in a half period of {t_half * 1e9:.1f} ns")
    return sharing * c_s * (1 - t_gap / t_half) ** 2 / (2 * (c_vn + c_s))


def offset_factor(lock):
    return 1 + lock.offset / lock.v_p


def locked_frequency(lock, iterations=50):
    """f = (I_N/I_P)(1 - e) / (2 C_S R (1 + V_OS/V_P)), with e taken at T_half = 1/(2f)."""
    if min(lock.resistance, lock.ratio, lock.v_p, lock.c_s, lock.c_vn) <= 0:
        raise MeasureError(f"a lock parameter is not positive: {lock}")
    ideal = lock.ratio / (2 * lock.c_s * lock.resistance * offset_factor(lock))
    freq = ideal
    for _ in range(iterations):
        updated = ideal * (1 - sharing_error(lock.c_s, lock.c_vn, lock.t_gap, 1 / (2 * freq), lock.sharing))
        if abs(updated / freq - 1) < 1e-12:
            return updated
        freq = updated
    raise MeasureError("the lock frequency does not converge")


# TRIM
def capacitance(fixed, weights, code):
    """C_S of a code from its fixed part and the pin weights."""
    return fixed + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)


def nearest_code(freq_by_code, target=TARGET):
    """Code whose frequency lies nearest the target; of two equally near, the lower code."""
    if not freq_by_code:
        raise MeasureError("no codes to choose from")
    return min(sorted(freq_by_code), key=lambda code: abs(freq_by_code[code] - target))


def worst_error_pct(model_by_temp, transistor_by_temp):
    """Largest |f_model / f_transistor - 1| over the temperatures, in percent."""
    if not transistor_by_temp or set(model_by_temp) != set(transistor_by_temp):
        raise MeasureError(f"model temperatures {sorted(model_by_temp)} and transistor temperatures "
                           f"{sorted(transistor_by_temp)} differ")
    return max(abs(model_by_temp[temp] / transistor_by_temp[temp] - 1)
               for temp in transistor_by_temp) * 100


# JITTER ESTIMATE
def allan_deviation(freq, density, v_p, span=JITTER_SPAN):
    """Allan deviation over span of the fractional frequency, from a noise density at the comparator.

    Below the loop bandwidth f follows the comparator's input, y = v / V_P. The Allan weighting
    converges for flicker noise, where the plain variance of a 1 ms average does not.
    """
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if len(freq) < 10 or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the noise spectrum has too few or unordered points")
    if np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise MeasureError("the noise spectrum holds a value that is not positive and finite")

    # Dense grid, log-log interpolated. Past x = 20 the weight sin^4(x)/x^2 is taken at its mean,
    # 3/(8 x^2), since its period there is finer than any grid.
    grid = np.logspace(math.log10(freq[0]), math.log10(freq[-1]), 200 * int(math.ceil(math.log10(freq[-1] / freq[0]))) + 1)
    level = np.exp(np.interp(np.log(grid), np.log(freq), np.log(density)))
    x = math.pi * grid * span
    weight = np.where(x < 20, np.sin(x) ** 4, 3 / 8) / x ** 2
    integrand = 2 * (level / v_p) ** 2 * weight
    return float(np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(grid))) ** 0.5


# BLOCK BENCHES
def parallel(jobs):
    """Runs (name, function) jobs two at a time and returns their results by name."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(job) for name, job in jobs}
        return {name: future.result() for name, future in futures.items()}


def bench(run, name, block, read):
    folder = blocks.simulate(run["folder"] / name, run, block)
    return read(folder)


def block_parameters(run, temps=blocks.TEMPS):
    """Every block figure the lock needs, at each temperature, and the code choice at 27 C."""
    vdd = run["vdd"]
    first = parallel(
        [(f"reference_{t}", lambda t=t: bench(run, f"reference_{t}", blocks.reference_bench(run, t),
                                              blocks.reference_figures)) for t in temps]
        + [(f"vco_{t}", lambda t=t: bench(run, f"vco_{t}", blocks.vco_bench(run, t),
                                          lambda folder: blocks.vco_figures(folder, vdd))) for t in temps])
    reference = {t: first[f"reference_{t}"] for t in temps}
    vco = {t: first[f"vco_{t}"] for t in temps}
    vctrl = {t: blocks.control_voltage(vco[t], TARGET) for t in temps}

    second = parallel(
        [(f"node_{t}", lambda t=t: bench(run, f"node_{t}", blocks.node_bench(run, t, reference[t]["v_p"], vctrl[t], MID_CODE),
                                         blocks.node_figures)) for t in temps]
        + [(f"ota_{t}", lambda t=t: bench(run, f"ota_{t}", blocks.ota_bench(run, t, reference[t]["v_p"]),
                                          lambda folder, t=t: blocks.ota_figures(folder, vctrl[t]))) for t in temps]
        + [("weights", lambda: bench(run, "switched_weights",
                                     blocks.switched_bench(run, REFERENCE_TEMP, reference[REFERENCE_TEMP]["v_p"]),
                                     lambda folder: blocks.switched_figures(
                                         folder, reference[REFERENCE_TEMP]["v_p"], vdd)))])
    parameters = {"reference": reference, "vco": vco, "vctrl": vctrl,
                  "c_vn": {t: second[f"node_{t}"]["c_node"] - second["weights"]["capacitance"][MID_CODE] for t in temps},
                  "offset": {t: second[f"ota_{t}"]["offset"] for t in temps},
                  "weights": second["weights"]}
    weights = second["weights"]
    parameters["sharing_mid"] = sharing_factor(run, parameters, REFERENCE_TEMP, MID_CODE,
                                               weights["capacitance"][MID_CODE], weights["t_gap"], "sharing_mid")
    return parameters


def sharing_factor(run, parameters, temp, code, c_s, t_gap, name):
    """k of e at one temperature and code, from the charge-sharing bench at 4 MHz."""
    reference = parameters["reference"][temp]
    hold = reference["v_p"]
    found = bench(run, name, blocks.sharing_bench(run, temp, hold, parameters["vctrl"][temp], code),
                  lambda folder: blocks.sharing_figures(folder, reference, hold, c_s))
    return sharing_ratio(found["e"], c_s, parameters["c_vn"][temp], t_gap)


def sharing_ratio(e, c_s, c_vn, t_gap):
    """k, the measured e over the instant-sharing e at the bench clock, which must lie in SHARING_RANGE.

    k absorbs any error in C_S or C_VN almost entirely, so a k outside its range is refused
    rather than used.
    """
    k = e / sharing_error(c_s, c_vn, t_gap, 1 / (2 * blocks.CLOCK))
    low, high = SHARING_RANGE
    if not low <= k <= high:
        raise MeasureError(f"the charge-sharing factor k is {k:.4f}, outside {low} to {high}, "
                           "so C_S or C_VN of the block benches is wrong")
    return k


def lock_at(parameters, temp, c_s, t_gap, sharing=None):
    """The lock at a temperature and C_S; k is the mid code's at 27 C unless given."""
    reference = parameters["reference"][temp]
    offset = parameters["offset"][temp]
    ratio = blocks.mirror_output(reference, reference["v_p"] + offset) / reference["i_p"]
    return Lock(resistance=reference["resistance"], ratio=ratio, v_p=reference["v_p"], offset=offset,
                c_s=c_s, c_vn=parameters["c_vn"][temp], t_gap=t_gap,
                sharing=parameters["sharing_mid"] if sharing is None else sharing)


def mid_lock(parameters):
    """The lock at the mid code and 27 C, with the switched weights' own C_S and gap."""
    weights = parameters["weights"]
    return lock_at(parameters, REFERENCE_TEMP, weights["capacitance"][MID_CODE], weights["t_gap"])


def switched_at(run, temp, hold, codes, name):
    return bench(run, name, blocks.switched_bench(run, temp, hold, codes),
                 lambda folder: blocks.switched_figures(folder, hold, run["vdd"], codes))


def one_point_trim(run, parameters):
    """Model of the mid code at 27 C, a first code from the pin weights, then the nearest of the measured neighbours."""
    weights = parameters["weights"]
    measured = weights["capacitance"]
    fixed = measured[0]
    pins = tuple(measured[1 << bit] - fixed for bit in range(7))
    mid = locked_frequency(mid_lock(parameters))

    estimate = {code: locked_frequency(lock_at(parameters, REFERENCE_TEMP, capacitance(fixed, pins, code),
                                               weights["t_gap"])) for code in range(128)}
    first = nearest_code(estimate)
    hold = parameters["reference"][REFERENCE_TEMP]["v_p"]
    codes = [code for code in range(first - CANDIDATES, first + CANDIDATES + 1) if 0 <= code <= 127]
    freqs, gaps, found = {}, {}, {}

    # The pin weights do not add up exactly, so the window moves on while the nearest code is at its edge.
    for attempt in range(EXTENSIONS + 1):
        near = switched_at(run, REFERENCE_TEMP, hold, tuple(codes), f"switched_candidates{attempt}")
        for code in codes:
            found[code] = near["capacitance"][code]
            gaps[code] = near["t_gap"]
            freqs[code] = locked_frequency(lock_at(parameters, REFERENCE_TEMP, found[code], gaps[code]))
        code = nearest_code(freqs)
        if code == min(freqs) and code > 0:
            codes = [other for other in range(code - CANDIDATES, code) if other >= 0]
        elif code == max(freqs) and code < 127:
            codes = [other for other in range(code + 1, code + CANDIDATES + 1) if other <= 127]
        else:
            break
    else:
        raise MeasureError(f"the nearest code is still at the edge of the measured codes {sorted(freqs)}")
    return {"mid": mid, "first": first, "code": code, "candidates": dict(sorted(freqs.items())),
            "t_gap": gaps[code], "c_s": found[code]}


def trimmed_locks(run, parameters, trim):
    """The lock at the chosen code at every temperature, with C_S, t_gap and k measured there."""
    code = trim["code"]
    others = [t for t in blocks.TEMPS if t != REFERENCE_TEMP]
    found = parallel([(t, lambda t=t: switched_at(run, t, parameters["reference"][t]["v_p"], (code,),
                                                  f"switched_code_{t}")) for t in others])
    switched = {REFERENCE_TEMP: (trim["c_s"], trim["t_gap"])}
    for t in others:
        switched[t] = (found[t]["capacitance"][code], found[t]["t_gap"])
    factors = parallel([(t, lambda t=t: sharing_factor(run, parameters, t, code, *switched[t], f"sharing_code_{t}"))
                        for t in sorted(switched)])
    return {t: lock_at(parameters, t, *switched[t], sharing=factors[t]) for t in sorted(switched)}


def jitter_ppm(run, parameters, code):
    """Accumulated jitter over 1 ms at the corner's temperature, an estimate from .noise."""
    temp = int(round(run["temp"]))
    if temp not in parameters["reference"]:
        raise MeasureError(f"no block figures at the corner temperature {run['temp']} C")
    reference = parameters["reference"][temp]
    offset = parameters["offset"][temp]
    level = reference["v_p"] + offset
    r_sc = level / blocks.mirror_output(reference, level)
    spectra = parallel([
        ("ota", lambda: bench(run, f"ota_noise_{temp}",
                              blocks.ota_noise_bench(run, temp, reference["v_p"], parameters["vctrl"][temp], offset),
                              lambda folder: blocks.noise_spectrum(folder / "ota_noise.txt"))),
        ("reference", lambda: bench(run, f"reference_noise_{temp}",
                                    blocks.reference_noise_bench(run, temp, code, r_sc, level),
                                    lambda folder: blocks.noise_spectrum(folder / "reference_noise.txt")))])
    (freq, ota), (other, network) = spectra["ota"], spectra["reference"]
    if len(freq) != len(other) or np.any(np.abs(freq / other - 1) > 1e-9):
        raise MeasureError("the OTA and reference noise sweeps have different frequencies")
    for name, density in (("ota", ota), ("reference", network)):
        print(f"noise_{name}_1khz_nv = {np.interp(1e3, freq, density) * 1e9:.2f}")
    return allan_deviation(freq, np.sqrt(ota ** 2 + network ** 2), reference["v_p"]) * 1e6


# WHOLE-LOOP TRANSISTOR RUN
def transistor_frequency(run, temp, code):
    """Settled CLK frequency of the whole macro at a temperature and code, from its stored state."""
    return loop.settled_clock(run["folder"] / f"loop_{temp:g}", f"RIBFLO locked at code {code} and {temp:g} C",
                              run, temp, run["vdd"], code)[0]


# REPORT
def print_lock(temp, lock, freq):
    tag = f"{'m' if temp < 0 else ''}{abs(temp)}"
    print(f"r_kohm_{tag} = {lock.resistance / 1e3:.4f}")
    print(f"ratio_{tag} = {lock.ratio:.6f}")
    print(f"v_p_{tag} = {lock.v_p:.5f}")
    print(f"offset_uv_{tag} = {lock.offset * 1e6:.2f}")
    print(f"c_s_ff_{tag} = {lock.c_s * 1e15:.3f}")
    print(f"c_vn_pf_{tag} = {lock.c_vn * 1e12:.4f}")
    print(f"t_gap_ns_{tag} = {lock.t_gap * 1e9:.3f}")
    print(f"sharing_{tag} = {lock.sharing:.4f}")
    print(f"e_pct_{tag} = {sharing_error(lock.c_s, lock.c_vn, lock.t_gap, 1 / (2 * freq), lock.sharing) * 100:.4f}")
    print(f"freq_model_mhz_{tag} = {freq / 1e6:.6f}")
    print(f"freq_model_nok_mhz_{tag} = {locked_frequency(replace(lock, sharing=1.0)) / 1e6:.6f}")


def compare(run):
    """Block benches, model, one-point trim and the transistor runs it is held to."""
    parameters = block_parameters(run)
    trim = one_point_trim(run, parameters)
    print(f"freq_model_mid_mhz = {trim['mid'] / 1e6:.6f}")
    print(f"code_from_weights = {trim['first']}")
    for code, freq in trim["candidates"].items():
        print(f"freq_model_code{code}_mhz = {freq / 1e6:.6f}")
    code = trim["code"]
    print(f"code = {code}")

    locks = trimmed_locks(run, parameters, trim)
    model = {}
    for temp, lock in locks.items():
        model[temp] = locked_frequency(lock)
        print_lock(temp, lock, model[temp])
    drift = measure.drift_pct(model, REFERENCE_TEMP)
    jitter = jitter_ppm(run, parameters, code)
    print(f"blocks_cpu_minutes = {spice.cpu_minutes():.2f}")

    transistor = parallel([(temp, lambda temp=temp: transistor_frequency(run, temp, code))
                           for temp in locks])
    for temp in locks:
        print(f"freq_transistor_mhz_{'m' if temp < 0 else ''}{abs(temp)} = {transistor[temp] / 1e6:.6f}")
    print(f"error_pct = {worst_error_pct(model, transistor):.4f}")
    print(f"drift_pct = {drift:.4f}")
    print(f"jitter_ppm = {jitter:.3f}")


def main():
    return decks.command(compare)


if __name__ == "__main__":
    sys.exit(main())
