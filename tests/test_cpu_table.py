import subprocess
import sys
from pathlib import Path

import pytest

TOOL = Path(__file__).parent.parent / "tools" / "cpu_table.py"


def run(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True)


def test_known_minutes(tmp_path):
    (tmp_path / "times").mkdir()
    (tmp_path / "times" / "alpha.time").write_text("540.0 60.0\n")
    (tmp_path / "times" / "beta.time").write_text("Command exited with non-zero status 1\n30.0 30.0\n")
    logs = tmp_path / "runs" / "alpha" / "spec"
    (logs / "locked" / "typical").mkdir(parents=True)
    (logs / "locked" / "typical" / "command.log").write_text("freq_mhz = 3.9\ncpu_minutes = 4.50\n")
    (logs / "locked" / "sample1").mkdir()
    (logs / "locked" / "sample1" / "command.log").write_text("cpu_minutes = 1.25\n")
    result = run(tmp_path / "times", tmp_path / "runs")
    assert result.returncode == 0
    assert "| alpha | 10.0 |" in result.stdout
    assert "| beta | 1.0 |" in result.stdout
    assert "| alpha locked (ngspice of the command) | 5.8 |" in result.stdout
    assert "| all configurations | 11.0 |" in result.stdout


@pytest.mark.parametrize("content", ["", "12.5\n", "12.5 x\n"])
def test_garbled_time_fails(tmp_path, content):
    (tmp_path / "alpha.time").write_text(content)
    assert run(tmp_path, tmp_path).returncode == 1


def test_missing_times_fail(tmp_path):
    assert run(tmp_path / "none", tmp_path).returncode == 1
