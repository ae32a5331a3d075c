"""Model bench of scoria-buffer."""

import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scoria.bench import (BenchError, corner_label, existing, include_lines,  # noqa: E402
                          buffer_view, run_ngspice, setting, signoff_includes, workers)
from scoria.model_fit import (CodeFit, ModelParameters, Step, fit_code,  # noqa: E402
                              read_steps, staircase)
from scoria.post import print_figures  # noqa: E402
from scoria.thd import best_code, harmonics, read_wrdata  # noqa: E402

ROOT = Path.cwd()
WORKERS = 2
CODES = range(16)
REPORTED_CODES = (0, 8, 15)

# Block simulations hold each input level in a transient and probe it with a small
# tone, instead of DC sweeps and AC runs. The bias lines sit behind 2 MOhm filters and
# keep their charge through a tone, so vbn follows out through the gate-drain
# capacitance of M_N2 and the sink current moves with the level. A DC operating point
# puts vbn back on its diode at every level, which at tt and code 5 takes about 20% off
# the in-phase HD2 of a DC sweep and adds about 40% to the quadrature HD2 that AC runs
# give the buffer's pole.
FIT_CODES = (0, 3, 6, 9, 12, 15)
VIN_REF = 0.25
FIT_LOW = 0.0
FIT_HIGH = 0.5
LEVEL_STEP = 0.05
PROBE_AMPLITUDE = 0.005
RAMP = 50e-9
SETTLE = 50e-9
WINDOW_PERIODS = 3

# tone, as in the trim bench
TONE_FREQ = 10e6
TONE_AMPLITUDE = 0.2
POINTS_PER_PERIOD = 256
SETTLING_PERIODS = 3
PERIODS = 8

# bench environment statements that the model shares, the rest being the load it contains
SOURCE_STATEMENTS = ("vdd", "vtrim3", "vtrim2", "vtrim1", "vtrim0",
                     "rtrim3", "rtrim2", "rtrim1", "rtrim0", "ven", "ren", "rsrc", "csrc")

# Power-down parameters, written on the card as they stand because no run of this
# bench leaves en low. wake_time is the wakeup bench at tt on the extracted macro:
# THD is back within 1 dB 8.8 us after en rises with the reference 5 us behind en,
# so the output follows about 3.8 us after the reference arrives. sleep_time and
# gout_off are chosen rather than measured: en low disconnects the output within
# tens of nanoseconds, and 1 nS against the model's gout tau on samp, about
# 0.4 pF, holds it for some 400 us.
POWER_DOWN = {"wake_time": 3.8e-6, "sleep_time": 20e-9, "gout_off": 1e-9}


@dataclass(frozen=True)
class Tone:
    code: int
    thd_db: float
    hd2: complex
    hd2_in: complex


def log(message: str) -> None:
    print(f"model: {message}", file=sys.stderr, flush=True)


def levels() -> np.ndarray:
    count = round((FIT_HIGH - FIT_LOW) / LEVEL_STEP)
    return np.round(FIT_LOW + LEVEL_STEP * np.arange(count + 1), 6)


def transient_lines(nodes: str, filename: str) -> str:
    step = 1.0 / (POINTS_PER_PERIOD * TONE_FREQ)
    start = SETTLING_PERIODS / TONE_FREQ
    stop = (SETTLING_PERIODS + PERIODS) / TONE_FREQ
    return f"""tran {step:.9e} {stop:.9e} {start:.9e} {step:.9e}
linearize {nodes}
wrdata {filename} {nodes}"""


def tone_source() -> str:
    return (f"vsrc src 0 dc {VIN_REF} "
            f"sin({VIN_REF} {TONE_AMPLITUDE} {TONE_FREQ:.9g})")


