import pytest

from ribflo import spice
from ribflo.freq import MeasureError

PAUSE = """ Reference value :  4.27956e-05  : condition met: stop  when v(ready) > 0.6
doAnalyses: Too many iterations without convergence

tran simulation interrupted
Reducing trtol to 1 for xspice 'A' devices
No. of Data Rows : 33310
"""


def test_a_stop_when_pause_is_not_an_error():
    spice.check_log(PAUSE, "run.log")


def test_an_aborted_analysis_is_an_error():
    text = PAUSE.replace("tran simulation interrupted", "tran simulation(s) aborted")
    with pytest.raises(MeasureError, match="doAnalyses"):
        spice.check_log(text, "run.log")


def test_a_doanalyses_line_at_the_end_of_a_truncated_log_is_an_error():
    with pytest.raises(MeasureError, match="doAnalyses"):
        spice.check_log(PAUSE.split("\n\n")[0], "run.log")


def test_a_stall_after_the_pause_is_a_stall():
    text = PAUSE + "doAnalyses: TRAN:  Timestep too small; time = 4.49398e-05\nsimulation aborted\n"
    with pytest.raises(spice.Stalled):
        spice.check_log(text, "run.log")


def test_other_errors_fail():
    with pytest.raises(MeasureError, match="Error:"):
        spice.check_log("Error: no such vector v(xdut.clk)\n", "run.log")


def test_a_pause_after_a_resume_is_not_an_error():
    spice.check_log(PAUSE + "\ndoAnalyses: pause requested\n\nsimulation interrupted\nNote: Simulation executed\n",
                    "run.log")
