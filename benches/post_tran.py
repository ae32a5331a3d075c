"""THD figures of the tran bench."""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scoria.thd import harmonics, read_wrdata  # noqa: E402


def measure(path: Path, freq: float, periods: int) -> dict[str, float]:
    time, columns = read_wrdata(path, ["v(samp)", "v(out)", "v(in)"])
    samp, out, source = (harmonics(time, columns[node], freq, periods, source=path)
                         for node in ("v(samp)", "v(out)", "v(in)"))
    return {
        "thd_db": samp.thd_db,
        "thd_out_db": out.thd_db,
        "hd2_db": samp.hd_db(2),
        "hd3_db": samp.hd_db(3),
        "gain": samp.fundamental / source.fundamental,
    }


def main() -> int:
    parser = argparse.ArgumentParser(description="THD figures of tran.txt in $SIGNOFF_DIR")
    parser.add_argument("--freq", type=float, default=10e6)
    parser.add_argument("--periods", type=int, default=8)
    args = parser.parse_args()

    # locate the waveform
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post_tran: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = Path(folder) / "tran.txt"
    print(f"post_tran: measuring {path} at {args.freq:g} Hz over {args.periods} periods",
          file=sys.stderr)

    # measure, and print nothing unless every figure is sound
    try:
        figures = measure(path, args.freq, args.periods)
    except (ValueError, ZeroDivisionError) as error:
        print(f"post_tran: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"post_tran: {name} is {value}", file=sys.stderr)
            return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name.endswith("_db") else f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
