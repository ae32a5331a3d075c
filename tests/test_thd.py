"""Coherent-FFT THD tests."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scoria.thd import (Harmonics, WaveformError, best_code, fundamental, harmonics, hd2_db,
                        hd3_db, main, read_wrdata, thd_db)

ROOT = Path(__file__).resolve().parents[1]
FREQ = 10e6
AMPLITUDE = 0.14


def tone(hd2=-50.0, hd3=-62.0, periods=11, per_period=256.0, hd2_phase=0.7):
    count = int(round(periods * per_period)) + 1
    time = np.arange(count) / (per_period * FREQ)
    angle = 2 * np.pi * FREQ * time
    values = (0.47 + AMPLITUDE * np.sin(angle)
              + AMPLITUDE * 10 ** (hd2 / 20) * np.cos(2 * angle + hd2_phase)
              + AMPLITUDE * 10 ** (hd3 / 20) * np.sin(3 * angle))
    return time, values


def expected_thd(hd2, hd3):
    return 10 * math.log10(10 ** (hd2 / 10) + 10 ** (hd3 / 10))


def write_wrdata(path, columns, header=None):
    names = header or list(columns)
    lines = ["".join(f" {name:<15s}" for name in names)]
    for row in zip(*columns.values()):
        lines.append("".join(f" {value:.8e}" if isinstance(value, float) else f" {value}"
                             for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def tone_file(path, **options):
    time, values = tone(**options)
    columns = {"time": time, "v(samp)": values, "v(out)": values, "v(in)": values / 0.8}
    return write_wrdata(path, columns)


# planted harmonics

def test_planted_hd2_recovered():
    time, values = tone()
    assert hd2_db(time, values, FREQ, 8) == pytest.approx(-50.0, abs=0.5)
    assert hd3_db(time, values, FREQ, 8) == pytest.approx(-62.0, abs=0.5)
    assert thd_db(time, values, FREQ, 8) == pytest.approx(expected_thd(-50, -62), abs=0.5)
    assert fundamental(time, values, FREQ, 8) == pytest.approx(AMPLITUDE, rel=1e-6)


def test_factor_of_two_in_hd2_caught():
    time, values = tone(hd2=-50.0, hd3=-80.0)
    doubled_time, doubled = tone(hd2=-50.0 + 20 * math.log10(2), hd3=-80.0)
    reference = hd2_db(time, values, FREQ, 8)
    moved = hd2_db(doubled_time, doubled, FREQ, 8)
    assert moved - reference == pytest.approx(6.02, abs=0.5)
    assert thd_db(doubled_time, doubled, FREQ, 8) - thd_db(time, values, FREQ, 8) \
        == pytest.approx(6.02, abs=0.5)


def test_phases_referred_to_time_zero():
    time, values = tone(hd2_phase=0.7)
    result = harmonics(time, values, FREQ, 8)
    assert result.phase[1] == pytest.approx(-np.pi / 2, abs=1e-3)
    assert result.phase[2] == pytest.approx(0.7, abs=1e-2)
    assert result.amplitude[0] == pytest.approx(0.47, abs=1e-6)


def test_incoherent_grid_resampled():
    time, values = tone(per_period=200.37)
    assert hd2_db(time, values, FREQ, 8) == pytest.approx(-50.0, abs=0.5)
    assert thd_db(time, values, FREQ, 8) == pytest.approx(expected_thd(-50, -62), abs=0.5)


def test_only_last_periods_measured():
    time, values = tone(hd2=-50.0, hd3=-90.0)
    values = values.copy()
    values[time < 2.5 / FREQ] += 0.05 * np.sin(2 * np.pi * 2 * FREQ * time[time < 2.5 / FREQ])
    assert hd2_db(time, values, FREQ, 8) == pytest.approx(-50.0, abs=0.01)


# HD2 split

def split_tone(hd2, start=0.0, fundamental_phase=0.4, periods=11, per_period=256):
    """A tone whose HD2 is the complex ratio hd2 to the square of its fundamental."""
    count = periods * per_period + 1
    time = start + np.arange(count) / (per_period * FREQ)
    angle = 2 * np.pi * FREQ * time + fundamental_phase
    values = (0.47 + AMPLITUDE * np.cos(angle)
              + AMPLITUDE * abs(hd2) * np.cos(2 * angle + np.angle(hd2)))
    return time, values


SPLIT_SIZE = 10 ** (-50 / 20)


@pytest.mark.parametrize("planted", [SPLIT_SIZE, -SPLIT_SIZE, 1j * SPLIT_SIZE,
                                     -1j * SPLIT_SIZE])
def test_planted_hd2_part_recovered(planted):
    time, values = split_tone(planted)
    phasor = harmonics(time, values, FREQ, 8).hd2_phasor
    print(f"planted {planted:.3e}, measured {phasor:.3e}")
    assert 20 * math.log10(abs(phasor)) == pytest.approx(-50.0, abs=0.5)
    error = np.degrees(np.angle(phasor / planted))
    assert abs(error) < 2.0


def test_in_phase_and_quadrature_parts_signed():
    time, values = split_tone(SPLIT_SIZE * np.exp(1j * np.radians(30)))
    result = harmonics(time, values, FREQ, 8)
    assert result.hd2_in_phase == pytest.approx(SPLIT_SIZE * math.cos(math.radians(30)),
                                                rel=0.01)
    assert result.hd2_quadrature == pytest.approx(SPLIT_SIZE * math.sin(math.radians(30)),
                                                  rel=0.01)


def test_split_of_a_static_curve():
    time = np.arange(11 * 256 + 1) / (256 * FREQ)
    drive = AMPLITUDE * np.sin(2 * np.pi * FREQ * time)
    for curvature in (0.05, -0.05):
        result = harmonics(time, drive + curvature * drive ** 2, FREQ, 8)
        print(f"curvature {curvature}: in phase {result.hd2_in_phase:.3e}, "
              f"quadrature {result.hd2_quadrature:.3e}")
        assert result.hd2_in_phase == pytest.approx(curvature * AMPLITUDE / 2, rel=0.01)
        assert abs(result.hd2_quadrature) < 1e-3 * abs(result.hd2_in_phase)

    # an inverting stage keeps the sign, because it is referred to its own fundamental
    result = harmonics(time, -drive + 0.05 * drive ** 2, FREQ, 8)
    assert result.hd2_in_phase == pytest.approx(0.05 * AMPLITUDE / 2, rel=0.01)


def test_split_of_a_derivative_term():
    time = np.arange(11 * 256 + 1) / (256 * FREQ)
    drive = AMPLITUDE * np.sin(2 * np.pi * FREQ * time)
    slope = np.gradient(drive ** 2, time)
    result = harmonics(time, drive + 1e-10 * slope, FREQ, 8)
    expected = 1e-10 * 2 * np.pi * FREQ * AMPLITUDE
    assert result.hd2_quadrature == pytest.approx(expected, rel=0.01)
    assert abs(result.hd2_in_phase) < 0.01 * expected


def test_split_independent_of_record_start():
    planted = SPLIT_SIZE * np.exp(1j * np.radians(-70))
    early = harmonics(*split_tone(planted), FREQ, 8).hd2_phasor
    late = harmonics(*split_tone(planted, start=0.25 / FREQ), FREQ, 8).hd2_phasor
    assert late == pytest.approx(early, abs=1e-3 * SPLIT_SIZE)


def test_split_needs_harmonic_two():
    result = Harmonics(frequency=FREQ, amplitude=np.array([0.0, 1.0]),
                       phase=np.array([0.0, 0.0]))
    with pytest.raises(ValueError, match="harmonic 2"):
        result.hd2_phasor


# wrdata file

def test_file_measured(tmp_path):
    path = tone_file(tmp_path / "tran.txt")
    time, columns = read_wrdata(path, ["v(samp)", "v(in)"])
    assert list(columns) == ["v(samp)", "v(in)"]
    assert thd_db(time, columns["v(samp)"], FREQ, 8) == pytest.approx(expected_thd(-50, -62),
                                                                       abs=0.5)


def test_command_line(tmp_path, capsys):
    path = tone_file(tmp_path / "tran.txt")
    assert main([str(path), "--freq", "10e6", "--periods", "8", "--node", "v(samp)"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["thd_db"]) == pytest.approx(expected_thd(-50, -62), abs=0.5)


def test_post_tran_figures(tmp_path):
    tone_file(tmp_path / "tran.txt")
    result = subprocess.run([sys.executable, "benches/post_tran.py", "--freq", "10e6",
                             "--periods", "8"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["gain"]) == pytest.approx(0.8, rel=1e-6)
    assert float(printed["hd2_db"]) == pytest.approx(-50.0, abs=0.5)
    assert set(printed) == {"thd_db", "thd_out_db", "hd2_db", "hd3_db", "hd2_in_phase",
                            "hd2_quadrature", "gain"}


def test_post_tran_fails_without_file(tmp_path):
    result = subprocess.run([sys.executable, "benches/post_tran.py", "--freq", "10e6",
                             "--periods", "8"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert result.stdout == ""
    assert "file not found" in result.stderr


# best code

def test_best_code_first_and_last():
    assert best_code([-60.0] + [-50.0 + code for code in range(1, 16)]) == 0
    assert best_code([-40.0 - code for code in range(15)] + [-60.0]) == 15
    assert best_code({15: -58.0, 3: -61.0, 9: -55.0}) == 3
    assert best_code({9: -55.0, 3: -61.0, 15: -58.0}) == 3


def test_best_code_tie_toward_nominal():
    below = [-50.0] * 16
    below[3] = below[12] = -60.0
    assert best_code(below) == 12
    above = [-50.0] * 16
    above[13] = above[5] = -60.0
    assert best_code(above) == 5
    assert best_code([-55.0] * 16) == 8
    assert best_code({9: -60.0, 7: -60.0}) == 7


@pytest.mark.parametrize("values", [[], {}, [-50.0, float("nan")], [-50.0, float("inf")]])
def test_best_code_rejects(values):
    with pytest.raises(ValueError):
        best_code(values)


# bad input

def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="tran.txt: file not found"):
        read_wrdata(tmp_path / "tran.txt")


def test_empty_file(tmp_path):
    (tmp_path / "tran.txt").write_text("\n")
    with pytest.raises(WaveformError, match="empty file"):
        read_wrdata(tmp_path / "tran.txt")


def test_record_shorter_than_periods(tmp_path):
    time, values = tone(periods=7.5)
    with pytest.raises(WaveformError, match="7.500 periods, 8 asked for"):
        harmonics(time, values, FREQ, 8)
    path = tone_file(tmp_path / "tran.txt", periods=11)
    time, columns = read_wrdata(path)
    with pytest.raises(WaveformError, match="periods, 12 asked for"):
        thd_db(time, columns["v(samp)"], FREQ, 12)


def test_nan_in_file(tmp_path):
    time, values = tone()
    values = list(values)
    values[100] = float("nan")
    path = write_wrdata(tmp_path / "tran.txt", {"time": time, "v(samp)": values})
    with pytest.raises(WaveformError, match="line 102 holds a NaN"):
        read_wrdata(path)


def test_garbled_line(tmp_path):
    path = tone_file(tmp_path / "tran.txt")
    lines = path.read_text().splitlines()
    lines[50] = lines[50][:20] + "#" + lines[50][21:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="line 51 is not numeric"):
        read_wrdata(path)


def test_truncated_line(tmp_path):
    path = tone_file(tmp_path / "tran.txt")
    path.write_text(path.read_text()[:-20])
    with pytest.raises(WaveformError, match="fields, 4 expected"):
        read_wrdata(path)


def test_time_not_increasing(tmp_path):
    time, values = tone()
    time = time.copy()
    time[[40, 41]] = time[[41, 40]]
    path = write_wrdata(tmp_path / "tran.txt", {"time": time, "v(samp)": values})
    with pytest.raises(WaveformError, match="time does not increase"):
        read_wrdata(path)


def test_time_not_uniform(tmp_path):
    time, values = tone()
    time = time.copy()
    time[40] += 0.3 * (time[1] - time[0])
    path = write_wrdata(tmp_path / "tran.txt", {"time": time, "v(samp)": values})
    with pytest.raises(WaveformError, match="not uniform"):
        read_wrdata(path)


def test_missing_column(tmp_path):
    path = tone_file(tmp_path / "tran.txt")
    with pytest.raises(WaveformError, match="tran.txt: no column v\\(xdut.p\\)"):
        read_wrdata(path, ["v(samp)", "v(xdut.p)"])
