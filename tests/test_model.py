import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import budget  # noqa: E402
import frontend_case  # noqa: E402
import readout_weight  # noqa: E402
import saftemp_model as model  # noqa: E402
from frontend_start import BenchError  # noqa: E402

LSB = 1.0 / 1024
TYPICAL = ROOT / "tests/cases/model/frontend_tt.csv"


def ideal_frontend(supply_term=0.0):
    """VPTAT proportional to absolute temperature and a straight VBE, near the kit's figures at 27 degC."""
    temperatures = np.arange(-40.0, 126.0, 5.0)
    vptat = {supply: 0.5164 * (temperatures + 273.15) / 300.15 + supply_term * (supply - 1.2)
             for supply in model.SUPPLIES}
    # VBE falls as fast as the weighted VPTAT rises, so mu is a straight line and only the codes are left
    slope = model.READOUT_WEIGHT * 0.5164 / 300.15
    vbe = {supply: 0.7040 - slope * (temperatures - 27) for supply in model.SUPPLIES}
    return model.FrontEnd(temperatures, vptat, vbe)


def ideal_converter(**comparator):
    return model.Converter(model.Array.ideal(), model.Comparator(**comparator))


class Uniform:
    """Stands in for the generator: each draw lies evenly between -1 and 1, so noise = 8 LSB injects up to 8 LSB."""

    def __init__(self, seed):
        self.generator = np.random.default_rng(seed)

    def standard_normal(self, shape):
        return self.generator.uniform(-1.0, 1.0, shape)


# conversions

def test_ideal_search_gives_the_floor_code():
    vin = np.arange(0.0, 1.0, 0.05 * LSB)
    codes = ideal_converter().convert(vin)
    assert np.array_equal(codes, np.floor(vin / LSB + 1e-9).astype(int))


def test_threshold_moves_codes_the_right_way():
    # off the code edges by 0.02 LSB, where a tie would round either way
    vin = np.arange(0.1, 0.9, 0.05 * LSB) + 0.02 * LSB
    ideal = ideal_converter().convert(vin)
    raised = ideal_converter(fast_threshold=3 * LSB, low_noise_threshold=3 * LSB).convert(vin)
    lowered = ideal_converter(fast_threshold=-3 * LSB, low_noise_threshold=-3 * LSB).convert(vin)
    assert np.array_equal(raised, np.floor(vin / LSB + 3 + 1e-9).astype(int))
    assert np.array_equal(lowered, np.floor(vin / LSB - 3 + 1e-9).astype(int))
    assert np.all(raised >= ideal) and np.all(lowered <= ideal)


def test_fast_errors_up_to_8_lsb_are_repaired():
    # 0.05 LSB steps over three segment boundaries (codes 96, 128 and 512) and both ends of the range
    spans = [(80, 150), (490, 530), (0, 40), (984, 1023)]
    vin = np.concatenate([np.arange(low, high, 0.05) * LSB for low, high in spans])
    ideal = np.floor(vin / LSB + 1e-9).astype(int)
    worst = 0
    for offset in (-8, -4, 4, 8):
        codes = ideal_converter(fast_threshold=offset * LSB).convert(vin)
        worst = max(worst, int(np.max(np.abs(codes - ideal))))
    for seed in range(4):
        codes = ideal_converter(fast_noise=8 * LSB).convert(vin, rng=Uniform(seed))
        worst = max(worst, int(np.max(np.abs(codes - ideal))))
    assert worst <= 1


def test_fast_error_beyond_the_window_shows():
    vin = np.arange(80, 150, 0.05) * LSB
    codes = ideal_converter(fast_threshold=24 * LSB).convert(vin)
    assert np.max(np.abs(codes - np.floor(vin / LSB + 1e-9))) >= 4


class Counting:
    """Stands in for the generator and counts its draws, each of which is +1."""

    def __init__(self):
        self.shapes = []

    def standard_normal(self, shape):
        self.shapes.append(tuple(shape))
        return np.ones(shape)


def test_input_noise_spreads_codes_by_sigma():
    # 2 LSB rms on a fixed input mid-code: floor codes spread by sqrt(2^2 + 1/12) LSB
    vin = np.full(40000, 300.5 * LSB)
    codes = ideal_converter().convert(vin, np.random.default_rng(1), 2 * LSB)
    assert np.std(codes) == pytest.approx(np.sqrt(4 + 1 / 12), rel=0.03)
    assert np.mean(codes) == pytest.approx(300, abs=0.05)


