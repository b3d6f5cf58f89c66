import math
import re
from pathlib import Path

import numpy as np
import pytest

from ribflo import margin
from ribflo.freq import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
GRID = np.logspace(0, 7, 141)       # 1 Hz to 10 MHz, 20 points a decade
DELAY = 125e-9


def integrator_and_pole(freq, unity, pole, sign=1):
    """unity / s times 1 / (1 + s / pole), both in rad/s."""
    s = 2j * math.pi * np.asarray(freq)
    return sign * unity / s / (1 + s / pole)


# LOOP GAIN
def test_loop_gain_by_hand():
    # DC: 1000 x 8.4 MHz/V x 0.28 V / 4 MHz = 588. The VN pole sits at 2 C_S f / (2 pi C_VN) = 84.883 kHz.
    freq = np.array([1e-3, 84.88263e3])
    found = margin.loop_gain(freq, np.full(2, 1000.0), 8.4e6, 0.28, 0.4e-12, 6e-12, 4e6)
    assert abs(found[0]) == pytest.approx(588.0, rel=1e-6)
    assert abs(found[1]) == pytest.approx(588.0 / math.sqrt(2), rel=1e-5)
    assert math.degrees(np.angle(found[1])) == pytest.approx(-45.0, abs=1e-3)


# CROSSOVER AND MARGIN
def test_integrator_and_pole_has_sixty_degrees():
    # With the pole p and a unity frequency of 2p/3, |L| = 1 at p / sqrt(3), where the pole adds 30 degrees.
    pole = 2 * math.pi * 100e3
    found = margin.crossover(GRID, integrator_and_pole(GRID, 2 * pole / 3, pole))
    assert found["freq"] == pytest.approx(57.735e3, rel=1e-3)
    assert found["margin"] == pytest.approx(60.0, abs=0.05)
    assert found["delay_phase"] == 0


def test_delay_takes_its_phase_at_the_crossover():
    # 360 x 57.735 kHz x 125 ns = 2.598 degrees, and the crossover stays where it was.
    pole = 2 * math.pi * 100e3
    found = margin.crossover(GRID, integrator_and_pole(GRID, 2 * pole / 3, pole), delay=DELAY)
    assert found["freq"] == pytest.approx(57.735e3, rel=1e-3)
    assert found["delay_phase"] == pytest.approx(-2.598, abs=0.01)
    assert found["margin"] == pytest.approx(57.40, abs=0.05)


def test_architecture_figures():
    # w_c = 1.26e5 rad/s against a pole at 3.3e5 rad/s: |L| = 1 at 1.1858e5 rad/s (18.872 kHz),
    # where the pole takes 19.76 degrees.
    found = margin.crossover(GRID, integrator_and_pole(GRID, 1.26e5, 3.3e5))
    assert found["freq"] == pytest.approx(18.872e3, rel=1e-3)
    assert found["margin"] == pytest.approx(70.24, abs=0.05)


def test_positive_feedback_fails():
    pole = 2 * math.pi * 100e3
    with pytest.raises(MeasureError, match="positive"):
        margin.crossover(GRID, integrator_and_pole(GRID, 2 * pole / 3, pole, sign=-1))


@pytest.mark.parametrize("unity", [2 * math.pi * 0.5, 2 * math.pi * 1e9])
def test_loop_that_never_crosses_unity_fails(unity):
    # one stays below unity over the whole grid, the other above it
    with pytest.raises(MeasureError, match="does not cross"):
        margin.crossover(GRID, integrator_and_pole(GRID, unity, 1e12))


def test_several_crossings_fail():
    freq = np.array([1e2, 1e3, 1e4, 1e5, 1e6])
    loop = np.array([10, 0.5, 2, 0.5, 0.1]) * np.exp(-0.5j * np.pi * np.array([1, 1, 1.1, 1.2, 1.3]))
    with pytest.raises(MeasureError, match="3 times"):
        margin.crossover(freq, loop)


