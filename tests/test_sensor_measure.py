import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sensor_measure as measure  # noqa: E402

SUPPLY = 1.2
REFERENCE = 1.0
START = 150e-9
CONVERSION = 1.6e-6
PERIOD = 100e-9


def waveform(codes, vptat=0.52, vbe=0.70, vin_offset=0.0, supply_current=-50e-6, reference_current=-10e-6,
             pairs=2, vptat_slope=0.0, top_drift=0.0):
    """A transient of whole pairs: codes[k] leaves at the end of conversion k.

    TOP follows the plates from the sampling instant on, and drifts by top_drift (V/s) on top of that."""
    time = np.arange(0.0, START + pairs * 2 * CONVERSION + 300e-9, 1e-9)
    waves = {name: np.zeros_like(time) for name in
             ["top_sample", "sel", "ch", "valid", "cmp_clk"] + [f"dout{bit}" for bit in range(10)]
             + [f"dac{bit}" for bit in range(10)]}
    waves["time"] = time
    waves["vptat"] = vptat + vptat_slope * time
    waves["vbe"] = np.full_like(time, vbe)
    waves["vcm"] = np.full_like(time, 0.6)
    waves["top"] = np.full_like(time, 0.6)
    waves["vdd_source"] = np.full_like(time, SUPPLY)
    waves["vref_source"] = np.full_like(time, REFERENCE)
    waves["i_supply"] = np.full_like(time, supply_current)
    waves["i_reference"] = np.full_like(time, reference_current)
    waves["vin"] = np.zeros_like(time)
    for index in range(2 * pairs):
        begin = START + index * CONVERSION
        is_ptat = index % 2 == 0
        inside = (time >= begin) & (time < begin + CONVERSION)
        waves["sel"][inside] = SUPPLY if is_ptat else 0.0
        waves["top_sample"][(time >= begin) & (time < begin + 450e-9)] = SUPPLY
        node = waves["vptat"] if is_ptat else waves["vbe"]
        waves["vin"][inside] = node[inside] + vin_offset
        after = time >= begin + CONVERSION + 2e-9
        for bit in range(10):
            waves[f"dout{bit}"][after] = SUPPLY if codes[index] >> bit & 1 else 0.0
        waves["ch"][after] = SUPPLY if is_ptat else 0.0

        # eleven decisions from cycle 5 on, the last one on the final code
        for cycle in range(5, 16):
            edge = begin + (cycle + 0.5) * PERIOD
            waves["cmp_clk"][(time >= edge) & (time < edge + PERIOD / 2)] = SUPPLY
        trial = np.where(time >= begin + 15 * PERIOD, codes[index], 512)
        holding = (time >= begin + 450e-9) & (time < begin + CONVERSION)
        for bit in range(10):
            waves[f"dac{bit}"][holding] = SUPPLY * (trial[holding] >> bit & 1)
        sampled = node[np.searchsorted(time, begin + 450e-9)] + vin_offset
        plates = np.where(time >= begin + 500e-9, trial * REFERENCE / 1024, sampled)
        waves["top"][holding] += (measure.PLATE_TO_TOP * (plates[holding] - sampled)
                                  + top_drift * (time[holding] - begin - 450e-9))
    return waves


