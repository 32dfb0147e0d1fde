import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import frontend_start  # noqa: E402
import sensor  # noqa: E402, F401
import sensor_measure as measure  # noqa: E402

SUPPLY = 1.2


def steps(time, changes, start=0.0):
    """A logic signal that takes each (instant, level) in turn, with 50 ps edges."""
    points = [(0.0, start)]
    for instant, value in changes:
        points += [(instant - 25e-12, points[-1][1]), (instant + 25e-12, value)]
    return np.interp(time, *zip(*points))


def controller(time, changes=None, clock=True):
    waves = {name: np.zeros_like(time) for name in measure.OUTPUTS}
    waves["time"] = time
    if clock:
        edges = np.arange(50e-9, time[-1], 50e-9)
        waves["clk"] = steps(time, [(edge, SUPPLY * (index % 2 == 0)) for index, edge in enumerate(edges)])
    for name, moves in (changes or {}).items():
        waves[name] = steps(time, moves)
    return waves


TIME = np.arange(0.0, 1e-6, 10e-12)


def test_equal_controllers_show_no_difference():
    logic = controller(TIME, {"sel": [(150.2e-9, SUPPLY)]})
    replayed = controller(TIME, {"sel": [(150.4e-9, SUPPLY)]})
    assert measure.differences(logic, replayed, SUPPLY, 100e-9, 900e-9) == 0


def test_a_late_output_counts_once_for_each_edge_it_misses():
    logic = controller(TIME, {"dac3": [(150.2e-9, SUPPLY)]})
    late = controller(TIME, {"dac3": [(250.2e-9, SUPPLY)]})
    assert measure.differences(logic, late, SUPPLY, 100e-9, 900e-9) == 2
    assert measure.differences(late, logic, SUPPLY, 100e-9, 900e-9) == 2


def test_an_output_between_the_rails_is_a_difference():
    logic = controller(TIME)
    halfway = controller(TIME)
    halfway["valid"] = np.where(TIME > 500e-9, SUPPLY / 2, 0.0)
    assert measure.differences(logic, halfway, SUPPLY, 100e-9, 900e-9) == 8


def test_missing_output_fails():
    logic = controller(TIME)
    replayed = controller(TIME)
    del replayed["ln"]
    with pytest.raises(measure.MeasureError):
        measure.differences(logic, replayed, SUPPLY, 100e-9, 900e-9)


def test_answer_replays_each_transition_once():
    waves = controller(TIME)
    waves["cmp"] = steps(TIME, [(300e-9, SUPPLY), (400e-9, 0.0), (600e-9, SUPPLY)])
    text = measure.answer_source(waves, SUPPLY, 0.0, 900e-9)
    values = [float(word) for word in text[text.index("(") + 1:text.index(")")].split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [0, 0, SUPPLY, SUPPLY, 0, 0, SUPPLY]
    assert times[1:3] == pytest.approx([299.95e-9, 300.05e-9], abs=2e-12)
    assert times[5:7] == pytest.approx([599.95e-9, 600.05e-9], abs=2e-12)
    assert times == sorted(times)


def test_answer_starting_high_is_kept():
    waves = controller(TIME)
    waves["cmp"] = steps(TIME, [(500e-9, 0.0)], start=SUPPLY)
    text = measure.answer_source(waves, SUPPLY, 0.0, 900e-9)
    values = [float(word) for word in text[text.index("(") + 1:text.index(")")].split()]
    assert values[1::2] == [SUPPLY, SUPPLY, 0]


def test_charge_of_a_known_current():
    waves = {"time": TIME, "i_controller": np.where(TIME > 200e-9, -10e-6, 0.0)}
    assert measure.charge(waves, "i_controller", 300e-9, 800e-9) == pytest.approx(5e-12, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.charge(waves, "i_controller", 300e-9, 2e-6)


def test_running_core_is_told_from_a_dead_one():
    frontend_start.running_core(0.686 - 0.6323, 27.0)
    with pytest.raises(frontend_start.BenchError):
        frontend_start.running_core(0.686 - 0.686, 27.0)
    with pytest.raises(frontend_start.BenchError):
        frontend_start.running_core(0.686 - (0.686 - 2 * 0.0537), 27.0)
    with pytest.raises(frontend_start.BenchError):
        # the same drop read at twice the absolute temperature
        frontend_start.running_core(0.686 - 0.6323, 2 * 300.15 - 273.15)


def test_missing_or_garbled_setting_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(frontend_start.BenchError):
        frontend_start.number("VDD")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    with pytest.raises(frontend_start.BenchError):
        frontend_start.number("VDD")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert frontend_start.number("VDD") == 1.2
