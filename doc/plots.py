"""Datasheet plots from the last sign-off run."""

import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from scoria.thd import WaveformError, harmonics  # noqa: E402
from scoria.wakeup import window_thd  # noqa: E402
from wakeup_post import EN_RISE, FREQ, PERIODS, read_run  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUN = Path("build/signoff/scoria_buffer/spec/trim")
AC_RUN = Path("build/signoff/scoria_buffer/spec/ac")
WAKE_RUN = Path("build/signoff/scoria_buffer/spec/wakeup")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
FREQUENCIES = (2, 10, 20, 50)
RESULT = re.compile(r"^trim: code\s+(\d+) at (\d+) MHz: THD (\S+) dB on samp")


def sweep(corner: str) -> dict[tuple[int, int], float]:
    log = RUN / corner / "command.log"
    if not log.is_file():
        raise SystemExit(f"plots: {log} is missing, run signoff first")
    results = {}
    for line in log.read_text().splitlines():
        match = RESULT.match(line.strip())
        if match:
            results[int(match.group(1)), int(match.group(2))] = float(match.group(3))
    best = re.search(r"^trim: best code (\d+)", log.read_text(), re.MULTILINE)
    codes_seen = {code for code, freq in results if freq == 10}
    if best is None or codes_seen != set(range(16)):
        raise SystemExit(f"plots: {log} lacks part of the code sweep")
    code = int(best.group(1))
    if any((code, freq) not in results for freq in FREQUENCIES):
        raise SystemExit(f"plots: {log} lacks a frequency at code {code}")
    results["best"] = code
    return results


def response(corner: str) -> tuple[list[float], list[float]]:
    path = AC_RUN / corner / "response.txt"
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing, run signoff first")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["frequency", "response"]:
        raise SystemExit(f"plots: {path} does not start with frequency and response")
    frequencies, levels = [], []
    for line in lines[1:]:
        if not line.strip():
            continue
        try:
            frequency, level = (float(value) for value in line.split())
        except ValueError:
            raise SystemExit(f"plots: {path} holds an unreadable line '{line.strip()}'") from None
        frequencies.append(frequency)
        levels.append(level)
    if len(frequencies) < 100:
        raise SystemExit(f"plots: {path} holds only {len(frequencies)} points")
    return frequencies, levels


def wake(corner: str) -> tuple[list[float], list[float]]:
    """Time after en and THD less its settled value, window by window."""
    folder = WAKE_RUN / corner
    try:
        time, samp, _ = read_run(folder / "settled.txt")
        settled = harmonics(time, samp, FREQ, PERIODS).thd_db
        time, samp, _ = read_run(folder / "wake.txt")
        windows = window_thd(time, samp, FREQ, PERIODS, EN_RISE)
    except (ValueError, WaveformError) as error:
        raise SystemExit(f"plots: {folder}: {error}, run signoff first") from None
    return ([(end - EN_RISE) * 1e6 for end, _ in windows],
            [thd - settled for _, thd in windows])


def main() -> int:
    sweeps = {corner: sweep(corner) for corner in CORNERS}

    # plot THD against trim code
    print("plots: doc/thd_vs_code.png", file=sys.stderr)
    fig, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner, results in sweeps.items():
        axis.plot(range(16), [results[code, 10] for code in range(16)],
                  marker="o", markersize=3, label=corner)
    axis.axhline(-48, color="black", linewidth=0.8, linestyle="--", label="limit")
    axis.set_xlabel("trim code")
    axis.set_ylabel("THD at 10 MHz on samp (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, ncol=3)
    fig.tight_layout()
    fig.savefig("doc/thd_vs_code.png")

    # plot THD against frequency at each corner's best code
    print("plots: doc/thd_vs_frequency.png", file=sys.stderr)
    fig, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner, results in sweeps.items():
        code = results["best"]
        axis.plot(FREQUENCIES, [results[code, freq] for freq in FREQUENCIES],
                  marker="o", markersize=3, label=f"{corner}, code {code}")
    axis.set_xscale("log")
    axis.xaxis.set_minor_locator(matplotlib.ticker.NullLocator())
    axis.set_xticks(FREQUENCIES, [str(freq) for freq in FREQUENCIES])
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("THD on samp at the best code (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig("doc/thd_vs_frequency.png")

    # plot the response on samp at code 8
    print("plots: doc/ac_response.png", file=sys.stderr)
    fig, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner in CORNERS:
        frequencies, levels = response(corner)
        axis.plot([frequency / 1e6 for frequency in frequencies],
                  [level - levels[0] for level in levels], label=corner)
    axis.axhline(-3, color="black", linewidth=0.8, linestyle="--", label="-3 dB")
    axis.set_xscale("log")
    axis.set_xlim(1, 10e3)
    axis.set_ylim(-30, 3)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain on samp against 1 kHz (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig("doc/ac_response.png")

    # plot THD window by window after en rises
    print("plots: doc/wakeup.png", file=sys.stderr)
    fig, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner in CORNERS:
        times, offsets = wake(corner)
        axis.step(times, offsets, where="pre", label=corner)
    axis.axhspan(-1, 1, color="green", alpha=0.15, label="within 1 dB")
    axis.axvline(5, color="gray", linewidth=0.8, linestyle=":", label="reference arrives")
    axis.axvline(10, color="black", linewidth=0.8, linestyle="--", label="limit")
    axis.set_ylim(-5, 30)
    axis.set_xlabel("end of the 8-period window after en rises (us)")
    axis.set_ylabel("THD on samp against settled (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig("doc/wakeup.png")

    # print the recorded sweeps for the datasheet
    print("| Code | " + " | ".join(CORNERS) + " |")
    print("|---" * (len(CORNERS) + 1) + "|")
    for code in range(16):
        print(f"| {code} | " + " | ".join(f"{sweeps[corner][code, 10]:.1f}" for corner in CORNERS) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
