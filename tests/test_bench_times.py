import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("bench_times", ROOT / "flow" / "bench_times.py")
bench_times = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench_times)


def make_run(folder, start, stop, log="run.log"):
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("ngspice -b run.sp\n")
    (folder / log).write_text("done\n")
    os.utime(folder / f"{log}.cmd", (start, start))
    os.utime(folder / log, (stop, stop))


def test_time_from_command_to_log(tmp_path):
    make_run(tmp_path / "spec" / "loop" / "tt", 1000, 1042)
    make_run(tmp_path / "spec" / "sensor" / "tt", 2000, 2600, log="command.log")
    times = {str(path.relative_to(tmp_path)): seconds for path, seconds in bench_times.run_times(tmp_path)}
    assert times == {"spec/loop/tt": 42, "spec/sensor/tt": 600}


def test_no_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_times.run_times(tmp_path)
    assert bench_times.main([str(tmp_path)]) == 1


def test_run_without_log_fails(tmp_path):
    folder = tmp_path / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    with pytest.raises(FileNotFoundError):
        bench_times.run_times(tmp_path)


def test_fault_batch_is_summed_apart(tmp_path, capsys):
    make_run(tmp_path / "saftemp" / "spec" / "loop" / "tt", 1000, 1042)
    make_run(tmp_path / "saftemp" / "faults" / "offset" / "spec" / "loop" / "tt", 2000, 2030)
    make_run(tmp_path / "saftemp" / "faults" / "offset" / "spec" / "loop" / "slow_hot", 3000, 3007)
    assert bench_times.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "37 s  in the fault batch (2 runs)" in printed
    assert "79 s  in all (3 runs)" in printed
