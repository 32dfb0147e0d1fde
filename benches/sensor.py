#!/usr/bin/env python3
"""Whole-sensor bench: the front end's operating point, two pairs from reset, and at tt the controller replay."""

import sys
from pathlib import Path

import sensor_measure as measure
from frontend_start import BenchError, deck, initial_conditions, number, operating_point, setting, simulate, split

ROOT = Path(__file__).resolve().parents[1]
LOGIC_IMAGE = ROOT / "build/rtl/sar_ctrl_cosim.vvp"
LOGIC_WRAPPER = ROOT / "build/rtl/sar_ctrl_logic.spice"
TOP = ROOT / "circuits/saftemp.spice"

# the first pair from reset, which the replay covers: reset, then 32 cycles from the rising edge at 150 ns
REPLAY_STOP = 3.36e-6
PAIR_START = 150e-9
PAIR = 32 * measure.PERIOD


def replay(logic, includes, folder, supply):
    """The controller's transistor netlist over the first pair, its comparator answer taken from the logic run."""
    (folder / "answer.spice").write_text(measure.answer_source(logic, supply, 0.0, REPLAY_STOP))
    title, body = split(ROOT / "benches/sensor_replay.sp")
    simulate(deck(title, body, [*includes, folder / "answer.spice"], folder, "replay"), folder)
    transistors = measure.load(folder / "replay.txt")
    count = measure.differences(logic, transistors, supply, PAIR_START, REPLAY_STOP)
    charge = measure.charge(transistors, "i_controller", PAIR_START, PAIR_START + PAIR)
    return count, charge


def logic_run(folder, includes, temperature):
    """Two pairs from reset with the controller as logic, started at the front end's operating point."""
    start = operating_point(includes, folder, temperature)
    (folder / "start.spice").write_text(".ic v(xanalog.top)=0.6 v(xanalog.vcm)=0.6\n"
                                        + initial_conditions(start, "xanalog."))

    # ngspice lowers the case of the path that d_cosim loads, so the image is linked into the run folder
    image = folder / LOGIC_IMAGE.name
    image.unlink(missing_ok=True)
    image.symlink_to(LOGIC_IMAGE)

    title, body = split(ROOT / "benches/sensor.sp")
    simulate(deck(title, body, [*includes, TOP, LOGIC_WRAPPER, folder / "start.spice"], folder, "sensor"), folder)
    return measure.load(folder / "sensor.txt")


def main():
    folder = Path(setting("DIR"))
    supply, reference, temperature = number("VDD"), number("VREF"), number("TEMP")
    includes = [setting("HEADER"), setting("NETLIST")]

    logic = logic_run(folder, includes, temperature)
    result = measure.figures(logic, supply, reference)

    if setting("CORNER") == "tt":
        count, charge = replay(logic, includes, folder, supply)
        result["logic_differences"] = count
        result["controller_power_uw"] = charge * supply / PAIR * 1e6
        result["power_uw"] = result["analog_power_uw"] + result["controller_power_uw"]

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"sensor: {error}", file=sys.stderr)
        sys.exit(1)
