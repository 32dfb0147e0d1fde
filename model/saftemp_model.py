"""saftemp's conversions and temperature reading, from the block figures of one corner or mismatch sample."""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

CODES = 1024
# bits 9 to 6 of the fast search, each decision moving the trial by the next step
FAST_STEPS = (256, 128, 64, 32)
# the low-noise walk over its 64-code window; the last decision keeps the trial or takes one off
LOW_NOISE_STEPS = (16, 8, 4, 2, 1)

TRIM_COLD, TRIM_HOT = -40.0, 125.0
TRIM_SUPPLY = 1.2
TRIM_PAIRS = 16
SUPPLIES = (1.08, 1.2, 1.32)
# the readings are taken every 0.1 degC, finer than one code (about 0.4 degC)
READING_STEP = 0.1
# The host's weight on D_PTAT, one constant for every part. It is the minimiser of the largest error after trim at
# tt and 1.2 V, read without quantisation on the recorded typical front end, not the weight of the flattest
# denominator (design note Model: the readout weight).
READOUT_WEIGHT = 0.87


@dataclass
class Array:
    """Bit weights in LSB (the sampled capacitance is 1024) and the attenuation from the plates to TOP."""
    weights: np.ndarray
    attenuation: float

    @classmethod
    def ideal(cls):
        return cls(weights=2.0 ** np.arange(10), attenuation=1.0)

    def level(self, codes, reference):
        """Input voltage at which each trial code balances the sampled charge."""
        codes = np.asarray(codes)
        bits = (codes[..., None] >> np.arange(10)) & 1
        return reference * (bits @ self.weights) / CODES


@dataclass
class Comparator:
    """Input thresholds and input-referred noise of each mode, in volts at the comparator's inputs."""
    fast_threshold: float = 0.0
    low_noise_threshold: float = 0.0
    fast_noise: float = 0.0
    low_noise_noise: float = 0.0


@dataclass
class Converter:
    array: Array
    comparator: Comparator
    reference: float = 1.0

    def decide(self, vin, trials, threshold, noise, rng):
        """1 where the trial lies above the input: TOP - VCM = a (V_trial - VIN) crosses the threshold."""
        difference = self.array.attenuation * (self.array.level(trials, self.reference) - vin)
        if noise > 0 and rng is not None:
            difference = difference + noise * rng.standard_normal(np.shape(difference))
        return (difference > threshold).astype(int)

    def convert(self, vin, rng=None, input_noise=0.0):
        """The controller's search: five fast decisions find a 32-code segment, six low-noise ones the code."""
        vin = np.asarray(vin, dtype=float)
        comparator = self.comparator

        # The array holds one sample of the source's noise for the whole search, so it is drawn once a conversion.
        if np.any(np.asarray(input_noise) > 0) and rng is not None:
            vin = vin + input_noise * rng.standard_normal(vin.shape)
        trial = np.full(vin.shape, 512)

        for step in FAST_STEPS:
            above = self.decide(vin, trial, comparator.fast_threshold, comparator.fast_noise, rng)
            trial = np.where(above == 1, trial - step, trial + step)

        # The fifth fast decision picks the segment, and the window starts 16 codes below it.
        above = self.decide(vin, trial, comparator.fast_threshold, comparator.fast_noise, rng)
        segment = (trial >> 6) * 2 + (1 - above)
        trial = np.clip(segment * 32 + 16, 32, 992)

        for step in LOW_NOISE_STEPS:
            above = self.decide(vin, trial, comparator.low_noise_threshold, comparator.low_noise_noise, rng)
            trial = np.where(above == 1, trial - step, trial + step)
        above = self.decide(vin, trial, comparator.low_noise_threshold, comparator.low_noise_noise, rng)
        return trial - above


