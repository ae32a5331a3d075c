"""Trim-search cosimulation in ngspice."""

from __future__ import annotations

import math
import os
import re
import subprocess
from collections.abc import Iterable, Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .thd import Harmonics, WaveformError, harmonics

ROOT = Path(__file__).resolve().parents[1]
LOGIC_SOURCES = (ROOT / "logic" / "rtl" / "scoria_trim_search.sv",
                 ROOT / "logic" / "cosim" / "scoria_trim_search_cosim.sv")
WRAPPER = "scoria_trim_search_cosim"

SAMPLE_BITS = 10
# the converter samples this fraction of an edge into each falling clock edge
SAMPLE_DELAY_EDGES = 0.01
TRIM_BITS = 4
CODES = range(2 ** TRIM_BITS)
NOMINAL_CODE = 8

# d_cosim runs on with no ports when it cannot load the logic, and says so only in a warning
COSIM_FAILURE = re.compile(r"unable to open|mismatched xspice|\bvvp\b.*(error|fail)",
                           re.IGNORECASE)


@dataclass(frozen=True)
class Settings:
    """Clock, calibration tone, dither and search timing, in clocks unless named otherwise."""

    clock_hz: float = 80e6
    tone_step: int = 65
    phase_bits: int = 9
    dwell_log2: int = 9
    code_wait: int = 96
    power_up_wait: int = 32
    # clocks after en rises before a paused code dwells again, at least the code wait
    wake_wait: int = 256
    reset_clocks: int = 16
    edge: float = 0.2e-9
    dither_seed: int = 1
    # clocks after the last dwell for the logic to rank code 15 and raise done
    tail_clocks: int = 128
    # converter resolution, which the logic is built for too
    sample_bits: int = SAMPLE_BITS

    def __post_init__(self):
        if self.tone_step % 2 != 1:
            raise ValueError(f"tone step {self.tone_step} is not odd")
        if not 0 < self.tone_step < 2 ** (self.phase_bits - 1):
            raise ValueError(f"tone step {self.tone_step} is not below half the phase range")
        if self.dwell_log2 < self.phase_bits:
            raise ValueError(f"a dwell of 2**{self.dwell_log2} samples holds a fraction "
                             f"of the tone's 2**{self.phase_bits} phases")
        if not 0 < self.edge < self.period / 4:
            raise ValueError(f"edge {self.edge} s does not fit a quarter clock")
        if not 2 <= self.sample_bits <= 20:
            raise ValueError(f"{self.sample_bits} sample bits are outside 2 to 20")
        if self.wake_wait < self.code_wait:
            raise ValueError(f"wake wait of {self.wake_wait} clocks is shorter than the "
                             f"code wait of {self.code_wait}")

    @property
    def period(self) -> float:
        return 1.0 / self.clock_hz

    @property
    def tone_hz(self) -> float:
        return self.tone_step * self.clock_hz / 2 ** self.phase_bits

    @property
    def dwell_samples(self) -> int:
        return 2 ** self.dwell_log2

    @property
    def dwell_periods(self) -> int:
        """Tone periods in one dwell, a whole number because the dwell holds every phase."""
        return self.tone_step * 2 ** (self.dwell_log2 - self.phase_bits)

    @property
    def release(self) -> float:
        """Time at which reset is released, a quarter clock after a falling edge."""
        return (self.reset_clocks + 0.25) * self.period

    @property
    def stop(self) -> float:
        clocks = (self.power_up_wait + len(CODES) * (self.code_wait + self.dwell_samples)
                  + self.tail_clocks)
        return self.release + clocks * self.period


STARTUP = Settings()


# logic build

