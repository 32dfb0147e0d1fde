#!/usr/bin/env python3
"""Records too long for CI: code linearity over the whole range, and the error against temperature at each supply."""

import argparse
import sys
from pathlib import Path

import numpy as np

import budget
import saftemp_model as model

# 0.01 LSB steps over the whole input range
STEPS_PER_LSB = 100
TABLE_STEP = 15


def linearity(converter):
    """DNL and INL of the noise-free converter from its code edges, and the codes that never appear."""
    lsb = converter.reference / model.CODES
    vin = (np.arange(model.CODES * STEPS_PER_LSB) + 0.5) / STEPS_PER_LSB * lsb
    codes = converter.convert(vin)
    if np.any(np.diff(codes) < 0):
        raise ValueError("the codes are not monotonic in the input")
    edges = np.searchsorted(codes, np.arange(1, model.CODES), side="left")
    present = np.isin(np.arange(1, model.CODES), codes)
    widths = np.diff(edges[present]) / STEPS_PER_LSB
    transitions = vin[edges[present]] / lsb
    ideal = np.arange(1, model.CODES)[present]
    # INL against the line through the first and last edges, so that offset and gain stay out of it
    line = transitions[0] + (transitions[-1] - transitions[0]) * (ideal - ideal[0]) / (ideal[-1] - ideal[0])
    return {"offset_lsb": float(transitions[0] - ideal[0]), "dnl_lsb": float(np.max(np.abs(widths - 1))),
            "inl_lsb": float(np.max(np.abs(transitions - line))), "missing_codes": int(np.count_nonzero(~present))}


def error_table(converter, frontend):
    reading = model.temperature_error(converter, frontend)
    rows = []
    for temperature in np.arange(model.TRIM_COLD, model.TRIM_HOT + 0.1, TABLE_STEP):
        index = int(np.argmin(np.abs(reading.temperatures - temperature)))
        rows.append((temperature, *(reading.errors[supply][index] for supply in reading.supplies)))
    return reading, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the model bench's run folders, as signoff leaves them (spec/model)")
    args = parser.parse_args(argv)
    paths = sorted(Path(args.runs).glob("*/model_inputs.json"))
    corners = [(path, *budget.load(path)) for path in paths]
    corners = [entry for entry in corners if not entry[1]["seed"]]
    if not corners:
        print(f"records: no corner's model_inputs.json under {args.runs}", file=sys.stderr)
        return 1
    print(f"readout weight a = {model.READOUT_WEIGHT}")
    for path, data, frontend, converter in corners:
        corner = data["corner"]
        for name, value in linearity(converter).items():
            print(f"{corner} {name} = {value:.4g}")
        reading, rows = error_table(converter, frontend)
        print(f"{corner} error after trim, degC, at " + ", ".join(f"{supply} V" for supply in reading.supplies))
        for temperature, *errors in rows:
            print(f"{corner} {temperature:6.1f} degC " + " ".join(f"{error:+6.2f}" for error in errors))
        print(f"{corner} largest = {reading.worst_degc:.3f} degC")
    return 0


if __name__ == "__main__":
    sys.exit(main())
