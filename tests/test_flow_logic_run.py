import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_run", ROOT / "tests" / "logic" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)


def test_reads_the_count():
    text = "13205915 checks\nfailures = 3\nsar_ctrl_tb.sv:248: $finish called\n"
    assert run.read_figure(text, "failures") == 3
    assert run.read_figure("unknown_outputs = 0\n", "unknown_outputs") == 0


def test_other_names_are_ignored():
    assert run.read_figure("reset_failures = 7\nfailures = 12\n", "failures") == 12


@pytest.mark.parametrize("text", [
    "",
    "watchdog: the test sequence did not end\n",
    "failures = \n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = x\n",
    "failures = 0\nfailures = 0\n",
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(run.BenchError):
        run.read_figure(text, "failures")


def test_failed_command_raises(tmp_path):
    with pytest.raises(run.BenchError, match="exited with"):
        run.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "log")