def test_rising_crossing_fails():
    freq = np.array([1e2, 1e3, 1e4])
    with pytest.raises(MeasureError, match="rises"):
        margin.crossover(freq, np.array([0.5, 2.0, 3.0]) + 0j)


@pytest.mark.parametrize("freq,loop", [
    (np.array([1.0, 10.0]), np.array([2.0, 0.5])),
    (np.array([1.0, 10.0, 5.0]), np.array([2.0, 1.5, 0.5])),
    (np.array([1.0, 10.0, 100.0]), np.array([2.0, np.nan, 0.5])),
    (np.array([1.0, 10.0, 100.0]), np.array([2.0, 0.5]))])
def test_short_or_unordered_loop_fails(freq, loop):
    with pytest.raises(MeasureError):
        margin.crossover(freq, loop)


# OTA RESPONSE FILE
def test_ota_file_gives_the_loop_by_hand():
    # The file holds 25000 / (1 + jf/1.6 Hz), so 87.96 dB and an integrator of 2.5133e5 rad/s above the pole.
    # With K_V V_N / f = 8.4 MHz/V x 0.28 V / 4 MHz, the unity frequency is 1.4778e5 rad/s, and the VN
    # pole 2 x 0.42 pF x 4 MHz / 5.9 pF = 5.6949e5 rad/s. |L| = 1 at 22.809 kHz, 75.88 degrees, and
    # the 125 ns delay takes 1.03 degrees more.
    freq, ota = margin.ota_response(CASES / "ota_ac.txt")
    assert 20 * math.log10(margin.dc_gain(freq, ota)) == pytest.approx(87.959, abs=0.01)
    loop = margin.loop_gain(freq, ota, 8.4e6, 0.28, 0.42e-12, 5.9e-12, 4e6)
    found = margin.crossover(freq, loop, delay=DELAY)
    assert found["freq"] == pytest.approx(22.809e3, rel=1e-3)
    assert found["margin"] == pytest.approx(74.85, abs=0.05)


@pytest.mark.parametrize("name", ["ota_ac_truncated.txt", "ota_ac_garbled.txt", "ota_ac_missing.txt"])
def test_ota_file_cut_short_garbled_or_missing_fails(name):
    with pytest.raises(MeasureError):
        margin.ota_response(CASES / name)


def test_dc_gain_needs_the_sweep_below_the_pole():
    freq = np.logspace(1, 3, 41)
    with pytest.raises(MeasureError, match="dominant pole"):
        margin.dc_gain(freq, 25000 / (1 + 1j * freq / 1.6))


def test_ota_output_away_from_vctrl_fails(tmp_path):
    (tmp_path / "run.log").write_text("out_level = 0.48\n")
    (tmp_path / "ota_ac.txt").write_text((CASES / "ota_ac.txt").read_text())
    with pytest.raises(MeasureError, match="sits at"):
        margin.ota_figures(tmp_path, 0.43)
    assert len(margin.ota_figures(tmp_path, 0.47)[0]) == 221


# VCO GAIN
def test_vco_gain_of_an_exponential_vco():
    # f = 1 MHz x exp(3.2 V^-1 x VCTRL), so K_V = 3.2 x 4 MHz = 12.8 MHz/V at 4 MHz.
    levels = (0.40, 0.43, 0.46)
    vco = {"levels": levels, "freqs": tuple(1e6 * math.exp(3.2 * level) for level in levels)}
    assert margin.vco_gain(vco, 4e6) == pytest.approx(12.8e6, rel=1e-6)


def test_vco_gain_outside_the_levels_fails():
    levels = (0.40, 0.43, 0.46)
    vco = {"levels": levels, "freqs": tuple(1e6 * math.exp(3.2 * level) for level in levels)}
    with pytest.raises(MeasureError):
        margin.vco_gain(vco, 5e6)


# FEEDBACK SIGN FROM THE MACRO
def macro_with(tmp_path, line):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "ribflo.spice").write_text(f"* macro\n{line}\nxvco VDDA VSS PD VCTRL CLK ribflo_vco\n")
    return tmp_path


