"""Model fitting tests."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scoria.model_fit import (CodeFit, ModelFitError, ModelParameters, fit_code, fit_codes,
                              fit_polynomial, input_capacitance, polynomial, probe_steps,
                              read_steps, single_pole, staircase)
from scoria.thd import harmonics, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from model import POWER_DOWN  # noqa: E402

FREQUENCY = 10e6
OMEGA = 2 * math.pi * FREQUENCY
VIN_REF = 0.25
VOUT_REF = 0.44
LEVELS = np.linspace(0.0, 0.5, 11)

# planted buffer, of the size that the extracted core shows at tt
TRANSFER = np.array([0.44, 0.727, 0.0015, -0.0117, 0.0074, -0.028])
TAU = np.array([452e-12, 35e-12, 180e-12, -60e-12])
CAPACITANCE = np.array([95.6e-15, 14.5e-15, 2.0e-15])


def planted_runs(transfer=TRANSFER, tau=TAU, capacitance=CAPACITANCE):
    """Levels and 10 MHz responses of the planted buffer at each level."""
    output_levels = polynomial(transfer, LEVELS, VIN_REF)
    gain = polynomial(np.polynomial.polynomial.polyder(transfer), LEVELS, VIN_REF)
    time_constant = polynomial(tau, output_levels, VOUT_REF)
    response = gain / (1 + 1j * OMEGA * time_constant)
    voltage = 0.005 * np.exp(1j * np.linspace(0.1, 0.4, len(LEVELS)))
    current = 1j * OMEGA * polynomial(capacitance, LEVELS, VIN_REF) * voltage
    return output_levels, response, current, voltage


# transfer

def test_planted_transfer_recovered():
    output_levels = polynomial(TRANSFER, LEVELS, VIN_REF)
    fitted = fit_polynomial(LEVELS, output_levels, 5, VIN_REF)
    assert fitted == pytest.approx(TRANSFER, rel=1e-6, abs=1e-9)


@pytest.mark.parametrize("scale", [2.0, -1.0])
def test_doubled_or_inverted_curvature_caught(scale):
    planted = TRANSFER.copy()
    planted[2] *= scale
    fitted = fit_polynomial(LEVELS, polynomial(planted, LEVELS, VIN_REF), 5, VIN_REF)
    assert fitted[2] == pytest.approx(planted[2], rel=1e-4)
    assert fitted[2] != pytest.approx(TRANSFER[2], rel=0.3)


def test_too_few_levels_refused():
    with pytest.raises(ModelFitError, match="distinct levels"):
        fit_polynomial(LEVELS[:5], LEVELS[:5], 5, VIN_REF)


# pole and input

def test_single_pole_recovered():
    gain, tau = single_pole([0.7 / (1 + 1j * OMEGA * 450e-12)], FREQUENCY)
    assert gain[0] == pytest.approx(0.7, rel=1e-9)
    assert tau[0] == pytest.approx(450e-12, rel=1e-9)


def test_leading_response_refused():
    with pytest.raises(ModelFitError, match="lagging"):
        single_pole([0.7 / (1 - 1j * OMEGA * 450e-12)], FREQUENCY)


def test_input_capacitance_recovered():
    voltage = np.array([0.005 + 0.001j])
    capacitance = input_capacitance(1j * OMEGA * 96e-15 * voltage, voltage, FREQUENCY)
    assert capacitance[0] == pytest.approx(96e-15, rel=1e-9)
    with pytest.raises(ModelFitError, match="capacitive"):
        input_capacitance(-1j * OMEGA * 96e-15 * voltage, voltage, FREQUENCY)


def test_planted_level_dependent_pole_recovered():
    output_levels, response, current, voltage = planted_runs()
    fitted = fit_code(5, LEVELS, output_levels, response, current, voltage, FREQUENCY,
                      VIN_REF, VOUT_REF)
    assert fitted.transfer == pytest.approx(TRANSFER, rel=1e-6, abs=1e-9)
    assert fitted.tau == pytest.approx(TAU, rel=1e-4)
    assert fitted.capacitance == pytest.approx(CAPACITANCE, rel=1e-6)


@pytest.mark.parametrize("scale", [2.0, -1.0])
def test_doubled_or_inverted_pole_slope_caught(scale):
    planted = TAU.copy()
    planted[1] *= scale
    output_levels, response, current, voltage = planted_runs(tau=planted)
    fitted = fit_code(5, LEVELS, output_levels, response, current, voltage, FREQUENCY,
                      VIN_REF, VOUT_REF)
    assert fitted.tau[1] == pytest.approx(planted[1], rel=1e-3)
    assert fitted.tau[1] != pytest.approx(TAU[1], rel=0.3)


# code dependence

def test_quadratic_code_dependence_recovered():
    codes = [0, 3, 6, 9, 12, 15]
    planted = np.array([[452e-12, -6e-12, 0.1e-12], [35e-12, 2e-12, 0.05e-12]])
    rows = [planted @ [1.0, code, code * code] for code in codes]
    assert fit_codes(codes, rows) == pytest.approx(planted, rel=1e-6)


def test_four_codes_refused():
    with pytest.raises(ModelFitError, match="at least 5"):
        fit_codes([0, 5, 10, 15], [[1.0], [1.1], [1.2], [1.3]])


def test_parameters_interpolate_between_codes():
    fits = [CodeFit(code, TRANSFER + [0.001 * code, 0, 0, 0, 0, 0],
                    TAU - [2e-12 * code, 0, 0, 0], CAPACITANCE) for code in (0, 3, 6, 9, 12, 15)]
    parameters = ModelParameters.from_codes(fits, VIN_REF, VOUT_REF)
    assert parameters.quiescent(5) == pytest.approx(TRANSFER[0] + 0.005, rel=1e-9)
    assert parameters.tau_at(5, VOUT_REF) == pytest.approx(TAU[0] - 10e-12, rel=1e-9)
    assert parameters.pole_hz(5, VOUT_REF) == pytest.approx(
        1 / (2 * math.pi * (TAU[0] - 10e-12)), rel=1e-9)
    assert parameters.pole_slope_hz_per_v(5, VOUT_REF) == pytest.approx(
        -TAU[1] / (2 * math.pi * (TAU[0] - 10e-12) ** 2), rel=1e-9)


# staircase

def staircase_record(steps, points, gain=0.72, tau=450e-12, capacitance=96e-15):
    """Input, output and current of a planted linear buffer on the staircase."""
    step = 1 / (256 * FREQUENCY)
    time = np.arange(round(points[-1][0] / step) + 1) * step
    level = np.interp(time, *zip(*points))
    probe = 0.005 * np.exp(1j * OMEGA * time)
    response = gain / (1 + 1j * OMEGA * tau)
    return time, {"v(in)": level + probe.real,
                  "v(samp)": 0.44 + gain * (level - VIN_REF) + (response * probe).real,
                  "i(vprobe)": (1j * OMEGA * capacitance * probe).real}


def test_staircase_alternates_about_the_centre():
    steps, points = staircase([0.0, 0.125, 0.25, 0.375, 0.5], VIN_REF, 50e-9, 50e-9, 300e-9)
    assert [step.level for step in steps] == [0.25, 0.375, 0.125, 0.5, 0.0]
    assert all(later.start >= earlier.stop for earlier, later in zip(steps, steps[1:]))
    assert points[0] == (0.0, 0.25) and points[-1][1] == 0.0


def test_staircase_probe_recovered():
    steps, points = staircase(LEVELS, VIN_REF, 50e-9, 50e-9, 300e-9)
    time, columns = staircase_record(steps, points)
    probed = probe_steps(time, columns, steps, FREQUENCY, "v(samp)", "v(in)", "i(vprobe)")
    assert probed["input_level"] == pytest.approx([step.level for step in steps], abs=1e-9)
    assert probed["output_level"] == pytest.approx(
        0.44 + 0.72 * (probed["input_level"] - VIN_REF), abs=1e-9)
    gain, tau = single_pole(probed["output"] / probed["input"], FREQUENCY)
    assert gain == pytest.approx(0.72, rel=1e-6)
    assert tau == pytest.approx(450e-12, rel=1e-4)
    capacitance = input_capacitance(probed["current"], probed["input"], FREQUENCY)
    assert capacitance == pytest.approx(96e-15, rel=1e-4)


def write_record(path, time, columns):
    names = ["v(samp)", "v(in)", "i(vprobe)"]
    rows = [" ".join(f"{value:.9e}" for value in (time[index], *(columns[name][index]
                                                                 for name in names)))
            for index in range(len(time))]
    path.write_text(" ".join(["time", *names]) + "\n" + "\n".join(rows) + "\n")
    return path


def test_staircase_file_read(tmp_path):
    steps, points = staircase(LEVELS[:3], VIN_REF, 50e-9, 50e-9, 300e-9)
    path = write_record(tmp_path / "stairs.txt", *staircase_record(steps, points))
    probed = read_steps(path, steps, FREQUENCY, "v(samp)", "v(in)", "i(vprobe)")
    assert len(probed["output"]) == 3


def test_missing_staircase_file_fails(tmp_path):
    steps, _ = staircase(LEVELS, VIN_REF, 50e-9, 50e-9, 300e-9)
    with pytest.raises(ValueError, match="not found"):
        read_steps(tmp_path / "stairs.txt", steps, FREQUENCY, "v(samp)", "v(in)", "i(vprobe)")


def test_garbled_staircase_file_fails(tmp_path):
    steps, points = staircase(LEVELS[:3], VIN_REF, 50e-9, 50e-9, 300e-9)
    path = write_record(tmp_path / "stairs.txt", *staircase_record(steps, points))
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not numeric"):
        read_steps(path, steps, FREQUENCY, "v(samp)", "v(in)", "i(vprobe)")


def test_truncated_staircase_fails(tmp_path):
    steps, points = staircase(LEVELS[:3], VIN_REF, 50e-9, 50e-9, 300e-9)
    time, columns = staircase_record(steps, points)
    keep = time < steps[-1].stop - 100e-9
    path = write_record(tmp_path / "stairs.txt", time[keep],
                        {name: values[keep] for name, values in columns.items()})
    with pytest.raises(ModelFitError, match="ends before"):
        read_steps(path, steps, FREQUENCY, "v(samp)", "v(in)", "i(vprobe)")


def test_missing_column_fails(tmp_path):
    steps, points = staircase(LEVELS[:3], VIN_REF, 50e-9, 50e-9, 300e-9)
    time, columns = staircase_record(steps, points)
    path = write_record(tmp_path / "stairs.txt", time, columns)
    path.write_text(path.read_text().replace("i(vprobe)", "i(vsrc)", 1))
    with pytest.raises(ValueError, match="no column"):
        read_steps(path, steps, FREQUENCY, "v(samp)", "v(in)", "i(vprobe)")


# card and Verilog-A

def planted_parameters():
    fits = [CodeFit(code, TRANSFER, TAU, CAPACITANCE) for code in (0, 3, 6, 9, 12, 15)]
    return ModelParameters.from_codes(fits, VIN_REF, VOUT_REF)


def test_card_names_match_the_verilog_a_parameters():
    declared = set(re.findall(r"parameter\s+real\s+(\w+)",
                              (ROOT / "model" / "scoria_buffer.va").read_text()))
    card = planted_parameters().card("planted", ["planted card"], constants=POWER_DOWN)
    written = set(re.findall(r"^\+ (\w+)=", card, re.MULTILINE))
    assert written <= declared
    assert declared - written == {"bit_width", "gout"}


def test_card_carries_the_power_down_constants():
    card = planted_parameters().card("planted", ["planted card"], constants=POWER_DOWN)
    for name, value in POWER_DOWN.items():
        assert f"+ {name}={value:.10e}" in card.splitlines()


def test_linear_input_card_holds_the_capacitance():
    values = planted_parameters().values(linear_input=True)
    assert values["c0_0"] == pytest.approx(CAPACITANCE[0], rel=1e-9)
    assert values["c1_0"] == 0.0 and values["c2_0"] == 0.0
    assert values["t1_0"] == pytest.approx(TAU[1], rel=1e-9)


def card_text(name, **values):
    parameters = {"vin_ref": VIN_REF, "vout_ref": VOUT_REF, "a0_0": 0.44, "a0_1": 0.002,
                  "a1_0": 0.7, "t0_0": 1e-9, "c0_0": 0.0, **values}
    return f".model {name} scoria_buffer_va " + " ".join(
        f"{key}={value:.9e}" for key, value in parameters.items())


def test_compiled_model_follows_its_equations(tmp_path):
    osdi = tmp_path / "scoria_buffer.osdi"
    print(f"compiling {ROOT / 'model' / 'scoria_buffer.va'}")
    subprocess.run(["openvaf", str(ROOT / "model" / "scoria_buffer.va"), "-o", str(osdi)],
                   check=True, capture_output=True)

    # three instances at code 5: a pole, an input capacitance through 2 kOhm, a curvature
    step = 1 / (256 * FREQUENCY)
    (tmp_path / "deck.sp").write_text(f"""* scoria-buffer model check
