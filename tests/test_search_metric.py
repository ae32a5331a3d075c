"""The trim search's arithmetic in numpy."""

import numpy as np
import pytest

from scoria import cosim
from scoria.search_metric import Spread, dither_spread, hd2_estimate, sample_times, search_metric

SETTINGS = cosim.Settings(dwell_log2=12)
VDD = 1.8


def tone(hd2_ratio, hd2_phase=0.4, amplitude=0.145, level=0.44):
    omega = 2 * np.pi * SETTINGS.tone_hz

    def value(times):
        return level + amplitude * (np.sin(omega * times)
                                    + hd2_ratio * np.sin(2 * omega * times + hd2_phase))
    return value


@pytest.mark.parametrize("hd2_db", [-40.0, -50.0])
def test_planted_hd2_is_recovered_at_fine_resolution(hd2_db):
    ratio = 10 ** (hd2_db / 20)
    samples = tone(ratio)(sample_times(0, SETTINGS))
    dither = np.random.default_rng(3).uniform(-0.5, 0.5, (1, SETTINGS.dwell_samples))
    in_phase, quadrature = search_metric(samples, dither, SETTINGS, VDD, bits=16)
    estimate = hd2_estimate(in_phase, quadrature, 0.145, SETTINGS.dwell_samples, VDD, bits=16)
    # The sign references take the second harmonic with the square wave's own weight,
    # and the estimate corrects for it, within the ripple of sampled square waves.
    assert estimate[0] == pytest.approx(ratio, rel=0.15)


def test_fundamental_and_offset_alone_correlate_to_nothing():
    samples = tone(0.0)(sample_times(0, SETTINGS))
    in_phase, quadrature = search_metric(samples, np.zeros((1, SETTINGS.dwell_samples)),
                                         SETTINGS, VDD, bits=16)
    reference = search_metric(tone(1e-2)(sample_times(0, SETTINGS)),
                              np.zeros((1, SETTINGS.dwell_samples)), SETTINGS, VDD, bits=16)
    assert np.hypot(in_phase, quadrature)[0] < 0.02 * np.hypot(*reference)[0]


def test_mismatched_dither_fails():
    with pytest.raises(ValueError, match="dither values"):
        search_metric(np.zeros(8), np.zeros((1, 7)), SETTINGS, VDD)


def test_equal_estimates_go_to_code_8():
    spread = Spread({code: np.full(5, 1e-4) for code in cosim.CODES})
    assert spread.winners() == {8: 1.0}


def test_steeper_curve_is_ranked_more_often():
    ratios = {code: 10 ** ((-50 + abs(code - 4)) / 20) for code in cosim.CODES}
    waveforms = {code: tone(ratio) for code, ratio in ratios.items()}
    spread = dither_spread(waveforms, {code: 0.145 for code in cosim.CODES},
                           {code: 0 for code in cosim.CODES}, SETTINGS, VDD, seeds=40)
    assert max(spread.winners(), key=spread.winners().get) == 4
