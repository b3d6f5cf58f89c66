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


def relaxing_edges(before, after, step_time, stop, tau):
    """Rising edges of a clock that answers a step at step_time with one time constant."""
    edges, time = [], 0.0
    while time < stop:
        edges.append(time)
        freq = before if time < step_time else after + (before - after) * np.exp(-(time - step_time) / tau)
        time += 1 / freq
    return np.array(edges)


class Start:
    kind, window, stored = "table", 4e-6, None


def step_answer(tmp_path, before, after, tau=4e-6, step_time=20e-6, after_time=loop.STEP_AFTER):
    stop = step_time + after_time
    clock_file(tmp_path / "clk.txt", relaxing_edges(before, after, step_time, stop + 0.5e-6, tau), stop + 0.5e-6)
    return tmp_path / "clk.txt", step_time, stop


@pytest.mark.parametrize("before,after", [(4.0e6, 3.87e6), (3.87e6, 4.0e6)])
def test_step_figures_plain_step(tmp_path, before, after):
    path, step_time, stop = step_answer(tmp_path, before, after)
    figures = loop.step_figures(path, step_time, stop, Start(), "typical", False, after / before)
    assert figures["freq_before_mhz"] == pytest.approx(before / 1e6, rel=1e-4)
    assert figures["freq_after_mhz"] == pytest.approx(after / 1e6, rel=1e-4)
    assert figures["tau_us"] == pytest.approx(4.0, rel=0.15)
    assert figures["step_share"] == pytest.approx(1.0, abs=0.01)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1.0)


@pytest.mark.parametrize("predicted", [4.0 / 3.87, 1 + 2 * (3.87 / 4.0 - 1)])
def test_step_figures_fail_against_the_trim_table(tmp_path, predicted):
    # a step of the wrong sign, and one half as large as the table predicts
    path, step_time, stop = step_answer(tmp_path, 4.0e6, 3.87e6)
    with pytest.raises(MeasureError, match="trim table predicts"):
        loop.step_figures(path, step_time, stop, Start(), "typical", False, predicted)


def test_step_figures_fail_on_a_runaway(tmp_path):
    path, step_time, stop = step_answer(tmp_path, 4.0e6, 10.0e6, tau=2e-6)
    with pytest.raises(MeasureError, match="trim table predicts"):
        loop.step_figures(path, step_time, stop, Start(), "typical", False, 3.87 / 4.0)


def test_step_figures_fail_on_a_slow_loop(tmp_path):
    # settled within the bound by the end of a longer run, but slower than the corner's time constant
    path, step_time, stop = step_answer(tmp_path, 4.0e6, 3.87e6, tau=12e-6, after_time=110e-6)
    with pytest.raises(MeasureError, match="time constant of 1[1-4]"):
        loop.step_figures(path, step_time, stop, Start(), "typical", False, 3.87 / 4.0)


def test_step_figures_fail_before_settling(tmp_path):
    path, step_time, stop = step_answer(tmp_path, 4.0e6, 3.87e6, tau=15e-6)
    with pytest.raises(MeasureError, match="not settled"):
        loop.step_figures(path, step_time, stop, Start(), "typical", False, 3.87 / 4.0)


# LOCK CHECK
def loop_file(path, vn, vp, vctrl, stop=20e-6):
    time = np.arange(0, stop + 1e-9, 10e-9)
    write_columns(path, time, np.full_like(time, vn), np.full_like(time, vp), np.full_like(time, vctrl))
    return path


def test_lock_check_passes_a_locked_loop(tmp_path):
    found = loop.lock_check(loop_file(tmp_path / "loop.txt", 0.2805, 0.2801, 0.43), 20e-6, 4e-6, 1.2)
    assert found["offset"] == pytest.approx(0.4e-3, abs=1e-6) and found["vctrl"] == pytest.approx(0.43)


@pytest.mark.parametrize("vn,vp,vctrl", [
    (0.2801 + 4e-3, 0.2801, 0.43),      # VN above VP
    (0.2801 - 4e-3, 0.2801, 0.43),      # and below
    (0.29, 0.2801, 0.01),               # VCTRL at ground, the crossed inputs' runaway
    (0.27, 0.2801, 1.19),               # VCTRL at the supply
])
def test_lock_check_fails_off_lock(tmp_path, vn, vp, vctrl):
    with pytest.raises(MeasureError, match="not locked"):
        loop.lock_check(loop_file(tmp_path / "loop.txt", vn, vp, vctrl), 20e-6, 4e-6, 1.2)