def test_macro_drives_inp_from_vn():
    assert margin.feedback_sign(ROOT) == 1


@pytest.mark.parametrize("line,sign", [("xota    VDDA VSS PD IOTA VN VP VCTRL ribflo_ota", 1),
                                       ("xota    VDDA VSS PD IOTA VP VN VCTRL ribflo_ota", -1)])
def test_feedback_sign_follows_the_inputs(tmp_path, line, sign):
    assert margin.feedback_sign(macro_with(tmp_path, line)) == sign


@pytest.mark.parametrize("line", ["xota VDDA VSS PD IOTA VN VX VCTRL ribflo_ota",
                                  "xota VDDA VSS PD IOTA VN VP ribflo_ota",
                                  "* no OTA"])
def test_feedback_sign_of_an_unknown_wiring_fails(tmp_path, line):
    with pytest.raises(MeasureError):
        margin.feedback_sign(macro_with(tmp_path, line))


# CORNERS OUTSIDE SIGN-OFF
def corners():
    table = margin.configuration(ROOT, margin.CONFIG)
    return table, {corner["name"]: corner for corner in table["corner"]}


@pytest.mark.parametrize("name,libraries,lines", [
    ("slow_cold", ["mos_ss", "res_wcs", "cap_wcs"], [".temp -20", ".param vdd=1.1"]),
    ("typical", ["mos_tt", "res_typ", "cap_typ"], [".temp 27", ".param vdd=1.2"]),
    ("fast_hot", ["mos_ff", "res_bcs", "cap_bcs"], [".temp 80", ".param vdd=1.3"])])
def test_corner_header(name, libraries, lines):
    rows = margin.corner_header(corners()[1][name], "/kit").splitlines()
    for library in libraries:
        assert any(row.startswith(".lib /kit/") and row.endswith(f" {library}") for row in rows)
    for line in lines + [".param vdd_min=1.1", ".param vdd_max=1.3", ".option seed=1"]:
        assert line in rows


def test_netlist_without_the_extraction_fails(tmp_path):
    table, _ = corners()
    with pytest.raises(MeasureError, match="ribflo_refnet"):
        margin.corner_netlist(table, ROOT, tmp_path)


# OTA DECKS
VCO_LOAD = ["cw_vctrl out 0 {cw_vctrl}", "xvco vdda 0 pd out clk ribflo_vco"]
OTA_DECKS = ["model/ota_offset.sp", "model/ota_noise.sp", "margin/ota_ac.sp"]


@pytest.mark.parametrize("deck", OTA_DECKS)
def test_every_ota_deck_has_the_running_vco_as_load(deck):
    lines = [line.strip() for line in (ROOT / "benches" / deck).read_text().splitlines()]
    assert all(line in lines for line in VCO_LOAD)
    assert [line for line in lines if line.startswith("xvco")] == [VCO_LOAD[1]]
    assert "vpd pd_src 0 0" in lines and "rpd pd_src pd 2k" in lines


def test_ota_response_bench_passes_the_sweep_it_reads():
    run = {"root": ROOT, "header": "header.spice", "netlist": "cells.spice", "vdd": 1.2}
    bench = margin.ota_bench(run, 27, 0.28, 300e3, 0.43)
    start, stop, points = margin.AC_SWEEP
    assert bench.deck == "margin/ota_ac.sp"
    assert bench.params == {"common": 0.28, "resistance": 300e3, "vctrl": 0.43,
                            "ac_start": start, "ac_stop": stop, "ac_points": points}
    text = (ROOT / "benches" / bench.deck).read_text()
    assert "ac dec $&ac_points $&ac_start $&ac_stop" in text
    used = {name for expression in re.findall(r"\{([^}]*)\}", text)
            for name in re.findall(r"(?<![\w.])[a-zA-Z_]\w*", expression)}
    assert used == set(bench.params) | {"vdd", "cw_vctrl"}
