"""Logic bench of the trim search."""

from __future__ import annotations

import math
import sys
import time
from collections.abc import Callable, Sequence
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import environment_statements  # noqa: E402
from scoria import cosim, logic_sim  # noqa: E402
from scoria.search_metric import RESOLUTION_SEEDS, dither_spread, waveform_from  # noqa: E402
from scoria.bench import BenchError, existing, run_ngspice, setting, workers  # noqa: E402
from scoria.post import print_figures  # noqa: E402
from scoria.thd import Harmonics, WaveformError, best_code, harmonics, read_wrdata  # noqa: E402

ROOT = Path.cwd()
WORKERS = 3

# tone and model, as in the model bench
COMMON_MODE = 0.25
AMPLITUDE = 0.2
MODEL_NAME = "scoria_buffer_tt"
ENVIRONMENT_STATEMENTS = ("vdd", "rsrc", "csrc")
TRIM_STATEMENTS = ("vtrim3", "vtrim2", "vtrim1", "vtrim0", "rtrim3", "rtrim2", "rtrim1", "rtrim0")
ENABLE_STATEMENTS = ("ven", "ren")

# model curve runs
CURVE_SETTLING_PERIODS = 3
CURVE_PERIODS = 8
CURVE_POINTS_PER_PERIOD = 256

# search runs: transient step limit and output grid
STEPS_PER_TONE_PERIOD = 64
GRID_PER_CLOCK = 2
LEVELS = ["v(done_level)"] + [f"v(trim{bit}_level)" for bit in (3, 2, 1, 0)]

# The product's dwell and code wait. The power-up wait is short, because the
# model and the planted source have no bias lines to settle; the product's
# 1024 clocks are held against the transistors' settling by the settle bench.
# The clock and the levels have 2.5 ns edges, under a quarter clock, because
# sharper edges cut the time step at every sample, as in the start-up bench.
PRODUCT = cosim.Settings(dwell_log2=14, code_wait=256, power_up_wait=256, dither_seed=1,
                         tail_clocks=512, edge=2.5e-9)
SEQUENCE = cosim.Settings(dwell_log2=9, code_wait=96, power_up_wait=256, dither_seed=1,
                          tail_clocks=512, edge=2.5e-9)

# Planted stimulus, at about the model's mean and fundamental on samp at tt
PLANTED_LEVEL = 0.44
PLANTED_AMPLITUDE = 0.145
PLANTED_SEED = 1
PLANTED_MINIMUM = 11
PLANTED_HD2_DB = -58.0
PLANTED_STEP_DB = 1.0
# a steep curve for the mode and reset sequences, and a lower stale one before each break
SEQUENCE_HD2_DB = -46.0
SEQUENCE_STEP_DB = 3.0
STALE_HD2_DB = -52.0
BIT_WIDTH = 0.02

# Clocks from a mode or pin change to trim (two synchroniser stages, a third
# stage for the pins to agree, the trim register and the bridges), and the slack
# allowed on each code's wait and dwell.
LATENCY_CLOCKS = 4
DWELL_SLACK_CLOCKS = 4
# clocks of the reset synchroniser, which delay the first pin code after release
RESET_SYNC_CLOCKS = 2


CHECKS = ("model_curve", "planted_curve", "flat_curve", "pins_then_search",
          "mode_change_mid_search", "reset_mid_search")


def log(message: str) -> None:
    print(f"logic: {message}", file=sys.stderr, flush=True)


def clock_time(clocks: float, settings: cosim.Settings) -> float:
    """Time of an input change, a quarter clock after a falling edge."""
    return (clocks + 0.25) * settings.period


# planted stimulus

@dataclass(frozen=True)
class Curve:
    """HD2 against code: level_db at minimum, step_db more for each code away from it."""

    minimum: int
    level_db: float
    step_db: float

    def hd2_db(self, code: int) -> float:
        return self.level_db + self.step_db * abs(code - self.minimum)

    def best(self) -> int:
        return best_code({code: self.hd2_db(code) for code in cosim.CODES})


@dataclass(frozen=True)
class Planted:
    """A tone with a planted HD2 that follows the code read from the trim pins."""

    curves: tuple[tuple[float, Curve], ...]
    tone_phase: float
    hd2_phase: float
    level: float = PLANTED_LEVEL
    amplitude: float = PLANTED_AMPLITUDE

    def curve_at(self, moment: float) -> Curve:
        return [curve for start, curve in self.curves if start <= moment][-1]

    def voltage(self, times: np.ndarray, hd2_ratio: float) -> np.ndarray:
        angle = 2 * np.pi * cosim.STARTUP.tone_hz * np.asarray(times) + self.tone_phase
        return self.level + self.amplitude * (np.sin(angle)
                                              + hd2_ratio * np.sin(2 * angle + self.hd2_phase))


