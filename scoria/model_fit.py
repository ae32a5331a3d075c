"""Fitting of the Verilog-A model."""

from __future__ import annotations

import math
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .thd import harmonics, read_wrdata

MODULE = "scoria_buffer_va"
TRANSFER_ORDER = 5
TAU_ORDER = 3
CAPACITANCE_ORDER = 2
CODE_ORDER = 2
MINIMUM_CODES = 5


class ModelFitError(ValueError):
    pass


def checked(values: Sequence[float], name: str, length: int | None = None) -> np.ndarray:
    array = np.asarray(values)
    if array.ndim != 1:
        raise ModelFitError(f"{name} is not a list of values")
    if length is not None and len(array) != length:
        raise ModelFitError(f"{name} holds {len(array)} values, {length} expected")
    if not np.all(np.isfinite(array)):
        raise ModelFitError(f"{name} holds a NaN or inf")
    return array


def fit_polynomial(x: Sequence[float], y: Sequence[float], order: int,
                   center: float = 0.0) -> np.ndarray:
    """Least-squares coefficients of (x - center)^0 to (x - center)^order."""
    x = checked(x, "levels")
    y = checked(y, "values", len(x))
    if len(np.unique(x)) <= order:
        raise ModelFitError(f"{len(np.unique(x))} distinct levels cannot fix "
                            f"a polynomial of order {order}")
    return np.polynomial.polynomial.polyfit(x - center, y, order)


def polynomial(coefficients: Sequence[float], x, center: float = 0.0):
    return np.polynomial.polynomial.polyval(np.asarray(x) - center, coefficients)


@dataclass(frozen=True)
class Step:
    """One held level of a staircase, probed from start to stop."""

    level: float
    start: float
    stop: float


def staircase(levels: Sequence[float], center: float, ramp: float, settle: float,
              window: float) -> tuple[list[Step], list[tuple[float, float]]]:
    """Steps that visit the levels alternately above and below center, and their PWL points."""
    levels = checked(levels, "levels")
    if min(ramp, settle, window) <= 0:
        raise ModelFitError("ramp, settling and window times must be positive")
    order = sorted(levels, key=lambda level: (abs(level - center), level < center))
    points = [(0.0, float(order[0]))]
    steps = []
    time = 0.0
    for index, level in enumerate(order):
        if index:
            points += [(time, float(order[index - 1])), (time + ramp, float(level))]
            time += ramp
        time += settle
        steps.append(Step(float(level), time, time + window))
        time += window
    points.append((time, float(order[-1])))
    return steps, points


def probe_steps(time: Sequence[float], columns: dict[str, np.ndarray], steps: Sequence[Step],
                frequency: float, output: str, node_in: str, current: str
                ) -> dict[str, np.ndarray]:
    """Level and probe phasors of each step: mean input and output, output, input and current."""
    time = checked(time, "time")
    result: dict[str, list] = {"input_level": [], "output_level": [], "output": [],
                               "input": [], "current": []}
    for step in steps:
        inside = (time >= step.start - 1e-15) & (time <= step.stop + 1e-15)
        periods = round((step.stop - step.start) * frequency)
        if periods < 1 or abs(periods / frequency - (step.stop - step.start)) > 1e-3 / frequency:
            raise ModelFitError(f"step at {step.level} V does not hold whole probe periods")
        if np.count_nonzero(inside) < 2 or time[inside][-1] < step.stop - 1e-3 / frequency:
            raise ModelFitError(f"the record ends before the step at {step.level} V")
        measured = {name: harmonics(time[inside], columns[name][inside], frequency, periods,
                                    count=2, source=f"step at {step.level} V")
                    for name in (output, node_in, current)}
        result["input_level"].append(measured[node_in].amplitude[0])
        result["output_level"].append(measured[output].amplitude[0])
        for key, name in (("output", output), ("input", node_in), ("current", current)):
            result[key].append(measured[name].amplitude[1]
                               * np.exp(1j * measured[name].phase[1]))
    return {key: np.array(values) for key, values in result.items()}


def read_steps(path: str | Path, steps: Sequence[Step], frequency: float, output: str,
               node_in: str, current: str) -> dict[str, np.ndarray]:
    """Probe each step of a staircase run from its wrdata file."""
    time, columns = read_wrdata(path, [output, node_in, current])
    return probe_steps(time, columns, steps, frequency, output, node_in, current)


def single_pole(response: Sequence[complex], frequency: float) -> tuple[np.ndarray, np.ndarray]:
    """Gain and time constant of g / (1 + j w tau) through each complex response."""
    response = checked(response, "responses").astype(complex)
    if not (math.isfinite(frequency) and frequency > 0):
        raise ModelFitError(f"frequency {frequency} is not positive")
    if np.any(response == 0):
        raise ModelFitError("a response is zero")
    inverse = 1.0 / response
    gain = 1.0 / inverse.real
    tau = inverse.imag * gain / (2 * math.pi * frequency)
    if np.any(gain <= 0) or np.any(tau <= 0):
        raise ModelFitError("a response is not a lagging pole of positive gain")
    return gain, tau


