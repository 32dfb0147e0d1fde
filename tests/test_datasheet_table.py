import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("datasheet_table", ROOT / "doc" / "datasheet_table.py")
datasheet_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet_table)

CASE = Path("tests/cases/datasheet")
CONFIG = CASE / "sensor.toml"
HEADER = "row,where,value,unit,netlist\n"


def run(report, output, config=CONFIG):
    return datasheet_table.main([str(config), str(report), "--run", "a test run", "--root", str(ROOT),
                                 "-o", str(output)])


def copy_report(tmp_path):
    report = tmp_path / "report"
    shutil.copytree(ROOT / CASE / "report", report)
    return report


def row_cells(text, name):
    """The cells of one row of the generated table, from its name on."""
    lines = text.splitlines()
    start = lines.index(f"   * - ``{name}``")
    return [line.strip()[2:] for line in lines[start + 1:start + 8]]


def test_known_report_gives_known_table(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    output = tmp_path / "rows.rst"
    assert run(CASE / "report", output) == 0
    assert output.read_text() == (ROOT / CASE / "expected.rst").read_text()


@pytest.mark.parametrize("name, lines, result, corner", [
    ("delay", ["delay,tt,1.5,ns,schematic", "delay,slow,2.75,ns,schematic"], "2.75 ns", "slow"),
    ("gain", ["gain,tt,52.5,dB,schematic", "gain,slow,41.25,dB,schematic"], "41.25 dB", "slow"),
    ("gain", ["gain,tt,40.5,dB,schematic", "gain,slow,41.25,dB,schematic"], "40.5 dB", "tt"),
])
def test_worst_in_both_orders(tmp_path, name, lines, result, corner):
    report = copy_report(tmp_path)
    values = report / "spec" / "values.csv"
    others = [line for line in values.read_text().splitlines()[1:] if not line.startswith(f"{name},")]
    for order in (lines, lines[::-1]):
        values.write_text(HEADER + "\n".join(order + others) + "\n")
        output = tmp_path / "rows.rst"
        assert run(report, output) == 0
        cells = row_cells(output.read_text(), name)
        assert cells[2] == result
        assert cells[3] == corner


def test_equal_worst_names_both_corners(tmp_path):
    report = copy_report(tmp_path)
    values = report / "spec" / "values.csv"
    values.write_text(values.read_text().replace("delay,tt,1.5,", "delay,tt,2.75,"))
    output = tmp_path / "rows.rst"
    assert run(report, output) == 0
    assert row_cells(output.read_text(), "delay")[3] == "tt, slow"


def test_rows_without_a_figure_are_pending(tmp_path):
    output = tmp_path / "rows.rst"
    assert run(ROOT / CASE / "report", output) == 0
    text = output.read_text()
    for name in ("error", "error_stretch"):
        cells = row_cells(text, name)
        assert cells[2] == "none"
        assert cells[6] == "pending: the model is not built yet"


def test_missing_report_fails(tmp_path):
    report = copy_report(tmp_path)
    (report / "report.json").unlink()
    output = tmp_path / "rows.rst"
    assert run(report, output) == 1
    assert not output.exists()


def test_missing_values_fail(tmp_path):
    report = copy_report(tmp_path)
    (report / "spec" / "values.csv").unlink()
    assert run(report, tmp_path / "rows.rst") == 1


@pytest.mark.parametrize("path, old, new", [
    ("report.json", '"verdict": "OPEN",', '"verdict": "OPEN"'),
    ("report.json", '"name": "gain", "status": "pass"', '"name": "gain", "state": "pass"'),
    ("report.json", '{"name": "delay", "status": "pass", "text": "2.75 ns (at most 3) at slow; 2 values from 1.5 to '
                    '2.75"},', ""),
    ("report.json", "stretch row delay_stretch", "stretch goal delay_stretch"),
    ("report.json", '"name": "sensor"', '"name": "other"'),
    ("spec/values.csv", "row,where,value,unit,netlist", "row,value,where,unit,netlist"),
    ("spec/values.csv", "delay,slow,2.75,", "delay,slow,n/a,"),
    ("spec/values.csv", "settle,slow,0.5,LSB,schematic", "noise,slow,0.5,uV,schematic"),
    ("spec/values.csv", "gain,tt,52.5,dB,schematic", "gain,tt,52.5,dB"),
    ("spec/gain/slow/cells.spice", "* latch, extracted by Magic", "* latch"),
])
def test_garbled_report_fails(tmp_path, path, old, new):
    report = copy_report(tmp_path)
    file = report / path
    text = file.read_text()
    assert old in text
    file.write_text(text.replace(old, new))
    output = tmp_path / "rows.rst"
    assert run(report, output) == 1
    assert not output.exists()


def test_passed_row_without_value_fails(tmp_path):
    report = copy_report(tmp_path)
    values = report / "spec" / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines() if not line.startswith("gain,")))
    assert run(report, tmp_path / "rows.rst") == 1
