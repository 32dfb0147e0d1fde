#!/usr/bin/env python3
"""Figures of the whole-sensor transient: codes against the sampled front end, power, VCM and VIN."""

import math
import os
import sys
from pathlib import Path

import numpy as np

CODES = 1024
PERIOD = 100e-9
VCM_DESIGN = 0.6
# DOUT is read this long after the sampling instant: the code leaves at the next cycle 0, 1.15 us later
READ_DELAY = 1.175e-6
# the last low-noise decision ends at the rising edge that follows cycle 15
LAST_DECISION = 1.15e-6
# a running front end keeps both nodes inside this range at every corner; outside it the core has not started
FRONT_END_RANGE = (0.3, 0.9)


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


def code_at(waves, instant, supply):
    time = column(waves, "time")
    code = 0
    for bit in range(10):
        if value_at(time, column(waves, f"dout{bit}"), instant) > supply / 2:
            code |= 1 << bit
    return code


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
        voltage = value_at(time, node, instant)
        vcm = column(waves, "vcm")
        records.append({
            "instant": instant,
            "channel": "ptat" if is_ptat else "vbe",
            "voltage": voltage,
            "code": code_at(waves, read, supply),
            "ideal": math.floor(CODES * voltage / reference),
            "vin_error_lsb": (value_at(time, column(waves, "vin"), instant) - voltage) * CODES / reference,
            "vcm_error_mv": (value_at(time, vcm, instant) - VCM_DESIGN) * 1e3,
            "vcm_drift_mv": (value_at(time, vcm, instant + LAST_DECISION) - value_at(time, vcm, instant)) * 1e3,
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
        "power_uw": average_power(waves, pair_start, pair_start + 32 * PERIOD) * 1e6,
        "d_ptat": by_channel["ptat"]["code"],
        "d_vbe": by_channel["vbe"]["code"],
        "ideal_ptat": by_channel["ptat"]["ideal"],
        "ideal_vbe": by_channel["vbe"]["ideal"],
        "vptat_v": by_channel["ptat"]["voltage"],
        "vbe_v": by_channel["vbe"]["voltage"],
        "vcm_error_mv": worst([record["vcm_error_mv"] for record in records]),
        "vcm_drift_mv": worst([record["vcm_drift_mv"] for record in records]),
        "valid_pulses": len(crossings(column(waves, "time"), column(waves, "valid"), supply / 2, rising=True)),
    }
    ptat, vbe = result["d_ptat"], result["d_vbe"]
    result["mu"] = ptat / (ptat + vbe)

    # VIN at the sampling instant, VPTAT after VBE and VBE after VPTAT
    for channel in ("ptat", "vbe"):
        result[f"vin_error_{channel}_lsb"] = by_channel[channel]["vin_error_lsb"]
    return result


def environment_value(name):
    try:
        return float(os.environ[name])
    except KeyError:
        raise MeasureError(f"{name} is not set") from None
    except ValueError:
        raise MeasureError(f"{name} is not a number: {os.environ[name]!r}") from None


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(arguments[0]) if arguments else folder / "sensor.txt"
    try:
        result = figures(load(path), environment_value("SIGNOFF_VDD"), environment_value("SIGNOFF_VREF"))
    except MeasureError as error:
        print(f"sensor_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