def test_input_noise_is_drawn_once_a_conversion():
    rng = Counting()
    vin = np.array([100.5, 600.5]) * LSB
    codes = ideal_converter().convert(vin, rng, 3 * LSB)
    # one draw for the whole search, so +1 sigma moves each code by 3, not by 3 for every decision
    assert rng.shapes == [(2,)]
    assert codes.tolist() == [103, 603]


def test_comparator_noise_is_drawn_on_every_decision():
    rng = Counting()
    ideal_converter(fast_noise=LSB, low_noise_noise=LSB).convert(np.array([100.5 * LSB]), rng, 3 * LSB)
    assert len(rng.shapes) == 1 + 5 + 6


def test_zero_input_noise_leaves_the_codes():
    vin = np.arange(0.1, 0.9, 0.37 * LSB)
    converter = ideal_converter(fast_noise=2 * LSB, low_noise_noise=0.5 * LSB)
    plain = converter.convert(vin, np.random.default_rng(5))
    silent = converter.convert(vin, np.random.default_rng(5), 0.0)
    assert np.array_equal(plain, silent)


def test_zero_noise_table_leaves_the_reading():
    frontend = ideal_frontend()
    converter = ideal_converter(low_noise_noise=0.3 * LSB)
    plain = model.temperature_error(converter, frontend, seed=7)
    frontend.noise = model.SampledNoise([-40.0, 125.0], [0.0, 0.0], [0.0, 0.0])
    silent = model.temperature_error(converter, frontend, seed=7)
    for supply in model.SUPPLIES:
        assert np.array_equal(plain.ptat_codes[supply], silent.ptat_codes[supply])
        assert np.array_equal(plain.vbe_codes[supply], silent.vbe_codes[supply])


def test_front_end_noise_reaches_the_reading():
    frontend = ideal_frontend()
    quiet = model.temperature_error(ideal_converter(), frontend, seed=3).worst_degc
    frontend.noise = model.SampledNoise([-40.0, 125.0], [1e-3, 1e-3], [0.1e-3, 0.1e-3])
    noisy = model.temperature_error(ideal_converter(), frontend, seed=3).worst_degc
    # 1 mV rms is about one code on D_PTAT, and the worst of 4953 readings lies near four sigma
    assert noisy > quiet + 0.5


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_noise_interpolates_in_temperature(order):
    temperatures = np.array([-40.0, 27.0, 125.0])[order]
    ptat = np.array([0.8e-3, 1.0e-3, 1.2e-3])[order]
    vbe = np.array([0.10e-3, 0.15e-3, 0.16e-3])[order]
    noise = model.SampledNoise(temperatures, ptat, vbe)
    assert noise.at(-40.0) == pytest.approx((0.8e-3, 0.10e-3))
    assert noise.at(125.0) == pytest.approx((1.2e-3, 0.16e-3))
    assert noise.at(76.0) == pytest.approx((1.1e-3, 0.155e-3))
    ptat_sigma, vbe_sigma = noise.at(np.array([-6.5, 27.0]))
    assert ptat_sigma.tolist() == pytest.approx([0.9e-3, 1.0e-3])


@pytest.mark.parametrize("temperatures, ptat", [
    ([27.0], [1e-3]),
    ([27.0, 27.0], [1e-3, 1e-3]),
    ([-40.0, 125.0], [1e-3, float("nan")]),
    ([-40.0, 125.0], [1e-3, -1e-3]),
])
def test_bad_noise_table_fails(temperatures, ptat):
    with pytest.raises(ValueError):
        model.SampledNoise(temperatures, ptat, [0.0] * len(ptat))


def test_measured_weights_set_the_levels():
    weights = 2.0 ** np.arange(10)
    weights[9] += 0.5
    array = model.Array(weights=weights, attenuation=0.97)
    assert array.level(512, 1.0) == pytest.approx(512.5 / 1024)
    assert array.level(511, 1.0) == pytest.approx(511 / 1024)
    assert array.level(1023, 1.0) == pytest.approx(1023.5 / 1024)


# temperature error

def test_quantisation_alone_stays_within_budget():
    reading = model.temperature_error(ideal_converter(), ideal_frontend())
    # half an LSB on each code at the reading and at both trim points
    assert 0.3 < reading.worst_degc <= 0.66