def planted(curves: Sequence[tuple[float, Curve]], seed: int = PLANTED_SEED) -> Planted:
    tone_phase, hd2_phase = np.random.default_rng(seed).uniform(0, 2 * np.pi, 2)
    return Planted(tuple(curves), float(tone_phase), float(hd2_phase))


def planted_lines(stimulus: Planted, settings: cosim.Settings) -> str:
    def steps(value: Callable[[Curve], float]) -> str:
        points = [(0.0, value(stimulus.curves[0][1]))]
        for (start, curve), (_, before) in zip(stimulus.curves[1:], stimulus.curves):
            points += [(start, value(before)), (start + settings.edge, value(curve))]
        pairs = [f"{moment:.9e} {level:g}" for moment, level in points]
        return "\n".join(f"+ {' '.join(pairs[index:index + 4])}"
                         for index in range(0, len(pairs), 4)) + ")"

    omega = 2 * np.pi * settings.tone_hz
    bits = "\n+ + ".join(f"{2 ** bit}*(0.5+0.5*tanh((v(trim{bit})-0.5*{{vdd}})/{BIT_WIDTH}))"
                         for bit in (3, 2, 1, 0))
    return f"""* planted stimulus on the converter's node, HD2 in dB against the code on the trim pins
vplant_minimum plant_minimum 0 pwl(
{steps(lambda curve: curve.minimum)}
vplant_level plant_level 0 pwl(
{steps(lambda curve: curve.level_db)}
vplant_step plant_step 0 pwl(
{steps(lambda curve: curve.step_db)}
bplant_code plant_code 0 v={bits}
bplanted planted 0 v={stimulus.level:.6g}+{stimulus.amplitude:.6g}*(sin({omega:.12e}*time+{stimulus.tone_phase:.9f})
+ +exp({math.log(10) / 20:.12f}*(v(plant_level)+v(plant_step)*abs(v(plant_code)-v(plant_minimum))))
+ *sin({2 * omega:.12e}*time+{2 * stimulus.tone_phase + stimulus.hd2_phase:.9f}))
"""


# cases

@dataclass(frozen=True)
class Case:
    name: str
    settings: cosim.Settings
    stop: float
    dither: bool
    resets: tuple[tuple[float, bool], ...]
    modes: tuple[tuple[float, bool], ...]
    pins: tuple[tuple[float, int], ...]
    stimulus: Planted | None = None
    marks: dict[str, float] = field(default_factory=dict)


def first_search_start(settings: cosim.Settings) -> float:
    """Clocks from time 0 to code 0 of a search that waits for power-up from the first release."""
    return settings.reset_clocks + 3 + settings.power_up_wait


def search_clocks(settings: cosim.Settings) -> int:
    return len(cosim.CODES) * (settings.code_wait + settings.dwell_samples)


def model_case() -> Case:
    settings = PRODUCT
    return Case("model_search", settings, settings.stop, True,
                ((0.0, False), (settings.release, True)), ((0.0, True),),
                ((0.0, cosim.NOMINAL_CODE),))


def planted_case(name: str, curve: Curve, dither: bool, settings: cosim.Settings) -> Case:
    return Case(name, settings, settings.stop, dither,
                ((0.0, False), (settings.release, True)), ((0.0, True),),
                ((0.0, cosim.NOMINAL_CODE),), planted([(0.0, curve)]))


def pins_then_search_case() -> Case:
    settings = SEQUENCE
    entry = clock_time(600, settings)
    stop = entry + (search_clocks(settings) + settings.tail_clocks) * settings.period
    pins = ((0.0, 3), (clock_time(150, settings), 12), (clock_time(420, settings), 5))
    return Case("pins_then_search", settings, stop, True,
                ((0.0, False), (settings.release, True)), ((0.0, False), (entry, True)), pins,
                planted([(0.0, Curve(PLANTED_MINIMUM, SEQUENCE_HD2_DB, SEQUENCE_STEP_DB))]),
                {"entry": entry})


