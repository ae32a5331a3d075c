"""Coherent-FFT harmonic distortion."""

from __future__ import annotations

import argparse
import math
import sys
from collections.abc import Iterable, Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from .post import print_figures

NOMINAL_CODE = 8

# A time point may sit this far from its grid point, in steps. ngspice prints
# nine significant digits, which leaves about 3e-5 of a step on a microsecond.
GRID_TOLERANCE = 1e-3


class WaveformError(ValueError):
    """A waveform that cannot be measured."""

    def __init__(self, source: object, reason: str):
        super().__init__(f"{source}: {reason}")
        self.source = str(source)
        self.reason = reason


@dataclass(frozen=True)
class Harmonics:
    """Amplitude and phase by harmonic order, the mean at order 0."""

    frequency: float
    amplitude: np.ndarray
    phase: np.ndarray

    @property
    def fundamental(self) -> float:
        return float(self.amplitude[1])

    def hd_db(self, order: int) -> float:
        if not 2 <= order < len(self.amplitude):
            raise ValueError(f"harmonic {order} was not measured")
        return _ratio_db(self.amplitude[order] ** 2, self.amplitude[1] ** 2)

    @property
    def thd_db(self) -> float:
        return _ratio_db(np.sum(self.amplitude[2:] ** 2), self.amplitude[1] ** 2)

    @property
    def hd2_phasor(self) -> complex:
        """HD2 relative to the square of the fundamental.

        A static curve y = a1 x + a2 x^2 puts all of it in the real part, with the
        sign of a2. A term in the derivative of x^2 puts it in the imaginary part.
        """
        if len(self.amplitude) < 3:
            raise ValueError("harmonic 2 was not measured")
        if not self.amplitude[1] > 0:
            raise ValueError("the fundamental is zero")
        angle = self.phase[2] - 2.0 * self.phase[1]
        return complex(self.amplitude[2] / self.amplitude[1] * np.exp(1j * angle))

    @property
    def hd2_in_phase(self) -> float:
        return self.hd2_phasor.real

    @property
    def hd2_quadrature(self) -> float:
        return self.hd2_phasor.imag


def _ratio_db(power: float, reference: float) -> float:
    if not reference > 0:
        raise ValueError("the fundamental is zero")
    with np.errstate(divide="ignore"):
        return float(10.0 * np.log10(power / reference))