def write(waves, path):
    names = list(waves)
    names.remove("time")
    names.insert(0, "time")
    table = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_pair():
    result = measure.figures(waveform([512, 512, 532, 716]), SUPPLY, REFERENCE)
    assert result["d_ptat"] == 532 and result["d_vbe"] == 716
    assert result["ideal_ptat"] == 532 and result["ideal_vbe"] == 716
    assert result["code_error_lsb"] == 0
    assert result["analog_power_uw"] == pytest.approx(70.0, rel=1e-6)
    assert result["mu"] == pytest.approx(0.87 * 532 / (716 + 0.87 * 532))
    assert result["vcm_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["valid_pulses"] == 0


def test_worst_code_error_in_either_channel():
    ptat_worse = measure.figures(waveform([512, 512, 535, 715]), SUPPLY, REFERENCE)
    vbe_worse = measure.figures(waveform([512, 512, 533, 719]), SUPPLY, REFERENCE)
    assert ptat_worse["code_error_lsb"] == 3
    assert vbe_worse["code_error_lsb"] == 3


def test_only_the_last_pair_is_judged():
    result = measure.figures(waveform([300, 900, 532, 716]), SUPPLY, REFERENCE)
    assert result["code_error_lsb"] == 0


def test_ideal_code_comes_from_the_unloaded_node():
    # VPTAT rises 1 mV every 100 ns, so the ideal code is that of the node just before SEL connects it
    slope = 0.01e6
    instant = START + 2 * CONVERSION + 450e-9
    code = int(np.floor(1024 * (0.52 + slope * (instant - 452e-9))))
    result = measure.figures(waveform([512, 512, code, 716], vptat_slope=slope), SUPPLY, REFERENCE)
    assert result["ideal_ptat"] == code
    assert result["code_error_lsb"] == 0


def test_node_that_sags_under_the_array_is_caught():
    # the array pulls VPTAT 5 mV down while tracking, and the code follows the pulled node
    waves = waveform([512, 512, 527, 716])
    time = waves["time"]
    begin = START + 2 * CONVERSION
    waves["vptat"][(time > begin) & (time < begin + 460e-9)] -= 5e-3
    result = measure.figures(waves, SUPPLY, REFERENCE)
    assert result["ideal_ptat"] == 532
    assert result["code_error_lsb"] == 5
    assert result["node_sag_ptat_lsb"] == pytest.approx(-5.12, rel=1e-3)


def test_top_plate_error_keeps_its_sign():
    waves = waveform([512, 512, 532, 716])
    waves["top"] = waves["top"] - 4.5e-3
    assert measure.figures(waves, SUPPLY, REFERENCE)["top_error_mv"] == pytest.approx(-4.5, rel=1e-6)


def test_vin_error_keeps_its_sign():
    above = measure.figures(waveform([512, 512, 532, 716], vin_offset=2e-3), SUPPLY, REFERENCE)
    below = measure.figures(waveform([512, 512, 532, 716], vin_offset=-1e-3), SUPPLY, REFERENCE)
    assert above["vin_error_ptat_lsb"] == pytest.approx(2.048, rel=1e-3)
    assert below["vin_error_vbe_lsb"] == pytest.approx(-1.024, rel=1e-3)


def test_power_is_what_the_sources_deliver():
    result = measure.figures(waveform([512, 512, 532, 716], supply_current=-100e-6, reference_current=0.0),
                                 SUPPLY, REFERENCE)
    assert result["analog_power_uw"] == pytest.approx(120.0, rel=1e-6)


def test_worst_keeps_the_largest_magnitude_in_both_orders():
    assert measure.worst([1.0, -3.0]) == -3.0
    assert measure.worst([-3.0, 1.0]) == -3.0
    assert measure.worst([0.5, 2.0]) == 2.0
    assert measure.worst([2.0, 0.5]) == 2.0


def test_round_trip_through_a_file(tmp_path):
    path = write(waveform([512, 512, 532, 716]), tmp_path / "sensor.txt")
    result = measure.figures(measure.load(path), SUPPLY, REFERENCE)
    assert result["code_error_lsb"] == 0
    assert result["analog_power_uw"] == pytest.approx(70.0, rel=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    path = write(waveform([512, 512, 532, 716]), tmp_path / "sensor.txt")
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError):
        measure.load(path)


def test_short_line_fails(tmp_path):
    path = write(waveform([512, 512, 532, 716]), tmp_path / "sensor.txt")
    lines = path.read_text().split("\n")
    lines[40] = " ".join(lines[40].split()[:-1])
    path.write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError):
        measure.load(path)


def test_missing_signal_fails():
    waves = waveform([512, 512, 532, 716])
    del waves["vcm"]
    with pytest.raises(measure.MeasureError):
        measure.figures(waves, SUPPLY, REFERENCE)


