"""Trim sweep of scoria-buffer."""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scoria.bench import (BenchError, corner_label, include_lines, run_ngspice,  # noqa: E402
                          setting, signoff_includes, workers)
from scoria.post import print_figures  # noqa: E402
from scoria.thd import best_code, harmonics, read_wrdata  # noqa: E402

ROOT = Path.cwd()
CODES = range(16)
TRIM_FREQ = 10e6
CHECK_FREQS = (2e6, 20e6, 50e6)
POINTS_PER_PERIOD = 256
SETTLING_PERIODS = 3
PERIODS = 8
WORKERS = 2

@dataclass(frozen=True)
class Run:
    code: int
    freq: float
    thd_db: float
    thd_out_db: float
    hd2_in_phase: float
    hd2_quadrature: float
    quiescent_out: float


def deck(code: int, freq: float, includes: list[Path]) -> str:
    step = 1.0 / (POINTS_PER_PERIOD * freq)
    start = SETTLING_PERIODS / freq
    stop = (SETTLING_PERIODS + PERIODS) / freq
    return f"""* scoria-buffer trim run, code {code}, {freq / 1e6:g} MHz
{include_lines(includes)}
.param code={code}

* input tone and buffer
vsrc src 0 dc 0.25 sin(0.25 0.2 {freq:.9g})
xdut in out iref trim3 trim2 trim1 trim0 en vdd 0 scoria_buffer

* reltol=1e-4 keeps the numerical floor of the THD far below the design. At the
* default 1e-3 HD3 moves by about 0.5 dB, and a tighter 1e-5 changes nothing.
.options method=gear reltol=1e-4
.save v(samp) v(out) v(in)

.control
set num_threads=1
op
print v(out) > op.txt
tran {step:.9e} {stop:.9e} {start:.9e} {step:.9e}
linearize v(samp) v(out) v(in)
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(samp) v(out) v(in)
quit
.endc

.end
"""


def quiescent(path: Path) -> float:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BenchError(f"{path}: file not found") from None
    match = re.fullmatch(r"\s*v\(out\)\s*=\s*(\S+)\s*", text)
    value = float(match.group(1)) if match else math.nan
    if not math.isfinite(value):
        raise BenchError(f"{path}: no quiescent v(out) in '{text.strip()[:60]}'")
    return value


def simulate(code: int, freq: float, folder: Path, includes: list[Path]) -> Run:
    seconds = run_ngspice(folder, deck(code, freq, includes),
                          f"code {code} at {freq / 1e6:g} MHz")

    # measure
    waveform = folder / "tran.txt"
    time_points, columns = read_wrdata(waveform, ["v(samp)", "v(out)"])
    samp = harmonics(time_points, columns["v(samp)"], freq, PERIODS, source=waveform)
    out = harmonics(time_points, columns["v(out)"], freq, PERIODS, source=waveform)
    run = Run(code, freq, samp.thd_db, out.thd_db, samp.hd2_in_phase, samp.hd2_quadrature,
              quiescent(folder / "op.txt"))
    print(f"trim: code {code:2d} at {freq / 1e6:g} MHz: THD {run.thd_db:.2f} dB on samp, "
          f"{run.thd_out_db:.2f} dB on out, HD2 {run.hd2_in_phase:+.2e} in phase and "
          f"{run.hd2_quadrature:+.2e} in quadrature, out at {run.quiescent_out:.4f} V "
          f"({seconds:.1f} s)", file=sys.stderr, flush=True)
    return run


def sweep(jobs: list[tuple[int, float]], work: Path, includes: list[Path]) -> list[Run]:
    with ThreadPoolExecutor(max_workers=workers(WORKERS)) as pool:
        futures = [pool.submit(simulate, code, freq,
                               work / f"code{code:02d}_{freq / 1e6:g}mhz", includes)
                   for code, freq in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


def main() -> int:
    try:
        # gather the corner
        work = Path(setting("SIGNOFF_DIR")).resolve()
        includes = signoff_includes(ROOT)
        print(f"trim: {corner_label()}", file=sys.stderr, flush=True)

        # sweep codes at 10 MHz
        codes = sweep([(code, TRIM_FREQ) for code in CODES], work, includes)
        thd_by_code = {run.code: run.thd_db for run in codes}
        trim_code = best_code(thd_by_code)
        best = codes[trim_code]
        print(f"trim: best code {trim_code}, THD {best.thd_db:.2f} dB", file=sys.stderr,
              flush=True)

        # check flatness at the best code
        checks = {run.freq: run for run in
                  sweep([(trim_code, freq) for freq in CHECK_FREQS], work, includes)}
    except (BenchError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    # report
    figures = {"thd_db": best.thd_db, "trim_code": trim_code}
    figures.update({f"thd_code{code}_db": thd_by_code[code] for code in CODES})
    for run in codes:
        figures[f"hd2_in_phase_code{run.code}"] = run.hd2_in_phase
        figures[f"hd2_quadrature_code{run.code}"] = run.hd2_quadrature
    reach = codes[-1].quiescent_out - codes[0].quiescent_out
    figures.update({
        "edge_codes": min(trim_code - CODES[0], CODES[-1] - trim_code),
        "thd_out_db": best.thd_out_db,
        "reach_mv": 1e3 * abs(reach),
        "out_step_mv": 1e3 * reach / (len(CODES) - 1),
        "reach_db": max(thd_by_code.values()) - best.thd_db,
        "dev_2mhz_db": abs(checks[2e6].thd_db - best.thd_db),
        "dev_20mhz_db": abs(checks[20e6].thd_db - best.thd_db),
        "thd_50mhz_db": checks[50e6].thd_db,
    })
    return print_figures(figures, "trim")


if __name__ == "__main__":
    sys.exit(main())
