import dataclasses
import math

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
