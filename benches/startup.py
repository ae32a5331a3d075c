"""Start-up trim search of scoria-buffer."""

import sys
import time
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scoria import cosim  # noqa: E402
from scoria.bench import (BenchError, corner_label, existing, include_lines,  # noqa: E402
                          run_ngspice, setting, signoff_includes)
from scoria.post import print_figures  # noqa: E402
from scoria.search_metric import RESOLUTION_SEEDS, dither_spread, waveform_from  # noqa: E402
from scoria.thd import Harmonics, best_code, read_wrdata  # noqa: E402

ROOT = Path.cwd()
# The dwell is 128 times shorter than the product's 16384 samples, so a 10-bit
# converter's quantization noise would rank the codes about 11 times worse than
# the product's search does. The bench's converter quantizes at 16 bits, with
# the logic built for it, so that the ranking is set by the circuit and the
# logic; the shares below say how a 10-bit converter would fare at this dwell
# and at the product's.
# The tone is 17/128 of the clock rather than the product's 65/512, so that a
# dwell of 128 samples still holds every phase, and the code wait is 96 clocks,
# just above the 94 that the squaring of 23-bit sums needs. The clock and the
# levels have 2.5 ns edges, under a quarter clock, because sharper edges cut
# the time step at every sample (design notes, "Start-up bench on the macro").
SETTINGS = replace(cosim.STARTUP, sample_bits=16, code_wait=96, phase_bits=7, tone_step=17,
                   dwell_log2=7, wake_wait=384, edge=2.5e-9)
# One power-down in mid-search: en falls halfway through this code's dwell and
# stays low for EN_LOW, and the reference follows en. The logic's wake wait
# of 384 clocks (4.8 us) covers the macro's wake-up with the reference
# arriving with en.
PAUSE_CODE = 7
EN_LOW = 1e-6
COMMON_MODE = 0.25
AMPLITUDE = 0.2
# transient step limit, which is the output grid too, in points a tone period
STEPS_PER_PERIOD = 64
# The extracted macro's dummies and single-finger devices take 2.5 times the
# schematic's load time a step, so the run lets ngspice bypass a device whose
# voltages have not moved.
BYPASS = True

LEVELS = ["v(done_level)"] + [f"v(trim{bit}_level)" for bit in (3, 2, 1, 0)]


