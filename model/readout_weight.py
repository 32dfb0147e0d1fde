#!/usr/bin/env python3
"""Scan of the host's weight on D_PTAT over a recorded front end, at the trim supply."""

import argparse
import sys

import numpy as np

import budget
import frontend_case
import saftemp_model as model


def weights(low=0.60, high=1.10, step=0.01):
    return np.round(np.arange(low, high + step / 2, step), 2)


def denominator_spread(frontend, weight):
    """Peak-to-peak of VBE + a VPTAT over -40 to 125 degC at the trim supply, in volts."""
    denominator = frontend.vbe[model.TRIM_SUPPLY] + weight * frontend.vptat[model.TRIM_SUPPLY]
    return float(np.max(denominator) - np.min(denominator))


def scan(frontend, candidates):
    """Curvature, quantised error at the trim supply and denominator spread for each weight."""
    ideal = model.Converter(model.Array.ideal(), model.Comparator())
    rows = []
    for weight in candidates:
        quantised = model.temperature_error(ideal, frontend, weight=weight).errors[model.TRIM_SUPPLY]
        rows.append((float(weight), budget.curvature(frontend, weight), float(np.max(np.abs(quantised))),
                     denominator_spread(frontend, weight)))
    return rows


def best(rows, column):
    return min(rows, key=lambda row: row[column])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("case", help="a recorded front end, e.g. tests/cases/model/frontend_tt.csv")
    args = parser.parse_args(argv)
    rows = scan(frontend_case.read(args.case), weights())

    print("weight  curvature_degc  quantised_degc  denominator_mv")
    for weight, curvature, quantised, spread in rows:
        print(f"{weight:6.2f}  {curvature:14.3f}  {quantised:14.3f}  {spread * 1e3:14.2f}")

    print(f"least curvature: a = {best(rows, 1)[0]:.2f}")
    print(f"least quantised error: a = {best(rows, 2)[0]:.2f}")
    print(f"flattest denominator: a = {best(rows, 3)[0]:.2f}")
    print(f"model constant: a = {model.READOUT_WEIGHT:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
