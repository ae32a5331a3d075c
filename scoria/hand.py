"""Hand analysis of the CCSF body terms."""

from __future__ import annotations

import math
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq, minimize_scalar

# Search range of 2phiF in the fit. A fit that ends on either bound has no
# curvature to work with, so it is refused rather than reported.
PHI2F_RANGE = (0.05, 3.0)
MIN_FIT_POINTS = 8
MIN_GAMMA = 0.01


class HandError(ValueError):
    """A sweep or a fit that the hand analysis cannot use."""


@dataclass(frozen=True)
class BodyFit:
    """Gate-source level of a follower device at fixed current against V_SB.

    level(V_SB) = offset + gamma (sqrt(2phiF + V_SB) - sqrt(2phiF)), with the
    offset the level at V_SB = 0 (threshold plus overdrive at the fit current).
    """

    offset: float
    gamma: float
    phi2f: float
    rms_error: float = 0.0

    def _root(self, vsb):
        root_argument = self.phi2f + np.asarray(vsb, dtype=float)
        if np.any(root_argument <= 0):
            raise HandError(f"V_SB of {np.min(vsb):.3f} V lies below -2phiF "
                            f"({-self.phi2f:.3f} V)")
        return np.sqrt(root_argument)

    def level(self, vsb):
        return self.offset + self.gamma * (self._root(vsb) - math.sqrt(self.phi2f))

    def slope(self, vsb):
        return self.gamma / (2.0 * self._root(vsb))

    def curvature(self, vsb):
        return -self.gamma / (4.0 * self._root(vsb) ** 3)


@dataclass(frozen=True)
class StageTerms:
    """Output of one follower as a1 v + a2 v^2 of its input signal."""

    a1: float
    a2: float


@dataclass(frozen=True)
class CascadeTerms:
    """Both followers at one output quiescent level."""

    out_level: float
    p_level: float
    pmos: StageTerms
    nmos: StageTerms

    @property
    def gain(self) -> float:
        return self.pmos.a1 * self.nmos.a1

    @property
    def pmos_term(self) -> float:
        """Second-order term of the PMOS stage as it reaches out."""
        return self.nmos.a1 * self.pmos.a2

    @property
    def nmos_term(self) -> float:
        """Second-order term of the NMOS stage, driven by the PMOS stage's output."""
        return self.nmos.a2 * self.pmos.a1 ** 2

    @property
    def a2(self) -> float:
        return self.pmos_term + self.nmos_term

    @property
    def body_ratio(self) -> float:
        """PMOS body term against the NMOS one, 1 where they cancel."""
        if self.nmos_term == 0:
            raise HandError("the NMOS body term is zero")
        return -self.pmos_term / self.nmos_term


