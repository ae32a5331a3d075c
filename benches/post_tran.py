"""THD figures of the tran bench."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scoria.post import run_post  # noqa: E402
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
        "hd2_in_phase": samp.hd2_in_phase,
        "hd2_quadrature": samp.hd2_quadrature,
        "gain": samp.fundamental / source.fundamental,
    }


def main() -> int:
    parser = argparse.ArgumentParser(description="THD figures of tran.txt in $SIGNOFF_DIR")
    parser.add_argument("--freq", type=float, default=10e6)
    parser.add_argument("--periods", type=int, default=8)
    args = parser.parse_args()
    return run_post("post_tran", "tran.txt",
                    lambda path: measure(path, args.freq, args.periods))


if __name__ == "__main__":
    sys.exit(main())
