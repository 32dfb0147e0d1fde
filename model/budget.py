#!/usr/bin/env python3
"""Share of each error source in the reading, from the block figures that model runs saved (model_inputs.json)."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

import saftemp_model as model

ROOT = Path(__file__).resolve().parents[1]


def load(path):
    data = json.loads(Path(path).read_text())
    temperatures = np.array(data["temperatures"])
    frontend = model.FrontEnd(temperatures, {float(s): np.array(v) for s, v in data["vptat"].items()},
                              {float(s): np.array(v) for s, v in data["vbe"].items()})
    array = model.Array(np.array(data["weights"]), data["attenuation"])
    noise = data["frontend_noise"]
    frontend.noise = model.SampledNoise(noise["temperatures"], noise["ptat"], noise["vbe"], noise["ptat_low"],
                                        noise["vbe_low"])
    comparator = model.Comparator(data["fast_threshold"], data["low_noise_threshold"], data["fast_noise"],
                                  data["low_noise_noise"])
    return data, frontend, model.Converter(array, comparator, data["reference"])


def continuous_readings(frontend, supply, temperatures, offset=0.0, weight=model.READOUT_WEIGHT):
    """Readings after trim with codes taken as exact fractions of VREF, offset (V) added to both inputs."""

    def mu(at_supply, temperature):
        vptat, vbe = frontend.at(at_supply, temperature)
        return model.ratio(vptat + offset, vbe + offset, weight)

    cold, hot = mu(model.TRIM_SUPPLY, model.TRIM_COLD), mu(model.TRIM_SUPPLY, model.TRIM_HOT)
    return model.trimmed(mu(supply, temperatures), cold, hot)


def curvature(frontend, weight=model.READOUT_WEIGHT):
    """Largest error after trim at the trim supply, from exact voltages, so without quantisation or noise."""
    t = model.reading_temperatures()
    return float(np.max(np.abs(continuous_readings(frontend, model.TRIM_SUPPLY, t, weight=weight) - t)))


def largest(differences):
    return max(float(np.max(np.abs(difference))) for difference in differences)


def degc_per_lsb(frontend, reference):
    """Reading change for one LSB on D_PTAT and on D_VBE, the larger over the range at 1.2 V."""
    t = frontend.temperatures
    vptat, vbe = frontend.vptat[model.TRIM_SUPPLY], frontend.vbe[model.TRIM_SUPPLY]
    weight = model.READOUT_WEIGHT
    mu = model.ratio(vptat, vbe, weight)
    slope = (mu[-1] - mu[0]) / (t[-1] - t[0])
    per_lsb = weight * reference / model.CODES / (vbe + weight * vptat) ** 2 / slope
    return float(np.max(vbe * per_lsb)), float(np.max(vptat * per_lsb))


def dac_nonlinearity(array):
    """Largest distance of a trial level from the line through codes 0 and 1023, in LSB; a gain cancels in mu."""
    codes = np.arange(model.CODES)
    levels = array.level(codes, 1.0) * model.CODES
    line = levels[-1] * codes / codes[-1]
    return float(np.max(np.abs(levels - line)))


def corner_shares(data, frontend, converter):
    """Each source as the largest change that it makes to a reading, taken point by point over the range."""
    ideal = model.Converter(model.Array.ideal(), model.Comparator(), converter.reference)
    noisy = model.temperature_error(converter, frontend)
    quiet = model.FrontEnd(frontend.temperatures, frontend.vptat, frontend.vbe)
    quantised = model.temperature_error(ideal, quiet)
    t = noisy.temperatures
    supplies = frontend.supplies
    exact = {supply: continuous_readings(frontend, supply, t) for supply in supplies}
    offset = converter.comparator.low_noise_threshold / converter.array.attenuation
    shifted = {supply: continuous_readings(frontend, supply, t, offset) for supply in supplies}
    ptat_lsb, vbe_lsb = degc_per_lsb(frontend, converter.reference)
    worst_lsb, lsb = max(ptat_lsb, vbe_lsb), converter.reference / model.CODES
    return {
        "total_degc": noisy.worst_degc,
        "quantisation_degc": largest(quantised.errors[s] + t - exact[s] for s in supplies),
        "noise_3sigma_degc": 3 * converter.comparator.low_noise_noise / converter.array.attenuation / lsb * worst_lsb,
        "frontend_noise_3sigma_degc": frontend_noise(frontend, ptat_lsb, vbe_lsb, lsb),
        "comparator_offset_degc": largest(shifted[s] - exact[s] for s in supplies),
        "dac_degc": dac_nonlinearity(converter.array) * worst_lsb,
        "curvature_degc": curvature(frontend),
        "supply_degc": largest(exact[s] - exact[model.TRIM_SUPPLY] for s in supplies),
        "dac_nonlinearity_lsb": dac_nonlinearity(converter.array),
        "degc_per_lsb_ptat": ptat_lsb,
        "degc_per_lsb_vbe": vbe_lsb,
        "low_noise_threshold_mv": converter.comparator.low_noise_threshold * 1e3,
        "fast_threshold_mv": converter.comparator.fast_threshold * 1e3,
        "low_noise_noise_uvrms": converter.comparator.low_noise_noise * 1e6,
        "fast_noise_uvrms": converter.comparator.fast_noise * 1e6,
        "frontend_ptat_noise_uvrms": float(np.max(frontend.noise.ptat)) * 1e6,
        "frontend_vbe_noise_uvrms": float(np.max(frontend.noise.vbe)) * 1e6,
    }


def frontend_noise(frontend, ptat_lsb, vbe_lsb, lsb):
    """Three sigma of one pair's reading from the sampled noise of both channels, at the worst temperature."""
    sigma = np.hypot(frontend.noise.ptat / lsb * ptat_lsb, frontend.noise.vbe / lsb * vbe_lsb)
    return 3 * float(np.max(sigma))