def test_lock_check_fails_on_a_short_file(tmp_path):
    with pytest.raises(MeasureError, match="does not cover"):
        loop.lock_check(loop_file(tmp_path / "loop.txt", 0.28, 0.28, 0.43, stop=15e-6), 20e-6, 4e-6, 1.2)
    with pytest.raises(MeasureError, match="cannot read"):
        loop.lock_check(tmp_path / "none.txt", 20e-6, 4e-6, 1.2)


def test_output_check_fails_where_clk_out_stops(tmp_path):
    edges = np.arange(0, 59e-6 - 1.4e-6, 250e-9)
    clock_file(tmp_path / "clk_out.txt", edges, 59e-6 + 1e-9)
    with pytest.raises(MeasureError, match="cover"):
        loop.output_check(tmp_path, 4.0e6, stop=59e-6)


def test_window_end_rounded_above_the_last_sample(tmp_path):
    stop = 38e-6 + 8e-6 + 38e-6
    assert stop > 84e-6
    edges = np.arange(0, 85e-6, 250e-9)
    time = np.append(np.arange(0, 84e-6, 0.25e-9), 84e-6)
    write_columns(tmp_path / "clk.txt", time, square(time, edges))
    time, value = load_wrdata(tmp_path / "clk.txt")
    found = settled_frequency(time, value, stop, 4e-6, 12e-6, 10e-6)
    assert found.freq == pytest.approx(4e6, rel=1e-4)


# A LOOP THAT IS NOT LOCKED
def fake_loop(monkeypatch, tmp_path, freq, vn, vp, vctrl):
    """settled_run on a fake simulator: a steady clock at freq, VN, VP and VCTRL held where given."""
    from ribflo import decks
    stored = []
    monkeypatch.setattr(decks, "start_for", lambda *args, **kw: decks.Start("", "table", 18e-6))
    monkeypatch.setattr(decks, "keep_state", lambda *args: stored.append(args))

    def run_bench(folder, deck, run, condition, attempts):
        folder.mkdir(parents=True, exist_ok=True)
        stop = 18e-6
        clock_file(folder / "clk.txt", np.arange(0, stop + 1e-6, 1 / freq), stop + 0.5e-6)
        loop_file(folder / "loop.txt", vn, vp, vctrl, stop=stop)
        return folder
    monkeypatch.setattr(decks, "run_bench", run_bench)
    return stored


def test_unlocked_loop_reports_its_frequency(monkeypatch, tmp_path, capsys):
    # the crossed inputs' runaway: VN 305 mV above VP, VCTRL at ground, the clock at 10.09 MHz
    stored = fake_loop(monkeypatch, tmp_path, 10.09e6, 0.585, 0.280, 0.01)
    found, _, _ = loop.settled_run(tmp_path / "run", "test", {"corner": "typical"}, 27, 1.2, 64,
                                   report_unlocked=True)
    assert found.freq == pytest.approx(10.09e6, rel=1e-3)
    out = capsys.readouterr()
    assert "lock_offset_mv = 305.000" in out.out and "not locked" in out.err
    assert stored == []


def test_unlocked_loop_stops_every_other_bench(monkeypatch, tmp_path):
    stored = fake_loop(monkeypatch, tmp_path, 4.0e6, 0.2801, 0.2801, 1.19)
    with pytest.raises(loop.NotLocked, match="VCTRL sits at 1.190"):
        loop.settled_run(tmp_path / "run", "test", {"corner": "typical"}, 27, 1.2, 64)
    assert stored == []


def test_locked_loop_reports_its_offset_and_stores(monkeypatch, tmp_path, capsys):
    stored = fake_loop(monkeypatch, tmp_path, 4.0e6, 0.2805, 0.2801, 0.43)
    found, _, _ = loop.settled_run(tmp_path / "run", "test", {"corner": "typical"}, 27, 1.2, 64,
                                   report_unlocked=True)
    assert found.freq == pytest.approx(4.0e6, rel=1e-6)
    assert "lock_offset_mv = 0.400" in capsys.readouterr().out
    assert len(stored) == 1
