#!/usr/bin/env python3
"""Figures of the whole-sensor transient and of the controller replay."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from saftemp_model import ratio  # noqa: E402

CODES = 1024
PERIOD = 100e-9
VCM_DESIGN = 0.6
# DOUT is read this long after the sampling instant: the code leaves at the next cycle 0, 1.15 us later
READ_DELAY = 1.175e-6
# the conversion ends at the rising edge that follows cycle 15, and its comparator clock edges come before that
LAST_DECISION = 1.15e-6 - 2e-9
# SEL connects a node to the array at the rising edge of cycle 0, 4.5 cycles before the sampling instant, so the
# node is read unloaded just before that edge
UNLOADED = 4.5 * PERIOD + 2e-9
# Nodes at the sampling instant are read this long before TOP_SAMPLE crosses mid-rail, where the top switch has
# begun to open and its charge moves TOP and VIN for a fraction of a nanosecond.
BEFORE_SAMPLING = 1e-9
# the controller's outputs are compared, and TOP read at the last decision, this long before a clock edge
BEFORE_EDGE = 3e-9
# TOP moves by this fraction of a plate step (design note on the array's bit weights, at tt). It takes the residue of
# the last trial out of TOP - VCM at the last decision, which leaves the drift of the held charge.
PLATE_TO_TOP = 0.976
# a running front end keeps both nodes inside this range at every corner; outside it the core has not started
FRONT_END_RANGE = (0.3, 0.9)
OUTPUTS = ["sel", "track", "top_sample", "boost", "ln", "cmp_clk", *(f"dac{bit}" for bit in range(10)),
           *(f"dout{bit}" for bit in range(10)), "ch", "valid"]


class MeasureError(Exception):
    pass


def load(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no simulation output at {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path} has no header starting with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasureError(f"the simulation output has no {name}") from None


def crossings(time, signal, level, rising):
    """Times at which signal crosses level, rising or falling, interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:.4g} s lies outside the simulation")
    return float(np.interp(instant, time, signal))


def bus_code(waves, instant, supply, bus="dout"):
    time = column(waves, "time")
    code = 0
    for bit in range(10):
        if value_at(time, column(waves, f"{bus}{bit}"), instant) > supply / 2:
            code |= 1 << bit
    return code


def code_at(waves, instant, supply):
    return bus_code(waves, instant, supply, "dout")


def dac_code(waves, instant, supply):
    return bus_code(waves, instant, supply, "dac")


def last_decision(waves, instant, supply):
    """The last rising comparator clock edge of the conversion sampled at instant."""
    time = column(waves, "time")
    edges = crossings(time, column(waves, "cmp_clk"), supply / 2, rising=True)
    edges = edges[(edges > instant) & (edges < instant + LAST_DECISION)]
    if not len(edges):
        raise MeasureError(f"the conversion sampled at {instant:.4g} s has no comparator clock edge")
    return float(edges[-1])


def hold(waves, record, supply, reference):
    """TOP and VCM at the sampling instant and at the last decision, and the drift of the held charge between them."""
    time = column(waves, "time")
    top, vcm = column(waves, "top"), column(waves, "vcm")
    sampled = record["instant"] - BEFORE_SAMPLING

    # Both are read before the last comparator clock edge. While the comparator evaluates, its kickback holds VCM
    # several mV low (4.4 mV at slow_cold), which is not drift.
    decided = last_decision(waves, record["instant"], supply) - BEFORE_EDGE
    at_sampling = value_at(time, top, sampled) - value_at(time, vcm, sampled)
    at_decision = value_at(time, top, decided) - value_at(time, vcm, decided)
    trial = dac_code(waves, decided, supply) * reference / CODES
    residue = PLATE_TO_TOP * (trial - value_at(time, column(waves, "vin"), sampled))
    return {
        "top_sampling_mv": at_sampling * 1e3,
        "top_decision_mv": at_decision * 1e3,
        "hold_drift_mv": (at_decision - at_sampling - residue) * 1e3,
        "vcm_error_mv": (value_at(time, vcm, sampled) - VCM_DESIGN) * 1e3,
        "vcm_drift_mv": (value_at(time, vcm, decided) - value_at(time, vcm, sampled)) * 1e3,
    }


def conversions(waves, supply, reference):
    """One record for each conversion whose code has left the sensor."""
    time = column(waves, "time")
    records = []
    for instant in crossings(time, column(waves, "top_sample"), supply / 2, rising=False):
        read = instant + READ_DELAY
        if read > time[-1]:
            continue
        is_ptat = value_at(time, column(waves, "sel"), instant) > supply / 2
        node = column(waves, "vptat" if is_ptat else "vbe")
        reported_ptat = value_at(time, column(waves, "ch"), read) > supply / 2
        if reported_ptat != is_ptat:
            raise MeasureError(f"CH after the conversion sampled at {instant:.4g} s names the other channel")
        voltage = value_at(time, node, instant - UNLOADED)
        sampled = instant - BEFORE_SAMPLING
        records.append({
            "instant": instant,
            "channel": "ptat" if is_ptat else "vbe",
            "voltage": voltage,
            "code": code_at(waves, read, supply),
            "ideal": math.floor(CODES * voltage / reference),
            "vin_error_lsb": (value_at(time, column(waves, "vin"), sampled) - voltage) * CODES / reference,
            "node_sag_lsb": (value_at(time, node, sampled) - voltage) * CODES / reference,
        })
    return records


