"""Trim sweep of scoria-buffer."""

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scoria.thd import best_code, harmonics, read_wrdata  # noqa: E402

ROOT = Path.cwd()
CODES = range(16)
TRIM_FREQ = 10e6
CHECK_FREQS = (2e6, 20e6, 50e6)
POINTS_PER_PERIOD = 256
SETTLING_PERIODS = 3
PERIODS = 8
WORKERS = 2

# ngspice reports some failures in its log alone and still exits with 0.
FAILURE = re.compile(r"error|abort|timestep too small|singular matrix|could not find"
                     r"|unknown (subckt|model|device)|no such|cannot open|can't open"
                     r"|not converge|\bnan\b", re.IGNORECASE)


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    code: int
    freq: float
    thd_db: float
    thd_out_db: float
    quiescent_out: float


def setting(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def existing(path: Path, what: str) -> Path:
    if not path.is_file():
        raise BenchError(f"{what} {path} not found")
    return path.resolve()


def deck(code: int, freq: float, includes: list[Path]) -> str:
    step = 1.0 / (POINTS_PER_PERIOD * freq)
    start = SETTLING_PERIODS / freq
    stop = (SETTLING_PERIODS + PERIODS) / freq
    include_lines = "\n".join(f'.include "{path}"' for path in includes)
    return f"""* scoria-buffer trim run, code {code}, {freq / 1e6:g} MHz
{include_lines}
.param code={code}

* input tone and buffer
vsrc src 0 dc 0.25 sin(0.25 0.2 {freq:.9g})
xdut in out iref trim3 trim2 trim1 trim0 vdd 0 scoria_buffer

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
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("tran.txt", "op.txt"):
        (folder / stale).unlink(missing_ok=True)

    # write deck
    # The run keeps signoff's start-up file (SPICE_USERINIT_DIR, with the kit's
    # HSPICE compatibility mode), so a .spiceinit of its own must not shadow it.
    # The mismatch seed comes from the corner header's .option seed.
    (folder / ".spiceinit").unlink(missing_ok=True)
    (folder / "deck.sp").write_text(deck(code, freq, includes))

    # run ngspice
    began = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT,
                                env={**os.environ, "OMP_NUM_THREADS": "1"}).returncode
    complaints = [line.strip() for line in (folder / "ngspice.log").read_text().splitlines()
                  if FAILURE.search(line)]
    if status != 0 or complaints:
        detail = complaints[0] if complaints else f"exit status {status}"
        raise BenchError(f"code {code} at {freq / 1e6:g} MHz failed ({detail}), "
                         f"see {folder / 'ngspice.log'}")

    # measure
    waveform = folder / "tran.txt"
    time_points, columns = read_wrdata(waveform, ["v(samp)", "v(out)"])
    samp = harmonics(time_points, columns["v(samp)"], freq, PERIODS, source=waveform)
    out = harmonics(time_points, columns["v(out)"], freq, PERIODS, source=waveform)
    run = Run(code, freq, samp.thd_db, out.thd_db, quiescent(folder / "op.txt"))
    print(f"trim: code {code:2d} at {freq / 1e6:g} MHz: THD {run.thd_db:.2f} dB on samp, "
          f"{run.thd_out_db:.2f} dB on out, out at {run.quiescent_out:.4f} V "
          f"({time.monotonic() - began:.1f} s)", file=sys.stderr, flush=True)
    return run


def sweep(jobs: list[tuple[int, float]], work: Path, includes: list[Path]) -> list[Run]:
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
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
        includes = [existing(Path(setting("SIGNOFF_HEADER")), "corner header"),
                    existing(Path(setting("SIGNOFF_NETLIST")), "cell netlist"),
                    existing(ROOT / "circuits" / "scoria_buffer.spice", "top level"),
                    existing(ROOT / "benches" / "environment.inc", "bench environment")]
        seed = os.environ.get("SIGNOFF_SEED") or "none"
        print(f"trim: corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
              f"vdd {os.environ.get('SIGNOFF_VDD', '?')}, "
              f"temperature {os.environ.get('SIGNOFF_TEMP', '?')}, seed {seed}",
              file=sys.stderr, flush=True)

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
    figures.update({
        "thd_out_db": best.thd_out_db,
        "reach_mv": 1e3 * abs(codes[15].quiescent_out - codes[0].quiescent_out),
        "dev_2mhz_db": abs(checks[2e6].thd_db - best.thd_db),
        "dev_20mhz_db": abs(checks[20e6].thd_db - best.thd_db),
        "thd_50mhz_db": checks[50e6].thd_db,
    })
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"trim: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if name == "trim_code" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