def mode_change_case() -> Case:
    settings = SEQUENCE
    cycle = settings.code_wait + settings.dwell_samples
    start = first_search_start(settings)
    drop = clock_time(start + 6 * cycle + settings.code_wait + settings.dwell_samples // 2,
                      settings)
    entry = drop + 300 * settings.period
    stop = entry + (search_clocks(settings) + settings.tail_clocks) * settings.period
    curves = [(0.0, Curve(2, STALE_HD2_DB, SEQUENCE_STEP_DB)),
              (drop, Curve(PLANTED_MINIMUM, SEQUENCE_HD2_DB, SEQUENCE_STEP_DB))]
    return Case("mode_change_mid_search", settings, stop, True,
                ((0.0, False), (settings.release, True)),
                ((0.0, True), (drop, False), (entry, True)), ((0.0, 5),), planted(curves),
                {"drop": drop, "entry": entry})


def reset_case() -> Case:
    settings = SEQUENCE
    cycle = settings.code_wait + settings.dwell_samples
    start = first_search_start(settings)
    reset = clock_time(start + 7 * cycle + settings.code_wait + settings.dwell_samples // 2,
                       settings)
    release = reset + 20 * settings.period
    stop = release + (settings.power_up_wait + search_clocks(settings)
                      + settings.tail_clocks) * settings.period
    curves = [(0.0, Curve(3, STALE_HD2_DB, SEQUENCE_STEP_DB)),
              (reset, Curve(PLANTED_MINIMUM, SEQUENCE_HD2_DB, SEQUENCE_STEP_DB))]
    return Case("reset_mid_search", settings, stop, True,
                ((0.0, False), (settings.release, True), (reset, False), (release, True)),
                ((0.0, True),), ((0.0, 5),), planted(curves),
                {"reset": reset, "release": release})


# decks

def model_part(card: Path, osdi: Path, environment: dict[str, str], tone_hz: float) -> str:
    statements = "\n".join(environment[name] for name in ENVIRONMENT_STATEMENTS)
    return f""".include "{card}"
.control
pre_osdi {osdi}
.endc

* supply and source impedance of the bench environment, calibration tone
{statements}
vsrc src 0 dc {COMMON_MODE} sin({COMMON_MODE} {AMPLITUDE} {tone_hz:.9g})

* model, which holds its own load, on the en node of the search logic
nbuffer in samp trim3 trim2 trim1 trim0 en vdd 0 {MODEL_NAME}
"""


def curve_deck(header: Path, model: str, trims: str, enable: str) -> str:
    settings = PRODUCT
    tone_period = 1.0 / settings.tone_hz
    step = tone_period / CURVE_POINTS_PER_PERIOD
    start = CURVE_SETTLING_PERIODS * tone_period
    stop = (CURVE_SETTLING_PERIODS + CURVE_PERIODS) * tone_period
    runs = "\n".join(f"""alterparam code={code}
reset
tran {step:.9e} {stop:.9e} {start:.9e} {step:.9e}
linearize v(samp)
wrdata curve{code:02d}.txt v(samp)""" for code in cosim.CODES)
    return f"""* scoria-buffer logic bench, model curve at the calibration tone
.include "{header}"
.param code=0
{model}
* trim pins from the code, and en held high, as in the bench environment
{trims}
{enable}
.options method=gear reltol=1e-4
.save v(samp)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{runs}
quit
.endc

.end
"""


def search_deck(case: Case, header: Path, vvp: Path, source: str, folder: Path) -> str:
    settings = case.settings
    node = "planted" if case.stimulus else "samp"
    dither = (cosim.dither_file_lines(settings, case.stop, folder) if case.dither
              else "* no dither\nvdither dither 0 dc 0\n")
    step = 1.0 / (settings.tone_hz * STEPS_PER_TONE_PERIOD)
    grid = settings.period / GRID_PER_CLOCK
    return f"""* scoria-buffer logic bench, {case.name}
.include "{header}"
{source}
{cosim.search_lines(settings, node, dither, case.resets, case.modes, case.pins, vvp, folder)}
{cosim.transient_control(LEVELS, step, case.stop, grid)}
.end
"""


# waveforms

@dataclass(frozen=True)
class Levels:
    time: np.ndarray
    trim: np.ndarray
    done: np.ndarray
    settings: cosim.Settings

    def window(self, start: float, stop: float) -> np.ndarray:
        return (self.time >= start) & (self.time <= stop)


def read_levels(path: Path, vdd: float, settings: cosim.Settings, stop: float) -> Levels:
    time_points, columns = read_wrdata(path, LEVELS)
    if time_points[-1] < stop - settings.period:
        raise WaveformError(path, f"record ends at {time_points[-1] * 1e6:.3f} us, "
                                  f"{stop * 1e6:.3f} us expected")
    trim = cosim.decode_levels([columns[name] for name in LEVELS[1:]], vdd, source=path)
    done = cosim.decode_levels([columns[LEVELS[0]]], vdd, source=path) == 1
    return Levels(time_points, trim, done, settings)


