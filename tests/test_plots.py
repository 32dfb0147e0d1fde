import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

CASES = ROOT / "tests" / "cases" / "plots"


def test_known_sweep():
    sweeps = plots.read_sweep(CASES / "sweep.log")
    assert sweeps["fast"] == [(10.0, 1.5445), (-10.1, 1.5317), (20.0, None)]
    assert sweeps["ln"] == [(10.0, 16.6337), (-10.1, 16.6632)]


def test_sweep_plot_is_written(tmp_path):
    output = tmp_path / "delay.png"
    assert plots.main(["comparator", str(CASES / "sweep.log"), "-o", str(output), "--run", "a test run"]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("old, new", [
    ("ln_decisions = 2\n", ""),
    ("fast_failed = 1", "fast_failed = 0"),
    ("ln_input_uv_1 = -10.1\n", ""),
    ("fast_delay_ns_0 = 1.5445", "fast_delay_ns_0 = 1.5445\nfast_delay_ns_0 = 1.6"),
    ("fast_delay_ns_1 = 1.5317", "fast_delay_ns_1 = 1.5.317"),
])
def test_garbled_sweep_fails(tmp_path, old, new):
    text = (CASES / "sweep.log").read_text()
    assert old in text
    log = tmp_path / "run.log"
    log.write_text(text.replace(old, new))
    with pytest.raises(plots.PlotError):
        plots.read_sweep(log)
    assert plots.main(["comparator", str(log), "-o", str(tmp_path / "delay.png"), "--run", "a test run"]) == 1
    assert not (tmp_path / "delay.png").exists()


def test_missing_sweep_fails(tmp_path):
    assert plots.main(["comparator", str(tmp_path / "run.log"), "-o", str(tmp_path / "delay.png"),
                       "--run", "a test run"]) == 1


def test_model_curves_by_corner_and_supply_in_temperature_order():
    groups = plots.curves(plots.read_model(CASES / "model.csv"))
    assert list(groups) == [("slow_hot", 1.08), ("tt", 1.2)]
    assert [row["temp_c"] for row in groups[("tt", 1.2)]] == [-40, 27, 125]
    assert [row["d_vbe"] for row in groups[("slow_hot", 1.08)]] == [799, 718]


def test_model_plots_are_written(tmp_path):
    error, codes = tmp_path / "error.png", tmp_path / "codes.png"
    assert plots.main(["model", str(CASES / "model.csv"), "--error", str(error), "--codes", str(codes),
                       "--run", "a test run"]) == 0
    assert error.stat().st_size > 0 and codes.stat().st_size > 0


@pytest.mark.parametrize("text", [
    "corner,supply_v,temp_c,d_ptat,d_vbe\ntt,1.2,27,530,720\n",
    "corner,supply_v,temp_c,d_ptat,d_vbe,error_degc\ntt,1.2,27,530,720\n",
    "corner,supply_v,temp_c,d_ptat,d_vbe,error_degc\ntt,1.2,warm,530,720,0.1\n",
    "corner,supply_v,temp_c,d_ptat,d_vbe,error_degc\n",
    "",
])
def test_garbled_model_fails(tmp_path, text):
    sweep = tmp_path / "model.csv"
    sweep.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_model(sweep)


def test_missing_model_fails(tmp_path):
    assert plots.main(["model", str(tmp_path / "model.csv"), "--error", str(tmp_path / "e.png"),
                       "--codes", str(tmp_path / "c.png"), "--run", "a test run"]) == 1