def compile_search(folder: Path, settings: Settings,
                   sources: Sequence[Path] = LOGIC_SOURCES) -> Path:
    """Compile the cosim wrapper with the settings' parameters into folder/search.vvp."""
    missing = [str(path) for path in sources if not Path(path).is_file()]
    if missing:
        raise FileNotFoundError(f"logic source not found: {', '.join(missing)}")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "search.vvp"
    overrides = {"SAMPLE_BITS": settings.sample_bits, "PHASE_BITS": settings.phase_bits,
                 "TONE_STEP": settings.tone_step, "DWELL_LOG2": settings.dwell_log2,
                 "POWER_UP_WAIT": settings.power_up_wait, "CODE_WAIT": settings.code_wait,
                 "WAKE_WAIT": settings.wake_wait}
    command = ["iverilog", "-g2012", "-o", str(target), "-s", WRAPPER]
    for name, value in overrides.items():
        command += ["-P", f"{WRAPPER}.{name}={value}"]
    command += [str(Path(path).resolve()) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        detail = (result.stderr.strip().splitlines() or [f"exit status {result.returncode}"])[0]
        raise RuntimeError(f"iverilog failed ({detail}), see {folder / 'iverilog.log'}")
    return target


# deck text

def clock_lines(settings: Settings) -> str:
    period, edge = settings.period, settings.edge
    timing = f"{period / 2:.6e} {edge:.6e} {edge:.6e} {period / 2 - edge:.6e} {period:.6e}"
    return f"""* converter clock, rising edges at half periods
vclock clock 0 pulse(0 {{vdd}} {timing})
"""


def converter_lines(node: str, bits: int = SAMPLE_BITS) -> str:
    """Track-and-hold and quantizer of the given bits on node, with dither from the node dither.

    The first hold samples node at the start of the falling clock edge: it opens
    within the first 20 mV of the fall, next to the edge's breakpoint, where
    ngspice always places a time point. A hold that opened partway down the edge
    sampled wherever the time steps fell across it, and with 2.5 ns edges that
    moved the instant by tenths of a nanosecond, which on the tone's slope swamps
    HD2 at 16 bits (design notes, "Converter holds that open partway down an
    edge"). The second hold takes the sample with the dither while the clock is
    low and holds it while the clock is high, so the bits move just after the
    falling edge and stand still across the rising edge, where the logic
    registers them a bridge delay later. It switches at a quarter of the swing,
    so the two holds are never on together.
    """
    outputs = "\n".join(
        f"bsample{bit} sample{bit} 0 v={{vdd}}*(floor(v(code)/{2 ** bit})"
        f"-2*floor(v(code)/{2 ** (bit + 1)}))"
        for bit in reversed(range(bits)))
    return f"""* converter on {node}, {bits} bits
* The track-and-hold and the quantizer belong to the converter, not to the
* buffer, so they are ideal. Each hold is a conductance switched smoothly by the
* clock into 1 fF, because a switch model, or a hold capacitor large enough to
* enter the truncation error, cuts the time step at every edge.
.param lsb={{vdd/{2 ** bits}}}
etrack track 0 {node} 0 1
btrack track held
+ i=(v(track)-v(held))*(1e-12+0.1/(1+exp(-2000*(v(clock)-vdd+0.01))))
cheld held 0 1f
edithered dithered 0 vol='v(held)+lsb*v(dither)'
bquantized dithered quantized
+ i=(v(dithered)-v(quantized))*(1e-12+0.1/(1+exp(100*(v(clock)-0.25*vdd))))
cquantized quantized 0 1f
bcode code 0 v=min(max(floor(v(quantized)/lsb),0),{2 ** bits - 1})
{outputs}
"""


def dither_values(count: int, seed: int) -> np.ndarray:
    """Uniform dither of one LSB peak to peak, seeded, in LSB."""
    return np.random.default_rng(seed).uniform(-0.5, 0.5, count)


def dither_file_lines(settings: Settings, stop: float, folder: Path) -> str:
    """Seeded dither in LSB, stepping on each falling clock edge, from a file.

    ngspice's trnoise takes no seed, so the dither is a list of seeded values. Its
    steps share the clock's breakpoints and end before the second hold tracks. A
    product search of 330k clocks has 660k points, so they go into folder/dither.dat
    for a filesource to read, rather than into the deck. The deck must run in folder.
    """
    steps = np.arange(1, math.floor(stop / settings.period) + 1) * settings.period
    values = dither_values(len(steps) + 1, settings.dither_seed)
    times = np.empty(2 * len(steps) + 1)
    levels = np.empty(2 * len(steps) + 1)
    times[0], levels[0] = 0.0, values[0]
    times[1::2], levels[1::2] = steps, values[:-1]
    times[2::2], levels[2::2] = steps + settings.edge, values[1:]
    path = Path(folder) / "dither.dat"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as output:
        output.writelines(f"{moment:.9e} {level:.6g}\n" for moment, level in zip(times, levels))
    return f"""* converter dither, seeded, stepping on each falling clock edge
adither %vd([dither 0]) dither_file
.model dither_file filesource(file="{path.name}" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
"""


def level_lines(name: str, node: str, events: Sequence[tuple[float, bool]],
                settings: Settings) -> str:
    """A logic level from a PWL with real edges: events are (time, level), the first at 0."""
    _check_events(name, events)
    points = [(0.0, float(events[0][1]))]
    for (time, level), (_, before) in zip(events[1:], events[:-1]):
        if level != before:
            points += [(time, float(before)), (time + settings.edge, float(level))]
    body = _pwl_body([(time, level) for time, level in points], scale="vdd")
    return f"v{name} {node} 0 pwl(\n{body}"


def pin_lines(events: Sequence[tuple[float, int]], settings: Settings) -> str:
    """The four trim pin levels from (time, code) events, the first at 0."""
    _check_events("pins", events)
    for _, code in events:
        if code not in CODES:
            raise ValueError(f"pin code {code} is outside 0 to {CODES[-1]}")
    lines = []
    for bit in reversed(range(TRIM_BITS)):
        levels = [(time, bool(code >> bit & 1)) for time, code in events]
        lines.append(level_lines(f"pin{bit}", f"pin{bit}", levels, settings))
    return "".join(lines)


def logic_lines(vvp: Path, settings: Settings, run_folder: Path,
                trim_nodes: Sequence[str] = ("trim3", "trim2", "trim1", "trim0")) -> str:
    """Bridges into and out of the search logic, trim pins driven through 1 kOhm.

    ngspice lowercases the strings of a .model line, so the compiled logic is
    named relative to run_folder, where ngspice runs, and must hold no capital.
    """
    if len(trim_nodes) != TRIM_BITS:
        raise ValueError(f"{len(trim_nodes)} trim nodes, {TRIM_BITS} expected")
    name = os.path.relpath(Path(vvp).resolve(), Path(run_folder).resolve())
    if name != name.lower():
        raise ValueError(f"{name}: ngspice would lowercase the logic's path from {run_folder}")
    inputs = (["en", "reset_n", "clock", "search"]
              + [f"pin{bit}" for bit in reversed(range(TRIM_BITS))]
              + [f"sample{bit}" for bit in reversed(range(settings.sample_bits))])
    outputs = ["done"] + [f"trim{bit}" for bit in reversed(range(TRIM_BITS))]
    resistors = "\n".join(f"r{node}_drive {output}_level {node} 1k"
                          for node, output in zip(trim_nodes, outputs[1:]))
    analog_in = " ".join(inputs)
    digital_in = " ".join(f"d{node}" for node in inputs)
    digital_out = " ".join(f"d{node}" for node in outputs)
    analog_out = " ".join(f"{node}_level" for node in outputs)
    edge = settings.edge
    return f"""* search logic through d_cosim, first node of a vector = MSB
* sim_args names the compiled file with its .vvp, since ivlng adds no suffix.
* One threshold for each input, so that a clock edge never passes through an
* unknown level, which Verilog would count as a second edge.
.model logic_input adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}
.model logic_output dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}}
+ t_rise={edge:.6e} t_fall={edge:.6e}
.model search_logic d_cosim simulation="ivlng" sim_args=["{name}"]
ainput [{analog_in}] [{digital_in}] logic_input
asearch [{digital_in}] [{digital_out}] null search_logic
aoutput [{digital_out}] [{analog_out}] logic_output

* trim pins through 1 kOhm, as the bench environment drives them
{resistors}
"""


def search_lines(settings: Settings, node: str, dither: str,
                 resets: Sequence[tuple[float, bool]], modes: Sequence[tuple[float, bool]],
                 pins: Sequence[tuple[float, int]], vvp: Path, run_folder: Path,
                 enables: Sequence[tuple[float, bool]] = ((0.0, True),)) -> str:
    """Clock, converter on node with the dither text, levels and pins, and the logic.

    The levels are reset, en and mode, and en stays high unless enables gives its own events.
    """
    return f"""{clock_lines(settings)}
{converter_lines(node, settings.sample_bits)}
{dither}
* reset, enable, mode and trim pins
{level_lines("reset", "reset_n", list(resets), settings)}
{level_lines("en", "en", list(enables), settings)}
{level_lines("search", "search", list(modes), settings)}
{pin_lines(list(pins), settings)}
{logic_lines(vvp, settings, run_folder)}"""


def transient_control(saved: Sequence[str], step: float, stop: float, grid: float,
                      bypass: bool = False) -> str:
    """Options and control block of a search transient that writes the saved levels to tran.txt.

    With bypass, a device whose terminal voltages moved less than the tolerances
    keeps its last evaluation.
    """
    names = " ".join(saved)
    options = "method=gear reltol=1e-4" + (" bypass=1" if bypass else "")
    return f""".options {options}
.save {names}

.control
set num_threads=1
* XSPICE lowers trtol from 7 to 1 for the whole circuit once an A device is
* present, which takes several times the steps of the other transient benches.
set xtrtol=7
tran {grid:.9e} {stop:.9e} 0 {step:.9e}
linearize {names}
set wr_singlescale
set wr_vecnames
wrdata tran.txt {names}
quit
.endc
"""


def _check_events(name: str, events: Sequence[tuple[float, object]]) -> None:
    if not events or events[0][0] != 0.0:
        raise ValueError(f"{name}: the first event must be at time 0")
    times = [time for time, _ in events]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{name}: event times do not increase")


def _pwl_body(points: Iterable[tuple[float, float]], scale: str | None = None) -> str:
    if scale:
        pairs = [f"{time:.9e} {{{value:g}*{scale}}}" for time, value in points]
    else:
        pairs = [f"{time:.9e} {value:.6g}" for time, value in points]
    lines = [f"+ {' '.join(pairs[index:index + 4])}" for index in range(0, len(pairs), 4)]
    return "\n".join(lines) + ")\n"


# measurement

def quantizer_code(voltage: float | np.ndarray, vdd: float,
                   bits: int = SAMPLE_BITS) -> np.ndarray:
    """Offset-binary code of the quantizer, full scale 0 to vdd."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd {vdd} is not positive")
    lsb = vdd / 2 ** bits
    return np.clip(np.floor(np.asarray(voltage, dtype=float) / lsb), 0,
                   2 ** bits - 1).astype(int)


def decode_levels(columns: Sequence[np.ndarray], vdd: float,
                  source: object = "levels") -> np.ndarray:
    """Codes from logic levels, one column a bit with the MSB first, threshold at vdd/2."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd {vdd} is not positive")
    try:
        levels = np.column_stack([np.asarray(column, dtype=float) for column in columns])
    except ValueError as error:
        raise WaveformError(source, f"bit columns do not line up ({error})") from None
    if levels.ndim != 2 or levels.shape[1] < 1 or levels.shape[0] < 1:
        raise WaveformError(source, f"levels of shape {levels.shape} are not columns of bits")
    if not np.all(np.isfinite(levels)):
        raise WaveformError(source, "levels hold a NaN or inf")
    if np.any(levels < -0.1 * vdd) or np.any(levels > 1.1 * vdd):
        raise WaveformError(source, f"a level lies outside 0 to {vdd:g} V")
    weights = 2 ** np.arange(levels.shape[1] - 1, -1, -1)
    return (levels > vdd / 2).astype(int) @ weights