def block_deck(code: int, includes: list[Path]) -> tuple[list[Step], str]:
    steps, points = staircase(levels(), VIN_REF, RAMP, SETTLE, WINDOW_PERIODS / TONE_FREQ)
    step = 1.0 / (POINTS_PER_PERIOD * TONE_FREQ)
    pwl = "\n".join(f"+ {time:.9e} {level:.6f}" for time, level in points)
    return steps, f"""* scoria-buffer model block runs, code {code}
{include_lines(includes)}
.param code={code}

* input levels with a probe tone on top, input current through a probe
vlevel src tone dc {VIN_REF} pwl(
{pwl}
+ )
vtone tone 0 dc 0 sin(0 {PROBE_AMPLITUDE} {TONE_FREQ:.9g})
vprobe in in_dut dc 0
xdut in_dut out iref trim3 trim2 trim1 trim0 en vdd 0 scoria_buffer

.options method=gear reltol=1e-4
.save v(samp) v(in) i(vprobe)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.9e} {points[-1][0]:.9e} 0 {step:.9e}
linearize v(samp) v(in) i(vprobe)
wrdata stairs.txt v(samp) v(in) i(vprobe)
quit
.endc

.end
"""


def transistor_deck(code: int, includes: list[Path]) -> str:
    return f"""* scoria-buffer model bench, transistors at code {code}
{include_lines(includes)}
.param code={code}

* input tone and buffer
{tone_source()}
xdut in out iref trim3 trim2 trim1 trim0 en vdd 0 scoria_buffer

.options method=gear reltol=1e-4
.save v(samp) v(in)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{transient_lines("v(samp) v(in)", "tran.txt")}
quit
.endc

.end
"""


def environment_statements(path: Path) -> dict[str, str]:
    """Statements of the bench environment by name, its includes read in."""
    found = {}
    for line in existing(path, "bench environment").read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            found.update(environment_statements(path.parent / words[1].strip("\"'")))
        elif words and not words[0].startswith(("*", ".")):
            found[words[0].lower()] = line.strip()
    return found


def source_statements(path: Path) -> str:
    """The supply, trim drive and source impedance of the bench environment, without its load."""
    found = environment_statements(path)
    missing = [name for name in SOURCE_STATEMENTS if name not in found]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return "\n".join(found[name] for name in SOURCE_STATEMENTS)


def model_deck(codes: list[int], header: Path, environment: str, card: Path,
               model: str, osdi: Path) -> str:
    runs = "\n".join(f"""alterparam code={code}
reset
{transient_lines("v(samp) v(in)", f"tran{code:02d}.txt")}"""
                     for code in codes)
    return f"""* scoria-buffer model bench, Verilog-A model
.include "{header}"
.include "{card}"
.param code={codes[0]}

.control
pre_osdi {osdi}
.endc

* source and trim drive of the bench environment
{environment}

* input tone and model, which holds its own load
{tone_source()}
nbuffer in samp trim3 trim2 trim1 trim0 en vdd 0 {model}

.options method=gear reltol=1e-4
.save v(samp) v(in)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{runs}
quit
.endc

.end
"""


def measure(code: int, waveform: Path) -> Tone:
    time_points, columns = read_wrdata(waveform, ["v(samp)", "v(in)"])
    samp = harmonics(time_points, columns["v(samp)"], TONE_FREQ, PERIODS, source=waveform)
    node_in = harmonics(time_points, columns["v(in)"], TONE_FREQ, PERIODS, source=waveform)
    return Tone(code, samp.thd_db, samp.hd2_phasor, node_in.hd2_phasor)


def probe_block(code: int, folder: Path, includes: list[Path]) -> dict[str, np.ndarray]:
    steps, deck = block_deck(code, includes)
    seconds = run_ngspice(folder, deck, f"block runs of code {code}")
    probed = read_steps(folder / "stairs.txt", steps, TONE_FREQ, "v(samp)", "v(in)",
                        "i(vprobe)")
    log(f"code {code:2d}: {len(steps)} levels probed ({seconds:.1f} s)")
    return probed


def quiescent(probed: dict[str, np.ndarray]) -> float:
    return float(probed["output_level"][np.argmin(abs(probed["input_level"] - VIN_REF))])


