import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from matplotlib.image import imread

from ribflo.freq import MeasureError
from ribflo.report import figures

from test_loop import square, write_columns

ROOT = Path(__file__).parent.parent
TOOL = ROOT / "tools" / "plots.py"
RUN = Path(__file__).parent / "cases" / "plots" / "spec"
SUPPLY_LOG = RUN / "supply" / "typical_temp_-20" / "command.log"
READY_US = {"slow_cold": 11.0, "typical": 10.0, "fast_hot": 9.0}
PICTURES = ("freq_temperature.png", "freq_supply.png", "wake.png", "model.png", "locked_settling.png")

spec = importlib.util.spec_from_file_location("plots", TOOL)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def wake_file(path, ready_us, stop_us=None):
    """Clock at 3.6 MHz from 3 us and 4 MHz from 6 us, READY rising ready_us after release."""
    stop_us = stop_us or ready_us + 5
    time = np.arange(0, stop_us * 1e-6, 5e-9)
    edges = np.concatenate([np.arange(3e-6, 6e-6, 1 / 3.6e6), np.arange(6e-6, stop_us * 1e-6, 250e-9)])
    ready = np.where(time > 2e-6 + ready_us * 1e-6, 1.2, 0.0)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_columns(path, time, ready, square(time, edges), np.full_like(time, 0.3))


def synthetic_run(folder):
    run = folder / "spec"
    shutil.copytree(RUN, run)
    for corner, ready_us in READY_US.items():
        wake_file(run / "wake" / corner / "trimmed" / "step0" / "wake.txt", ready_us)
    clk = run / "locked" / "typical" / "locked" / "run" / "step0" / "clk.txt"
    clk.parent.mkdir(parents=True)
    time = np.arange(0, 10e-6, 1e-9)
    write_columns(clk, time, square(time, np.arange(0.1e-6, 10e-6, 250e-9)))
    return run


def run_tool(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True, cwd=ROOT)


# LOG PARSER
def test_figures_known_supply_point():
    found = figures(SUPPLY_LOG, ("freq_low_mhz", "freq_high_mhz"))
    assert found == {"freq_low_mhz": pytest.approx(3.9657, abs=1e-9),
                     "freq_high_mhz": pytest.approx(3.9608, abs=1e-9)}


def test_figures_known_trim_point():
    found = figures(RUN / "trim" / "typical" / "command.log", ("code", "freq_cold_mhz", "freq_hot_mhz"))
    assert found["code"] == 61
    assert found["freq_cold_mhz"] == pytest.approx(4.0103, abs=1e-9)
    assert found["freq_hot_mhz"] == pytest.approx(4.0199, abs=1e-9)


def test_figures_skip_notes_and_other_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("note: limit = 0.02 % apart\nerror: ngspice ran\nfreq_low_mhz = 3.5e0\n")
    assert figures(log, ("freq_low_mhz",)) == {"freq_low_mhz": 3.5}


def test_figures_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        figures(tmp_path / "command.log", ("freq_low_mhz",))


def test_figures_truncated_log_fails(tmp_path):
    lines = SUPPLY_LOG.read_text().splitlines()
    log = tmp_path / "command.log"
    log.write_text("\n".join(line for line in lines if not line.startswith("freq_high")) + "\n")
    with pytest.raises(MeasureError, match="lacks freq_high_mhz"):
        figures(log, ("freq_low_mhz", "freq_high_mhz"))


def test_figures_line_cut_short_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("freq_low_mhz = 3.965700\nfreq_high_mhz = ")
    with pytest.raises(MeasureError, match="not a number"):
        figures(log, ("freq_low_mhz", "freq_high_mhz"))


@pytest.mark.parametrize("line", ["freq_low_mhz = 3.96x", "low_window_00_mhz = 3.9 MHz", "freq_low_mhz = nan"])
def test_figures_garbled_value_fails(tmp_path, line):
    log = tmp_path / "command.log"
    log.write_text(f"{line}\nfreq_low_mhz = 3.965700\n")
    with pytest.raises(MeasureError):
        figures(log, ("freq_low_mhz",))


