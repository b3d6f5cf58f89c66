import shutil

import numpy as np
import pytest

from ribflo import loop
from ribflo.freq import MeasureError, load_wrdata, settled_frequency

from test_freq import CASES


def write_columns(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


def square(time, edges, high=1.2):
    """A clock that is high for the first half of each period between rising edges."""
    value = np.zeros_like(time)
    for start, stop in zip(edges[:-1], edges[1:]):
        value[(time >= start) & (time < (start + stop) / 2)] = high
    return value


def clock_file(path, edges, stop, step=0.25e-9):
    time = np.arange(0, stop, step)
    write_columns(path, time, square(time, edges))


def test_output_check_reads_clk_out(tmp_path):
    shutil.copy(CASES / "clock_4mhz.txt", tmp_path / "clk_out.txt")
    assert loop.output_check(tmp_path, 4.0e6, stop=59e-6) == pytest.approx(4.0e6, rel=1e-6)


def test_output_check_fails_where_clk_out_differs(tmp_path):
    shutil.copy(CASES / "clock_3m2hz.txt", tmp_path / "clk_out.txt")
    with pytest.raises(MeasureError, match="CLK_OUT"):
        loop.output_check(tmp_path, 4.0e6, stop=59e-6)


def test_output_check_fails_without_clk_out(tmp_path):
    with pytest.raises(MeasureError):
        loop.output_check(tmp_path, 4.0e6, stop=59e-6)


def test_power_figure_read_from_log(tmp_path):
    (tmp_path / "run.log").write_text("power_w = 6.8e-06\npower_uw = 6.84259\n")
    assert loop.power_figure(tmp_path) == pytest.approx(6.84259)


def test_power_figure_missing_fails(tmp_path):
    (tmp_path / "run.log").write_text("power_w = 6.8e-06\n")
    with pytest.raises(MeasureError):
        loop.power_figure(tmp_path)


@pytest.mark.parametrize("before,after", [(4.0e6, 4.1e6), (4.1e6, 4.0e6)])
def test_step_figures_plain_step(tmp_path, before, after):
    edges = np.concatenate([np.arange(0, 20e-6, 1 / before), np.arange(20e-6, 45e-6, 1 / after)])
    clock_file(tmp_path / "clk.txt", edges, 45e-6)
    figures = loop.step_figures(tmp_path / "clk.txt", 20e-6, 44e-6)
    assert figures["freq_before_mhz"] == pytest.approx(before / 1e6, rel=1e-4)
    assert figures["freq_after_mhz"] == pytest.approx(after / 1e6, rel=1e-4)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1.0)


def test_step_figures_fail_before_settling(tmp_path):
    edges = np.concatenate([np.arange(0, 20e-6, 250e-9), np.arange(20e-6, 41e-6, 1 / 4.01e6),
                            np.arange(41e-6, 45e-6, 1 / 4.015e6)])
    clock_file(tmp_path / "clk.txt", edges, 45e-6)
    with pytest.raises(MeasureError, match="not settled"):
        loop.step_figures(tmp_path / "clk.txt", 20e-6, 44e-6)


def test_window_end_rounded_above_the_last_sample(tmp_path):
    stop = 38e-6 + 8e-6 + 38e-6
    assert stop > 84e-6
    edges = np.arange(0, 84e-6, 250e-9)
    time = np.append(np.arange(0, 84e-6, 0.25e-9), 84e-6)
    write_columns(tmp_path / "clk.txt", time, square(time, edges))
    time, value = load_wrdata(tmp_path / "clk.txt")
    assert settled_frequency(time, value, 0.6, stop, 4e-6) == pytest.approx(4e6, rel=1e-4)
