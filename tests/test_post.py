import shutil

import numpy as np
import pytest

from ribflo import post

from test_freq import CASES


def run(bench, folder, monkeypatch, capsys, *extra):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main([bench, *extra])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}


def write_columns(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


def test_locked_reads_clk_out(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "clock_4mhz.txt", tmp_path / "clk.txt")
    shutil.copy(CASES / "clock_4mhz.txt", tmp_path / "clk_out.txt")
    status, figures = run("locked", tmp_path, monkeypatch, capsys, "--stop", "59e-6")
    assert status == 0
    assert figures["freq_mhz"] == pytest.approx(4.0, abs=1e-6)


def test_locked_fails_where_clk_out_differs(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "clock_4mhz.txt", tmp_path / "clk.txt")
    shutil.copy(CASES / "clock_3m2hz.txt", tmp_path / "clk_out.txt")
    status, figures = run("locked", tmp_path, monkeypatch, capsys, "--stop", "59e-6")
    assert status == 1
    assert "freq_mhz" not in figures


def test_locked_fails_without_clk_out(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "clock_4mhz.txt", tmp_path / "clk.txt")
    status, figures = run("locked", tmp_path, monkeypatch, capsys, "--stop", "59e-6")
    assert status == 1
    assert "freq_mhz" not in figures


def square(time, edges, high=1.2):
    """A clock that is high for the first half of each period between rising edges."""
    value = np.zeros_like(time)
    for start, stop in zip(edges[:-1], edges[1:]):
        value[(time >= start) & (time < (start + stop) / 2)] = high
    return value


def test_supply_change(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 110e-6, 5e-9)
    edges = np.concatenate([np.arange(0, 60e-6, 250e-9), np.arange(60e-6, 110e-6, 1 / 4.01e6)])
    write_columns(tmp_path / "clk.txt", time, square(time, edges))
    status, figures = run("supply", tmp_path, monkeypatch, capsys, "--step", "60e-6", "--stop", "109e-6")
    assert status == 0
    assert figures["change_pct"] == pytest.approx(0.25, abs=0.01)