def held_problems(levels: Levels, start: float, stop: float, code: int, what: str) -> list[str]:
    """Trim held at code and done low over a window."""
    inside = levels.window(start, stop)
    span = f"{start * 1e6:.3f} to {stop * 1e6:.3f} us"
    if not inside.any():
        return [f"{what}: no samples from {span}"]
    problems = []
    seen = sorted(set(levels.trim[inside].tolist()))
    if seen != [code]:
        problems.append(f"{what}: trim shows codes {seen} from {span}, {code} expected")
    if levels.done[inside].any():
        problems.append(f"{what}: done is high from {span}")
    return problems


@dataclass(frozen=True)
class Entry:
    """A search read from the trim and done levels after its entry."""

    first: float | None
    codes: list[int]
    result: int | None
    finished: float | None
    problems: list[str]


def search_problems(levels: Levels, start: float, stop: float, first_earliest: float,
                    first_latest: float, complete: bool = True) -> Entry:
    """Codes 0 to 15 in turn from start, each held for its wait and dwell, then the result.

    Code 0 must be applied between first_earliest and first_latest. A complete
    search ends with done rising once code 15 has had its wait and dwell, and the
    result held with done high to stop. An incomplete one must have stepped in
    turn, with done low, up to stop.
    """
    settings = levels.settings
    period = settings.period
    inside = levels.window(start, stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError("levels", f"no samples from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    segments = cosim.code_segments(levels.time[inside], levels.trim[inside], 2 * period)
    problems: list[str] = []

    # find code 0
    zero = next((index for index, segment in enumerate(segments) if segment.code == 0), None)
    if zero is None:
        return Entry(None, [], None, None, ["code 0 is never applied"])
    first = segments[zero].start
    if not first_earliest <= first <= first_latest:
        problems.append(f"code 0 applied at {first * 1e6:.3f} us, expected from "
                        f"{first_earliest * 1e6:.3f} to {first_latest * 1e6:.3f} us")
    before = sorted({segment.code for segment in segments[:zero]})
    if before and any(levels.done[inside & (levels.time < first)]):
        problems.append("done is high before the search")

    # follow the codes in turn
    length = (settings.code_wait + settings.dwell_samples) * period
    stepped = segments[zero:zero + len(cosim.CODES)]
    codes = [segment.code for segment in stepped]
    expected = list(cosim.CODES)[:len(codes)]
    if codes != expected:
        problems.append(f"codes applied {codes}, expected {expected}")
    for segment in stepped[:-1]:
        held = segment.stop - segment.start
        if not length - period <= held <= length + DWELL_SLACK_CLOCKS * period:
            problems.append(f"code {segment.code} held for {held / period:.1f} clocks, "
                            f"{length / period:.0f} expected")
    if not complete:
        if levels.done[inside].any():
            problems.append("done rises during the interrupted search")
        return Entry(first, codes, None, None, problems)

    # read the result
    if len(codes) < len(cosim.CODES):
        problems.append(f"the search stops after code {codes[-1] if codes else None}")
        return Entry(first, codes, None, None, problems)
    last = stepped[-1]
    rest = segments[zero + len(cosim.CODES):]
    done_inside = levels.done[inside]
    time_inside = levels.time[inside]
    high = np.flatnonzero(done_inside)
    if len(high) == 0:
        problems.append("done never rises")
        return Entry(first, codes, None, None, problems)
    finished = float(time_inside[high[0]])
    if finished < last.start + length - period:
        problems.append(f"done rises at {finished * 1e6:.3f} us, before code 15's dwell ends")
    if not done_inside[high[0]:].all():
        problems.append("done falls again before the end")
    if len(rest) > 1:
        problems.append(f"trim moves after the search: codes {[segment.code for segment in rest]}")
    result = rest[0].code if rest else 15
    end = rest[-1] if rest else last
    if abs(end.start - finished) > 2 * period and rest:
        problems.append(f"the result is applied at {end.start * 1e6:.3f} us and done rises at "
                        f"{finished * 1e6:.3f} us")
    return Entry(first, codes, result, finished, problems)


def dwell_clocks(entry: Entry, settings: cosim.Settings) -> dict[int, int]:
    """First sample clock of each code's dwell, from when the code was applied."""
    if entry.first is None:
        raise ValueError("the search has no code 0")
    first = round(entry.first / settings.period)
    cycle = settings.code_wait + settings.dwell_samples
    return {code: first + code * cycle + settings.code_wait for code in cosim.CODES}


# judging

@dataclass(frozen=True)
class Verdict:
    name: str
    passed: bool
    detail: str


@dataclass(frozen=True)
class ModelJudgement:
    passed: bool
    best: int
    excess: float
    how: str


def judge_model(result: int, thd_db: dict[int, float], hd2: dict[int, float],
                resolution: float) -> ModelJudgement:
    """The curve's best code, or a code whose HD2 lies within the resolution of the best's."""
    if not (math.isfinite(resolution) and resolution > 0):
        raise ValueError(f"resolution {resolution} cannot judge the search")
    if result not in hd2:
        raise ValueError(f"the search returned code {result}, outside the curve")
    best = best_code(thd_db)
    excess = hd2[result] - hd2[best]
    if result == best:
        return ModelJudgement(True, best, excess, "the curve's best code")
    if excess <= resolution:
        return ModelJudgement(True, best, excess,
                              "a code whose HD2 lies within the ranking resolution of the best")
    return ModelJudgement(False, best, excess,
                          "a code whose HD2 lies beyond the ranking resolution of the best")


# runs

@dataclass
class Run:
    case: Case
    levels: Levels | None = None
    seconds: float = 0.0
    error: str = ""


def simulate(case: Case, work: Path, header: Path, source: str, vdd: float) -> Run:
    folder = work / case.name
    folder.mkdir(parents=True, exist_ok=True)
    vvp = cosim.compile_search(folder / "logic", case.settings)
    deck = search_deck(case, header, vvp, source, folder)
    log(f"{case.name}: simulating {case.stop * 1e6:.1f} us")
    seconds = run_ngspice(folder, deck, case.name)
    cosim.check_log(folder / "ngspice.log")
    levels = read_levels(folder / "tran.txt", vdd, case.settings, case.stop)
    log(f"{case.name}: simulated in {seconds:.0f} s")
    return Run(case, levels, seconds)


def model_curve(work: Path, header: Path, model: str, trims: str,
                enable: str) -> tuple[dict[int, Harmonics], float]:
    folder = work / "model_curve"
    seconds = run_ngspice(folder, curve_deck(header, model, trims, enable), "model curve")
    curve = {}
    for code in cosim.CODES:
        path = folder / f"curve{code:02d}.txt"
        time_points, columns = read_wrdata(path, ["v(samp)"])
        curve[code] = harmonics(time_points, columns["v(samp)"], PRODUCT.tone_hz,
                                CURVE_PERIODS, source=path)
    return curve, seconds


def attempt(action: Callable[[], Run], case: Case) -> Run:
    began = time.monotonic()
    try:
        return action()
    except (BenchError, ValueError, OSError, RuntimeError) as error:
        log(f"{case.name}: {error}")
        return Run(case, None, time.monotonic() - began, str(error))


# checks

def check_model(run: Run, curve: dict[int, Harmonics], vdd: float) -> tuple[Verdict, dict]:
    settings = run.case.settings
    levels = run.levels
    release = settings.release
    figures = {}

    # log the curve
    thd_db = {code: result.thd_db for code, result in curve.items()}
    hd2 = {code: abs(result.hd2_phasor) for code, result in curve.items()}
    for code, result in curve.items():
        log(f"model_curve: code {code:2d}: THD {result.thd_db:.3f} dB, HD2 "
            f"{result.hd_db(2):.3f} dB ({result.hd2_in_phase:+.3e} in phase, "
            f"{result.hd2_quadrature:+.3e} in quadrature)")
    best = best_code(thd_db)
    hd2_best = best_code({code: 20 * math.log10(value) for code, value in hd2.items()})
    log(f"model_curve: the curve's best code is {best} by THD and {hd2_best} by HD2")

    # read the search
    first = release + settings.power_up_wait * settings.period
    latency = LATENCY_CLOCKS * settings.period
    problems = held_problems(levels, release + latency, first, cosim.NOMINAL_CODE,
                             "power-up wait")
    entry = search_problems(levels, release, run.case.stop, first,
                            first + (LATENCY_CLOCKS + 2) * settings.period)
    problems += entry.problems
    if entry.result is None:
        return Verdict("model_curve", False, "; ".join(problems)), figures

    # work out the resolution
    spread = dither_spread({code: waveform_from(result) for code, result in curve.items()},
                           {code: result.fundamental for code, result in curve.items()},
                           dwell_clocks(entry, settings), settings, vdd)
    resolution = spread.resolution(best)
    sigma = spread.sigma(best)
    log(f"model_curve: over {RESOLUTION_SEEDS} other dither seeds the search's HD2 estimate "
        f"at code {best} has a standard deviation of {sigma:.3e} "
        f"({100 * sigma / hd2[best]:.1f}% of its HD2 of {hd2[best]:.3e}), so it ranks two "
        f"codes right 19 times in 20 only when their HD2 differs by {resolution:.3e} "
        f"({20 * math.log10(1 + resolution / hd2[best]):.2f} dB above code {best})")
    within = [code for code in cosim.CODES if hd2[code] - hd2[best] <= resolution]
    log(f"model_curve: codes within that resolution of the best: {within}")
    shares = ", ".join(f"{code} ({100 * share:.0f}%)" for code, share in
                       sorted(spread.winners().items(), key=lambda item: -item[1]))
    log(f"model_curve: with other seeds the search would return {shares}")

    # judge
    judgement = judge_model(entry.result, thd_db, hd2, resolution)
    detail = (f"the search returned code {entry.result}, {judgement.how}: its HD2 "
              f"{hd2[entry.result]:.3e} lies {judgement.excess:+.3e} from code "
              f"{judgement.best}'s, against a resolution of {resolution:.3e}")
    figures.update({"model_search_code": entry.result, "model_best_code": best,
                    "model_hd2_best_code": hd2_best, "model_hd2_excess": judgement.excess,
                    "model_resolution": resolution})
    if problems:
        detail += "; " + "; ".join(problems)
    return Verdict("model_curve", judgement.passed and not problems, detail), figures


def check_planted(run: Run, vdd: float, name: str, expected: int,
                  note: str) -> tuple[Verdict, dict]:
    settings = run.case.settings
    levels = run.levels
    release = settings.release
    first = release + settings.power_up_wait * settings.period
    latency = LATENCY_CLOCKS * settings.period
    problems = held_problems(levels, release + latency, first, cosim.NOMINAL_CODE,
                             "power-up wait")
    entry = search_problems(levels, release, run.case.stop, first,
                            first + (LATENCY_CLOCKS + 2) * settings.period)
    problems += entry.problems
    figures = {f"{name.removesuffix('_curve')}_search_code": entry.result
               if entry.result is not None else math.nan}
    if entry.result is None:
        return Verdict(name, False, "; ".join(problems)), figures

    # predict the spread from the stimulus
    stimulus = run.case.stimulus
    curve = stimulus.curves[0][1]
    waveforms = {code: (lambda times, ratio=10 ** (curve.hd2_db(code) / 20):
                        stimulus.voltage(times, ratio)) for code in cosim.CODES}
    fundamentals = {code: stimulus.amplitude for code in cosim.CODES}
    starts = dwell_clocks(entry, settings)
    if run.case.dither:
        spread = dither_spread(waveforms, fundamentals, starts, settings, vdd)
        share = spread.winners().get(expected, 0.0)
        log(f"{name}: over {RESOLUTION_SEEDS} other dither seeds the search returns code "
            f"{expected} {100 * share:.0f}% of the time (HD2 estimate's standard deviation "
            f"{spread.sigma(expected):.2e} at {curve.hd2_db(expected):.0f} dB)")

    passed = entry.result == expected and not problems
    detail = f"the search returned code {entry.result}, {expected} expected ({note})"
    if problems:
        detail += "; " + "; ".join(problems)
    return Verdict(name, passed, detail), figures


def check_pins_then_search(run: Run) -> Verdict:
    case, levels, settings = run.case, run.levels, run.case.settings
    latency = LATENCY_CLOCKS * settings.period
    entry_time = case.marks["entry"]

    # pins follow while the mode selects them
    problems = []
    times = [moment for moment, _ in case.pins] + [entry_time]
    for (moment, code), until in zip(case.pins, times[1:]):
        begin = (moment + latency if moment > settings.release else
                 settings.release + (RESET_SYNC_CLOCKS + LATENCY_CLOCKS) * settings.period)
        problems += held_problems(levels, begin, until, code, f"pin code {code}")

    # search on entry
    entry = search_problems(levels, entry_time, case.stop, entry_time, entry_time + latency)
    problems += entry.problems
    expected = case.stimulus.curve_at(case.stop).best()
    if entry.result != expected:
        problems.append(f"the search returned code {entry.result}, {expected} expected")
    detail = (f"trim followed pins {[code for _, code in case.pins]} with done low, then the "
              f"search stepped {len(entry.codes)} codes and returned {entry.result}")
    return Verdict(case.name, not problems, "; ".join([detail] + problems))


def check_mode_change(run: Run) -> Verdict:
    case, levels, settings = run.case, run.levels, run.case.settings
    latency = LATENCY_CLOCKS * settings.period
    drop, entry_time = case.marks["drop"], case.marks["entry"]
    pin_code = case.pins[0][1]
    first = settings.release + settings.power_up_wait * settings.period

    # first search, broken off by the mode pin
    problems = held_problems(levels, settings.release + latency, first, cosim.NOMINAL_CODE,
                             "power-up wait")
    broken = search_problems(levels, settings.release, drop, first, first + 6 * settings.period,
                             complete=False)
    problems += [f"first search: {problem}" for problem in broken.problems]
    if len(broken.codes) < 7:
        problems.append(f"the first search reached only codes {broken.codes} before the drop")

    # pins at once, done low
    problems += held_problems(levels, drop + latency, entry_time, pin_code, "mode on pins")

    # a new search from code 0
    entry = search_problems(levels, entry_time, case.stop, entry_time, entry_time + latency)
    problems += [f"second search: {problem}" for problem in entry.problems]
    expected = case.stimulus.curve_at(case.stop).best()
    stale = case.stimulus.curve_at(0.0).best()
    if entry.result != expected:
        problems.append(f"the search returned code {entry.result}, {expected} expected "
                        f"({stale} would be the broken-off search's)")
    detail = (f"the first search stepped codes {broken.codes[0]} to {broken.codes[-1]} "
              f"before the drop, trim went to pin code {pin_code}, and the second search "
              f"stepped {len(entry.codes)} codes from code 0 and returned {entry.result}"
              if broken.codes else "the first search never started")
    return Verdict(case.name, not problems, "; ".join([detail] + problems))


def check_reset(run: Run) -> Verdict:
    case, levels, settings = run.case, run.levels, run.case.settings
    latency = LATENCY_CLOCKS * settings.period
    reset, release = case.marks["reset"], case.marks["release"]
    wait = settings.power_up_wait * settings.period
    first = settings.release + wait

    # first search, broken off by reset
    problems = held_problems(levels, settings.release + latency, first, cosim.NOMINAL_CODE,
                             "power-up wait")
    broken = search_problems(levels, settings.release, reset, first, first + 6 * settings.period,
                             complete=False)
    problems += [f"first search: {problem}" for problem in broken.problems]
    if len(broken.codes) < 8:
        problems.append(f"the first search reached only codes {broken.codes} before reset")

    # nominal code through reset and the new power-up wait
    restart = release + wait
    problems += held_problems(levels, reset + settings.period, restart, cosim.NOMINAL_CODE,
                              "reset and power-up wait")

    # a new search after the wait
    entry = search_problems(levels, reset + settings.period, case.stop, restart,
                            restart + (LATENCY_CLOCKS + 2) * settings.period)
    problems += [f"second search: {problem}" for problem in entry.problems]
    expected = case.stimulus.curve_at(case.stop).best()
    stale = case.stimulus.curve_at(0.0).best()
    if entry.result != expected:
        problems.append(f"the search returned code {entry.result}, {expected} expected "
                        f"({stale} would be the broken-off search's)")
    delay = ((entry.first - release) / settings.period if entry.first is not None
             else math.nan)
    detail = (f"the first search stepped codes {broken.codes[0]} to {broken.codes[-1]} "
              f"before reset, trim held code 8 through reset, and the second search began "
              f"{delay:.1f} clocks after release and returned {entry.result}"
              if broken.codes else "the first search never started")
    return Verdict(case.name, not problems, "; ".join([detail] + problems))


def main() -> int:
    began = time.monotonic()
    try:
        # gather the setting
        work = Path(setting("SIGNOFF_DIR")).resolve()
        header = existing(Path(setting("SIGNOFF_HEADER")), "corner header")
        vdd = float(setting("SIGNOFF_VDD"))
        card = existing(ROOT / "model" / f"{MODEL_NAME}.mod", "model parameter card")
        osdi = existing(ROOT / "build" / "model" / "scoria_buffer.osdi", "compiled model")
        source = existing(ROOT / "model" / "scoria_buffer.va", "model source")
        if osdi.stat().st_mtime < source.stat().st_mtime:
            raise BenchError(f"{osdi} is older than {source}, run make model")
        environment = environment_statements(ROOT / "benches" / "environment.inc")
        missing = [name for name in ENVIRONMENT_STATEMENTS + TRIM_STATEMENTS + ENABLE_STATEMENTS
                   if name not in environment]
        if missing:
            raise BenchError(f"bench environment has no {', '.join(missing)}")
        pool_size = workers(WORKERS)
        log(f"vdd {vdd} V, model card {card.name}, work in {work}")
    except (BenchError, ValueError, OSError) as error:
        log(str(error))
        return 1
    model = model_part(card, osdi, environment, PRODUCT.tone_hz)
    trims = "\n".join(environment[name] for name in TRIM_STATEMENTS)
    enable = "\n".join(environment[name] for name in ENABLE_STATEMENTS)

    # run the curve, the searches and the sequences
    cases = [model_case(),
             planted_case("planted_curve",
                          Curve(PLANTED_MINIMUM, PLANTED_HD2_DB, PLANTED_STEP_DB), True, PRODUCT),
             # Without dither every code sees the same samples in any dwell of whole
             # tone periods, so the short dwell ties the codes as exactly as the long one.
             planted_case("flat_curve", Curve(cosim.NOMINAL_CODE, PLANTED_HD2_DB, 0.0), False,
                          SEQUENCE),
             pins_then_search_case(), mode_change_case(), reset_case()]
    with ThreadPoolExecutor(max_workers=pool_size) as pool:
        curve_future = pool.submit(model_curve, work, header, model, trims, enable)
        futures = {case.name: pool.submit(attempt, lambda case=case: simulate(
                       case, work, header, model if case.stimulus is None else
                       planted_lines(case.stimulus, case.settings), vdd), case)
                   for case in cases}
        runs = {name: future.result() for name, future in futures.items()}
        try:
            curve, curve_seconds = curve_future.result()
            log(f"model_curve: 16 model runs in {curve_seconds:.1f} s")
        except (BenchError, ValueError, OSError) as error:
            log(f"model curve: {error}")
            curve = None

    # judge each check
    verdicts: list[Verdict] = []
    figures: dict[str, float] = {}
    errors = [run.error for run in runs.values() if run.error] + ([] if curve else ["curve"])
    judges = {
        "model_curve": lambda: check_model(runs["model_search"], curve, vdd)
        if curve else (Verdict("model_curve", False, "the model curve did not run"), {}),
        "planted_curve": lambda: check_planted(
            runs["planted_curve"], vdd, "planted_curve", PLANTED_MINIMUM,
            f"V-shaped curve, {PLANTED_HD2_DB:g} dB at code {PLANTED_MINIMUM}, "
            f"{PLANTED_STEP_DB:g} dB a code, with dither"),
        "flat_curve": lambda: check_planted(
            runs["flat_curve"], vdd, "flat_curve", cosim.NOMINAL_CODE,
            f"{PLANTED_HD2_DB:g} dB at every code, without dither, so that every code "
            f"sees the same samples"),
        "pins_then_search": lambda: (check_pins_then_search(runs["pins_then_search"]), {}),
        "mode_change_mid_search": lambda: (check_mode_change(runs["mode_change_mid_search"]), {}),
        "reset_mid_search": lambda: (check_reset(runs["reset_mid_search"]), {}),
    }
    simulated = {"model_curve": "model_search"}
    for name in CHECKS:
        run = runs[simulated.get(name, name)]
        if run.levels is None:
            verdicts.append(Verdict(name, False, f"its run failed: {run.error}"))
            continue
        try:
            verdict, found = judges[name]()
        except (ValueError, WaveformError) as error:
            errors.append(str(error))
            verdict, found = Verdict(name, False, f"cannot be judged: {error}"), {}
        verdicts.append(verdict)
        figures.update(found)

    # report the checks
    for verdict in verdicts:
        log(f"check {verdict.name}: {'pass' if verdict.passed else 'FAIL'}: {verdict.detail}")
    for run in runs.values():
        log(f"case {run.case.name}: {run.seconds:.0f} s"
            + (f" (failed: {run.error})" if run.error else ""))
    failures = sum(not verdict.passed for verdict in verdicts)

    # run the reset test
    try:
        unknown = logic_sim.unknown_outputs(work / "reset_test")
        log(f"reset test: {unknown} unknown outputs")
    except (logic_sim.LogicSimError, OSError) as error:
        log(f"reset test: {error}")
        errors.append(str(error))
        unknown = None

    log(f"{failures} of {len(verdicts)} checks failed, in {time.monotonic() - began:.0f} s")
    printed = {"failures": failures}
    if unknown is not None:
        printed["unknown_outputs"] = unknown
    printed.update({name: value for name, value in figures.items() if math.isfinite(value)})
    status = print_figures(printed, "logic")
    return 1 if errors else status


if __name__ == "__main__":
    sys.exit(main())
