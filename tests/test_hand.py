"""Hand analysis tests."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scoria.hand import (BodyFit, HandError, cascade_terms, fit_body, follower_terms,
                         predict_optimum, read_columns, read_values, zero_crossing)

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8

# body terms of the size that the two followers show at tt
PMOS = BodyFit(offset=0.686, gamma=0.471, phi2f=1.083)
NMOS = BodyFit(offset=0.544, gamma=0.345, phi2f=0.857)


def curve(fit, low=0.0, high=1.2, count=121):
    vsb = np.linspace(low, high, count)
    return vsb, fit.level(vsb)


def write_sweep(path, rows, header="v-sweep vsb level"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row)
                                              for row in rows) + "\n")
    return path


# fits

@pytest.mark.parametrize("planted", [PMOS, NMOS, BodyFit(0.4, 0.9, 0.6)])
def test_planted_body_terms_recovered(planted):
    fit = fit_body(*curve(planted))
    assert fit.gamma == pytest.approx(planted.gamma, rel=1e-3)
    assert fit.phi2f == pytest.approx(planted.phi2f, rel=1e-3)
    assert fit.offset == pytest.approx(planted.offset, abs=1e-5)
    assert fit.rms_error < 1e-6


def test_fit_over_a_window_with_noise():
    vsb, level = curve(PMOS, 0.35, 1.1, 79)
    noisy = level + np.random.default_rng(5).normal(0.0, 20e-6, len(level))
    fit = fit_body(vsb, noisy)
    assert fit.gamma == pytest.approx(PMOS.gamma, rel=0.05)
    assert fit.phi2f == pytest.approx(PMOS.phi2f, rel=0.1)
    assert fit.curvature(0.72) == pytest.approx(PMOS.curvature(0.72), rel=0.05)


def test_doubled_gamma_caught():
    fit = fit_body(*curve(BodyFit(PMOS.offset, 2 * PMOS.gamma, PMOS.phi2f)))
    assert fit.gamma == pytest.approx(2 * PMOS.gamma, rel=1e-3)
    assert fit.gamma != pytest.approx(PMOS.gamma, rel=0.5)


def test_falling_curve_refused():
    vsb, level = curve(NMOS)
    with pytest.raises(HandError, match="gamma|2phiF"):
        fit_body(vsb, 2 * NMOS.offset - level)


def test_flat_curve_refused():
    vsb = np.linspace(0.0, 1.0, 50)
    with pytest.raises(HandError):
        fit_body(vsb, np.full_like(vsb, 0.6))


@pytest.mark.parametrize("case, match", [
    ("nan", "NaN"), ("short", "points"), ("narrow", "spans"), ("shape", "shape")])
def test_bad_curve_refused(case, match):
    vsb, level = curve(NMOS)
    if case == "nan":
        level[40] = math.nan
    elif case == "short":
        vsb, level = vsb[:5], level[:5]
    elif case == "narrow":
        vsb, level = curve(NMOS, 0.40, 0.45, 20)
    else:
        level = level[:-1]
    with pytest.raises(HandError, match=match):
        fit_body(vsb, level)


# Taylor terms

def test_nmos_stage_matches_lecture_formulas():
    vsb = 0.46
    x = NMOS.phi2f + vsb
    body = 1 + NMOS.gamma / 2 * x ** -0.5
    terms = follower_terms(NMOS, vsb, "n")
    assert terms.a1 == pytest.approx(1 / body, rel=1e-12)
    assert terms.a2 == pytest.approx(NMOS.gamma / 8 * x ** -1.5 / body ** 3, rel=1e-12)
    assert terms.a2 > 0


def test_pmos_stage_bends_the_other_way():
    nmos_like = follower_terms(PMOS, 0.72, "n")
    pmos = follower_terms(PMOS, 0.72, "p")
    assert pmos.a1 == pytest.approx(nmos_like.a1, rel=1e-12)
    assert pmos.a2 == pytest.approx(-nmos_like.a2, rel=1e-12)
    assert pmos.a2 < 0


def test_cascade_against_numerical_transfer():
    out_level = 0.46
    step = 2e-3

    # invert v_in(out) numerically and differentiate the inverse
    def input_of(out):
        p = out + NMOS.level(out)
        return p - PMOS.level(VDD - p)

    outs = out_level + step * np.arange(-3, 4)
    inputs = np.array([input_of(out) for out in outs])
    coefficients = np.polyfit(inputs - input_of(out_level), outs, 4)
    terms = cascade_terms(PMOS, NMOS, out_level, VDD)
    assert terms.gain == pytest.approx(coefficients[-2], rel=1e-6)
    assert terms.a2 == pytest.approx(coefficients[-3], rel=1e-3)


# optimum

def planted_pmos_gamma(out_level):
    """PMOS gamma that cancels the NMOS term at out_level.

    v_in(out) has no curvature where the cascade's second-order term is zero,
    which gives c_n (1 + s_p) = c_p (1 + s_n)^2 in the slopes s and curvatures c
    of the two levels, linear in the PMOS gamma.
    """
    p_level = out_level + NMOS.level(out_level)
    root = math.sqrt(PMOS.phi2f + VDD - p_level)
    slope_n, curvature_n = NMOS.slope(out_level), NMOS.curvature(out_level)
    return -curvature_n / (curvature_n / (2 * root) + (1 + slope_n) ** 2 / (4 * root ** 3))


@pytest.mark.parametrize("planted", [0.42, 0.48, 0.55])
def test_planted_optimum_found(planted):
    pmos = BodyFit(PMOS.offset, planted_pmos_gamma(planted), PMOS.phi2f)
    optimum = predict_optimum(pmos, NMOS, VDD, 0.3, 0.65)
    assert optimum == pytest.approx(planted, abs=1e-5)
    assert cascade_terms(pmos, NMOS, optimum, VDD).body_ratio == pytest.approx(1.0, abs=1e-6)


def test_optimum_needs_the_gain_weighting():
    # Without the gain of each stage the cancellation moves by tens of mV,
    # so the planted case above would catch a missing weight.
    pmos = BodyFit(PMOS.offset, planted_pmos_gamma(0.48), PMOS.phi2f)

    def unweighted(out):
        terms = cascade_terms(pmos, NMOS, out, VDD)
        return terms.pmos.a2 + terms.nmos.a2

    outs = np.linspace(0.3, 0.65, 3501)
    values = np.array([unweighted(out) for out in outs])
    assert abs(zero_crossing(outs, values) - 0.48) > 0.02


def test_stronger_pmos_term_lowers_the_optimum():
    weak = predict_optimum(BodyFit(PMOS.offset, 0.45, PMOS.phi2f), NMOS, VDD, 0.2, 0.8)
    strong = predict_optimum(BodyFit(PMOS.offset, 0.50, PMOS.phi2f), NMOS, VDD, 0.2, 0.8)
    assert strong < weak


def test_body_ratio_above_one_where_pmos_dominates():
    optimum = predict_optimum(PMOS, NMOS, VDD, 0.2, 0.8)
    assert cascade_terms(PMOS, NMOS, optimum - 0.05, VDD).body_ratio < 1
    assert cascade_terms(PMOS, NMOS, optimum + 0.05, VDD).body_ratio > 1


def test_no_cancellation_refused():
    weak_pmos = BodyFit(PMOS.offset, 0.05, PMOS.phi2f)
    with pytest.raises(HandError, match="do not cancel"):
        predict_optimum(weak_pmos, NMOS, VDD, 0.3, 0.65)


# simulated crossing

@pytest.mark.parametrize("planted", [0.263, 0.27])
def test_crossing_interpolated(planted):
    levels = np.linspace(0.05, 0.45, 21)
    values = 1e-3 * (planted - levels) * (1 + 3 * (levels - planted) ** 2)
    assert zero_crossing(levels, values) == pytest.approx(planted, abs=1e-4)
    assert zero_crossing(levels, -values) == pytest.approx(planted, abs=1e-4)


@pytest.mark.parametrize("values, match", [
    ([1.0, 0.8, 0.5, 0.3, 0.2, 0.1], "no zero crossing"),
    ([1.0, 0.5, 0.0, 0.3, 0.4, 0.5], "no zero crossing"),
    ([1.0, -0.5, -0.6, 0.3, 0.4, 0.5], "2 zero crossings"),
    ([1.0, 0.5, math.nan, -0.5, -1.0, -1.5], "NaN"),
    ([1.0, -1.0], "points")])
def test_bad_crossing_refused(values, match):
    levels = np.linspace(0.1, 0.4, len(values))
    with pytest.raises(HandError, match=match):
        zero_crossing(levels, values)


# sweep files

def test_sweep_file_read(tmp_path):
    vsb, level = curve(NMOS, count=30)
    path = write_sweep(tmp_path / "sweep.txt", zip(vsb + 0.5, vsb, level))
    columns = read_columns(path, ["vsb", "level"])
    fit = fit_body(columns["vsb"], columns["level"])
    assert fit.gamma == pytest.approx(NMOS.gamma, rel=1e-3)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(HandError, match="not found"):
        read_columns(tmp_path / "sweep.txt", ["vsb", "level"])


@pytest.mark.parametrize("text, match", [
    ("", "empty"),
    ("v-sweep vsb\n0 0.1\n0.1 0.2\n", "no column level"),
    ("v-sweep vsb level\n0 0.1 0.5\n0.1 0.2\n", "fields"),
    ("v-sweep vsb level\n0 0.1 0.5\n0.1 0.2 garbage\n", "not numeric"),
    ("v-sweep vsb level\n0 0.1 0.5\n0.1 0.2 nan\n", "NaN"),
    ("v-sweep vsb level\n0 0.1 0.5\n", "data rows")])
def test_garbled_sweep_fails(tmp_path, text, match):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(HandError, match=match):
        read_columns(path, ["vsb", "level"])


def test_operating_point_read(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("in_level = 2.5000000000e-01\np_level = 1.0781801411e+00\n")
    assert read_values(path, ["in_level", "p_level"]) == {"in_level": 0.25,
                                                          "p_level": 1.0781801411}
    with pytest.raises(HandError, match="no value of out_level"):
        read_values(path, ["out_level"])
    path.write_text("p_level = -nan\n")
    with pytest.raises(HandError, match="p_level"):
        read_values(path, ["p_level"])
    with pytest.raises(HandError, match="not found"):
        read_values(tmp_path / "missing.txt", ["p_level"])


# bench

def test_bench_fails_outside_signoff():
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "benches/hand.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""