def test_unfinished_run_fails():
    waves = waveform([512, 512], pairs=1)
    short = {name: values[waves["time"] < 1.7e-6] for name, values in waves.items()}
    with pytest.raises(measure.MeasureError):
        measure.figures(short, SUPPLY, REFERENCE)


def test_wrong_channel_flag_fails():
    waves = waveform([512, 512, 532, 716])
    waves["ch"] = SUPPLY - waves["ch"]
    with pytest.raises(measure.MeasureError):
        measure.figures(waves, SUPPLY, REFERENCE)


def test_dead_front_end_fails():
    # a core that never started leaves VPTAT near 0 V, where code 0 would match its ideal code
    with pytest.raises(measure.MeasureError):
        measure.figures(waveform([0, 0, 0, 716], vptat=0.0), SUPPLY, REFERENCE)


def test_held_charge_without_drift():
    result = measure.figures(waveform([512, 512, 532, 716]), SUPPLY, REFERENCE)
    assert result["top_sampling_ptat_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["top_decision_ptat_mv"] == pytest.approx(0.976 * (532 / 1024 - 0.52) * 1e3, rel=1e-6)
    assert result["hold_drift_mv"] == pytest.approx(0.0, abs=1e-6)


def test_hold_drift_runs_to_the_last_decision():
    # 10 mV/us from the sampling instant to 3 ns before the last comparator clock edge, 1.1 us later
    result = measure.figures(waveform([512, 512, 532, 716], top_drift=-1e4), SUPPLY, REFERENCE)
    assert result["hold_drift_ptat_mv"] == pytest.approx(-10 * 1.097, rel=1e-3)
    assert result["hold_drift_vbe_mv"] == pytest.approx(-10 * 1.097, rel=1e-3)
    assert result["hold_drift_mv"] == pytest.approx(-10 * 1.097, rel=1e-3)


def test_hold_drift_leaves_the_top_offset_at_sampling_out():
    waves = waveform([512, 512, 532, 716])
    waves["top"] = waves["top"] + 3e-3
    result = measure.figures(waves, SUPPLY, REFERENCE)
    assert result["top_sampling_vbe_mv"] == pytest.approx(3.0, rel=1e-6)
    assert result["hold_drift_mv"] == pytest.approx(0.0, abs=1e-6)


def test_drift_in_one_channel_is_the_worst():
    waves = waveform([512, 512, 532, 716])
    time = waves["time"]
    vbe_hold = (time > START + 3 * CONVERSION + 450e-9) & (time < START + 4 * CONVERSION)
    waves["top"][vbe_hold] += 2e-3
    result = measure.figures(waves, SUPPLY, REFERENCE)
    assert result["hold_drift_ptat_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["hold_drift_mv"] == pytest.approx(2.0, rel=1e-6)


def test_conversion_without_comparator_clock_fails():
    waves = waveform([512, 512, 532, 716])
    waves["cmp_clk"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError):
        measure.figures(waves, SUPPLY, REFERENCE)


def test_kickback_while_the_comparator_evaluates_is_not_drift():
    waves = waveform([512, 512, 532, 716])
    waves["vcm"] = waves["vcm"] - 4e-3 * (waves["cmp_clk"] > SUPPLY / 2)
    waves["top"] = waves["top"] - 4e-3 * (waves["cmp_clk"] > SUPPLY / 2)
    result = measure.figures(waves, SUPPLY, REFERENCE)
    assert result["vcm_drift_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["hold_drift_mv"] == pytest.approx(0.0, abs=1e-6)


def test_warm_up_conversions_are_left_out_of_the_hold():
    # the first pair's presets come from mid-scale, and its VBE conversion leaves TOP 3 mV off at sampling
    waves = waveform([512, 512, 532, 716])
    time = waves["time"]
    waves["top"][(time > START + CONVERSION) & (time < START + 2 * CONVERSION)] += 3e-3
    result = measure.figures(waves, SUPPLY, REFERENCE)
    assert result["top_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["hold_drift_mv"] == pytest.approx(0.0, abs=1e-6)