def pause_times(settings: cosim.Settings) -> tuple[float, float]:
    """Times at which en falls, halfway through the paused code's dwell, and rises again."""
    clocks = (settings.power_up_wait + PAUSE_CODE * (settings.code_wait + settings.dwell_samples)
              + settings.code_wait + settings.dwell_samples // 2)
    fall = settings.release + clocks * settings.period
    return fall, fall + EN_LOW


def stop_time(settings: cosim.Settings) -> float:
    """The run's end: the search without a pause, then the pause, the wake wait and a dwell."""
    return settings.stop + EN_LOW + (settings.wake_wait + settings.dwell_samples) * settings.period


def deck(vvp: Path, includes: list[Path], folder: Path) -> str:
    settings = SETTINGS
    step = 1.0 / (settings.tone_hz * STEPS_PER_PERIOD)
    fall, rise = pause_times(settings)
    edge = settings.edge
    stop = stop_time(settings)
    return f"""* scoria-buffer start-up trim search
{include_lines(includes)}

* supply, and the reference off while en is low
vdd vdd 0 {{vdd}}
iref vdd iref pwl(0 10u {fall:.6e} 10u {fall + edge:.6e} 0 {rise:.6e} 0 {rise + edge:.6e} 10u)

* calibration tone and buffer
vsrc src 0 dc {COMMON_MODE} sin({COMMON_MODE} {AMPLITUDE} {settings.tone_hz:.9g})
xdut in out iref trim3 trim2 trim1 trim0 en vdd 0 scoria_buffer

* reset held from the operating point, search mode throughout, pins at code 8, one
* power-down in mid-search
{cosim.search_lines(settings, "samp", cosim.dither_file_lines(settings, stop, folder),
                    [(0.0, False), (settings.release, True)], [(0.0, True)],
                    [(0.0, cosim.NOMINAL_CODE)], vvp, folder,
                    enables=[(0.0, True), (fall, False), (rise, True)])}
{cosim.transient_control(["v(samp)"] + LEVELS, step, stop, step, bypass=BYPASS)}
.end
"""


def seed_share(results: dict[int, Harmonics], starts: dict[int, int], best: int,
               settings: cosim.Settings, vdd: float, bits: int) -> float:
    """Share of other dither seeds with which the search ends within one code of best.

    Each code's dwell is rebuilt from its coherent FFT and put through the search's
    arithmetic with fresh dither, so the share says how far the converter's
    quantization lets the search rank this corner's curve.
    """
    spread = dither_spread({code: waveform_from(result) for code, result in results.items()},
                           {code: result.fundamental for code, result in results.items()},
                           starts, settings, vdd, bits=bits)
    return sum(share for code, share in spread.winners().items() if abs(code - best) <= 1)


def measure(path: Path, vdd: float) -> dict[str, float]:
    settings = SETTINGS
    time_points, columns = read_wrdata(path, ["v(samp)"] + LEVELS)
    trim_codes = cosim.decode_levels([columns[name] for name in LEVELS[1:]], vdd, source=path)
    done = cosim.decode_levels([columns[LEVELS[0]]], vdd, source=path) == 1
    search = cosim.read_search(time_points, trim_codes, done, settings, source=path)
    print(f"startup: search ends on code {search.result}, done at "
          f"{search.finished * 1e6:.2f} us", file=sys.stderr, flush=True)

    # the paused code must dwell again after en rises and the wake wait
    fall, rise = pause_times(settings)
    resumed = search.dwells[PAUSE_CODE][0] - rise
    wake_wait = settings.wake_wait * settings.period
    if resumed < wake_wait - 2 * settings.period:
        raise ValueError(f"code {PAUSE_CODE}'s dwell starts {resumed * 1e6:.3f} us after en "
                         f"rises, before the wake wait of {wake_wait * 1e6:.2f} us ends")
    print(f"startup: code {PAUSE_CODE} dwells again {resumed * 1e6:.2f} us after en rises",
          file=sys.stderr, flush=True)

    # measure each dwell
    hd2_db = {}
    results = {}
    for code, window in sorted(search.dwells.items()):
        result = cosim.dwell_harmonics(time_points, columns["v(samp)"], window, settings,
                                       source=f"{path}, code {code}")
        results[code] = result
        hd2_db[code] = result.hd_db(2)
        print(f"startup: code {code:2d} dwell {window[0] * 1e6:7.3f} to {window[1] * 1e6:7.3f} us: "
              f"HD2 {hd2_db[code]:.2f} dB, {result.hd2_in_phase:+.2e} in phase and "
              f"{result.hd2_quadrature:+.2e} in quadrature, THD {result.thd_db:.2f} dB",
              file=sys.stderr, flush=True)
    dwell_code = best_code(hd2_db)

    # how often the search would end within one code with other dither
    starts = {code: round(window[0] / settings.period) for code, window in search.dwells.items()}
    shares = {}
    for label, settings_used, bits in (
            (f"this dwell, {settings.sample_bits} bits", settings, settings.sample_bits),
            (f"this dwell, {cosim.SAMPLE_BITS} bits", settings, cosim.SAMPLE_BITS),
            (f"16384 samples, {cosim.SAMPLE_BITS} bits", replace(settings, dwell_log2=14),
             cosim.SAMPLE_BITS)):
        shares[label] = seed_share(results, starts, dwell_code, settings_used, vdd, bits)
        print(f"startup: over {RESOLUTION_SEEDS} other dither seeds, with {label}, the search "
              f"would end within one code of code {dwell_code} in {100 * shares[label]:.0f}% "
              f"of them", file=sys.stderr, flush=True)

    figures = {"search_code": search.result, "dwell_code": dwell_code,
               "resume_us": resumed * 1e6,
               "code_error": abs(search.result - dwell_code),
               "search_loss_db": hd2_db[search.result] - hd2_db[dwell_code],
               "seed_share_pct": 100 * shares[f"this dwell, {settings.sample_bits} bits"],
               "seed_share_10bit_pct": 100 * shares[f"this dwell, {cosim.SAMPLE_BITS} bits"],
               "seed_share_product_pct":
                   100 * shares[f"16384 samples, {cosim.SAMPLE_BITS} bits"]}
    figures.update({f"dwell_hd2_code{code}_db": hd2_db[code] for code in cosim.CODES})
    return figures


def main() -> int:
    try:
        # gather the corner
        work = Path(setting("SIGNOFF_DIR")).resolve()
        vdd = float(setting("SIGNOFF_VDD"))
        # The trim pins come from the logic, so the environment's DC pins are left out.
        includes = [path for path in signoff_includes(ROOT) if path.name != "environment.inc"]
        includes.append(existing(ROOT / "benches" / "signal_path.inc", "bench signal path"))
        print(f"startup: {corner_label()}", file=sys.stderr, flush=True)

        # build the logic
        vvp = cosim.compile_search(work / "logic", SETTINGS)
        print(f"startup: logic compiled into {vvp}", file=sys.stderr, flush=True)

        # run the search
        began = time.monotonic()
        fall, rise = pause_times(SETTINGS)
        print(f"startup: simulating {stop_time(SETTINGS) * 1e6:.1f} us, en low from "
              f"{fall * 1e6:.2f} to {rise * 1e6:.2f} us in code {PAUSE_CODE}'s dwell",
              file=sys.stderr, flush=True)
        folder = work / "search"
        run_ngspice(folder, deck(vvp, includes, folder), "start-up search")
        cosim.check_log(folder / "ngspice.log")
        print(f"startup: search simulated in {time.monotonic() - began:.0f} s",
              file=sys.stderr, flush=True)

        figures = measure(folder / "tran.txt", vdd)
    except (BenchError, ValueError, OSError, RuntimeError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, "startup")


if __name__ == "__main__":
    sys.exit(main())
