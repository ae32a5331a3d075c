"""Wake-up time from THD in successive windows."""

import numpy as np
import pytest

from scoria.thd import WaveformError
from scoria.wakeup import wakeup_time, window_thd

FREQ = 10e6
PER_PERIOD = 256
START = 0.2e-6


def waking_tone(settled_db=-60.0, early_db=-30.0, settle_at=3.0e-6, stop=8.0e-6):
    """A tone whose HD2 is early_db until settle_at after START and settled_db after."""
    count = int(round(stop * FREQ * PER_PERIOD)) + 1
    time = np.arange(count) / (PER_PERIOD * FREQ)
    angle = 2 * np.pi * FREQ * time
    level = np.where(time < START + settle_at, early_db, settled_db)
    values = 0.45 + 0.14 * np.sin(angle) + 0.14 * 10 ** (level / 20) * np.cos(2 * angle + 0.3)
    return time, values


def test_windows_follow_the_planted_second_harmonic():
    print("planting -30 dB until 3 us after the start and -60 dB after")
    time, values = waking_tone()
    windows = window_thd(time, values, FREQ, 8, START)
    ends = [end for end, _ in windows]
    assert ends[0] == pytest.approx(START + 0.8e-6)
    assert np.diff(ends) == pytest.approx(0.8e-6)
    assert windows[0][1] == pytest.approx(-30.0, abs=0.2)
    assert windows[-1][1] == pytest.approx(-60.0, abs=0.2)


def test_wakeup_is_the_end_of_the_first_settled_window():
    time, values = waking_tone(settle_at=3.0e-6)
    windows = window_thd(time, values, FREQ, 8, START)
    # the window from 2.4 to 3.2 us still holds the early part, the next is clean
    assert wakeup_time(windows, -60.0, START) == pytest.approx(4.0e-6)


def test_later_settling_gives_a_later_wakeup():
    early = window_thd(*waking_tone(settle_at=2.0e-6), FREQ, 8, START)
    late = window_thd(*waking_tone(settle_at=4.5e-6), FREQ, 8, START)
    assert wakeup_time(early, -60.0, START) == pytest.approx(3.2e-6)
    assert wakeup_time(late, -60.0, START) == pytest.approx(5.6e-6)


def test_a_window_that_strays_again_restarts_the_count():
    windows = [(1e-6, -40.0), (2e-6, -60.0), (3e-6, -50.0), (4e-6, -60.2), (5e-6, -59.8),
               (6e-6, -60.0)]
    assert wakeup_time(windows, -60.0, 0.0) == pytest.approx(4e-6)


def test_tolerance_is_inclusive_and_signed_both_ways():
    above = [(1e-6, -58.9), (2e-6, -61.0), (3e-6, -59.0), (4e-6, -60.0)]
    below = [(1e-6, -61.1), (2e-6, -59.0), (3e-6, -61.0), (4e-6, -60.0)]
    assert wakeup_time(above, -60.0, 0.0) == pytest.approx(2e-6)
    assert wakeup_time(below, -60.0, 0.0) == pytest.approx(2e-6)


def test_unsettled_end_fails():
    windows = [(1e-6, -40.0), (2e-6, -60.0), (3e-6, -60.0), (4e-6, -45.0)]
    with pytest.raises(ValueError, match="too short"):
        wakeup_time(windows, -60.0, 0.0)


def test_too_few_windows_fail():
    with pytest.raises(ValueError, match="windows"):
        wakeup_time([(1e-6, -60.0)], -60.0, 0.0)


def test_truncated_record_fails():
    time, values = waking_tone(stop=0.9e-6)
    with pytest.raises(WaveformError, match="before the first window"):
        window_thd(time, values, FREQ, 8, START)


def test_record_starting_after_the_windows_fails():
    time, values = waking_tone()
    with pytest.raises(WaveformError, match="before the record"):
        window_thd(time[1000:], values[1000:], FREQ, 8, START)


def test_garbled_record_fails():
    time, values = waking_tone()
    values[5000] = np.nan
    with pytest.raises(WaveformError):
        window_thd(time, values, FREQ, 8, START)
