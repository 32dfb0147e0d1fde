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
    comparator = model.Comparator(data["fast_threshold"], data["low_noise_threshold"], data["fast_noise"],
                                  data["low_noise_noise"])
    return data, frontend, model.Converter(array, comparator, data["reference"])


def continuous_error(frontend, supplies, offset=0.0):
    """Error after trim with codes taken as exact fractions of VREF, offset (V) added to both inputs."""
    temperatures = np.linspace(model.TRIM_COLD, model.TRIM_HOT, 1651)

    def mu(supply, temperature):
        vptat, vbe = frontend.at(supply, temperature)
        return (vptat + offset) / (vptat + vbe + 2 * offset)

    cold, hot = mu(model.TRIM_SUPPLY, model.TRIM_COLD), mu(model.TRIM_SUPPLY, model.TRIM_HOT)
    worst = 0.0
    for supply in supplies:
        reading = model.TRIM_COLD + (mu(supply, temperatures) - cold) * (model.TRIM_HOT - model.TRIM_COLD) / (hot - cold)
        worst = max(worst, float(np.max(np.abs(reading - temperatures))))
    return worst


def straight(frontend):
    """The front end at 1.2 V reduced to straight lines through its ends, at every supply."""
    t = frontend.temperatures
    lines = {}
    for name in ("vptat", "vbe"):
        values = getattr(frontend, name)[model.TRIM_SUPPLY]
        line = values[0] + (values[-1] - values[0]) * (t - t[0]) / (t[-1] - t[0])
        lines[name] = {supply: line for supply in frontend.supplies}
    return model.FrontEnd(t, lines["vptat"], lines["vbe"])


def degc_per_lsb(frontend, reference):
    """Reading change for one LSB on D_PTAT and on D_VBE, the larger over the range at 1.2 V."""
    t = frontend.temperatures
    vptat, vbe = frontend.vptat[model.TRIM_SUPPLY], frontend.vbe[model.TRIM_SUPPLY]
    mu = vptat / (vptat + vbe)
    slope = (mu[-1] - mu[0]) / (t[-1] - t[0])
    lsb = reference / model.CODES
    return float(np.max(vbe * lsb / (vptat + vbe) ** 2 / slope)), float(np.max(vptat * lsb / (vptat + vbe) ** 2 / slope))


def dac_nonlinearity(array):
    """Largest distance of a trial level from its ideal code, in LSB."""
    codes = np.arange(model.CODES)
    return float(np.max(np.abs(array.level(codes, 1.0) * model.CODES - codes)))


def corner_shares(data, frontend, converter):
    quiet = model.Converter(converter.array, model.Comparator(converter.comparator.fast_threshold,
                                                              converter.comparator.low_noise_threshold),
                            converter.reference)
    ideal = model.Converter(model.Array.ideal(), model.Comparator(), converter.reference)
    noisy = model.temperature_error(converter, frontend).worst_degc
    silent = model.temperature_error(quiet, frontend).worst_degc
    curvature = continuous_error(frontend, [model.TRIM_SUPPLY])
    offset = converter.comparator.low_noise_threshold / converter.array.attenuation
    ptat_lsb, vbe_lsb = degc_per_lsb(frontend, converter.reference)
    return {
        "total_degc": noisy,
        "quantisation_degc": model.temperature_error(ideal, straight(frontend)).worst_degc,
        "noise_degc": noisy - silent,
        "offset_after_trim_degc": continuous_error(frontend, [model.TRIM_SUPPLY], offset) - curvature,
        "curvature_degc": curvature,
        "supply_degc": continuous_error(frontend, frontend.supplies) - curvature,
        "dac_nonlinearity_lsb": dac_nonlinearity(converter.array),
        "degc_per_lsb_ptat": ptat_lsb,
        "degc_per_lsb_vbe": vbe_lsb,
        "low_noise_threshold_mv": converter.comparator.low_noise_threshold * 1e3,
        "fast_threshold_mv": converter.comparator.fast_threshold * 1e3,
        "low_noise_noise_uvrms": converter.comparator.low_noise_noise * 1e6,
        "fast_noise_uvrms": converter.comparator.fast_noise * 1e6,
    }


def spread(samples):
    """Spread over the mismatch samples at 27 degC and 1.2 V, before trim, and the worst error after it."""
    vptat, vbe, dac, errors = [], [], [], []
    for data, frontend, converter in samples:
        at_27 = frontend.at(model.TRIM_SUPPLY, 27.0)
        vptat.append(float(at_27[0]))
        vbe.append(float(at_27[1]))
        dac.append(dac_nonlinearity(converter.array))
        errors.append(model.temperature_error(converter, frontend, seed=int(data["seed"])).worst_degc)
    return {"samples": len(samples), "vptat_sigma_mv": 1e3 * float(np.std(vptat, ddof=1)),
            "vbe_sigma_mv": 1e3 * float(np.std(vbe, ddof=1)), "dac_nonlinearity_worst_lsb": max(dac),
            "worst_after_trim_degc": max(errors)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the model bench's run folders, as signoff leaves them (spec/model)")
    args = parser.parse_args(argv)
    paths = sorted(Path(args.runs).glob("*/model_inputs.json"))
    if not paths:
        print(f"budget: no model_inputs.json under {args.runs}", file=sys.stderr)
        return 1
    samples = []
    for path in paths:
        data, frontend, converter = load(path)
        if data["seed"]:
            samples.append((data, frontend, converter))
            continue
        for name, value in corner_shares(data, frontend, converter).items():
            print(f"{data['corner']} {name} = {value:.4g}")
    if len(samples) > 1:
        for name, value in spread(samples).items():
            print(f"samples {name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
