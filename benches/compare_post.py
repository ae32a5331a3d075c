"""THD of the buffer against the plain NMOS follower."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scoria.thd import harmonics, read_wrdata  # noqa: E402

FREQ = 10e6
PERIODS = 8

# The reference's amplitude comes from a small-signal gain, so the two
# fundamentals differ by the followers' compression. Beyond this the
# comparison is no longer at equal output level.
AMPLITUDE_TOLERANCE = 0.01


def measure(path: Path) -> dict[str, float]:
    nodes = ("v(samp)", "v(out)", "v(samp_ref)", "v(out_ref)")
    time, columns = read_wrdata(path, nodes)
    buffer, buffer_out, reference, reference_out = (
        harmonics(time, columns[node], FREQ, PERIODS, source=path) for node in nodes)

    mismatch = reference.fundamental / buffer.fundamental - 1
    if abs(mismatch) > AMPLITUDE_TOLERANCE:
        raise ValueError(f"output amplitudes differ by {mismatch * 100:.2f}% "
                         f"({buffer.fundamental:.5f} V and {reference.fundamental:.5f} V)")

    return {
        "improvement_db": reference.thd_db - buffer.thd_db,
        "thd_buffer_db": buffer.thd_db,
        "thd_reference_db": reference.thd_db,
        "thd_buffer_out_db": buffer_out.thd_db,
        "thd_reference_out_db": reference_out.thd_db,
        "hd2_buffer_db": buffer.hd_db(2),
        "hd2_reference_db": reference.hd_db(2),
        "amplitude_buffer_mv": buffer.fundamental * 1e3,
        "amplitude_reference_mv": reference.fundamental * 1e3,
    }


def main() -> int:
    # locate the waveform
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("compare_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = Path(folder) / "compare.txt"
    print(f"compare_post: measuring {path} at {FREQ:g} Hz over {PERIODS} periods",
          file=sys.stderr)

    # measure, and print nothing unless every figure is sound
    try:
        figures = measure(path)
    except (ValueError, ZeroDivisionError) as error:
        print(f"compare_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"compare_post: {name} is {value}", file=sys.stderr)
            return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name.endswith("_db") else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
