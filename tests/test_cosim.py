"""Trim-search cosimulation tests."""

import math
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from scoria import cosim
from scoria.search_metric import sample_times
from scoria.thd import WaveformError, best_code, read_wrdata

SETTINGS = cosim.Settings()
VDD = 1.8
LSB = VDD / 1024

# Echoes the sample bits and the pins back through the status vector, so that
# the vector order of the bridges can be read from the trim levels.
ECHO = """`timescale 1ns/1ps
module scoria_trim_search_cosim #(
    parameter int SAMPLE_BITS = 10, parameter int PHASE_BITS = 9, parameter int TONE_STEP = 65,
    parameter int DWELL_LOG2 = 14, parameter int POWER_UP_WAIT = 1024,
    parameter int CODE_WAIT = 256, parameter int WAKE_WAIT = 1024
) (input [17:0] controls, output reg [4:0] status);
    always @(posedge controls[15] or negedge controls[16])
        if (!controls[16]) status <= 5'b10101;
        else case (controls[13:10])
            4'd0: status <= controls[4:0];
            4'd1: status <= controls[9:5];
            4'd2: status <= {controls[17], 4'b0010};
            default: status <= {controls[14], controls[13:10]};
        endcase
endmodule
"""


def run_deck(folder: Path, body: str, stop: float, names: list[str]):
    deck = f"""* cosim test
.param vdd={VDD}
vdd vdd 0 {{vdd}}
{body}
.control
tran 0.05n {stop:.6e}
linearize {' '.join(names)}
set wr_singlescale
set wr_vecnames
wrdata {folder / 'out.txt'} {' '.join(names)}
quit
.endc
.end
"""
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-2000:]
    cosim.check_log(folder / "ngspice.log")
    return read_wrdata(folder / "out.txt", names)


def trim_levels(codes, vdd=VDD):
    return [np.where(np.asarray(codes) >> bit & 1, vdd, 0.0) for bit in (3, 2, 1, 0)]


# settings

def test_tone_and_dwell_of_the_startup_settings():
    assert SETTINGS.tone_hz == pytest.approx(10.15625e6)
    assert SETTINGS.dwell_samples == 512
    assert SETTINGS.dwell_periods == 65
    assert SETTINGS.period == pytest.approx(12.5e-9)


def test_settings_that_miss_tone_phases_are_refused():
    with pytest.raises(ValueError, match="not odd"):
        cosim.Settings(tone_step=64)
    with pytest.raises(ValueError, match="fraction"):
        cosim.Settings(dwell_log2=8)


# quantizer arithmetic

def test_quantizer_code_of_known_voltages():
    codes = cosim.quantizer_code([0.0, LSB * 0.999, LSB * 1.001, 0.7, 0.9, 1.8, -0.1], VDD)
    assert list(codes) == [0, 0, 1, 398, 512, 1023, 0]
    assert int(cosim.quantizer_code(0.9, 1.7)) == 542


def test_quantizer_refuses_a_bad_supply():
    with pytest.raises(ValueError):
        cosim.quantizer_code(0.5, 0.0)


@pytest.mark.parametrize("voltage, dither, expected", [
    (0.7, 0.0, 398), (0.7, 0.9, 399), (0.7, -0.3, 397), (0.05, 0.0, 28), (1.79, 0.0, 1018)])
def test_deck_quantizer_matches_the_arithmetic(tmp_path, voltage, dither, expected):
    print(f"quantizing {voltage} V with {dither} LSB of dither in ngspice")
    body = (f"vnode node 0 dc {voltage}\nvdither dither 0 dc {dither}\n"
            + cosim.clock_lines(SETTINGS) + cosim.converter_lines("node"))
    names = [f"v(sample{bit})" for bit in reversed(range(10))]
    time, columns = run_deck(tmp_path, body, 3.25 * SETTINGS.period, names)
    codes = cosim.decode_levels([columns[name] for name in names], VDD)
    assert codes[-1] == expected
    assert codes[-1] == cosim.quantizer_code(voltage + dither * LSB, VDD)


