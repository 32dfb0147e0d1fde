#!/usr/bin/env python3
"""Model bench: block figures at the corner or mismatch sample, the temperature error, and the model against a pair."""

import csv
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import frontend_noise  # noqa: E402
import saftemp_model as model  # noqa: E402
import sensor  # noqa: E402
import sensor_measure as measure  # noqa: E402
from frontend_start import BenchError, deck, figures, number, running_core, setting, simulate, split  # noqa: E402

# the front end's sweep walks out from 27 degC: cold holds 27 down to -40, hot 27 up to 125
SWEEP_FILES = ("frontend_cold_{index}", "frontend_hot_{index}")


def run_deck(path, includes, folder, name):
    title, body = split(path)
    return simulate(deck(title, body, includes, folder, name), folder)


def sweep_columns(path):
    """Temperature, VPTAT, VBE and the drop across R1 from one wrdata file of the front-end sweep."""
    if not path.is_file():
        raise BenchError(f"the front-end sweep wrote no {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["temp-sweep", "v(vptat)", "v(vbe)", "vr1_drop"]:
        raise BenchError(f"{path.name} does not start with the sweep's header")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds no complete sweep")
    return data


def frontend_sweep(includes, folder):
    """VPTAT and VBE from -40 to 125 degC in 1 degC steps at the three supplies."""
    run_deck(ROOT / "model/frontend.sp", includes, folder, "frontend_sweep")
    return read_sweep(folder)


def read_sweep(folder):
    """The front end from the wrdata files that model/frontend.sp left in folder."""
    vptat, vbe = {}, {}
    temperatures = None
    for index, supply in enumerate(model.SUPPLIES):
        data = np.vstack([sweep_columns(folder / name.format(index=index)) for name in SWEEP_FILES])
        data = data[np.unique(data[:, 0], return_index=True)[1]]
        for row in data:
            running_core(row[3], row[0])
        if temperatures is None:
            temperatures = data[:, 0]
        elif not np.array_equal(temperatures, data[:, 0]):
            raise BenchError(f"the sweep at {supply} V has other temperatures")
        vptat[supply], vbe[supply] = data[:, 1], data[:, 2]
    if temperatures[0] > model.TRIM_COLD or temperatures[-1] < model.TRIM_HOT or np.max(np.diff(temperatures)) > 15:
        raise BenchError("the front-end sweep does not cover -40 to 125 degC in steps of 15 degC or less")
    return model.FrontEnd(temperatures, vptat, vbe)


def array_weights(includes, folder):
    text = run_deck(ROOT / "model/dac_weights.sp", includes, folder, "dac_weights")
    names = [f"weight_{bit}" for bit in range(10)] + ["attenuation"]
    found = figures(text, names, "dac_weights")
    weights = np.array([found[f"weight_{bit}"] for bit in range(10)])
    return model.Array(weights=weights, attenuation=found["attenuation"])


def comparator_figures(includes, folder, with_noise):
    """Thresholds by the counted bisection of each mode and, at a corner, each mode's noise estimate."""
    # Eight halvings (0.25 mV, a quarter of an LSB) serve the model, and cut the bisection by a quarter.
    title, body = split(ROOT / "benches/comparator_offset.sp")
    body = body.replace(".param bisection_steps=11", ".param bisection_steps=8")
    if ".param bisection_steps=8" not in body:
        raise BenchError("comparator_offset.sp no longer sets bisection_steps")
    text = simulate(deck(title, body, includes, folder, "comparator_offset"), folder)
    thresholds = figures(text, ["fast_threshold_mv", "ln_threshold_mv"], "comparator_offset")
    comparator = model.Comparator(fast_threshold=thresholds["fast_threshold_mv"] * 1e-3,
                                  low_noise_threshold=thresholds["ln_threshold_mv"] * 1e-3)
    if with_noise:
        for mode, bench in (("fast", "comparator_fast"), ("low_noise", "comparator_ln")):
            text = run_deck(ROOT / f"benches/{bench}.sp", includes, folder, bench)
            setattr(comparator, f"{mode}_noise", figures(text, ["noise_uvrms"], bench)["noise_uvrms"] * 1e-6)
    return comparator


def write_curves(path, corner, reading):
    """Codes and error every 1 degC at each supply, for the datasheet's plots."""
    stride = int(round(1.0 / model.READING_STEP))
    with open(path, "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["corner", "supply_v", "temp_c", "d_ptat", "d_vbe", "error_degc"])
        for supply in reading.supplies:
            for index in range(0, len(reading.temperatures), stride):
                writer.writerow([corner, supply, f"{reading.temperatures[index]:.1f}",
                                 int(reading.ptat_codes[supply][index]), int(reading.vbe_codes[supply][index]),
                                 f"{reading.errors[supply][index]:.4f}"])


def write_inputs(path, corner, seed, frontend, converter):
    """The block figures that the model ran on, for the error budget."""
    comparator = converter.comparator
    inputs = {
        "corner": corner, "seed": seed, "reference": converter.reference,
        "temperatures": frontend.temperatures.tolist(),
        "vptat": {str(supply): values.tolist() for supply, values in frontend.vptat.items()},
        "vbe": {str(supply): values.tolist() for supply, values in frontend.vbe.items()},
        "weights": converter.array.weights.tolist(), "attenuation": converter.array.attenuation,
        "fast_threshold": comparator.fast_threshold, "low_noise_threshold": comparator.low_noise_threshold,
        "fast_noise": comparator.fast_noise, "low_noise_noise": comparator.low_noise_noise,
        "frontend_noise": {"temperatures": frontend.noise.temperatures.tolist(), "ptat": frontend.noise.ptat.tolist(),
                           "vbe": frontend.noise.vbe.tolist(), "ptat_low": frontend.noise.ptat_low.tolist(),
                           "vbe_low": frontend.noise.vbe_low.tolist()},
    }
    path.write_text(json.dumps(inputs, indent=1))


def transistor_pair(folder, includes, supply, reference, temperature):
    """The whole sensor's codes of the pair that the sensor bench reads, from a run of the model bench's own."""
    pair_folder = folder / "pair"
    pair_folder.mkdir(exist_ok=True)
    waves = sensor.logic_run(pair_folder, includes, temperature)
    return measure.figures(waves, supply, reference)


def agreement(converter, frontend, seen, supply, temperature):
    """Largest code difference between the model and the transistors over the pair that the sensor bench reads."""
    # Devices are silent in a transient, so the model's codes for this comparison are noise-free.
    quiet = model.Converter(converter.array, model.Comparator(converter.comparator.fast_threshold,
                                                              converter.comparator.low_noise_threshold),
                            converter.reference)
    vptat, vbe = frontend.at(supply, temperature)
    ptat_code, vbe_code = int(quiet.convert(vptat)), int(quiet.convert(vbe))
    return {"code_agreement_lsb": max(abs(ptat_code - seen["d_ptat"]), abs(vbe_code - seen["d_vbe"])),
            "model_d_ptat": ptat_code, "model_d_vbe": vbe_code,
            "pair_d_ptat": seen["d_ptat"], "pair_d_vbe": seen["d_vbe"]}


def main():
    folder = Path(setting("DIR"))
    supply, reference, temperature = number("VDD"), number("VREF"), number("TEMP")
    corner = setting("CORNER")
    includes = [setting("HEADER"), setting("NETLIST")]
    # A mismatch sample carries a seed, and skips the comparator's noise estimates and the whole-sensor pair.
    seed = os.environ.get("SIGNOFF_SEED", "")
    sample = seed != ""
    if supply not in model.SUPPLIES:
        raise BenchError(f"the corner's supply {supply} V is not one of the swept {model.SUPPLIES}")

    # The block decks are independent and run side by side, each ngspice on one thread. On its own core the model's
    # planted fault took 18 minutes for its 20 samples. The four noise runs take the threads that the sweep and the
    # bit weights free, while the thresholds' bisection runs on. At a corner the whole-sensor pair needs none of the
    # block figures and takes most of the bench's time, so it starts at once on a thread of its own.
    with ThreadPoolExecutor(1) as pair_pool, ThreadPoolExecutor(3) as pool:
        pair = None if sample else pair_pool.submit(transistor_pair, folder, includes, supply, reference, temperature)
        sweep = pool.submit(frontend_sweep, includes, folder)
        weights = pool.submit(array_weights, includes, folder)
        thresholds = pool.submit(comparator_figures, includes, folder, not sample)
        noise = [pool.submit(frontend_noise.channel_noise, includes, folder, supply, temperature, channel)
                 for temperature, channel in frontend_noise.units()]
        frontend, array, comparator = sweep.result(), weights.result(), thresholds.result()
        frontend.noise = frontend_noise.table([unit.result() for unit in noise])
    converter = model.Converter(array, comparator, reference)

    reading = model.temperature_error(converter, frontend, seed=int(seed) if sample else 0)
    write_curves(folder / "model_curves.csv", corner, reading)
    write_inputs(folder / "model_inputs.json", corner, seed, frontend, converter)
    result = {"temp_error_degc": reading.worst_degc,
              "fast_threshold_mv": comparator.fast_threshold * 1e3,
              "ln_threshold_mv": comparator.low_noise_threshold * 1e3,
              "fast_noise_uvrms": comparator.fast_noise * 1e6,
              "ln_noise_uvrms": comparator.low_noise_noise * 1e6,
              "ptat_noise_uvrms": float(frontend.noise.at(temperature)[0]) * 1e6,
              "vbe_noise_uvrms": float(frontend.noise.at(temperature)[1]) * 1e6,
              "attenuation": array.attenuation,
              "msb_weight_error_lsb": array.weights[9] - 512}
    if pair is not None:
        result |= agreement(converter, frontend, pair.result(), supply, temperature)

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
