from pathlib import Path

import numpy as np
import pytest

from ribflo import freq

CASES = Path(__file__).resolve().parent / "cases"


def measure(name, stop=60e-6, window=10e-6):
    time, value = freq.load_wrdata(CASES / name)
    return freq.settled_frequency(time, value, 0.6, stop, window)


def test_known_period():
    assert measure("clock_4mhz.txt", stop=59e-6) == pytest.approx(4e6, rel=1e-6)
    assert measure("clock_3m2hz.txt", stop=59e-6) == pytest.approx(3.2e6, rel=1e-6)


def test_rising_edge_not_falling():
    time, value = freq.load_wrdata(CASES / "clock_4mhz.txt")
    edges = freq.rising_edges(time, value, 0.6)
    assert edges[0] == pytest.approx(38e-9, abs=1e-12)
    assert np.allclose(np.diff(edges), 250e-9, rtol=1e-9)


def test_ripple_averages_out():
    assert measure("clock_ripple.txt", stop=59e-6) == pytest.approx(4e6, rel=1e-4)


def test_unsettled_clock_fails():
    with pytest.raises(freq.MeasureError, match="not settled"):
        measure("clock_unsettled.txt", stop=40e-6)


def test_truncated_waveform_fails():
    with pytest.raises(freq.MeasureError, match="ends at"):
        measure("clock_truncated.txt")


def test_garbled_file_fails():
    with pytest.raises(freq.MeasureError, match="not numbers"):
        freq.load_wrdata(CASES / "clock_garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(freq.MeasureError, match="cannot read"):
        freq.load_wrdata(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(freq.MeasureError, match="no samples"):
        freq.load_wrdata(empty)


def test_short_window_fails():
    time, value = freq.load_wrdata(CASES / "clock_4mhz.txt")
    with pytest.raises(freq.MeasureError, match="fewer than"):
        freq.settled_frequency(time, value, 0.6, 59e-6, 1e-6)


def test_command_prints_figure_or_nothing(capsys):
    assert freq.main([str(CASES / "clock_4mhz.txt"), "--level", "0.6", "--stop", "59e-6"]) == 0
    assert capsys.readouterr().out.strip() == "freq_mhz = 4.000000"
    assert freq.main([str(CASES / "clock_truncated.txt"), "--level", "0.6", "--stop", "59e-6"]) == 1
    assert capsys.readouterr().out == ""
