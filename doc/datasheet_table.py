#!/usr/bin/env python3
"""Types out the datasheet's table of rows from a signoff report and the configuration that it judged."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

# Benches whose figures come from no simulated netlist, and the model, by what they read
SOURCES = {
    "model": "model",
    "logic": "RTL in Icarus",
    "flow": "standard-cell layout",
    "rules": "drawn layout",
}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STRETCH_NOTE = re.compile(r"^stretch row (?P<row>\w+), (?P<status>met|missed|not measured)\b")


class ReportError(Exception):
    pass


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise ReportError(f"no configuration at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}") from None


def load_config(path, root):
    """Name, rows, benches and cells of a configuration, with the rows of its includes first."""
    path = Path(path)
    config = {"name": path.stem, "specs": [], "benches": {}, "cells": set()}

    def read(file):
        data = load_toml(file)
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            read(Path(root) / include)
        config["specs"].extend(data.get("spec", []))
        for bench in data.get("bench", []):
            config["benches"][bench["name"]] = bench
        config["cells"].update(data.get("library", {}).get("cells", []))
        config["cells"].update(cell["name"] for cell in data.get("cell", []))
        if "name" in data:
            config["name"] = data["name"]

    read(path)
    return config


def load_report(folder):
    """report.json and spec/values.csv of one signoff run."""
    folder = Path(folder)
    try:
        report = json.loads((folder / "report.json").read_text())
    except FileNotFoundError:
        raise ReportError(f"no report.json in {folder}") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{folder / 'report.json'}: {error}") from None
    try:
        verdict = report["verdict"]
        name = report["name"]
        checks = report["checks"]
        for body in checks.values():
            if not isinstance(body["status"], str) or not isinstance(body["notes"], list):
                raise TypeError
            for item in body["items"]:
                if not all(isinstance(item[key], str) for key in ("name", "status", "text")):
                    raise TypeError
        items = {item["name"]: item for item in checks["spec"]["items"]}
        notes = checks["spec"]["notes"]
    except (KeyError, TypeError, AttributeError):
        raise ReportError(f"{folder / 'report.json'} lacks its verdict, its name or a check's items") from None

    values_path = folder / "spec" / "values.csv"
    try:
        lines = values_path.read_text().splitlines()
    except FileNotFoundError:
        raise ReportError(f"no spec/values.csv in {folder}") from None
    rows = list(csv.reader(lines))
    if not rows or rows[0] != VALUES_HEADER:
        raise ReportError(f"{values_path} does not begin with {','.join(VALUES_HEADER)}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(VALUES_HEADER):
            raise ReportError(f"{values_path}:{number}: {len(row)} fields")
        try:
            value = float(row[2])
        except ValueError:
            raise ReportError(f"{values_path}:{number}: {row[2]!r} is not a number") from None
        values.append({"row": row[0], "where": row[1], "value": value, "unit": row[3]})

    return {"folder": folder, "name": name, "verdict": verdict, "items": items, "notes": notes,
            "values": values, "checks": checks}


def bench_cells(folder, bench):
    """Cells of a bench's runs, each marked True where it was extracted."""
    files = sorted((Path(folder) / "spec" / bench).glob("*/cells.spice"))
    if not files:
        raise ReportError(f"no cells.spice under {folder}/spec/{bench}")
    cells = {}
    for file in files:
        lines = file.read_text().splitlines()
        if not lines or not lines[0].startswith("* The cells of bench"):
            raise ReportError(f"{file} does not begin with its bench")
        for line in lines[1:]:
            if not line.startswith("* "):
                continue
            name, _, how = line[2:].partition(", ")
            extracted = how == "extracted by Magic"
            if cells.setdefault(name, extracted) != extracted:
                raise ReportError(f"{bench}: {name} is extracted in some runs only")
    return cells


def source(report, config, bench):
    """Model, schematic or extracted, by what the bench simulated."""
    if bench in SOURCES:
        return SOURCES[bench]
    if bench not in config["benches"]:
        return "no bench"
    if "no_corners" in config["benches"][bench]:
        raise ReportError(f"bench {bench} simulates no corner, and what it reads is not known")
    cells = {name: extracted for name, extracted in bench_cells(report["folder"], bench).items()
             if name in config["cells"]}
    if not cells:
        raise ReportError(f"bench {bench} simulated none of the cells of {config['name']}")
    extracted = sorted(name for name, done in cells.items() if done)
    if len(extracted) == len(cells):
        return "extracted"
    if not extracted:
        return "schematic"
    return "schematic, extracted " + ", ".join(extracted)


def number(value):
    return f"{value:.4g}"


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    bounds = []
    if "min" in spec:
        bounds.append(f"at least {spec['min']}{unit}")
    if "max" in spec:
        bounds.append(f"at most {spec['max']}{unit}")
    if not bounds:
        raise ReportError(f"row {spec['name']} has no limit")
    return ", ".join(bounds)


