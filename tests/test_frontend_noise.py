import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import frontend_noise  # noqa: E402
from frontend_start import BenchError, figures  # noqa: E402

# VPTAT at tt and 125 degC, 10 Hz to 1 GHz, written by the deck (signoff sim model/decks.toml frontend_noise --corner
# tt), whose own total over the whole range was 1.16754 mVrms. A separate .noise from 1 kHz read 1.1456 mVrms.
SPECTRUM = ROOT / "tests/cases/model/noise_spectrum_tt_vptat_125"
DECK_TOTAL = 1.16754e-3
BAND_TOTAL = 1.1456e-3


# band integrals

def test_flat_density_integrates_to_its_bandwidth():
    frequencies = np.logspace(1, 9, 161)
    density = np.full(len(frequencies), 1e-7)
    rms = frontend_noise.band_rms(frequencies, density, 1e3, 1e9)
    assert rms == pytest.approx(1e-7 * math.sqrt(1e9 - 1e3), rel=1e-9)


def test_flicker_density_gives_the_log_of_the_band():
    # S = 1e-12 V^2 Hz / f holds 1e-12 ln(100) V^2 over 10 Hz to 1 kHz
    frequencies = np.logspace(1, 9, 161)
    density = np.sqrt(1e-12 / frequencies)
    assert frontend_noise.band_rms(frequencies, density, 10.0, 1e3) == pytest.approx(math.sqrt(1e-12 * math.log(100)))
    assert frontend_noise.band_rms(frequencies, density, 1e3, 1e9) == pytest.approx(math.sqrt(1e-12 * math.log(1e6)))


def test_band_starting_between_points_is_cut_there():
    frequencies = np.array([1.0, 100.0])
    density = np.array([1e-6, 1e-6])
    assert frontend_noise.band_rms(frequencies, density, 19.0, 100.0) == pytest.approx(1e-6 * 9.0)


def test_band_beyond_the_spectrum_fails():
    frequencies = np.logspace(3, 9, 121)
    with pytest.raises(BenchError):
        frontend_noise.band_rms(frequencies, np.ones(121), 10.0, 1e9)


def test_recorded_spectrum_gives_the_deck_total_and_the_band():
    frequencies, density = frontend_noise.spectrum(SPECTRUM)
    assert frequencies[0] == pytest.approx(10.0) and frequencies[-1] == pytest.approx(1e9)
    whole = frontend_noise.band_rms(frequencies, density, frequencies[0], frequencies[-1])
    assert whole == pytest.approx(DECK_TOTAL, rel=1e-4)
    assert frontend_noise.band_rms(frequencies, density, *frontend_noise.BAND) == pytest.approx(BAND_TOTAL, rel=1e-3)
    low = frontend_noise.band_rms(frequencies, density, *frontend_noise.LOW_BAND)
    assert low ** 2 + BAND_TOTAL ** 2 == pytest.approx(DECK_TOTAL ** 2, rel=2e-3)


# deck output

HEADER = " frequency         onoise_spectrum  \n"
ROWS = " 1.0000000000e+01  3.2723847012e-05 \n 1.1220184543e+01  3.0896267684e-05 \n"


def test_spectrum_reads_a_wrdata_file(tmp_path):
    path = tmp_path / "noise_spectrum"
    path.write_text(HEADER + ROWS)
    frequencies, density = frontend_noise.spectrum(path)
    assert frequencies.tolist() == [10.0, 11.220184543] and density[1] == pytest.approx(3.0896267684e-05)


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    HEADER.replace("onoise_spectrum", "inoise_spectrum") + ROWS,
    HEADER + ROWS.replace("3.0896267684e-05", "3.08x6267684e-05"),
    HEADER + ROWS.replace("3.0896267684e-05", "nan"),
    HEADER + ROWS.replace("3.0896267684e-05", "-3.0896267684e-05"),
    HEADER + " 1.1220184543e+01  3.0896267684e-05 \n 1.0000000000e+01  3.2723847012e-05 \n",
    HEADER + ROWS.rsplit(" ", 2)[0] + "\n",
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "noise_spectrum"
    path.write_text(text)
    with pytest.raises(BenchError):
        frontend_noise.spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(BenchError):
        frontend_noise.spectrum(tmp_path / "noise_spectrum")