def average_power(waves, start, stop):
    """Power delivered by the supply and the reference between start and stop."""
    time = column(waves, "time")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the power window lies outside the simulation")
    delivered = -(column(waves, "vdd_source") * column(waves, "i_supply")
                  + column(waves, "vref_source") * column(waves, "i_reference"))
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_power = np.interp(window_time, time, delivered)
    return float(np.trapezoid(window_power, window_time) / (stop - start))


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def figures(waves, supply, reference):
    records = conversions(waves, supply, reference)
    if len(records) < 2:
        raise MeasureError(f"only {len(records)} finished conversion(s); a pair needs two")
    last_pair = records[-2:]
    if {record["channel"] for record in last_pair} != {"ptat", "vbe"}:
        raise MeasureError("the last two conversions are not one of each channel")
    by_channel = {record["channel"]: record for record in last_pair}
    for record in last_pair:
        low, high = FRONT_END_RANGE
        if not low <= record["voltage"] <= high:
            raise MeasureError(f"{record['channel']} node at {record['voltage']:.3f} V: the front end is not running")

    # the pair's 32 cycles start at the rising edge of its first cycle 0
    pair_start = last_pair[0]["instant"] - 4.5 * PERIOD
    result = {
        "code_error_lsb": max(abs(record["code"] - record["ideal"]) for record in last_pair),
        "analog_power_uw": average_power(waves, pair_start, pair_start + 32 * PERIOD) * 1e6,
        "d_ptat": by_channel["ptat"]["code"],
        "d_vbe": by_channel["vbe"]["code"],
        "ideal_ptat": by_channel["ptat"]["ideal"],
        "ideal_vbe": by_channel["vbe"]["ideal"],
        "vptat_v": by_channel["ptat"]["voltage"],
        "vbe_v": by_channel["vbe"]["voltage"],
        "valid_pulses": len(crossings(column(waves, "time"), column(waves, "valid"), supply / 2, rising=True)),
    }
    result["mu"] = float(ratio(result["d_ptat"], result["d_vbe"]))

    # VIN and the node at the sampling instant against the unloaded node, VPTAT after VBE and VBE after VPTAT
    for channel in ("ptat", "vbe"):
        result[f"vin_error_{channel}_lsb"] = by_channel[channel]["vin_error_lsb"]
        result[f"node_sag_{channel}_lsb"] = by_channel[channel]["node_sag_lsb"]

    # TOP and VCM over the hold of the judged pair. The warm-up conversions are left out, because their presets
    # come from mid-scale and no later conversion sees such a step.
    holds = {channel: hold(waves, by_channel[channel], supply, reference) for channel in ("ptat", "vbe")}
    for channel, figures_of_hold in holds.items():
        for name in ("top_sampling_mv", "top_decision_mv", "hold_drift_mv"):
            result[name.replace("_mv", f"_{channel}_mv")] = figures_of_hold[name]
    result["top_error_mv"] = worst([holds[channel]["top_sampling_mv"] for channel in holds])
    for name in ("hold_drift_mv", "vcm_error_mv", "vcm_drift_mv"):
        result[name] = worst([holds[channel][name] for channel in holds])
    return result


def level(signal, supply):
    """1 above 70 % of the supply, 0 below 30 %, None between."""
    if signal > 0.7 * supply:
        return 1
    if signal < 0.3 * supply:
        return 0
    return None


def answer_source(waves, supply, start, stop, ramp=100e-12):
    """A PWL source that replays the comparator answer between start and stop, one ramp a transition."""
    time, answer = column(waves, "time"), column(waves, "cmp")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the replay window lies outside the whole-sensor run")
    state = value_at(time, answer, start) > supply / 2
    points = [(0.0, state)]
    edges = sorted([(instant, True) for instant in crossings(time, answer, supply / 2, rising=True)]
                   + [(instant, False) for instant in crossings(time, answer, supply / 2, rising=False)])
    for instant, rising in edges:
        if start < instant < stop and rising != state:
            points += [(instant - ramp / 2, state), (instant + ramp / 2, rising)]
            state = rising
    text = " ".join(f"{instant:.12g} {supply if high else 0}" for instant, high in points)
    return f"Vanswer answer_source 0 pwl({text})\n"


def clock_edges(waves, supply, start, stop):
    time, clock = column(waves, "time"), column(waves, "clk")
    edges = np.concatenate([crossings(time, clock, supply / 2, rising=True),
                            crossings(time, clock, supply / 2, rising=False)])
    return np.sort(edges[(edges > start) & (edges < stop)])


def differences(logic, transistors, supply, start, stop):
    """Outputs that differ between the two controllers, or sit between the rails, just before each clock edge."""
    edges = clock_edges(logic, supply, start, stop)
    if len(edges) < 2:
        raise MeasureError("the replay window holds no clock edge")
    count = 0
    for name in OUTPUTS:
        logic_time, logic_signal = column(logic, "time"), column(logic, name)
        replay_time, replay_signal = column(transistors, "time"), column(transistors, name)
        for edge in edges:
            instant = edge - BEFORE_EDGE
            expected = level(value_at(logic_time, logic_signal, instant), supply)
            seen = level(value_at(replay_time, replay_signal, instant), supply)
            count += expected is None or seen is None or expected != seen
    return count


def charge(waves, current, start, stop):
    """Charge that the named source delivers between start and stop."""
    time = column(waves, "time")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the charge window lies outside the simulation")
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    return -float(np.trapezoid(np.interp(window_time, time, column(waves, current)), window_time))
