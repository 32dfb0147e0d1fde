#!/usr/bin/env python3
"""Plots of the datasheet, from the comparator sweep's run log and from the model's sweep."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

MODES = {"fast": "Fast mode", "ln": "Low-noise mode"}
FIGURE = re.compile(r"^(?P<name>\w+) = (?P<value>[-+0-9.eE]+)\s*$")
MODEL_COLUMNS = ["corner", "supply_v", "temp_c", "d_ptat", "d_vbe", "error_degc"]
DPI = 100


class PlotError(Exception):
    pass


def read_sweep(path):
    """Input and decision time of every decision of each mode, with None for a decision that failed."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise PlotError(f"no run log at {path}") from None
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match and match["name"].split("_")[0] in MODES:
            if match["name"] in figures:
                raise PlotError(f"{path}: {match['name']} is printed twice")
            try:
                figures[match["name"]] = float(match["value"])
            except ValueError:
                raise PlotError(f"{path}: {line!r} is not a figure") from None

    sweeps = {}
    for mode in MODES:
        count = figures.get(f"{mode}_decisions")
        failed = figures.get(f"{mode}_failed")
        if count is None or failed is None:
            raise PlotError(f"{path}: the {mode} sweep did not finish")
        points = []
        for index in range(int(count)):
            if f"{mode}_input_uv_{index}" not in figures:
                raise PlotError(f"{path}: {mode} decision {index} has no input")
            points.append((figures[f"{mode}_input_uv_{index}"], figures.get(f"{mode}_delay_ns_{index}")))
        if sum(delay is None for _, delay in points) != failed:
            raise PlotError(f"{path}: the {mode} sweep counts {failed:g} failed decisions, the log has "
                            f"{sum(delay is None for _, delay in points)}")
        sweeps[mode] = points
    return sweeps


def save(figure, output, run):
    """Writes the figure with the run that made it printed under the plot."""
    figure.text(0.01, 0.01, run, fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def plot_sweep(sweeps, output, run):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4))
    for axis, (mode, points) in zip(axes, sweeps.items()):
        for sign, marker, label in ((1, "o", "positive input"), (-1, "s", "negative input")):
            shown = [(abs(value), delay) for value, delay in points if delay is not None and value * sign > 0]
            axis.plot([value for value, _ in shown], [delay for _, delay in shown], marker, linestyle="-",
                      markersize=4, fillstyle="full" if sign > 0 else "none", label=label)
        failed = sum(delay is None for _, delay in points)
        if failed:
            axis.text(0.02, 0.04, f"{failed} failed decisions not drawn", transform=axis.transAxes, fontsize=8)
        axis.set_xscale("log")
        axis.set_xlabel("|input| (uV)")
        axis.set_ylabel("clock edge to latched output (ns)")
        axis.set_title(MODES[mode], fontsize=10)
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=8)
    figure.suptitle("Comparator decision time, extracted layout, tt (1.2 V, 27 degC)", fontsize=10)
    save(figure, output, run)


def read_model(path):
    """Rows of the model's sweep, with the numbers as floats."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not set(MODEL_COLUMNS) <= set(reader.fieldnames):
                raise PlotError(f"{path} lacks some of the columns {','.join(MODEL_COLUMNS)}")
            rows = []
            for number, row in enumerate(reader, start=2):
                try:
                    rows.append({"corner": row["corner"],
                                 **{name: float(row[name]) for name in MODEL_COLUMNS[1:]}})
                except (TypeError, ValueError):
                    raise PlotError(f"{path}:{number}: a value is missing or not a number") from None
    except FileNotFoundError:
        raise PlotError(f"no model sweep at {path}") from None
    if not rows:
        raise PlotError(f"{path} holds no row")
    return rows


def curves(rows):
    """Rows grouped by corner and supply, each in order of temperature."""
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"], row["supply_v"]), []).append(row)
    return {key: sorted(group, key=lambda row: row["temp_c"]) for key, group in sorted(groups.items())}


def plot_error(rows, output, run):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for (corner, supply), group in curves(rows).items():
        axis.plot([row["temp_c"] for row in group], [row["error_degc"] for row in group], linewidth=0.8,
                  label=f"{corner}, {supply:g} V")
    axis.set_xlabel("temperature (degC)")
    axis.set_ylabel("error after two-point trim (degC)")
    axis.set_title("Temperature error, model", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, output, run)


def plot_codes(rows, output, run):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for (corner, supply), group in curves(rows).items():
        temperatures = [row["temp_c"] for row in group]
        line, = axis.plot(temperatures, [row["d_ptat"] for row in group], label=f"{corner}, {supply:g} V")
        axis.plot(temperatures, [row["d_vbe"] for row in group], linestyle="--", color=line.get_color())
    axis.set_xlabel("temperature (degC)")
    axis.set_ylabel("code (solid D_PTAT, dashed D_VBE)")
    axis.set_title("Codes against temperature, model", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, output, run)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    comparator = commands.add_parser("comparator", help="decision time against input, from the sweep's run.log")
    comparator.add_argument("log")
    comparator.add_argument("-o", "--output", required=True)
    comparator.add_argument("--run", required=True, help="the run, as printed under the plot")
    model = commands.add_parser("model", help="error and codes against temperature, from the model's CSV")
    model.add_argument("csv")
    model.add_argument("--error", required=True, help="PNG of the error")
    model.add_argument("--codes", required=True, help="PNG of the codes")
    model.add_argument("--run", required=True, help="the run, as printed under the plots")
    options = parser.parse_args(arguments)

    try:
        if options.command == "comparator":
            plot_sweep(read_sweep(options.log), options.output, options.run)
        else:
            rows = read_model(options.csv)
            plot_error(rows, options.error, options.run)
            plot_codes(rows, options.codes, options.run)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