def fit(code: int, probed: dict[str, np.ndarray], vout_ref: float) -> CodeFit:
    return fit_code(code, probed["input_level"], probed["output_level"],
                    probed["output"] / probed["input"], probed["current"], probed["input"],
                    TONE_FREQ, VIN_REF, vout_ref)


def simulate_transistors(code: int, folder: Path, includes: list[Path]) -> Tone:
    seconds = run_ngspice(folder, transistor_deck(code, includes),
                          f"transistors at code {code}")
    tone = measure(code, folder / "tran.txt")
    log(f"transistors, code {code:2d}: THD {tone.thd_db:.2f} dB, HD2 {tone.hd2.real:+.3e} "
        f"in phase and {tone.hd2.imag:+.3e} in quadrature ({seconds:.1f} s)")
    return tone


def simulate_model(codes: list[int], folder: Path, deck: str, what: str) -> dict[int, Tone]:
    seconds = run_ngspice(folder, deck, what)
    tones = {code: measure(code, folder / f"tran{code:02d}.txt") for code in codes}
    for tone in tones.values():
        log(f"{what}, code {tone.code:2d}: THD {tone.thd_db:.2f} dB, HD2 {tone.hd2.real:+.3e} "
            f"in phase and {tone.hd2.imag:+.3e} in quadrature")
    log(f"{what}: {len(codes)} codes in {seconds:.1f} s")
    return tones


def hd2_error_db(model: Tone, transistors: Tone) -> float:
    return abs(20 * math.log10(abs(model.hd2) / abs(transistors.hd2)))