def check_log(path: Path) -> None:
    """Fail on the d_cosim complaints that ngspice prints as warnings and runs past."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise RuntimeError(f"{path}: file not found") from None
    complaints = [line.strip() for line in text.splitlines() if COSIM_FAILURE.search(line)]
    if complaints:
        raise RuntimeError(f"cosimulation failed ({complaints[0]}), see {path}")


@dataclass(frozen=True)
class Segment:
    code: int
    start: float
    stop: float


def code_segments(time: np.ndarray, codes: np.ndarray, shortest: float,
                  source: object = "trim") -> list[Segment]:
    """Runs of one code that last at least shortest; shorter runs are edges between codes."""
    time = np.asarray(time, dtype=float)
    codes = np.asarray(codes)
    if time.ndim != 1 or time.shape != codes.shape or len(time) < 2:
        raise WaveformError(source, "time and codes differ in shape or hold under 2 points")
    if np.any(np.diff(time) <= 0):
        raise WaveformError(source, "time does not increase")
    changes = np.flatnonzero(np.diff(codes)) + 1
    starts = np.concatenate(([0], changes))
    stops = np.concatenate((changes, [len(codes)]))
    segments: list[Segment] = []
    for first, last in zip(starts, stops):
        begin = time[first]
        end = time[last] if last < len(time) else time[-1]
        if end - begin < shortest:
            continue
        if segments and segments[-1].code == codes[first]:
            segments[-1] = Segment(segments[-1].code, segments[-1].start, end)
        else:
            segments.append(Segment(int(codes[first]), float(begin), float(end)))
    return segments


@dataclass(frozen=True)
class Search:
    """A finished search read from its trim pins."""

    dwells: dict[int, tuple[float, float]]
    result: int
    finished: float


def read_search(time: np.ndarray, trim_codes: np.ndarray, done: np.ndarray,
                settings: Settings, source: object = "search") -> Search:
    """Each code's dwell window and the code held once done rises.

    Every code from 0 to 15 must appear once, in turn, for at least its wait and
    its dwell, and done must rise after code 15 and stay high to the end. A code
    that en paused (any but the last) is read at the dwell that follows the pause.
    """
    time = np.asarray(time, dtype=float)
    done = np.asarray(done, dtype=bool)
    if done.shape != time.shape:
        raise WaveformError(source, "done and time differ in shape")
    segments = code_segments(time, trim_codes, 2 * settings.period, source)

    # find done
    if not done[-1]:
        raise WaveformError(source, "done is low at the end of the run")
    low = np.flatnonzero(~done)
    if len(low) == 0:
        raise WaveformError(source, "done is high from the start")
    finished = float(time[low[-1] + 1])

    # find the codes in turn before done
    searching = [segment for segment in segments if segment.start < finished]
    codes = [segment.code for segment in searching]
    start = next((index for index in range(len(codes)) if codes[index:index + len(CODES)]
                  == list(CODES)), None)
    if start is None:
        raise WaveformError(source, f"the trim pins do not step through codes 0 to 15 "
                                    f"(codes seen: {codes})")
    # The logic registers each sample half a clock after the converter takes it
    # and adds it in a clock later, so each window sits a clock before the dwell.
    # A code held longer than its wait, dwell and a further code wait was paused
    # by en, and its dwell is the one that ends as the code changes.
    dwells = {}
    wait = settings.code_wait * settings.period
    length = settings.dwell_samples * settings.period
    for segment in searching[start:start + len(CODES)]:
        # The last code runs on into a result of the same code, so it is
        # timed to done.
        held = min(segment.stop, finished) - segment.start
        if held < wait + length - settings.period:
            raise WaveformError(source, f"code {segment.code} is held for {held * 1e6:.3f} us, "
                                        f"under its wait and dwell")
        if held > 2 * wait + length:
            if segment.code == CODES[-1]:
                raise WaveformError(source, f"code {segment.code} is held for "
                                            f"{held * 1e6:.3f} us, and a pause in the last "
                                            f"code cannot be told from its comparison")
            begin = segment.stop - length - settings.period
        else:
            begin = segment.start + wait - settings.period
        dwells[segment.code] = (begin, begin + length)

    # read the result
    after = [segment for segment in segments if segment.stop > finished]
    if len(after) != 1 or after[0].start > finished + 2 * settings.period:
        raise WaveformError(source, "the trim pins do not hold one code once done is high")
    return Search(dwells=dwells, result=after[0].code, finished=finished)


def dwell_harmonics(time: np.ndarray, values: np.ndarray, window: tuple[float, float],
                    settings: Settings, source: object = "dwell") -> Harmonics:
    """Harmonics over exactly one dwell of a waveform, ending at the window's end."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise WaveformError(source, "time and values differ in shape or hold under 2 points")
    start, stop = window
    step = (time[-1] - time[0]) / (len(time) - 1)
    if start - step < time[0] or stop > time[-1]:
        raise WaveformError(source, f"dwell {start * 1e6:.3f} to {stop * 1e6:.3f} us lies "
                                    f"outside the record")

    # keep a point before the start, so the record spans the whole dwell
    first = int(np.searchsorted(time, start - step, side="right")) - 1
    last = int(np.searchsorted(time, stop, side="right"))
    return harmonics(time[first:last], values[first:last], settings.tone_hz,
                     settings.dwell_periods, source=source)