def margin(spec, value):
    """Distance inside the limit, negative outside; the worst value has the least."""
    margins = []
    if "max" in spec:
        margins.append(spec["max"] - value)
    if "min" in spec:
        margins.append(value - spec["min"])
    return min(margins)


def worst(spec, values):
    """The worst value of a row and every place that gave it."""
    value = min((entry["value"] for entry in values), key=lambda value: margin(spec, value))
    return value, [entry["where"] for entry in values if entry["value"] == value]


def pending_reason(report, spec, specs):
    """The open-item text of a row, or of a row with the same figure for a stretch row."""
    item = report["items"].get(spec["name"])
    if item and item.get("pending"):
        return item["pending"]
    if spec.get("stretch"):
        for other in specs:
            shared = report["items"].get(other["name"])
            if other["figure"] == spec["figure"] and shared and shared.get("pending"):
                return shared["pending"]
    return None


def stretch_status(report, name):
    for note in report["notes"]:
        match = STRETCH_NOTE.match(note)
        if match and match["row"] == name:
            return match["status"], note.partition(": ")[2]
    raise ReportError(f"the report says nothing of stretch row {name}")


def row_line(report, config, spec):
    name = spec["name"]
    bench = spec["figure"].partition(".")[0]
    values = [entry for entry in report["values"] if entry["row"] == name]
    reason = pending_reason(report, spec, config["specs"])
    unit = f" {spec['unit']}" if spec.get("unit") else ""

    # status
    if spec.get("stretch"):
        status, text = stretch_status(report, name)
        if status == "not measured":
            status = f"pending: {reason}" if reason else f"not measured: {text}"
        else:
            status = f"{status} (stretch goal)"
    else:
        item = report["items"].get(name)
        if item is None:
            raise ReportError(f"the report has no item for row {name}")
        if item["status"] == "pass":
            status = "met"
        elif item["status"] != "fail":
            raise ReportError(f"row {name}: status {item['status']!r}")
        elif not values:
            status = f"pending: {reason}" if reason else f"failed: {item['text']}"
        else:
            status = f"missed, open item: {reason}" if reason else "missed"
        if item["status"] == "pass" and not values:
            raise ReportError(f"row {name} passed with no value in values.csv")

    # figure
    if values:
        value, places = worst(spec, values)
        result = number(value) + unit
        least = min(entry["value"] for entry in values)
        greatest = max(entry["value"] for entry in values)
        spread = f"{number(least)} to {number(greatest)} ({len(values)} runs)" if len(values) > 1 else ""
        bench_config = config["benches"].get(bench, {})
        if "no_corners" in bench_config:
            corner = f"none ({bench_config['no_corners']})"
        else:
            corner = ", ".join(places)
    else:
        result, spread, corner = "none", "", ""

    return [f"``{name}``", spec.get("about", ""), limit_text(spec), result, corner, spread,
            source(report, config, bench), status]


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" if cell else "     -" for cell in row[1:])
    return lines


def table(report, config, config_path, run):
    if report["name"] != config["name"]:
        raise ReportError(f"the report is of {report['name']}, not of {config['name']}")
    names = {spec["name"] for spec in config["specs"]}
    for entry in report["values"]:
        if entry["row"] not in names:
            raise ReportError(f"values.csv holds row {entry['row']}, which {config_path} does not have")

    rows = [row_line(report, config, spec) for spec in config["specs"]]
    lines = [f".. Generated by doc/datasheet_table.py from {report['folder']} and {config_path}. Do not edit.", "",
             f"Rows of ``{config_path}``, from {run} (SIGNOFF {report['verdict']}).", ""]
    lines += list_table(["Row", "Description", "Limit", "Result", "Corner", "Range", "Netlist", "Status"], rows,
                        [12, 26, 9, 8, 10, 10, 9, 16])

    # the other checks of the run
    others = []
    for check, body in report["checks"].items():
        if check == "spec" or body.get("status") == "n/a":
            continue
        for item in body.get("items", []):
            others.append([check, item["name"], item["status"], item["text"]])
    if others:
        lines += ["", f"Other checks of the same run on ``{config_path}``:", ""]
        lines += list_table(["Check", "Item", "Status", "Result"], others, [10, 15, 8, 67])
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="the configuration that the run judged, e.g. signoff/saftemp.toml")
    parser.add_argument("report", help="the run's folder, e.g. build/signoff/saftemp")
    parser.add_argument("--run", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--root", default=".", help="project root, for the configuration's includes")
    parser.add_argument("-o", "--output", required=True)
    options = parser.parse_args(arguments)
    try:
        config = load_config(options.config, options.root)
        text = table(load_report(options.report), config, options.config, options.run)
    except ReportError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
