import numpy as np
import pytest

from ribflo import wake
from ribflo.freq import MeasureError

from test_loop import square, write_columns


def test_figures_known_wake(tmp_path):
    time = np.arange(0, 160.5e-6, 5e-9)
    edges = np.concatenate([np.arange(3e-6, 40e-6, 1 / 3.5e6), np.arange(40e-6, 161e-6, 250e-9)])
    ready = np.where(time > 52e-6, 1.2, 0.0)
    vn = 0.3 + 0.2 * np.exp(-((time - 20e-6) / 5e-6) ** 2)
    write_columns(tmp_path / "wake.txt", time, ready, square(time, edges), vn)
    found = wake.figures(tmp_path / "wake.txt", 4.0e6)
    assert found["ready_us"] == pytest.approx(50.0, abs=0.01)
    assert found["ready_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert found["settled_mhz"] == pytest.approx(4.0, rel=1e-4)
    assert found["vn_peak_v"] == pytest.approx(0.5, abs=1e-3)


def test_figures_error_before_settling(tmp_path):
    time = np.arange(0, 160.5e-6, 5e-9)
    edges = np.concatenate([np.arange(3e-6, 60e-6, 1 / 3.9e6), np.arange(60e-6, 161e-6, 250e-9)])
    ready = np.where(time > 30e-6, 1.2, 0.0)
    vn = np.full_like(time, 0.3)
    write_columns(tmp_path / "wake.txt", time, ready, square(time, edges), vn)
    assert wake.figures(tmp_path / "wake.txt", 4.0e6)["ready_error_pct"] == pytest.approx(2.5, abs=0.2)


def test_figures_fail_without_ready(tmp_path):
    time = np.arange(0, 160.5e-6, 5e-9)
    edges = np.arange(3e-6, 161e-6, 250e-9)
    write_columns(tmp_path / "wake.txt", time, np.zeros_like(time), square(time, edges), time * 0)
    with pytest.raises(MeasureError):
        wake.figures(tmp_path / "wake.txt", 4.0e6)


def test_figures_fail_on_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        wake.figures(tmp_path / "wake.txt", 4.0e6)


@pytest.mark.parametrize("run_end,clock_end,match", [
    (90e-6, 60e-6, "cover|fewer than"),      # the clock stops 8 us after READY
    (65e-6, 66e-6, "before the 20 us"),      # the run ends 13 us after READY
])
def test_figures_fail_short_of_20_us_after_ready(tmp_path, run_end, clock_end, match):
    time = np.arange(0, run_end, 5e-9)
    edges = np.arange(3e-6, clock_end, 250e-9)
    ready = np.where(time > 52e-6, 1.2, 0.0)
    write_columns(tmp_path / "wake.txt", time, ready, square(time, edges), time * 0)
    with pytest.raises(MeasureError, match=match):
        wake.figures(tmp_path / "wake.txt", 4.0e6)