@pytest.mark.parametrize("edge", [0.2e-9, 2.5e-9])
def test_deck_samples_at_the_start_of_the_falling_edge_and_holds_a_clock(tmp_path, edge):
    settings = replace(SETTINGS, edge=edge)
    period = settings.period
    # A ramp of 40 LSB a clock, read just before each rising edge. A sample taken
    # a quarter of a 2.5 ns edge late would read 2 LSB higher.
    body = (f"vnode node 0 pwl(0 0.4 {20 * period:.6e} {0.4 + 800 * LSB:.9f})\n"
            "vdither dither 0 dc 0.5\n" + cosim.clock_lines(settings)
            + cosim.converter_lines("node"))
    names = [f"v(sample{bit})" for bit in reversed(range(10))]
    time, columns = run_deck(tmp_path, body, 12 * period, names)
    codes = cosim.decode_levels([columns[name] for name in names], VDD)
    for clock in range(2, 11):
        sampled = sample_times(clock, replace(settings, dwell_log2=settings.phase_bits))[0]
        expected = cosim.quantizer_code(0.4 + 40 * LSB * sampled / period + 0.5 * LSB, VDD)
        for offset in (-3e-9, 0.0, 3e-9):
            index = np.argmin(np.abs(time - ((clock + 0.5) * period + offset)))
            assert codes[index] == expected, (clock, offset)


def test_bridges_carry_each_bit_to_its_place(tmp_path):
    # run under a folder with capitals, which ngspice lowercases on a .model line
    tmp_path = tmp_path / "Work"
    tmp_path.mkdir()
    print("compiling an echo module into the cosim wrapper's place")
    source = tmp_path / "echo.sv"
    source.write_text(ECHO)
    vvp = cosim.compile_search(tmp_path / "logic", SETTINGS, [source])
    period = SETTINGS.period
    voltage = 0.7
    body = "\n".join([
        f"vnode node 0 dc {voltage}", "vdither dither 0 dc 0",
        cosim.clock_lines(SETTINGS), cosim.converter_lines("node"),
        cosim.level_lines("reset", "reset_n", [(0.0, False), (2.25 * period, True)], SETTINGS),
        cosim.level_lines("en", "en", [(0.0, True), (18.25 * period, False)], SETTINGS),
        cosim.level_lines("search", "search", [(0.0, True)], SETTINGS),
        cosim.pin_lines([(0.0, 0), (6.25 * period, 1), (10.25 * period, 9), (15.25 * period, 2)],
                        SETTINGS),
        cosim.logic_lines(vvp, SETTINGS, tmp_path),
        "ctrim3 trim3 0 10f", "ctrim2 trim2 0 10f", "ctrim1 trim1 0 10f", "ctrim0 trim0 0 10f"])
    names = ["v(done_level)"] + [f"v(trim{bit}_level)" for bit in (3, 2, 1, 0)]
    time, columns = run_deck(tmp_path, body, 22 * period, names)
    status = cosim.decode_levels([columns[name] for name in names], VDD)

    def status_at(clocks):
        return int(status[np.argmin(np.abs(time - clocks * period))])

    code = int(cosim.quantizer_code(voltage, VDD))
    assert status_at(1.5) == 0b10101
    assert status_at(5.5) == code & 0b11111
    assert status_at(9.5) == code >> 5
    assert status_at(14.5) == 0b11001
    assert status_at(17.5) == 0b10010
    assert status_at(20.5) == 0b00010


def test_logic_with_capitals_below_the_run_folder_is_refused(tmp_path):
    with pytest.raises(ValueError, match="lowercase"):
        cosim.logic_lines(tmp_path / "Logic" / "search.vvp", SETTINGS, tmp_path)


def test_compile_fails_on_a_missing_or_broken_source(tmp_path):
    with pytest.raises(FileNotFoundError):
        cosim.compile_search(tmp_path, SETTINGS, [tmp_path / "absent.sv"])
    broken = tmp_path / "broken.sv"
    broken.write_text("module scoria_trim_search_cosim(input [17:0] controls\n")
    with pytest.raises(RuntimeError, match="iverilog failed"):
        cosim.compile_search(tmp_path / "logic", SETTINGS, [broken])


