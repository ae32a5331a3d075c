"""THD of the buffer against the plain NMOS follower."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scoria.post import run_post  # noqa: E402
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
    return run_post("compare_post", "compare.txt", measure)


if __name__ == "__main__":
    sys.exit(main())