def spread(samples):
    """Spread over the mismatch samples at 27 degC and 1.2 V, before trim, and the worst error after it."""
    vptat, vbe, dac, errors, thresholds = [], [], [], [], []
    for data, frontend, converter in samples:
        thresholds.append(converter.comparator.low_noise_threshold)
        at_27 = frontend.at(model.TRIM_SUPPLY, 27.0)
        vptat.append(float(at_27[0]))
        vbe.append(float(at_27[1]))
        dac.append(dac_nonlinearity(converter.array))
        errors.append(model.temperature_error(converter, frontend, seed=int(data["seed"])).worst_degc)
    ptat_lsb, vbe_lsb = degc_per_lsb(samples[0][1], samples[0][2].reference)
    lsb = samples[0][2].reference / model.CODES
    vptat_sigma, vbe_sigma = float(np.std(vptat, ddof=1)), float(np.std(vbe, ddof=1))
    return {"samples": len(samples), "vptat_sigma_mv": 1e3 * vptat_sigma, "vbe_sigma_mv": 1e3 * vbe_sigma,
            "vptat_sigma_before_trim_degc": vptat_sigma / lsb * ptat_lsb,
            "vbe_sigma_before_trim_degc": vbe_sigma / lsb * vbe_lsb,
            "ln_threshold_sigma_mv": 1e3 * float(np.std(thresholds, ddof=1)),
            "ln_threshold_worst_mv": 1e3 * float(np.max(np.abs(thresholds))),
            "ln_threshold_worst_before_trim_degc": offset_before_trim(samples, max(thresholds, key=abs)),
            "ln_threshold_worst_after_trim_degc": offset_after_trim(samples, max(thresholds, key=abs)),
            "dac_nonlinearity_worst_lsb": max(dac), "worst_after_trim_degc": max(errors)}


def offset_before_trim(samples, threshold):
    """Move of the reading at 27 degC and 1.2 V for a threshold common to both codes, with the clean trim line."""
    _, frontend, converter = samples[0]
    offset = threshold / converter.array.attenuation
    vptat, vbe = frontend.at(model.TRIM_SUPPLY, 27.0)
    cold, hot = (model.ratio(*frontend.at(model.TRIM_SUPPLY, temperature))
                 for temperature in (model.TRIM_COLD, model.TRIM_HOT))
    slope = (hot - cold) / (model.TRIM_HOT - model.TRIM_COLD)
    return float(abs(model.ratio(vptat + offset, vbe + offset) - model.ratio(vptat, vbe)) / slope)


def offset_after_trim(samples, threshold):
    _, frontend, converter = samples[0]
    offset = threshold / converter.array.attenuation
    t = model.reading_temperatures()
    return largest(continuous_readings(frontend, supply, t, offset) - continuous_readings(frontend, supply, t)
                   for supply in frontend.supplies)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the model bench's run folders, as signoff leaves them (spec/model)")
    args = parser.parse_args(argv)
    paths = sorted(Path(args.runs).glob("*/model_inputs.json"))
    if not paths:
        print(f"budget: no model_inputs.json under {args.runs}", file=sys.stderr)
        return 1
    print(f"readout weight a = {model.READOUT_WEIGHT}")
    samples = {}
    for path in paths:
        data, frontend, converter = load(path)
        if data["seed"]:
            samples.setdefault(data["corner"], []).append((data, frontend, converter))
            continue
        for name, value in corner_shares(data, frontend, converter).items():
            print(f"{data['corner']} {name} = {value:.4g}")

    # each corner's samples apart, so that a spread is the mismatch at one corner
    for corner, group in samples.items():
        if len(group) > 1:
            for name, value in spread(group).items():
                print(f"samples_{corner} {name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