def test_unloaded_logic_in_the_log_fails(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("Circuit: * test\n/tmp/search.vvp: Unable to open input file.\n")
    with pytest.raises(RuntimeError, match="Unable to open"):
        cosim.check_log(log)
    log.write_text("Instance: asearch   Message: Warning: mismatched XSPICE/co-simulator "
                   "input counts: 17/0.\n")
    with pytest.raises(RuntimeError, match="mismatched"):
        cosim.check_log(log)
    log.write_text("Circuit: * test\nNo. of Data Rows : 2321\n")
    cosim.check_log(log)
    with pytest.raises(RuntimeError, match="not found"):
        cosim.check_log(tmp_path / "absent.log")


# dither and sources

def test_dither_is_seeded_and_one_lsb_wide():
    first = cosim.dither_values(20000, 1)
    assert np.array_equal(first, cosim.dither_values(20000, 1))
    assert not np.array_equal(first, cosim.dither_values(20000, 2))
    assert -0.5 <= first.min() and first.max() < 0.5
    assert first.std() == pytest.approx(1 / math.sqrt(12), rel=0.03)


def test_dither_steps_on_falling_edges(tmp_path):
    settings = cosim.Settings(dither_seed=3)
    text = cosim.dither_file_lines(settings, 4 * settings.period, tmp_path)
    assert 'file="dither.dat"' in text
    numbers = np.loadtxt(tmp_path / "dither.dat")
    times, values = numbers[:, 0], numbers[:, 1]
    assert times == pytest.approx([0, 12.5e-9, 12.7e-9, 25e-9, 25.2e-9, 37.5e-9, 37.7e-9,
                                   50e-9, 50.2e-9], abs=1e-15)
    assert values[0] == pytest.approx(cosim.dither_values(5, 3)[0], abs=1e-6)
    assert values[-1] == pytest.approx(cosim.dither_values(5, 3)[4], abs=1e-6)


def pwl_levels(text):
    """Each source's (time, level in vdd) points from PWL text."""
    levels = {}
    for name, body in re.findall(r"^v(\w+) \S+ 0 pwl\(\n((?:\+.*\n?)+)", text, re.MULTILINE):
        pairs = re.findall(r"(\S+) \{(\S+)\*vdd\}", body)
        levels[name] = [(float(time), float(level)) for time, level in pairs]
    return levels


def test_pin_levels_follow_the_code_msb_first():
    levels = pwl_levels(cosim.pin_lines([(0.0, 9), (1e-6, 6)], SETTINGS))
    assert list(levels) == ["pin3", "pin2", "pin1", "pin0"]
    assert [level for _, level in levels["pin3"]] == [1, 1, 0]
    assert [level for _, level in levels["pin2"]] == [0, 0, 1]
    assert [level for _, level in levels["pin1"]] == [0, 0, 1]
    assert [level for _, level in levels["pin0"]] == [1, 1, 0]
    assert levels["pin3"][2][0] - levels["pin3"][1][0] == pytest.approx(SETTINGS.edge)


def test_en_is_held_high_unless_its_events_are_given(tmp_path):
    arguments = (SETTINGS, "samp", "* no dither", [(0.0, False), (1e-7, True)], [(0.0, True)],
                 [(0.0, 8)], tmp_path / "search.vvp", tmp_path)
    text = cosim.search_lines(*arguments)
    assert pwl_levels(text)["en"] == [(0.0, 1.0)]
    assert "ainput [en reset_n clock search pin3" in text
    paused = cosim.search_lines(*arguments, enables=[(0.0, True), (2e-6, False), (3e-6, True)])
    levels = pwl_levels(paused)["en"]
    assert [level for _, level in levels] == [1, 1, 0, 0, 1]
    assert levels[2][0] - levels[1][0] == pytest.approx(SETTINGS.edge)


def test_wake_wait_reaches_the_logic_and_covers_the_code_wait(tmp_path):
    with pytest.raises(ValueError, match="wake wait"):
        cosim.Settings(code_wait=128, wake_wait=100)
    cosim.compile_search(tmp_path / "logic", cosim.Settings(wake_wait=300))
    assert "WAKE_WAIT=300" in (tmp_path / "logic" / "iverilog.log").read_text()


def test_pin_events_out_of_range_or_order_fail():
    with pytest.raises(ValueError, match="outside"):
        cosim.pin_lines([(0.0, 16)], SETTINGS)
    with pytest.raises(ValueError, match="time 0"):
        cosim.pin_lines([(1e-9, 3)], SETTINGS)
    with pytest.raises(ValueError, match="do not increase"):
        cosim.level_lines("reset", "reset_n", [(0.0, False), (2e-9, True), (1e-9, False)],
                          SETTINGS)


# levels and segments

def test_levels_decode_msb_first():
    codes = cosim.decode_levels(trim_levels([1, 8, 9, 6]), VDD)
    assert list(codes) == [1, 8, 9, 6]
    swapped = cosim.decode_levels(trim_levels([1, 8])[::-1], VDD)
    assert list(swapped) == [8, 1]


def test_garbled_levels_fail():
    levels = trim_levels([1, 2, 3])
    with pytest.raises(WaveformError, match="NaN"):
        cosim.decode_levels([levels[0], levels[1], np.array([0, np.nan, 0]), levels[3]], VDD)
    with pytest.raises(WaveformError, match="outside"):
        cosim.decode_levels([*levels[:3], levels[3] * 3], VDD)
    with pytest.raises(WaveformError, match="line up"):
        cosim.decode_levels([levels[0][:2], *levels[1:]], VDD)


def synthetic_search(settings=SETTINGS, result=5, codes=cosim.CODES, per_clock=8, dwell=None,
                     paused=None, pause=0):
    """Trim codes and done of a search on a grid of per_clock points a clock.

    The code paused, if any, is held pause clocks longer.
    """
    dwell = settings.code_wait + settings.dwell_samples if dwell is None else dwell
    clocks = ([(40, 8)] + [(dwell + (pause if code == paused else 0), code) for code in codes]
              + [(100, result)])
    trim = np.concatenate([np.full(count * per_clock, code) for count, code in clocks])
    done = np.zeros(len(trim), dtype=bool)
    done[-100 * per_clock + 3:] = True
    time = np.arange(len(trim)) * settings.period / per_clock
    return time, trim, done


def test_short_runs_between_codes_are_edges():
    time = np.arange(12) * 1e-9
    codes = np.array([7, 7, 7, 7, 15, 8, 8, 8, 8, 8, 8, 8])
    segments = cosim.code_segments(time, codes, shortest=2.5e-9)
    assert [segment.code for segment in segments] == [7, 8]
    assert segments[1].start == pytest.approx(5e-9)


def test_search_windows_and_result_are_read():
    time, trim, done = synthetic_search()
    search = cosim.read_search(time, trim, done, SETTINGS)
    assert search.result == 5
    assert sorted(search.dwells) == list(cosim.CODES)
    length = (SETTINGS.code_wait + SETTINGS.dwell_samples) * SETTINGS.period
    for code, (start, stop) in search.dwells.items():
        change = (40 * SETTINGS.period) + code * length
        assert start == pytest.approx(change + (SETTINGS.code_wait - 1) * SETTINGS.period)
        assert stop - start == pytest.approx(SETTINGS.dwell_samples * SETTINGS.period)


def test_a_paused_code_is_read_at_its_last_dwell():
    pause = 3 * SETTINGS.code_wait
    time, trim, done = synthetic_search(paused=7, pause=pause)
    search = cosim.read_search(time, trim, done, SETTINGS)
    length = (SETTINGS.code_wait + SETTINGS.dwell_samples) * SETTINGS.period
    for code, (start, stop) in search.dwells.items():
        change = (40 * SETTINGS.period) + code * length + (pause * SETTINGS.period if code > 7
                                                            else 0)
        offset = (SETTINGS.code_wait + (pause if code == 7 else 0) - 1) * SETTINGS.period
        print(f"code {code}: window from {start * 1e6:.4f} us")
        assert start == pytest.approx(change + offset)
        assert stop - start == pytest.approx(SETTINGS.dwell_samples * SETTINGS.period)


def test_a_last_code_that_is_the_result_is_read_at_its_dwell():
    time, trim, done = synthetic_search(result=15)
    search = cosim.read_search(time, trim, done, SETTINGS)
    assert search.result == 15
    length = (SETTINGS.code_wait + SETTINGS.dwell_samples) * SETTINGS.period
    start, stop = search.dwells[15]
    change = 40 * SETTINGS.period + 15 * length
    assert start == pytest.approx(change + (SETTINGS.code_wait - 1) * SETTINGS.period)


def test_a_pause_in_the_last_code_fails():
    time, trim, done = synthetic_search(paused=15, pause=3 * SETTINGS.code_wait)
    with pytest.raises(WaveformError, match="last code"):
        cosim.read_search(time, trim, done, SETTINGS)


@pytest.mark.parametrize("case, message", [
    ("missing code", "do not step"),
    ("swapped codes", "do not step"),
    ("short dwell", "under its wait and dwell"),
    ("never done", "done is low"),
    ("always done", "done is high from the start"),
])
def test_garbled_searches_fail(case, message):
    if case == "missing code":
        time, trim, done = synthetic_search(codes=[code for code in cosim.CODES if code != 7])
    elif case == "swapped codes":
        time, trim, done = synthetic_search(codes=[0, 1, 2, 3, 5, 4] + list(range(6, 16)))
    elif case == "short dwell":
        time, trim, done = synthetic_search(dwell=SETTINGS.dwell_samples)
    else:
        time, trim, done = synthetic_search()
        done[:] = case == "always done"
    with pytest.raises(WaveformError, match=message):
        cosim.read_search(time, trim, done, SETTINGS)


# dwell harmonics

def planted_run(hd2_db_by_code, settings=SETTINGS, per_period=32):
    """A samp waveform whose HD2 takes a planted value in each code's dwell."""
    time_grid, trim, done = synthetic_search(settings, per_clock=1)
    search = cosim.read_search(time_grid, trim, done, settings)
    step = 1.0 / (settings.tone_hz * per_period)
    time = np.arange(0.0, time_grid[-1], step)
    hd2 = np.full(len(time), 10 ** (-60 / 20))
    for code, (start, stop) in search.dwells.items():
        hd2[(time >= start - 2 * step) & (time <= stop + 2 * step)] = \
            10 ** (hd2_db_by_code[code] / 20)
    angle = 2 * np.pi * settings.tone_hz * time
    values = 0.43 + 0.14 * (np.sin(angle) + hd2 * np.cos(2 * angle + 0.4))
    return time, values, search


def test_dwell_hd2_is_recovered_code_by_code():
    planted = {code: -70 + abs(code - 6) * 1.0 for code in cosim.CODES}
    time, values, search = planted_run(planted)
    measured = {code: cosim.dwell_harmonics(time, values, window, SETTINGS).hd_db(2)
                for code, window in search.dwells.items()}
    for code in cosim.CODES:
        assert measured[code] == pytest.approx(planted[code], abs=0.05)
    assert best_code(measured) == 6


def test_a_dwell_outside_the_record_fails():
    planted = {code: -66.0 for code in cosim.CODES}
    time, values, search = planted_run(planted)
    start, stop = search.dwells[15]
    with pytest.raises(WaveformError, match="outside"):
        cosim.dwell_harmonics(time[time < stop - 1e-6], values[time < stop - 1e-6],
                              (start, stop), SETTINGS)


def test_wide_converter_matches_the_arithmetic(tmp_path):
    voltage, dither = 0.4321, 0.25
    body = (f"vnode node 0 dc {voltage}\nvdither dither 0 dc {dither}\n"
            + cosim.clock_lines(SETTINGS) + cosim.converter_lines("node", 16))
    names = [f"v(sample{bit})" for bit in reversed(range(16))]
    time, columns = run_deck(tmp_path, body, 3.25 * SETTINGS.period, names)
    codes = cosim.decode_levels([columns[name] for name in names], VDD)
    assert codes[-1] == cosim.quantizer_code(voltage + dither * VDD / 2 ** 16, VDD, 16)


def test_search_compiles_for_a_wide_converter(tmp_path):
    settings = cosim.Settings(sample_bits=16, code_wait=128)
    vvp = cosim.compile_search(tmp_path / "logic", settings)
    assert vvp.is_file()
    assert "SAMPLE_BITS=16" in (tmp_path / "logic" / "iverilog.log").read_text()


def test_short_code_wait_for_a_wide_converter_fails(tmp_path):
    with pytest.raises(RuntimeError, match="iverilog failed"):
        cosim.compile_search(tmp_path / "logic", cosim.Settings(sample_bits=16, code_wait=96))