def input_capacitance(current: Sequence[complex], voltage: Sequence[complex],
                      frequency: float) -> np.ndarray:
    """Capacitance of an input from its AC current and voltage."""
    current = checked(current, "currents").astype(complex)
    voltage = checked(voltage, "voltages", len(current)).astype(complex)
    if not (math.isfinite(frequency) and frequency > 0):
        raise ModelFitError(f"frequency {frequency} is not positive")
    if np.any(voltage == 0):
        raise ModelFitError("an input voltage is zero")
    capacitance = (current / voltage).imag / (2 * math.pi * frequency)
    if np.any(capacitance <= 0):
        raise ModelFitError("an input is not capacitive")
    return capacitance


def fit_codes(codes: Sequence[int], rows: Sequence[Sequence[float]]) -> np.ndarray:
    """Coefficients quadratic in the code, one row of three for each column of rows."""
    codes = checked(codes, "codes")
    if len(np.unique(codes)) < MINIMUM_CODES:
        raise ModelFitError(f"{len(np.unique(codes))} codes, at least {MINIMUM_CODES} needed")
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[0] != len(codes) or not np.all(np.isfinite(rows)):
        raise ModelFitError("the fitted values do not form one finite row a code")
    return np.polynomial.polynomial.polyfit(codes, rows, CODE_ORDER).T


@dataclass(frozen=True)
class CodeFit:
    """Polynomials of one code, transfer and input capacitance about vin_ref, tau about vout_ref."""

    code: int
    transfer: np.ndarray
    tau: np.ndarray
    capacitance: np.ndarray


def fit_code(code: int, input_levels: Sequence[float], output_levels: Sequence[float],
             response: Sequence[complex], input_current: Sequence[complex],
             input_voltage: Sequence[complex], frequency: float, vin_ref: float,
             vout_ref: float) -> CodeFit:
    """Fit one code from its levels and its small-signal runs at those levels."""
    input_levels = checked(input_levels, "input levels")
    output_levels = checked(output_levels, "output levels", len(input_levels))
    _, tau = single_pole(checked(response, "responses", len(input_levels)), frequency)
    capacitance = input_capacitance(input_current, input_voltage, frequency)
    return CodeFit(
        code=code,
        transfer=fit_polynomial(input_levels, output_levels, TRANSFER_ORDER, vin_ref),
        tau=fit_polynomial(output_levels, tau, TAU_ORDER, vout_ref),
        capacitance=fit_polynomial(input_levels, capacitance, CAPACITANCE_ORDER, vin_ref))


@dataclass(frozen=True)
class ModelParameters:
    """Coefficients of each polynomial term as rows of (constant, code, code^2)."""

    vin_ref: float
    vout_ref: float
    transfer: np.ndarray
    tau: np.ndarray
    capacitance: np.ndarray

    @classmethod
    def from_codes(cls, fits: Sequence[CodeFit], vin_ref: float,
                   vout_ref: float) -> ModelParameters:
        codes = [fit.code for fit in fits]
        return cls(vin_ref, vout_ref,
                   fit_codes(codes, [fit.transfer for fit in fits]),
                   fit_codes(codes, [fit.tau for fit in fits]),
                   fit_codes(codes, [fit.capacitance for fit in fits]))

    def at_code(self, code: float) -> CodeFit:
        powers = np.array([1.0, code, code * code])
        return CodeFit(int(round(code)), self.transfer @ powers, self.tau @ powers,
                       self.capacitance @ powers)

    def quiescent(self, code: float) -> float:
        return float(self.at_code(code).transfer[0])

    def tau_at(self, code: float, level: float) -> float:
        return float(polynomial(self.at_code(code).tau, level, self.vout_ref))

    def pole_hz(self, code: float, level: float) -> float:
        return 1.0 / (2 * math.pi * self.tau_at(code, level))

    def pole_slope_hz_per_v(self, code: float, level: float) -> float:
        tau = self.tau_at(code, level)
        slope = float(polynomial(np.polynomial.polynomial.polyder(self.at_code(code).tau),
                                 level, self.vout_ref))
        return -slope / (2 * math.pi * tau * tau)

    def values(self, linear_input: bool = False) -> dict[str, float]:
        """Model parameters by name, the input capacitance held at its constant term if asked."""
        values = {"vin_ref": self.vin_ref, "vout_ref": self.vout_ref}
        for prefix, rows in (("a", self.transfer), ("t", self.tau), ("c", self.capacitance)):
            for order, row in enumerate(rows):
                for power, value in enumerate(row):
                    held = linear_input and prefix == "c" and order > 0
                    values[f"{prefix}{order}_{power}"] = 0.0 if held else float(value)
        return values

    def card(self, name: str, title: list[str], linear_input: bool = False,
             constants: dict[str, float] | None = None) -> str:
        """The .model card of the fitted values, followed by constants given by the caller."""
        lines = [f"* {line}" for line in title]
        lines.append(f".model {name} {MODULE}")
        values = {**self.values(linear_input), **(constants or {})}
        lines += [f"+ {key}={value:.10e}" for key, value in values.items()]
        return "\n".join(lines) + "\n"
