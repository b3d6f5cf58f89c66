import pytest

from ribflo import flow, sequencer
from ribflo.freq import MeasureError

BENCH_END = "checks = 1573\nfailures = {}\ntests/seq/ribflo_seq_tb.sv:211: $finish called at 391000000 (1ps)\n"

FIGURES = """setup_slow_ns = 14.788
hold_slow_ns = 1.037
setup_fast_ns = 15.203
hold_fast_ns = 0.146
route_drc = 0
antenna = 0
leakage_w = 3.8359e-08
"""
SLACK_NAMES = ["setup_slow_ns", "hold_slow_ns", "setup_fast_ns", "hold_fast_ns"]


def write(tmp_path, text, name="report.log"):
    path = tmp_path / name
    path.write_text(text)
    return path


# SEQUENCER BENCH LOG
@pytest.mark.parametrize("count", [0, 3, 17213])
def test_failures_known(tmp_path, count):
    log = "mismatch at 33125.000 ns, power-on: ready should be 0 here\n" * min(count, 20)
    assert sequencer.read_failures(write(tmp_path, log + BENCH_END.format(count))) == count


def test_failures_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        sequencer.read_failures(tmp_path / "absent.log")


@pytest.mark.parametrize("text", [
    "",
    "checks = 1573\n",
    "checks = 1573\nfailures = \n",
    "failures = x\n$finish called\n",
    "failures = -1\n$finish called\n",
    "failures = 2 of 5\n$finish called\n",
    "failures = 0\nfailures = 0\n$finish called\n",
    "failures = 0\n",
])
def test_failures_truncated_or_garbled(tmp_path, text):
    with pytest.raises(MeasureError):
        sequencer.read_failures(write(tmp_path, text))


# FLOW REPORT
def test_flow_known(tmp_path):
    figures = flow.read_figures(write(tmp_path, "[INFO ANT-0002] Found 0 net violations.\n" + FIGURES))
    assert figures["slack_ns"] == pytest.approx(0.146)
    assert figures["violations"] == 0
    assert figures["leakage_nw"] == pytest.approx(38.359)


@pytest.mark.parametrize("worst", SLACK_NAMES)
def test_flow_worst_slack_from_each(tmp_path, worst):
    lines = [f"{name} = {-0.25 if name == worst else 3.0}" for name in SLACK_NAMES]
    lines += ["route_drc = 2", "antenna = 1", "leakage_w = 1e-08"]
    figures = flow.read_figures(write(tmp_path, "\n".join(lines) + "\n"))
    assert figures["slack_ns"] == pytest.approx(-0.25)
    assert figures["violations"] == 3


def test_flow_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        flow.read_figures(tmp_path / "figures.log")


@pytest.mark.parametrize("text", [
    "",
    FIGURES.split("route_drc")[0],
    FIGURES.replace("hold_fast_ns = 0.146", "hold_fast_ns = 0.1x6"),
    FIGURES.replace("setup_slow_ns = 14.788", "setup_slow_ns = 1e+30"),
    FIGURES.replace("antenna = 0", "antenna = 0.5"),
    FIGURES.replace("leakage_w = 3.8359e-08", "leakage_w = nan"),
    FIGURES + "antenna = 0\n",
])
def test_flow_truncated_or_garbled(tmp_path, text):
    with pytest.raises(MeasureError):
        flow.read_figures(write(tmp_path, text))
