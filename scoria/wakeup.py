"""Wake-up time from THD in successive windows."""

from __future__ import annotations

from collections.abc import Sequence

import numpy as np

from .thd import WaveformError, harmonics


def window_thd(time: Sequence[float], values: Sequence[float], freq: float, periods: int,
               start: float, source: object = "waveform") -> list[tuple[float, float]]:
    """THD of successive whole windows of periods tone periods from start, as (end, dB)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise WaveformError(source, "time and values differ in shape or hold under 2 samples")
    span = periods / freq
    step = (time[-1] - time[0]) / (len(time) - 1)
    if start < time[0] - step / 2:
        raise WaveformError(source, f"the windows start at {start:.4g} s, before the record")

    # cut each window out of the record and take its harmonics
    windows = []
    end = start + span
    while end <= time[-1] + step / 2:
        inside = (time >= end - span - step / 2) & (time <= end + step / 2)
        result = harmonics(time[inside], values[inside], freq, periods, source=source)
        windows.append((end, result.thd_db))
        end += span
    if not windows:
        raise WaveformError(source, f"record ends before the first window of {span:.4g} s")
    return windows


def wakeup_time(windows: Sequence[tuple[float, float]], settled_db: float, start: float,
                tolerance_db: float = 1.0, held: int = 3) -> float:
    """Time from start to the end of the first window from which THD stays within tolerance.

    The last held windows must all lie within the tolerance, or the record is too
    short to say when THD settles, and that is an error.
    """
    if held < 1 or len(windows) < held:
        raise ValueError(f"{len(windows)} windows, at least {max(held, 1)} needed")
    inside = [abs(thd - settled_db) <= tolerance_db for _, thd in windows]
    if not all(inside[-held:]):
        raise ValueError(f"THD is not within {tolerance_db} dB of {settled_db:.2f} dB "
                         f"in the last {held} windows, so the record is too short")
    first = len(inside)
    while first > 0 and inside[first - 1]:
        first -= 1
    return windows[first][0] - start