@dataclass
class SampledNoise:
    """Front-end noise on VIN as the tracking array samples it, rms volts of each channel against temperature."""
    temperatures: np.ndarray
    ptat: np.ndarray
    vbe: np.ndarray
    ptat_low: np.ndarray = None
    vbe_low: np.ndarray = None

    def __post_init__(self):
        self.temperatures = np.asarray(self.temperatures, dtype=float)
        order = np.argsort(self.temperatures)
        self.temperatures = self.temperatures[order]
        self.ptat = np.asarray(self.ptat, dtype=float)[order]
        self.vbe = np.asarray(self.vbe, dtype=float)[order]
        if self.ptat_low is not None:
            self.ptat_low = np.asarray(self.ptat_low, dtype=float)[order]
            self.vbe_low = np.asarray(self.vbe_low, dtype=float)[order]
        if len(np.unique(self.temperatures)) != len(self.temperatures) or len(self.temperatures) < 2:
            raise ValueError(f"the noise needs two or more distinct temperatures, not {self.temperatures.tolist()}")
        if not (np.all(np.isfinite(self.ptat)) and np.all(np.isfinite(self.vbe))
                and np.all(self.ptat >= 0) and np.all(self.vbe >= 0)):
            raise ValueError("the noise figures must be finite and not negative")

    def at(self, temperature):
        """Each channel's sigma at the reading's temperature, straight between the simulated ones."""
        return (np.interp(temperature, self.temperatures, self.ptat),
                np.interp(temperature, self.temperatures, self.vbe))


@dataclass
class FrontEnd:
    """VPTAT and VBE against temperature at each of the three supplies, and the noise that the array samples."""
    temperatures: np.ndarray
    vptat: dict
    vbe: dict
    noise: SampledNoise = None

    def __post_init__(self):
        self._vptat = {supply: CubicSpline(self.temperatures, values) for supply, values in self.vptat.items()}
        self._vbe = {supply: CubicSpline(self.temperatures, values) for supply, values in self.vbe.items()}

    @property
    def supplies(self):
        return sorted(self.vptat)

    def at(self, supply, temperature):
        return self._vptat[supply](temperature), self._vbe[supply](temperature)


def ratio(ptat_codes, vbe_codes, weight=READOUT_WEIGHT):
    """mu = a D_PTAT / (D_VBE + a D_PTAT)"""
    weighted = weight * np.asarray(ptat_codes, dtype=float)
    return weighted / (np.asarray(vbe_codes, dtype=float) + weighted)


def reading_temperatures():
    count = int(round((TRIM_HOT - TRIM_COLD) / READING_STEP)) + 1
    return np.linspace(TRIM_COLD, TRIM_HOT, count)


def trimmed(mu, cold, hot):
    """Temperature from mu on the line through the two trim points"""
    return TRIM_COLD + (mu - cold) * (TRIM_HOT - TRIM_COLD) / (hot - cold)


def pair(converter, frontend, supply, temperature, rng):
    vptat, vbe = frontend.at(supply, temperature)
    ptat_noise, vbe_noise = frontend.noise.at(temperature) if frontend.noise is not None else (0.0, 0.0)
    return converter.convert(vptat, rng, ptat_noise), converter.convert(vbe, rng, vbe_noise)


@dataclass
class Reading:
    worst_degc: float
    temperatures: np.ndarray
    supplies: list
    ptat_codes: dict
    vbe_codes: dict
    errors: dict


def trim_point(converter, frontend, temperature, rng, weight=READOUT_WEIGHT):
    """mu at a trim temperature, averaged over 16 pairs at the trim supply"""
    temperatures = np.full(TRIM_PAIRS, temperature)
    ptat, vbe = pair(converter, frontend, TRIM_SUPPLY, temperatures, rng)
    return float(np.mean(ratio(ptat, vbe, weight)))


def temperature_error(converter, frontend, seed=0, weight=READOUT_WEIGHT):
    """Largest error after the two-point trim over -40 to 125 degC at every supply, each reading one pair."""
    rng = np.random.default_rng(seed)
    cold = trim_point(converter, frontend, TRIM_COLD, rng, weight)
    hot = trim_point(converter, frontend, TRIM_HOT, rng, weight)
    if hot <= cold:
        raise ValueError(f"mu does not rise with temperature ({cold:.5f} at -40 degC, {hot:.5f} at 125 degC)")

    temperatures = reading_temperatures()
    ptat_codes, vbe_codes, errors = {}, {}, {}
    for supply in frontend.supplies:
        ptat, vbe = pair(converter, frontend, supply, temperatures, rng)
        reading = trimmed(ratio(ptat, vbe, weight), cold, hot)
        ptat_codes[supply], vbe_codes[supply], errors[supply] = ptat, vbe, reading - temperatures
    worst = max(float(np.max(np.abs(error))) for error in errors.values())
    return Reading(worst, temperatures, frontend.supplies, ptat_codes, vbe_codes, errors)
