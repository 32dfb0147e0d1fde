#!/usr/bin/env python3
"""A front-end sweep kept as a test case, and its reader."""

import argparse
import sys
from pathlib import Path

import numpy as np

import bench
import saftemp_model as model

COLUMNS = ["temp_c"] + [f"{name}_{supply}_v" for supply in model.SUPPLIES for name in ("vptat", "vbe")]


def write(frontend, path, origin):
    """One commented line naming the run, then the sweep every 1 degC at each supply."""
    columns = [frontend.temperatures]
    for supply in model.SUPPLIES:
        columns += [frontend.vptat[supply], frontend.vbe[supply]]
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as output:
        output.write(f"# {origin}\n")
        output.write(",".join(COLUMNS) + "\n")
        for row in np.column_stack(columns):
            output.write(f"{row[0]:.1f}," + ",".join(f"{value:.9f}" for value in row[1:]) + "\n")


def read(path):
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    if lines[0].split(",") != COLUMNS:
        raise ValueError(f"{path} does not carry the columns {','.join(COLUMNS)}")
    data = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    vptat = {supply: data[:, 1 + 2 * index] for index, supply in enumerate(model.SUPPLIES)}
    vbe = {supply: data[:, 2 + 2 * index] for index, supply in enumerate(model.SUPPLIES)}
    return model.FrontEnd(data[:, 0], vptat, vbe)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a frontend run of model/decks.toml, e.g. build/signoff/"
                                    "frontend_tt/spec/frontend/tt")
    parser.add_argument("output", help="the case to write, e.g. tests/cases/model/frontend_tt.csv")
    parser.add_argument("--origin", required=True, help="the command and commit that made the run")
    args = parser.parse_args(argv)

    frontend = bench.read_sweep(Path(args.run))
    write(frontend, Path(args.output), f"written by model/frontend_case.py from {args.origin}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