def test_figures_conflicting_repeat_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("freq_low_mhz = 3.965700\nfreq_low_mhz = 3.970000\n")
    with pytest.raises(MeasureError, match="twice"):
        figures(log, ("freq_low_mhz",))


# RUN FOLDER
def test_last_attempt_takes_the_last_retry(tmp_path):
    for folder in ("run/step0", "run/step2", "run/step10", "longer/step0", "longer/step1", "longer/stepx"):
        (tmp_path / folder).mkdir(parents=True)
        (tmp_path / folder / "clk.txt").write_text("")
    assert plots.last_attempt(tmp_path, "clk.txt") == tmp_path / "longer" / "step1" / "clk.txt"
    shutil.rmtree(tmp_path / "longer")
    assert plots.last_attempt(tmp_path, "clk.txt") == tmp_path / "run" / "step10" / "clk.txt"


def test_last_attempt_without_a_file_fails(tmp_path):
    (tmp_path / "step0").mkdir()
    with pytest.raises(MeasureError, match="wake.txt"):
        plots.last_attempt(tmp_path, "wake.txt")


def test_read_run_known_points(tmp_path):
    run = synthetic_run(tmp_path)
    data = plots.read_run(run)
    assert data["supply"]["fast_hot", 80] == pytest.approx((4.0063, 4.0009), abs=1e-9)
    assert data["supply"]["slow_cold", -20] == pytest.approx((3.9412, 3.9356), abs=1e-9)
    assert data["trim"]["typical"] == (61, pytest.approx([4.0103, 4.0158, 4.0199], abs=1e-9))
    code, model, transistor = data["model"]["fast_hot"]
    assert code == 67
    assert model == pytest.approx([3.9902, 3.9968, 4.0075], abs=1e-9)
    assert transistor == pytest.approx([3.9870, 3.9949, 4.0043], abs=1e-9)
    time, freq, ready_time, code = data["wake"]["slow_cold"]
    assert ready_time == pytest.approx(13.0, abs=0.01)
    assert code == 57
    assert freq[-1] == pytest.approx(4.0, rel=0.01)
    time, freq = data["locked"]
    assert np.median(freq) == pytest.approx(4.0, rel=1e-3)


def test_wake_from_the_step_that_converged(tmp_path):
    run = synthetic_run(tmp_path)
    wake_file(run / "wake" / "typical" / "mid" / "step0" / "wake.txt", 30.0, stop_us=20.0)
    wake_file(run / "wake" / "typical" / "mid" / "step1" / "wake.txt", READY_US["typical"])
    assert plots.wake_curves(run)["typical"][2] == pytest.approx(12.0, abs=0.01)


def test_wake_unlike_the_printed_ready_time_fails(tmp_path):
    run = synthetic_run(tmp_path)
    wake_file(run / "wake" / "fast_hot" / "trimmed" / "step0" / "wake.txt", 18.0)
    with pytest.raises(MeasureError, match="printed"):
        plots.wake_curves(run)


# SCRIPT
def test_script_writes_every_picture(tmp_path):
    result = run_tool(synthetic_run(tmp_path), "--out", tmp_path / "plots")
    assert result.returncode == 0, result.stderr
    for name in PICTURES:
        assert imread(tmp_path / "plots" / name).shape[:2] == (300, 500)


@pytest.mark.parametrize("missing", ["supply/fast_hot_temp_80/command.log", "trim/slow_cold/command.log",
                                     "model/typical/command.log", "wake/typical/command.log",
                                     "wake/typical/trimmed/step0/wake.txt", "locked/typical/command.log"])
def test_script_without_a_log_fails_and_draws_nothing(tmp_path, missing):
    run = synthetic_run(tmp_path)
    (run / missing).unlink()
    result = run_tool(run, "--out", tmp_path / "plots")
    assert result.returncode == 1
    assert "error:" in result.stderr and Path(missing).parts[0] in result.stderr
    assert not (tmp_path / "plots").exists()


def test_script_without_a_run_fails(tmp_path):
    result = run_tool(tmp_path / "spec", "--out", tmp_path / "plots")
    assert result.returncode == 1
    assert "not a folder" in result.stderr