def checked_curve(x: Sequence[float], y: Sequence[float], minimum: int, names: str,
                  source: object) -> tuple[np.ndarray, np.ndarray]:
    """Two equal, finite, one-dimensional arrays of at least minimum points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise HandError(f"{source}: {names} differ in shape")
    if len(x) < minimum:
        raise HandError(f"{source}: {len(x)} points, at least {minimum} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise HandError(f"{source}: the curve holds a NaN or inf")
    return x, y


def fit_body(vsb: Sequence[float], level: Sequence[float],
             source: object = "sweep") -> BodyFit:
    """Fit offset, gamma and 2phiF to a level-against-V_SB curve."""
    vsb, level = checked_curve(vsb, level, MIN_FIT_POINTS, "V_SB and level", source)
    if np.ptp(vsb) < 0.1:
        raise HandError(f"{source}: V_SB spans {np.ptp(vsb) * 1e3:.0f} mV, too little "
                        "to separate gamma from 2phiF")

    # For a fixed 2phiF the model is linear in offset and gamma, so only
    # 2phiF is searched and the other two come from least squares.
    def solve(phi2f: float) -> tuple[np.ndarray, float]:
        basis = np.column_stack([np.ones_like(vsb),
                                 np.sqrt(phi2f + vsb) - math.sqrt(phi2f)])
        coefficients, *_ = np.linalg.lstsq(basis, level, rcond=None)
        residual = level - basis @ coefficients
        return coefficients, float(np.sqrt(np.mean(residual ** 2)))

    low = max(PHI2F_RANGE[0], -float(np.min(vsb)) + 1e-3)
    result = minimize_scalar(lambda phi2f: solve(phi2f)[1], bounds=(low, PHI2F_RANGE[1]),
                             method="bounded", options={"xatol": 1e-5})
    phi2f = float(result.x)
    (offset, gamma), rms_error = solve(phi2f)

    # refuse fits that carry no body effect
    span = PHI2F_RANGE[1] - low
    if min(phi2f - low, PHI2F_RANGE[1] - phi2f) < 1e-3 * span:
        raise HandError(f"{source}: 2phiF ran to the end of its range ({phi2f:.3f} V)")
    if not gamma > MIN_GAMMA:
        raise HandError(f"{source}: gamma of {gamma:.4f} V^0.5 shows no body effect")
    return BodyFit(offset=float(offset), gamma=float(gamma), phi2f=phi2f,
                   rms_error=rms_error)


def follower_terms(fit: BodyFit, vsb: float, polarity: str) -> StageTerms:
    """Taylor terms of a follower whose gate-source level follows fit.

    The input is v_in = v_out + level for an NMOS follower (V_SB = v_out) and
    v_in = v_out - level for a PMOS follower (V_SB = vdd - v_out). Both give
    b1 = 1 + slope, and b2 is half the curvature with the sign of the polarity.
    """
    if polarity not in ("n", "p"):
        raise ValueError(f"polarity '{polarity}' is neither 'n' nor 'p'")
    b1 = 1.0 + float(fit.slope(vsb))
    b2 = 0.5 * float(fit.curvature(vsb)) * (1.0 if polarity == "n" else -1.0)
    return StageTerms(a1=1.0 / b1, a2=-b2 / b1 ** 3)


def cascade_terms(pmos: BodyFit, nmos: BodyFit, out_level: float,
                  vdd: float) -> CascadeTerms:
    """Terms of the PMOS follower into the NMOS follower at one output level."""
    p_level = out_level + float(nmos.level(out_level))
    return CascadeTerms(out_level=out_level, p_level=p_level,
                        pmos=follower_terms(pmos, vdd - p_level, "p"),
                        nmos=follower_terms(nmos, out_level, "n"))


def predict_optimum(pmos: BodyFit, nmos: BodyFit, vdd: float, low: float,
                    high: float) -> float:
    """Output quiescent level where the two second-order terms cancel."""
    if not low < high:
        raise HandError(f"search range {low} to {high} V is empty")

    def residual(out_level: float) -> float:
        return cascade_terms(pmos, nmos, out_level, vdd).a2

    at_low, at_high = residual(low), residual(high)
    if not at_low * at_high < 0:
        raise HandError(f"the body terms do not cancel between {low:.3f} and {high:.3f} V "
                        f"of out (second-order term {at_low:.3g} and {at_high:.3g} at the ends)")
    return float(brentq(residual, low, high, xtol=1e-7))


def zero_crossing(levels: Sequence[float], values: Sequence[float],
                  source: object = "sweep") -> float:
    """Level at which a sampled curve crosses zero once, by cubic interpolation."""
    levels, values = checked_curve(levels, values, 4, "levels and values", source)
    if np.any(np.diff(levels) <= 0):
        raise HandError(f"{source}: levels do not increase")

    # find the one sign change, a sample that is exactly zero counting as none
    nonzero = np.flatnonzero(values != 0)
    signs = np.sign(values[nonzero])
    changes = np.flatnonzero(signs[:-1] != signs[1:])
    if len(changes) == 0:
        raise HandError(f"{source}: no zero crossing between {levels[0]:.3f} and "
                        f"{levels[-1]:.3f}")
    if len(changes) > 1:
        places = ", ".join(f"{levels[nonzero[index]]:.3f}" for index in changes)
        raise HandError(f"{source}: {len(changes)} zero crossings (after {places})")
    before, after = nonzero[changes[0]], nonzero[changes[0] + 1]
    if after - before > 2:
        raise HandError(f"{source}: zero over {after - before - 1} samples from "
                        f"{levels[before + 1]:.3f}")
    if after - before == 2:
        return float(levels[before + 1])

    # interpolate inside the bracket
    spline = CubicSpline(levels, values)
    return float(brentq(spline, levels[before], levels[after], xtol=1e-9))


def read_text(path: Path) -> str:
    try:
        return path.read_text()
    except FileNotFoundError:
        raise HandError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise HandError(f"{path}: cannot be read ({error})") from None


def read_columns(path: str | Path, names: Sequence[str]) -> dict[str, np.ndarray]:
    """Named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)

    # read the file
    text = read_text(path)
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise HandError(f"{path}: empty file")

    # parse header and rows
    header = lines[0][1].lower().split()
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise HandError(f"{path}: no column {', '.join(missing)} "
                        f"(columns: {' '.join(header)})")
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise HandError(f"{path}: line {number} has {len(fields)} fields, "
                            f"{len(header)} expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise HandError(f"{path}: line {number} is not numeric: "
                            f"{line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in row):
            raise HandError(f"{path}: line {number} holds a NaN or inf")
        rows.append(row)
    if len(rows) < 2:
        raise HandError(f"{path}: {len(rows)} data rows, at least 2 needed")
    data = np.array(rows)
    return {name: data[:, header.index(name.lower())] for name in names}


def read_values(path: str | Path, names: Sequence[str]) -> dict[str, float]:
    """Values printed by ngspice as 'name = value' lines."""
    path = Path(path)
    text = read_text(path)

    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals:
            values[name.strip().lower()] = value.strip()
    found = {}
    for name in names:
        if name.lower() not in values:
            raise HandError(f"{path}: no value of {name}")
        try:
            number = float(values[name.lower()])
        except ValueError:
            raise HandError(f"{path}: {name} is '{values[name.lower()][:40]}', "
                            "not a number") from None
        if not math.isfinite(number):
            raise HandError(f"{path}: {name} is {number}")
        found[name] = number
    return found
