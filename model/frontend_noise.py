#!/usr/bin/env python3
"""The front end's noise on VIN as the tracking array samples it, each channel at the ends of the temperature range."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import saftemp_model as model  # noqa: E402
from frontend_start import (BenchError, deck, figures, initial_conditions, operating_point, running_core,  # noqa: E402
                            setting, simulate, split)

DECK = ROOT / "model/frontend_noise.sp"
# Two temperatures keep a mismatch sample within its minute, and the noise rises nearly linearly between them. At tt
# a run with a third point at 27 degC read 0.988 mVrms on VPTAT, against 0.981 on the line between the ends.
TEMPERATURES = (model.TRIM_COLD, model.TRIM_HOT)
CHANNELS = ("vptat", "vbe")
# the band that the array samples, and the slow part below it, kept for the record
BAND = (1e3, 1e9)
LOW_BAND = (10.0, 1e3)
# VIN must sit within about one LSB of the selected output
INPUT_TOLERANCE = 1e-3
# The anchors may carry up to 1 % of the core's smallest branch current (about 1.5 uA at -40 degC).
ANCHOR_LIMIT = 20e-9
# ngspice prints these figures to six digits
PRINTED_TOLERANCE = 1e-5
# the deck's own total against the bands integrated here, which use the same power-law rule
TOTAL_TOLERANCE = 1e-3
NOISE_FIGURES = ["source_v", "vin_v", "r1_drop_v", "anchor_a", "q1_op_a", "q1_noise_a", "noise_total_vrms"]


def start_nodes(path):
    """Net voltages from the first row of the wrdata file that stage 0 writes, less device-internal nodes."""
    if not path.is_file():
        raise BenchError(f"the noise deck wrote no {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0] or lines[0][0] != "time":
        raise BenchError(f"{path.name} does not start with the transient's header")
    names, row = lines[0], lines[1]
    if len(row) != len(names):
        raise BenchError(f"{path.name}: the first row has {len(row)} fields for {len(names)} names")
    nodes = {}
    for name, field in zip(names[1:], row[1:]):
        if "#" in name or name == "time":
            continue
        try:
            value = float(field)
        except ValueError:
            raise BenchError(f"{path.name}: {name} = {field!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{path.name}: {name} = {field}")
        nodes[name] = value
    if "vin" not in nodes or "vptat" not in nodes:
        raise BenchError(f"{path.name} holds no vin or vptat")
    return nodes


def spectrum(path):
    """Frequency and output noise density (V/sqrt(Hz)) from the wrdata file that stage 1 writes."""
    if not path.is_file():
        raise BenchError(f"the noise deck wrote no {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "onoise_spectrum"]:
        raise BenchError(f"{path.name} does not start with the noise spectrum's header")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds no complete spectrum")
    if np.any(data[:, 0] <= 0) or np.any(np.diff(data[:, 0]) <= 0) or np.any(data[:, 1] < 0):
        raise BenchError(f"{path.name} holds frequencies out of order or a negative density")
    return data[:, 0], data[:, 1]


def band_rms(frequencies, density, low, high):
    """RMS over low to high, each step taken as a power law in frequency (ngspice's own rule for .noise)."""
    if low < frequencies[0] * (1 - 1e-9) or high > frequencies[-1] * (1 + 1e-9):
        raise BenchError(f"the spectrum covers {frequencies[0]:g} to {frequencies[-1]:g} Hz, not {low:g} to {high:g}")
    power = np.asarray(density, dtype=float) ** 2
    total = 0.0
    for f1, f2, s1, s2 in zip(frequencies[:-1], frequencies[1:], power[:-1], power[1:]):
        start, stop = max(f1, low), min(f2, high)
        if stop <= start:
            continue
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (stop - start)
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(stop / start)
        else:
            total += s1 * f1 / (exponent + 1) * ((stop / f1) ** (exponent + 1) - (start / f1) ** (exponent + 1))
    return math.sqrt(total)


def checked(found, temperature, channel, deck_name):
    """The printed operating point must be the running core with VIN on the channel, and .noise must share it."""
    running_core(found["r1_drop_v"], temperature)
    offset = found["vin_v"] - found["source_v"]
    if abs(offset) > INPUT_TOLERANCE:
        raise BenchError(f"{deck_name}: VIN lies {1e3 * offset:.2f} mV from {channel} at {temperature:g} degC")
    if abs(found["anchor_a"]) > ANCHOR_LIMIT:
        raise BenchError(f"{deck_name}: the anchors carry {1e9 * found['anchor_a']:.1f} nA, so the front end in the "
                         f"deck is not at its own operating point")
    if abs(found["q1_noise_a"] - found["q1_op_a"]) > PRINTED_TOLERANCE * abs(found["q1_op_a"]):
        raise BenchError(f"{deck_name}: .noise ran at Q1 = {found['q1_noise_a']:.6g} A, not the {found['q1_op_a']:.6g} A "
                         f"that was checked")
    if found["noise_total_vrms"] <= 0:
        raise BenchError(f"{deck_name} printed noise_total_vrms = {found['noise_total_vrms']}")


def run_stage(includes, folder, name, settings, lines):
    title, body = split(DECK)
    parameters = " ".join(f"{key}={value:.10g}" for key, value in settings.items())
    (folder / f"{name}.spice").write_text(f".param {parameters}\n" + lines)
    return simulate(deck(title, body, [*includes, folder / f"{name}.spice"], folder, name), folder)


def measured(includes, folder, settings, nodesets, temperature, channel, label):
    """Stage 1 from the given nodesets, checked, as the band and low-band figures of its spectrum."""
    text = run_stage(includes, folder, "noise", settings | {"stage": 1}, nodesets)
    found = figures(text, NOISE_FIGURES, f"noise {label}")
    checked(found, temperature, channel, f"noise {label}")

    frequencies, density = spectrum(folder / "noise_spectrum")
    whole = band_rms(frequencies, density, frequencies[0], frequencies[-1])
    if abs(whole - found["noise_total_vrms"]) > TOTAL_TOLERANCE * found["noise_total_vrms"]:
        raise BenchError(f"noise {label}: the spectrum integrates to {whole:.6g} Vrms against the deck's "
                         f"{found['noise_total_vrms']:.6g}")
    return band_rms(frequencies, density, *BAND), band_rms(frequencies, density, *LOW_BAND)


def channel_noise(includes, folder, supply, temperature, channel):
    """RMS noise of one channel on VIN in the band and below it, at one temperature."""
    label = f"{channel}_{'minus' if temperature < 0 else 'plus'}{abs(temperature):.0f}"
    folder = folder / "noise" / label
    folder.mkdir(parents=True, exist_ok=True)
    frontend = operating_point(includes, folder, temperature)
    settings = {"noise_temp": temperature, "level": supply if channel == "vptat" else 0.0,
                **{f"{node}_start": frontend[node] for node in ("gp", "vq1", "vr1", "bias")}}

    # Stage 1 straight from the front end's own operating point, TOP and VCM at mid-reference as in the sampling
    # bench and the comparator's latch at a decision. It converged on a mismatch sample at tt and -40 degC where
    # stage 0 did not.
    failures = []
    direct = (".nodeset " + " ".join(f"v({node})={value:.10g}" for node, value in frontend.items()) + "\n"
              + ".nodeset v(outp)={vdd} v(outn)=0 v(top)={vref/2} v(vcm)={vref/2}\n")
    try:
        return measured(includes, folder, settings, direct, temperature, channel, label)
    except BenchError as error:
        failures.append(str(error))

    # Otherwise every net of stage 0's solution, with the front end and the latch held by .ic. That start is taken
    # with the channel selected, and on one mismatch sample at ss and -40 degC it did not converge with VBE selected,
    # so the other channel's then serves, and stage 1 moves VIN across.
    held = (initial_conditions(frontend, "") + ".ic v(outp)={vdd} v(outn)=0\n"
            + ".nodeset v(top)={vref/2} v(vcm)={vref/2}\n")
    for level in (settings["level"], supply - settings["level"]):
        try:
            run_stage(includes, folder, "noise_start", settings | {"stage": 0, "level": level}, held)
            nodes = start_nodes(folder / "noise_start")
            break
        except BenchError as error:
            failures.append(str(error))
    else:
        raise BenchError(f"noise {label}: no operating point from the front end's nor from either channel's "
                         f"starting solution: {'; '.join(failures)}")

    nodesets = ".nodeset\n" + "".join(f"+ v({name})={value:.10g}\n" for name, value in nodes.items())
    return measured(includes, folder, settings, nodesets, temperature, channel, label)


def units():
    """The temperature and channel of each run, the hot ones first, because they take longest."""
    return [(temperature, channel) for temperature in sorted(TEMPERATURES, reverse=True) for channel in CHANNELS]


def table(results):
    """The model's noise table from each unit's (band, low band) figures, in the order of units()."""
    found = dict(zip(units(), results))
    return model.SampledNoise(np.array(TEMPERATURES),
                              np.array([found[(temperature, "vptat")][0] for temperature in TEMPERATURES]),
                              np.array([found[(temperature, "vbe")][0] for temperature in TEMPERATURES]),
                              np.array([found[(temperature, "vptat")][1] for temperature in TEMPERATURES]),
                              np.array([found[(temperature, "vbe")][1] for temperature in TEMPERATURES]))


def main():
    folder = Path(setting("DIR"))
    includes = [setting("HEADER"), setting("NETLIST")]
    supply = float(setting("VDD"))
    noise = table([channel_noise(includes, folder, supply, temperature, channel)
                   for temperature, channel in units()])
    for index, temperature in enumerate(noise.temperatures):
        label = "cold" if temperature < 0 else "hot"
        print(f"vptat_noise_uvrms_{label} = {1e6 * noise.ptat[index]:.6g}")
        print(f"vbe_noise_uvrms_{label} = {1e6 * noise.vbe[index]:.6g}")
        print(f"vptat_low_noise_uvrms_{label} = {1e6 * noise.ptat_low[index]:.6g}")
        print(f"vbe_low_noise_uvrms_{label} = {1e6 * noise.vbe_low[index]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError) as error:
        print(f"frontend_noise: {error}", file=sys.stderr)
        sys.exit(1)