def main() -> int:
    began = time.monotonic()
    try:
        # gather the corner
        work = Path(setting("SIGNOFF_DIR")).resolve()
        corner = setting("SIGNOFF_CORNER")
        includes = signoff_includes(ROOT)
        header = includes[0]
        osdi = existing(ROOT / "build" / "model" / "scoria_buffer.osdi", "compiled model")
        source = existing(ROOT / "model" / "scoria_buffer.va", "model source")
        if osdi.stat().st_mtime < source.stat().st_mtime:
            raise BenchError(f"{osdi} is older than {source}, run make model")
        view = f"scoria_buffer {buffer_view(includes[1])}"
        log(f"{corner_label()}, {view}")

        # run block simulations and transistor tones side by side
        with ThreadPoolExecutor(max_workers=workers(WORKERS)) as pool:
            block_runs = {code: pool.submit(probe_block, code, work / f"block_code{code:02d}",
                                            includes)
                          for code in FIT_CODES}
            tone_runs = {code: pool.submit(simulate_transistors, code,
                                           work / f"transistors_code{code:02d}", includes)
                         for code in CODES}
            try:
                blocks = {code: future.result() for code, future in block_runs.items()}
                transistors = {code: future.result() for code, future in tone_runs.items()}
            except BaseException:
                for future in [*block_runs.values(), *tone_runs.values()]:
                    future.cancel()
                raise

        # fit each code, then the code dependence
        vout_ref = round(float(np.mean([quiescent(block) for block in blocks.values()])), 3)
        fits = [fit(code, blocks[code], vout_ref) for code in FIT_CODES]
        parameters = ModelParameters.from_codes(fits, VIN_REF, vout_ref)
        for code_fit in fits:
            interpolated = parameters.at_code(code_fit.code)
            log(f"code {code_fit.code:2d}: gain {code_fit.transfer[1]:.5f}, tau "
                f"{code_fit.tau[0] * 1e12:.2f} ps, input {code_fit.capacitance[0] * 1e15:.2f} fF; "
                f"quadratic in code gives {interpolated.transfer[1]:.5f}, "
                f"{interpolated.tau[0] * 1e12:.2f} ps, {interpolated.capacitance[0] * 1e15:.2f} fF")

        # write the parameter cards
        name = f"scoria_buffer_{corner}"
        title = [f"scoria-buffer Verilog-A model parameters at corner {corner}, {view}",
                 "Generated by benches/model.py from probed level steps of the buffer "
                 "with its load (make model_params), not edited by hand",
                 "Power-down constants of benches/model.py, not fitted: wake_time from the "
                 "wakeup bench at tt on the extracted macro, sleep_time and gout_off chosen"]
        card = work / f"{name}.mod"
        card.write_text(parameters.card(name, title, constants=POWER_DOWN))
        linear_card = work / f"{name}_linear_input.mod"
        linear_card.write_text(parameters.card(
            name, title + ["Input capacitance held at its value at vin_ref"], linear_input=True,
            constants=POWER_DOWN))
        log(f"parameters written to {card}, with en held high through 1 kOhm and "
            + ", ".join(f"{key} {value:g}" for key, value in POWER_DOWN.items()))

        # run the model at every code, and with a linear input at the reported codes
        environment = source_statements(ROOT / "benches" / "environment.inc")
        trim_code = best_code({code: tone.thd_db for code, tone in transistors.items()})
        compared = sorted({trim_code, *REPORTED_CODES})
        with ThreadPoolExecutor(max_workers=workers(WORKERS)) as pool:
            full = pool.submit(simulate_model, list(CODES), work / "model",
                               model_deck(list(CODES), header, environment, card, name, osdi),
                               "model")
            linear = pool.submit(simulate_model, compared, work / "model_linear_input",
                                 model_deck(compared, header, environment, linear_card, name,
                                            osdi),
                                 "model with a linear input")
            model, model_linear = full.result(), linear.result()
    except (BenchError, ValueError, OSError) as error:
        log(str(error))
        return 1

    # compare model and transistors
    model_code = best_code({code: tone.thd_db for code, tone in model.items()})
    best_model, best_transistors = model[trim_code], transistors[trim_code]
    input_part = best_model.hd2 - model_linear[trim_code].hd2
    figures = {
        "hd2_error_db": hd2_error_db(best_model, best_transistors),
        "hd2_error_code0_db": hd2_error_db(model[0], transistors[0]),
        "hd2_error_code15_db": hd2_error_db(model[15], transistors[15]),
        "trim_code": trim_code,
        "model_code": model_code,
        "thd_db": best_transistors.thd_db,
        "model_thd_db": best_model.thd_db,
    }
    for label, code in (("best", trim_code), ("code0", 0), ("code15", 15)):
        for source, tones in (("transistor", transistors), ("model", model)):
            figures[f"{source}_hd2_in_phase_{label}"] = tones[code].hd2.real
            figures[f"{source}_hd2_quadrature_{label}"] = tones[code].hd2.imag
    figures["input_hd2_share"] = abs(input_part) / abs(best_model.hd2)
    figures["input_hd2_quadrature"] = input_part.imag
    log(f"HD2 on in at code {trim_code}: transistors {best_transistors.hd2_in.real:+.3e} "
        f"{best_transistors.hd2_in.imag:+.3e}j, model {best_model.hd2_in.real:+.3e} "
        f"{best_model.hd2_in.imag:+.3e}j")

    # report the fitted values at mid-swing
    for code in REPORTED_CODES:
        level = parameters.quiescent(code)
        code_fit = parameters.at_code(code)
        figures[f"pole_mhz_code{code}"] = parameters.pole_hz(code, level) / 1e6
        figures[f"pole_slope_mhz_per_v_code{code}"] = (
            parameters.pole_slope_hz_per_v(code, level) / 1e6)
        figures[f"input_cap_ff_code{code}"] = code_fit.capacitance[0] * 1e15
        figures[f"input_cap_slope_ff_per_v_code{code}"] = code_fit.capacitance[1] * 1e15
        for order, value in enumerate(code_fit.transfer):
            figures[f"poly_a{order}_code{code}"] = value
    figures["vout_ref"] = parameters.vout_ref
    log(f"done in {time.monotonic() - began:.0f} s")
    return print_figures(figures, "model")


if __name__ == "__main__":
    sys.exit(main())
