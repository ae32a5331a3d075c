"""The trim search's arithmetic in numpy, for the spread of its result over dither seeds."""

from __future__ import annotations

import math
from collections.abc import Callable
from dataclasses import dataclass

import numpy as np

from . import cosim
from .thd import Harmonics, best_code

# ranking resolution from other dither seeds
RESOLUTION_SEEDS = 200
RESOLUTION_SEED = 1000
# a difference that the search ranks right 19 times in 20 between two codes
ONE_SIDED_95 = 1.6449


def reference_signs(count: int, settings: cosim.Settings) -> tuple[np.ndarray, np.ndarray]:
    """Signs of the cosine and sine at twice the tone, from a phase accumulator at 0.

    The logic's accumulator runs on from reset, so its phase against the tone at a
    dwell's start differs from this one's; I^2 + Q^2 depends on that phase only
    through the harmonics of the square references, so the spread estimated here
    stands for the logic's.
    """
    size = 2 ** settings.phase_bits
    double = (2 * settings.tone_step * np.arange(count)) % size
    cosine = np.where((double >= size // 4) & (double < 3 * size // 4), -1, 1)
    sine = np.where(double >= size // 2, -1, 1)
    return cosine, sine


def search_metric(samples: np.ndarray, dither: np.ndarray, settings: cosim.Settings,
                  vdd: float, bits: int = cosim.SAMPLE_BITS) -> tuple[np.ndarray, np.ndarray]:
    """I and Q of one dwell of samples in volts, for each row of dither in LSB."""
    samples = np.asarray(samples, dtype=float)
    dither = np.atleast_2d(dither)
    if dither.shape[1] != len(samples):
        raise ValueError(f"{dither.shape[1]} dither values for {len(samples)} samples")
    lsb = vdd / 2 ** bits
    codes = cosim.quantizer_code(samples[np.newaxis, :] + lsb * dither, vdd, bits)
    deviation = codes - 2 ** (bits - 1)
    cosine, sine = reference_signs(len(samples), settings)
    return deviation @ cosine, deviation @ sine


def hd2_estimate(in_phase: np.ndarray, quadrature: np.ndarray, fundamental: float,
                 samples: int, vdd: float, bits: int = cosim.SAMPLE_BITS) -> np.ndarray:
    """HD2 relative to the fundamental from sign correlations over samples."""
    lsb = vdd / 2 ** bits
    if not fundamental > 0:
        raise ValueError("the fundamental is zero")
    magnitude = np.hypot(in_phase, quadrature)
    return magnitude * (np.pi / 2) / samples / (fundamental / lsb)


def waveform_from(result: Harmonics) -> Callable[[np.ndarray], np.ndarray]:
    """The periodic waveform of a coherent FFT at any time of its run."""
    def value(times: np.ndarray) -> np.ndarray:
        times = np.asarray(times, dtype=float)
        total = np.full(times.shape, result.amplitude[0])
        for order in range(1, len(result.amplitude)):
            total += result.amplitude[order] * np.cos(
                2 * np.pi * order * result.frequency * times + result.phase[order])
        return total
    return value


def sample_times(start_clock: int, settings: cosim.Settings) -> np.ndarray:
    """Converter sampling instants of one dwell, at the start of each falling edge."""
    clocks = start_clock + np.arange(settings.dwell_samples)
    return clocks * settings.period + cosim.SAMPLE_DELAY_EDGES * settings.edge


@dataclass(frozen=True)
class Spread:
    """The search's HD2 estimates of each code over dither seeds."""

    estimates: dict[int, np.ndarray]

    def sigma(self, code: int) -> float:
        return float(np.std(self.estimates[code], ddof=1))

    def resolution(self, code: int) -> float:
        """HD2 difference that the search ranks right 19 times in 20 against this code."""
        return ONE_SIDED_95 * math.sqrt(2) * self.sigma(code)

    def winners(self) -> dict[int, float]:
        """Share of seeds in which each code wins, a tie going to the code nearer 8."""
        table = np.array([self.estimates[code] for code in cosim.CODES])
        wins = [best_code(list(column)) for column in table.T]
        return {code: wins.count(code) / len(wins) for code in cosim.CODES if code in wins}


def dither_spread(waveforms: dict[int, Callable[[np.ndarray], np.ndarray]],
                  fundamentals: dict[int, float], starts: dict[int, int],
                  settings: cosim.Settings, vdd: float, seeds: int = RESOLUTION_SEEDS,
                  seed: int = RESOLUTION_SEED, bits: int = cosim.SAMPLE_BITS) -> Spread:
    """The search's HD2 estimate of each code's waveform over seeds of fresh dither."""
    generator = np.random.default_rng(seed)
    estimates = {}
    for code, waveform in waveforms.items():
        samples = waveform(sample_times(starts[code], settings))
        dither = generator.uniform(-0.5, 0.5, (seeds, settings.dwell_samples))
        in_phase, quadrature = search_metric(samples, dither, settings, vdd, bits)
        estimates[code] = hd2_estimate(in_phase, quadrature, fundamentals[code],
                                       settings.dwell_samples, vdd, bits)
    return Spread(estimates)