def read_wrdata(path: str | Path, names: Iterable[str] | None = None
                ) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)

    # read the whole file
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(path, "file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(path, f"cannot be read ({error})") from None

    # parse header
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise WaveformError(path, "empty file")
    header = lines[0][1].lower().split()
    if header[0] != "time":
        raise WaveformError(path, f"first column is '{header[0]}', not time")
    if len(set(header)) != len(header):
        raise WaveformError(path, "a column name is repeated")

    # parse rows
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(path, f"line {number} has {len(fields)} fields, "
                                      f"{len(header)} expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(path, f"line {number} is not numeric: "
                                      f"{line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(path, f"line {number} holds a NaN or inf")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(path, f"{len(rows)} data rows, at least 2 needed")
    data = np.array(rows)

    # check time grid
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0))
        raise WaveformError(path, f"time does not increase at data row {first + 2}")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.max(np.abs(steps - step)) > GRID_TOLERANCE * step:
        raise WaveformError(path, "time grid is not uniform (run linearize first)")

    # pick columns
    wanted = header[1:] if names is None else [name.lower() for name in names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise WaveformError(path, f"no column {', '.join(missing)} "
                                  f"(columns: {' '.join(header[1:])})")
    return time, {name: data[:, header.index(name)] for name in wanted}


def harmonics(time: Sequence[float], values: Sequence[float], freq: float,
              periods: int, count: int = 7, source: object = "waveform") -> Harmonics:
    """Harmonics 1 to count over exactly the last periods periods of a record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)

    # check arguments
    if not (math.isfinite(freq) and freq > 0):
        raise WaveformError(source, f"frequency {freq} is not positive")
    if int(periods) != periods or periods < 1:
        raise WaveformError(source, f"periods {periods} is not a positive integer")
    if int(count) != count or count < 2:
        raise WaveformError(source, f"harmonic count {count} is below 2")
    periods, count = int(periods), int(count)
    if time.ndim != 1 or time.shape != values.shape:
        raise WaveformError(source, "time and values differ in shape")
    if len(time) < 2:
        raise WaveformError(source, f"{len(time)} samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveformError(source, "record holds a NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise WaveformError(source, "time does not increase")

    # check length and resolution
    step = (time[-1] - time[0]) / (len(time) - 1)
    span = periods / freq
    held = (time[-1] - time[0]) * freq
    if time[-1] - time[0] < span - GRID_TOLERANCE * step:
        raise WaveformError(source, f"record holds {held:.3f} periods, "
                                    f"{periods} asked for")
    per_period = round(1.0 / (freq * step))
    if per_period <= 2 * count:
        raise WaveformError(source, f"{per_period} points a period are too few "
                                    f"for harmonic {count}")
    points = periods * per_period
    grid = time[-1] - span + np.arange(points) * (span / points)

    # take the samples as they are when they lie on the grid, else resample
    first = len(time) - 1 - points
    if first >= 0 and np.all(np.abs(time[first:-1] - grid) <= GRID_TOLERANCE * step):
        samples = values[first:-1]
    else:
        grid[0] = max(grid[0], time[0])
        samples = CubicSpline(time, values)(grid)

    # read bins k x periods
    spectrum = np.fft.rfft(samples) / points
    bins = spectrum[np.arange(count + 1) * periods]
    amplitude = 2.0 * np.abs(bins)
    amplitude[0] = bins[0].real
    orders = np.arange(count + 1)
    phase = np.angle(bins) - 2.0 * np.pi * orders * freq * (time[-1] - span)
    phase = np.angle(np.exp(1j * phase))
    return Harmonics(frequency=float(freq), amplitude=amplitude, phase=phase)


def thd_db(time, values, freq: float, periods: int, count: int = 7) -> float:
    return harmonics(time, values, freq, periods, count).thd_db


def hd2_db(time, values, freq: float, periods: int) -> float:
    return harmonics(time, values, freq, periods).hd_db(2)


def hd3_db(time, values, freq: float, periods: int) -> float:
    return harmonics(time, values, freq, periods).hd_db(3)


def fundamental(time, values, freq: float, periods: int) -> float:
    return harmonics(time, values, freq, periods).fundamental


def best_code(thd_by_code: Mapping[int, float] | Sequence[float]) -> int:
    """Code of the lowest THD, a tie going to the code nearest the nominal one."""
    if isinstance(thd_by_code, Mapping):
        items = list(thd_by_code.items())
    else:
        items = list(enumerate(thd_by_code))
    if not items:
        raise ValueError("no trim codes to choose from")
    for code, value in items:
        if int(code) != code:
            raise ValueError(f"trim code {code} is not an integer")
        if not math.isfinite(value):
            raise ValueError(f"THD of code {code} is {value}")

    # Codes at equal distance from nominal go to the lower code.
    lowest = min(value for _, value in items)
    tied = [int(code) for code, value in items if value == lowest]
    return min(tied, key=lambda code: (abs(code - NOMINAL_CODE), code))


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m scoria.thd",
                                     description="THD of one node of an ngspice wrdata file")
    parser.add_argument("file")
    parser.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--periods", type=int, required=True, help="periods to measure")
    parser.add_argument("--node", default="v(samp)")
    parser.add_argument("--count", type=int, default=7, help="highest harmonic")
    args = parser.parse_args(argv)

    try:
        time, columns = read_wrdata(args.file, [args.node])
        result = harmonics(time, columns[args.node.lower()], args.freq, args.periods,
                           args.count, source=args.file)
        figures = {"thd_db": result.thd_db, "hd2_db": result.hd_db(2),
                   "hd3_db": result.hd_db(3), "fundamental_v": result.fundamental}
    except ValueError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, "thd")


if __name__ == "__main__":
    sys.exit(main())
