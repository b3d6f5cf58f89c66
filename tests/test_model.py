import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from ribflo import blocks, measure, model
from ribflo.freq import MeasureError

# LOCK EQUATION
# By hand: f0 = 1 / (2 x 0.4 pF x 300 kOhm) = 4.166667 MHz. With no gap e = 0.4 / (2 x 6.4) = 0.03125
# and f = 4.036458 MHz. A 2 ns gap gives (1 - 2 f t_gap)^2 = 0.96794, e = 0.030248, f = 4.040633 MHz.
# V_OS = +1 mV on V_P = 0.3 V divides f0 by 1.003333, and e = 0.030251 then gives 4.027195 MHz.
LOCK = model.Lock(resistance=300e3, ratio=1.0, v_p=0.3, offset=0.0, c_s=0.4e-12, c_vn=6e-12, t_gap=2e-9)


def test_lock_without_gap():
    assert model.locked_frequency(dataclasses.replace(LOCK, t_gap=0)) == pytest.approx(4.036458e6, rel=2e-6)


def test_lock_with_gap():
    assert model.locked_frequency(LOCK) == pytest.approx(4.040633e6, rel=2e-6)


def test_positive_offset_lowers_the_frequency():
    assert model.locked_frequency(dataclasses.replace(LOCK, offset=1e-3)) == pytest.approx(4.027195e6, rel=2e-6)


def test_mirror_ratio_scales_the_frequency():
    higher = model.locked_frequency(dataclasses.replace(LOCK, ratio=1.01))
    assert higher / model.locked_frequency(LOCK) == pytest.approx(1.01, rel=1e-4)


def test_sharing_error_by_hand():
    assert model.sharing_error(0.4e-12, 6e-12, 12.5e-9, 125e-9) == pytest.approx(0.4 * 0.81 / 12.8, rel=1e-12)


@pytest.mark.parametrize("field,value", [("c_s", 0.0), ("resistance", -1.0), ("v_p", 0.0)])
def test_lock_rejects_a_parameter_that_is_not_positive(field, value):
    with pytest.raises(MeasureError):
        model.locked_frequency(dataclasses.replace(LOCK, **{field: value}))


def test_gap_longer_than_a_half_period_fails():
    with pytest.raises(MeasureError, match="phase gap"):
        model.sharing_error(0.4e-12, 6e-12, 130e-9, 125e-9)


# TRIM AND WORST CASES
def test_capacitance_adds_the_set_pins():
    assert model.capacitance(300.0, (1, 2, 4, 8, 16, 32, 64), 0b1000101) == 300 + 1 + 4 + 64


@pytest.mark.parametrize("freqs,expected", [({60: 4.010e6, 61: 3.995e6}, 61),
                                            ({60: 3.995e6, 61: 4.010e6}, 60)])
def test_nearest_code_with_unequal_neighbours(freqs, expected):
    assert model.nearest_code(freqs) == expected


def test_nearest_code_needs_codes():
    with pytest.raises(MeasureError):
        model.nearest_code({})


@pytest.mark.parametrize("cold,hot", [(1.001, 0.997), (0.997, 1.001)])
def test_drift_takes_the_worst_side(cold, hot):
    freqs = {-20: 4e6 * cold, 27: 4e6, 80: 4e6 * hot}
    assert measure.drift_pct(freqs, 27) == pytest.approx(0.3, rel=1e-9)


@pytest.mark.parametrize("cold,hot", [(1.0005, 0.998), (0.998, 1.0005)])
def test_agreement_takes_the_worst_temperature(cold, hot):
    transistor = {-20: 4e6, 27: 4e6, 80: 4e6}
    predicted = {-20: 4e6 * cold, 27: 4e6, 80: 4e6 * hot}
    assert model.worst_error_pct(predicted, transistor) == pytest.approx(0.2, rel=1e-9)


def test_agreement_needs_every_temperature():
    with pytest.raises(MeasureError):
        model.worst_error_pct({-20: 4e6, 27: 4e6, 80: 4e6}, {27: 4e6})


# JITTER
def test_allan_deviation_of_white_frequency_noise():
    # White y of density h0 gives sigma_y^2 = h0 / (2 tau).
    freq = np.logspace(0, 7, 141)
    h0 = 1e-12
    density = np.full_like(freq, math.sqrt(h0) * 0.3)
    assert model.allan_deviation(freq, density, 0.3) == pytest.approx(math.sqrt(h0 / 2e-3), rel=0.02)