START = (" time  bias  n.xamp.xm1.nsg13_lv_nmos#GP  time  vin  vptat  vsupply#branch\n"
         " 0.0  0.3843  0.61  0.0  0.3996  0.3996  -1e-4\n"
         " 1e-12  0.3843  0.61  1e-12  0.3996  0.3996  -1e-4\n")


def test_start_nodes_keep_the_nets_of_the_first_row(tmp_path):
    path = tmp_path / "noise_start"
    path.write_text(START)
    assert frontend_noise.start_nodes(path) == {"bias": 0.3843, "vin": 0.3996, "vptat": 0.3996}


@pytest.mark.parametrize("text", [
    "",
    START.split("\n")[0] + "\n",
    START.replace(" time  bias", " temp  bias", 1),
    START.replace("0.3843  0.61  0.0", "0.3843  0.61  0.0  7", 1),
    START.replace("0.3843", "0.38x3", 1),
    START.replace("0.3843", "inf", 1),
    START.replace("  vin  ", "  vq1  ", 1),
])
def test_garbled_start_fails(tmp_path, text):
    path = tmp_path / "noise_start"
    path.write_text(text)
    with pytest.raises(BenchError):
        frontend_noise.start_nodes(path)


def test_missing_start_fails(tmp_path):
    with pytest.raises(BenchError):
        frontend_noise.start_nodes(tmp_path / "noise_start")


# operating point checks

PRINTED = ("source_v = 0.697691\nvin_v = 0.697695\nr1_drop_v = 0.0745715\nanchor_a = 2.30662E-09\n"
           "q1_op_a = 2.85535E-06\nq1_noise_a = 2.85535E-06\nnoise_total_vrms = 0.00116754\n")


def found(**changes):
    values = figures(PRINTED, frontend_noise.NOISE_FIGURES, "noise")
    return values | changes


def test_running_core_on_its_channel_passes():
    frontend_noise.checked(found(), 125.0, "vptat", "noise")


@pytest.mark.parametrize("changes", [
    {"r1_drop_v": 0.0012},
    {"r1_drop_v": 0.0745715 * 1.4},
    {"vin_v": 0.697691 + 2e-3},
    {"vin_v": 0.697691 - 2e-3},
    {"anchor_a": 30e-9},
    {"anchor_a": -30e-9},
    {"q1_noise_a": 2.86e-6},
    {"noise_total_vrms": 0.0},
])
def test_wrong_operating_point_fails(changes):
    with pytest.raises(BenchError):
        frontend_noise.checked(found(**changes), 125.0, "vptat", "noise")


def test_running_core_at_the_other_temperature_fails():
    # 74.6 mV across R1 is the running core at 125 degC and not at -40 degC
    with pytest.raises(BenchError):
        frontend_noise.checked(found(), -40.0, "vptat", "noise")


@pytest.mark.parametrize("name", frontend_noise.NOISE_FIGURES)
def test_missing_noise_figure_fails(name):
    text = "\n".join(line for line in PRINTED.splitlines() if not line.startswith(f"{name} "))
    with pytest.raises(BenchError):
        figures(text, frontend_noise.NOISE_FIGURES, "noise")


def test_garbled_noise_figure_fails():
    with pytest.raises(BenchError):
        figures(PRINTED.replace("0.00116754", "0.0011x754"), frontend_noise.NOISE_FIGURES, "noise")


# the model's table

def test_table_takes_each_unit_by_temperature_and_channel():
    results = {(-40.0, "vptat"): (0.87e-3, 0.15e-3), (-40.0, "vbe"): (0.13e-3, 0.008e-3),
               (125.0, "vptat"): (1.15e-3, 0.23e-3), (125.0, "vbe"): (0.16e-3, 0.012e-3)}
    noise = frontend_noise.table([results[unit] for unit in frontend_noise.units()])
    assert noise.temperatures.tolist() == [-40.0, 125.0]
    assert noise.ptat.tolist() == [0.87e-3, 1.15e-3] and noise.vbe.tolist() == [0.13e-3, 0.16e-3]
    assert noise.ptat_low.tolist() == [0.15e-3, 0.23e-3] and noise.vbe_low.tolist() == [0.008e-3, 0.012e-3]
