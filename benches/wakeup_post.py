"""Wake-up figures of the wakeup bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from scoria.post import print_figures  # noqa: E402
from scoria.thd import WaveformError, harmonics, read_wrdata  # noqa: E402
from scoria.wakeup import wakeup_time, window_thd  # noqa: E402

FREQ = 10e6
PERIODS = 8
EN_RISE = 0.2e-6
# the bypass gate in the settled run, as a share of vdd, above which a bypass is closed
HOLD_LIMIT = 0.1
# the bypass gate's column, as the schematic and the flat extracted macro name it
HOLD_COLUMNS = ("v(xdut.xstart.hold)", "v(xdut.xstart_hold)")


def read_run(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Time, samp and the bypass gate of one run."""
    time, columns = read_wrdata(path)
    names = [name for name in HOLD_COLUMNS if name in columns]
    if "v(samp)" not in columns or len(names) != 1:
        raise ValueError(f"{path}: expected v(samp) and one of {', '.join(HOLD_COLUMNS)}, "
                         f"found {' '.join(columns)}")
    return time, columns["v(samp)"], columns[names[0]]


def measure(folder: Path, vdd: float) -> dict[str, float]:
    # settled value, with every bypass open
    time, samp, hold = read_run(folder / "settled.txt")
    settled_hold = float(max(abs(hold)))
    if settled_hold > HOLD_LIMIT * vdd:
        raise ValueError(f"a bypass is closed in the settled run (bypass gate up to "
                         f"{settled_hold:.3f} V), so it gives no settled value")
    settled = harmonics(time, samp, FREQ, PERIODS, source=folder / "settled.txt")

    # THD window by window after en rises, and the time the bypasses open
    time, samp, hold = read_run(folder / "wake.txt")
    closed = np.flatnonzero(hold > vdd / 2)
    if len(closed) == 0 or closed[-1] == len(hold) - 1:
        raise ValueError("the bypasses do not open in the wake-up run")
    released = time[closed[-1] + 1] - EN_RISE
    windows = window_thd(time, samp, FREQ, PERIODS, EN_RISE,
                         source=folder / "wake.txt")
    for end, thd in windows:
        print(f"wakeup_post: window ending {(end - EN_RISE) * 1e6:5.2f} us after en: "
              f"THD {thd:7.2f} dB", file=sys.stderr)
    wakeup = wakeup_time(windows, settled.thd_db, EN_RISE)
    return {"wakeup_us": wakeup * 1e6, "release_us": released * 1e6,
            "settled_thd_db": settled.thd_db,
            "settled_hold_v": settled_hold,
            "last_window_thd_db": windows[-1][1]}


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("wakeup_post: SIGNOFF_DIR or SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    print(f"wakeup_post: measuring {folder}", file=sys.stderr)
    try:
        figures = measure(Path(folder), float(vdd))
    except (ValueError, WaveformError) as error:
        print(f"wakeup_post: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, "wakeup_post")


if __name__ == "__main__":
    sys.exit(main())