@pytest.mark.parametrize("bad", [np.nan, -1e-9, 0.0])
def test_allan_deviation_rejects_a_bad_density(bad):
    freq = np.logspace(0, 6, 121)
    density = np.full_like(freq, 1e-7)
    density[40] = bad
    with pytest.raises(MeasureError):
        model.allan_deviation(freq, density, 0.3)


# BLOCK-BENCH LOGS
SWITCHED_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
i_static = 0
packet_0 = 2.4e-06
packet_1 = 2.64e-06
"""


def write_switched(folder, log):
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text(log)
    time = np.arange(0, 1.5e-6, 0.5e-9)
    phase = (time % 250e-9) / 250e-9
    ph1 = np.where(phase < 0.496, 1.2, 0.0)
    ph2 = np.where((phase >= 0.5) & (phase < 0.996), 1.2, 0.0)
    rows = np.column_stack([time, ph1, time, ph2])
    np.savetxt(folder / "phases.txt", rows)


def test_switched_capacitance_by_hand(tmp_path):
    # 2.4 uA at 4 MHz on 0.3 V is 2 C_S f V with C_S = 1 pF, and code 1 adds 10 %.
    write_switched(tmp_path, SWITCHED_LOG)
    found = blocks.switched_figures(tmp_path, 0.3, 1.2, codes=(0, 1))
    assert found["capacitance"][0] == pytest.approx(1e-12, rel=1e-9)
    assert found["capacitance"][1] == pytest.approx(1.1e-12, rel=1e-9)
    assert found["t_gap"] == pytest.approx(1e-9, abs=0.6e-9)


@pytest.mark.parametrize("log", [
    SWITCHED_LOG.replace("packet_1 = 2.64e-06\n", ""),            # truncated
    SWITCHED_LOG.replace("2.64e-06", "2.64e-"),                   # garbled number
    SWITCHED_LOG.replace("2.64e-06", "nan"),
    ""])
def test_switched_log_that_is_short_or_garbled_fails(tmp_path, log):
    write_switched(tmp_path, log)
    with pytest.raises(MeasureError):
        blocks.switched_figures(tmp_path, 0.3, 1.2, codes=(0, 1))


def test_switched_log_missing_fails(tmp_path):
    write_switched(tmp_path, SWITCHED_LOG)
    (tmp_path / "run.log").unlink()
    with pytest.raises((MeasureError, OSError)):
        blocks.switched_figures(tmp_path, 0.3, 1.2, codes=(0, 1))


def write_reference(folder, rows=None, log="vgn = 0.18\nvgp = 0.82\n"):
    # 300 kOhm and a mirror giving 1 uA to VP and 1.01 uA to VN, with 1 nS of output conductance each.
    folder.mkdir(exist_ok=True)
    volts = np.arange(0.15, 0.4501, 0.002)
    into_p = volts / 300e3 - (1e-6 - 1e-9 * (volts - 0.3))
    into_n = -(1.01e-6 - 1e-9 * (volts - 0.3))
    table = np.column_stack([volts, into_p, volts, into_n])
    lines = [" ".join(f"{value:.9e}" for value in row) for row in table]
    (folder / "reference.txt").write_text("\n".join(lines[:rows]) + "\n")
    (folder / "run.log").write_text(log)


def test_reference_by_hand(tmp_path):
    write_reference(tmp_path)
    found = blocks.reference_figures(tmp_path)
    assert found["resistance"] == pytest.approx(300e3, rel=1e-4)
    assert found["v_p"] == pytest.approx(0.3, rel=1e-4)
    assert blocks.mirror_output(found, 0.3) / found["i_p"] == pytest.approx(1.01, rel=1e-4)


def test_reference_cut_before_vp_fails(tmp_path):
    write_reference(tmp_path, rows=50)
    with pytest.raises(MeasureError):
        blocks.reference_figures(tmp_path)


def test_reference_without_bias_nodes_fails(tmp_path):
    write_reference(tmp_path, log="vgn = 0.18\n")
    with pytest.raises(MeasureError, match="vgp"):
        blocks.reference_figures(tmp_path)


def test_reference_with_a_garbled_line_fails(tmp_path):
    write_reference(tmp_path)
    path = tmp_path / "reference.txt"
    lines = path.read_text().splitlines()
    lines[60] = lines[60][:20]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        blocks.reference_figures(tmp_path)


def test_reference_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        blocks.reference_figures(tmp_path)


def test_noise_spectrum_rejects_a_negative_density(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1 1e-7\n10 -1e-7\n100 1e-7\n")
    with pytest.raises(MeasureError):
        blocks.noise_spectrum(path)


# CHARGE SHARING
def sharing_reference():
    volts = np.linspace(0.15, 0.45, 151)
    return {"v_p": 0.3, "i_p": 1e-6, "sweep": (volts, np.full_like(volts, 1e-6))}


def write_sharing(folder, log):
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text(log)


def test_sharing_by_hand(tmp_path):
    # I_N is 1 uA and the servo takes 5 nA from VN, so the capacitors take 0.995 uA against
    # 2 f C_S VN = 0.9632 uA.
    write_sharing(tmp_path, "vn_mean = 0.301\nvp_mean = 0.3\n")
    found = blocks.sharing_figures(tmp_path, sharing_reference(), 0.3, 0.4e-12)
    assert found["e"] == pytest.approx(1 - 0.9632 / 0.995, rel=1e-9)


def test_sharing_follows_the_bias_on_vp(tmp_path):
    # VP 1 % high means 1 % more I_N: 1.01 uA, less 5 nA into the servo.
    write_sharing(tmp_path, "vn_mean = 0.301\nvp_mean = 0.303\n")
    found = blocks.sharing_figures(tmp_path, sharing_reference(), 0.3, 0.4e-12)
    assert found["e"] == pytest.approx(1 - 0.9632 / 1.005, rel=1e-9)


@pytest.mark.parametrize("log", ["vn_mean = 0.301\n", "vn_mean = 0.301\nvp_mean = 0.3e\n",
                                 "vn_mean = -0.301\nvp_mean = 0.3\n", ""])
def test_sharing_log_that_is_short_or_garbled_fails(tmp_path, log):
    write_sharing(tmp_path, log)
    with pytest.raises(MeasureError):
        blocks.sharing_figures(tmp_path, sharing_reference(), 0.3, 0.4e-12)


def test_sharing_log_missing_fails(tmp_path):
    with pytest.raises((MeasureError, OSError)):
        blocks.sharing_figures(tmp_path, sharing_reference(), 0.3, 0.4e-12)


def test_slower_sharing_raises_the_frequency():
    slow = model.Lock(**{**LOCK.__dict__, "sharing": 0.9})
    assert model.locked_frequency(slow) > model.locked_frequency(LOCK)
    assert model.sharing_error(0.4e-12, 6e-12, 12.5e-9, 125e-9, 0.5) == pytest.approx(0.5 * 0.4 * 0.81 / 12.8, rel=1e-12)


# CHARGE-SHARING FACTOR
# At 4 MHz, C_S = 0.4 pF, C_VN = 6 pF and a 2 ns gap give the instant-sharing e of
# 0.4 x (1 - 2/125)^2 / 12.8 = 0.0302580.
INSTANT_E = 0.4 * (1 - 2 / 125) ** 2 / 12.8


def sharing_log(folder, k):
    """A charge-sharing log whose VN mean gives e = k times the instant e with C_S = 0.4 pF.

    With I_N = 1 uA, VP at V_P = 0.3 V and the 200 kOhm servo, I = 2.5 uA - 5 uS VN, and
    e = 1 - 3.2 uS VN / I gives VN = 2.5 (1 - e) / (3.2 + 5 (1 - e)).
    """
    keep = 1 - k * INSTANT_E
    write_sharing(folder, f"vn_mean = {2.5 * keep / (3.2 + 5 * keep):.12g}\nvp_mean = 0.3\n")


def test_instant_sharing_error_at_the_bench_clock():
    assert model.sharing_error(0.4e-12, 6e-12, 2e-9, 1 / (2 * blocks.CLOCK)) == pytest.approx(0.0302580, rel=1e-5)


def test_sharing_factor_from_the_bench_by_hand(tmp_path):
    sharing_log(tmp_path, 0.95)
    found = blocks.sharing_figures(tmp_path, sharing_reference(), 0.3, 0.4e-12)
    assert found["e"] == pytest.approx(0.95 * 0.0302580, rel=1e-5)
    assert model.sharing_ratio(found["e"], 0.4e-12, 6e-12, 2e-9) == pytest.approx(0.95, rel=1e-6)


@pytest.mark.parametrize("scale", [1.05, 0.95])
def test_switched_capacitance_five_percent_off_fails_on_k(tmp_path, scale):
    # 5 % more C_S makes e negative (k = -0.63), and 5 % less gives k = 2.68.
    sharing_log(tmp_path, 0.95)
    c_s = 0.4e-12 * scale
    found = blocks.sharing_figures(tmp_path, sharing_reference(), 0.3, c_s)
    with pytest.raises(MeasureError, match="charge-sharing factor"):
        model.sharing_ratio(found["e"], c_s, 6e-12, 2e-9)


@pytest.mark.parametrize("k", [0.81, 1.0, 1.04])
def test_sharing_factor_in_range_passes(k):
    assert model.sharing_ratio(k * INSTANT_E, 0.4e-12, 6e-12, 2e-9) == pytest.approx(k, rel=1e-9)


@pytest.mark.parametrize("k", [0.79, 1.06, -0.5])
def test_sharing_factor_out_of_range_fails(k):
    with pytest.raises(MeasureError, match="outside 0.8 to 1.05"):
        model.sharing_ratio(k * INSTANT_E, 0.4e-12, 6e-12, 2e-9)


def test_lock_printed_with_and_without_k(capsys):
    # k = 0.9 takes e from 0.030248 to 0.027220 (at the higher f), so f rises from 4.040633 to
    # 4.053248 MHz, and the figure without k is the hand-worked lock.
    lock = dataclasses.replace(LOCK, sharing=0.9)
    model.print_lock(-20, lock, model.locked_frequency(lock))
    lines = capsys.readouterr().out.splitlines()
    assert "freq_model_mhz_m20 = 4.053248" in lines
    assert "freq_model_nok_mhz_m20 = 4.040633" in lines
    assert "sharing_m20 = 0.9000" in lines


# DECKS AND CONDITIONS
ROOT = Path(__file__).resolve().parent.parent
RUN = {"root": ROOT, "header": "/runs/typical/header.spice", "netlist": "/runs/typical/cells.spice", "vdd": 1.2}


def macro_wires(root, lines):
    (root / "spice").mkdir()
    (root / "spice" / "ribflo.spice").write_text("* macro\n" + "\n".join(lines) + "\n.ends ribflo\n")
    return dict(RUN, root=root)


WIRE_LINES = ["cw_clk   CLK   VSS 12f", "cw_vctrl VCTRL VSS 5f", "cw_vn    VN    VSS 8f", "cw_vp    VP    VSS 7.5f",
              "cw_seq_clk CLK   VSS 8.7f", "cw_rst   RST_N VSS 6f"]


def test_circuit_include_holds_the_run_and_the_wire_estimates(tmp_path):
    # CLK carries its wire and the sequencer's pin, 12 + 8.7 fF.
    assert blocks.circuit(macro_wires(tmp_path, WIRE_LINES)).splitlines() == [
        ".include /runs/typical/header.spice", ".include /runs/typical/cells.spice",
        ".param cw_clk=2.07e-14 cw_vn=8e-15 cw_vp=7.5e-15 cw_vctrl=5e-15"]


@pytest.mark.parametrize("lines", [WIRE_LINES[:1] + WIRE_LINES[2:], WIRE_LINES[:1] + ["cw_vctrl VCTRL VSS 5q"] + WIRE_LINES[2:]])
def test_circuit_with_a_missing_or_garbled_wire_estimate_fails(tmp_path, lines):
    with pytest.raises(MeasureError, match="VCTRL|5q"):
        blocks.circuit(macro_wires(tmp_path, lines))


@pytest.mark.parametrize("word,value", [("12f", 12e-15), ("8.7fF", 8.7e-15), ("2.5u", 2.5e-6), ("1meg", 1e6), ("300", 300.0)])
def test_spice_values(word, value):
    assert blocks.spice_value(word) == pytest.approx(value, rel=1e-12)


def test_condition_include_by_hand():
    bench = blocks.Bench("model/node.sp", -20, 1.1, {"hold": 0.2801234, "code": 61})
    assert blocks.condition(bench) == ".temp -20\n.param vdd=1.1\n.param hold=0.2801234\n.param code=61\n"


def test_condition_with_a_value_that_is_not_finite_fails():
    with pytest.raises(MeasureError, match="hold"):
        blocks.condition(blocks.Bench("model/node.sp", 27, 1.2, {"hold": math.nan}))


def test_switched_bench_fills_the_slots_with_the_last_code():
    params = blocks.switched_bench(RUN, 27, 0.28, (61, 62, 63)).params
    assert params["slots"] == 3
    assert [params[f"code{k}"] for k in range(1, 9)] == [61, 62, 63, 63, 63, 63, 63, 63]


@pytest.mark.parametrize("codes", [(), tuple(range(9)), (64, 128), (-1,)])
def test_switched_bench_with_too_many_or_bad_codes_fails(codes):
    with pytest.raises(MeasureError):
        blocks.switched_bench(RUN, 27, 0.28, codes)


def test_vco_bench_takes_three_levels():
    assert blocks.vco_bench(RUN, 27).params == {"vctrl1": 0.25, "vctrl2": 0.5, "vctrl3": 0.75, "dwell": 2.5e-6}
    with pytest.raises(MeasureError):
        blocks.vco_bench(RUN, 27, (0.4, 0.5))


MODEL_BENCHES = {
    "reference": lambda: blocks.reference_bench(RUN, 27),
    "vco": lambda: blocks.vco_bench(RUN, 27),
    "switched": lambda: blocks.switched_bench(RUN, 27, 0.28),
    "sharing": lambda: blocks.sharing_bench(RUN, 27, 0.28, 0.43, 64),
    "node": lambda: blocks.node_bench(RUN, 27, 0.28, 0.43),
    "ota_offset": lambda: blocks.ota_bench(RUN, 27, 0.28),
    "ota_noise": lambda: blocks.ota_noise_bench(RUN, 27, 0.28, 0.43, -1e-6),
    "reference_noise": lambda: blocks.reference_noise_bench(RUN, 27, 64, 300e3, 0.28)}
FUNCTIONS = {"floor", "pin"}


def deck_parameters(text):
    """Names that the deck's brace expressions use, outside its .func lines."""
    names = set()
    for line in text.splitlines():
        if line.lower().startswith(".func"):
            continue
        for expression in re.findall(r"\{([^}]*)\}", line):
            names.update(re.findall(r"(?<![\w.])[a-zA-Z_]\w*", expression))
    return names - FUNCTIONS