def test_planted_supply_term_moves_the_figure():
    clean = model.temperature_error(ideal_converter(), ideal_frontend()).worst_degc
    # 20 mV/V on VPTAT is 2.4 mV, about 2.5 LSB, at either end of the supply range
    planted = model.temperature_error(ideal_converter(), ideal_frontend(supply_term=20e-3)).worst_degc
    assert planted > clean + 0.5


def test_worst_is_taken_over_every_supply():
    frontend = ideal_frontend()
    low_only = dict(frontend.vptat)
    low_only[1.08] = low_only[1.08] + 3e-3
    reading = model.temperature_error(ideal_converter(), model.FrontEnd(frontend.temperatures, low_only,
                                                                         frontend.vbe))
    assert np.max(np.abs(reading.errors[1.08])) == pytest.approx(reading.worst_degc)
    assert reading.worst_degc > 1.0


def test_a_falling_ratio_fails():
    frontend = ideal_frontend()
    swapped = model.FrontEnd(frontend.temperatures, frontend.vbe, frontend.vptat)
    with pytest.raises(ValueError):
        model.temperature_error(ideal_converter(), swapped)


# readout weight

def test_weighted_ratio():
    assert model.ratio(500, 700, weight=1.0) == pytest.approx(500 / 1200)
    assert model.ratio(500, 700, weight=0.5) == pytest.approx(250 / 950)
    assert model.ratio(500, 700) == pytest.approx(model.READOUT_WEIGHT * 500 / (700 + model.READOUT_WEIGHT * 500))


def test_weight_takes_the_curvature_out_of_the_typical_front_end():
    frontend = frontend_case.read(TYPICAL)
    assert budget.curvature(frontend) <= 0.3
    assert budget.curvature(frontend, weight=1.0) > 0.3


def test_weight_is_the_scan_minimiser():
    rows = readout_weight.scan(frontend_case.read(TYPICAL), readout_weight.weights())
    assert readout_weight.best(rows, 1)[0] == pytest.approx(model.READOUT_WEIGHT)


def test_typical_case_reads_back():
    frontend = frontend_case.read(TYPICAL)
    assert frontend.supplies == list(model.SUPPLIES)
    assert frontend.temperatures[0] == model.TRIM_COLD and frontend.temperatures[-1] == model.TRIM_HOT
    vptat, vbe = frontend.at(model.TRIM_SUPPLY, 27.0)
    assert vptat == pytest.approx(0.51641, abs=1e-5) and vbe == pytest.approx(0.70403, abs=1e-5)


# simulator output

def test_figures_read_each_name_once():
    text = "attenuation = 0.97\nweight_0 = 1.0001\nother = 3\n"
    assert bench.figures(text, ["attenuation", "weight_0"], "deck") == {"attenuation": 0.97, "weight_0": 1.0001}


@pytest.mark.parametrize("text", [
    "attenuation = 0.97\n",
    "attenuation = 0.97\nweight_0 = \n",
    "attenuation = 0.97\nweight_0 = abc\n",
    "attenuation = 0.97\nweight_0 = nan\n",
    "attenuation = 0.97\nweight_0 = 1\nweight_0 = 1\n",
    "",
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(BenchError):
        bench.figures(text, ["attenuation", "weight_0"], "deck")


SWEEP = (" temp-sweep        v(vptat)          v(vbe)            vr1_drop\n"
         " 2.7000000000e+01  5.1641233171e-01  7.0402812166e-01  5.5151529422e-02\n"
         " 2.6000000000e+01  5.1463817537e-01  7.0521102192e-01  5.4959271027e-02\n")


def test_sweep_columns_read_a_wrdata_file(tmp_path):
    path = tmp_path / "frontend_cold_1"
    path.write_text(SWEEP)
    data = bench.sweep_columns(path)
    assert data.shape == (2, 4)
    assert data[1, 0] == 26.0 and data[0, 1] == pytest.approx(0.51641233171)


@pytest.mark.parametrize("text", [
    "",
    SWEEP.replace("v(vbe)", "v(vq1)"),
    SWEEP.replace("5.1463817537e-01", "5.14638x7537e-01"),
    SWEEP.replace("5.1463817537e-01", "nan"),
    SWEEP.rsplit(" ", 2)[0] + "\n",
    SWEEP.split("\n")[0] + "\n",
])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "frontend_cold_1"
    path.write_text(text)
    with pytest.raises(BenchError):
        bench.sweep_columns(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(BenchError):
        bench.sweep_columns(tmp_path / "frontend_cold_1")