.control
pre_osdi {osdi}
.endc
{card_text("pole")}
{card_text("input", c0_0=100e-15, t0_0=1e-12)}
{card_text("curved", a2_0=0.05, t0_0=1e-12)}
vdd vdd 0 dc 1.8
vlow low 0 dc 0
vsrc src 0 dc 0.25 sin(0.25 0.1 {FREQUENCY:.9g})
npole src pole low vdd low vdd vdd vdd 0 pole
rsrc src in 2k
ninput in input low vdd low vdd vdd vdd 0 input
ncurved src curved low vdd low vdd vdd vdd 0 curved
.options method=gear reltol=1e-6
.control
tran {step:.9e} {11 / FREQUENCY:.9e} {3 / FREQUENCY:.9e} {step:.9e}
linearize v(src) v(in) v(pole) v(curved)
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(src) v(in) v(pole) v(curved)
quit
.endc
.end
""")
    print("running ngspice on the compiled model")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True)
    time, columns = read_wrdata(tmp_path / "tran.txt")
    tones = {name: harmonics(time, values, FREQUENCY, 8) for name, values in columns.items()}

    # level from the code, gain and lag of the pole
    assert tones["v(pole)"].amplitude[0] == pytest.approx(0.44 + 5 * 0.002, abs=1e-5)
    gain = tones["v(pole)"].fundamental / tones["v(src)"].fundamental
    lag = tones["v(src)"].phase[1] - tones["v(pole)"].phase[1]
    assert gain == pytest.approx(0.7 / math.hypot(1, OMEGA * 1e-9), rel=1e-3)
    assert lag == pytest.approx(math.atan(OMEGA * 1e-9), rel=1e-2)

    # lag of the input behind 2 kOhm
    lag = tones["v(src)"].phase[1] - tones["v(in)"].phase[1]
    assert lag == pytest.approx(math.atan(OMEGA * 2e3 * 100e-15), rel=1e-2)

    # in-phase HD2 of a2 x^2 is a2 A / (2 a1)
    hd2 = tones["v(curved)"].hd2_phasor
    assert hd2.real == pytest.approx(0.05 * 0.1 / (2 * 0.7), rel=0.02)
    assert abs(hd2.imag) < 0.05 * abs(hd2.real)