@pytest.mark.parametrize("name", MODEL_BENCHES)
def test_deck_takes_exactly_the_parameters_of_its_condition(name):
    bench = MODEL_BENCHES[name]()
    assert bench.deck == f"model/{name}.sp"
    text = (ROOT / blocks.BENCHES / bench.deck).read_text()
    lines = text.splitlines()
    assert lines[0].startswith("* RIBFLO ")
    assert lines[1:3] == [".include circuit.inc", ".include condition.inc"]
    given = set(bench.params) | {"vdd"} | {f"cw_{net.lower()}" for net in blocks.WIRES}
    used = deck_parameters(text)
    assert used <= given, f"{bench.deck} uses {sorted(used - given)}, which no include sets"
    assert set(bench.params) <= used, f"{bench.deck} ignores {sorted(set(bench.params) - used)}"


def test_simulate_with_a_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        blocks.simulate(tmp_path / "run", RUN, blocks.Bench("model/no_such_deck.sp", 27, 1.2))


def test_switched_phases_cut_before_the_last_slot_fail(tmp_path):
    write_switched(tmp_path, SWITCHED_LOG)
    rows = np.loadtxt(tmp_path / "phases.txt")
    np.savetxt(tmp_path / "phases.txt", rows[:2000])
    with pytest.raises(MeasureError, match="before the last slot"):
        blocks.switched_figures(tmp_path, 0.3, 1.2, codes=(0, 1))


def write_clock(folder, stop):
    # 4, 5 and 6 MHz square waves over the three 2.5 us dwells
    time = np.arange(0, stop, 0.5e-9)
    freq = np.select([time < 2.5e-6, time < 5e-6], [4e6, 5e6], 6e6)
    phase = np.cumsum(freq) * 0.5e-9
    np.savetxt(folder / "clk.txt", np.column_stack([time, np.where(phase % 1 < 0.5, 1.2, 0.0)]))


def test_vco_frequencies_by_hand(tmp_path):
    write_clock(tmp_path, 7.5e-6)
    found = blocks.vco_figures(tmp_path, 1.2)
    assert found["freqs"] == pytest.approx((4e6, 5e6, 6e6), rel=2e-3)


def test_vco_clock_cut_before_the_last_level_fails(tmp_path):
    write_clock(tmp_path, 6e-6)
    with pytest.raises(MeasureError, match="before the last level"):
        blocks.vco_figures(tmp_path, 1.2)


def test_transistor_frequency_takes_the_settled_clock(monkeypatch, tmp_path):
    calls = []

    def settled_clock(folder, title, run, temp, vdd, code):
        calls.append((folder, title, temp, vdd, code))
        return 4.0123e6, folder, 28e-6

    monkeypatch.setattr(model.loop, "settled_clock", settled_clock)
    run = dict(RUN, folder=tmp_path)
    assert model.transistor_frequency(run, -20, 61) == 4.0123e6
    assert calls == [(tmp_path / "loop_-20", "RIBFLO locked at code 61 and -20 C", -20, 1.2, 61)]
