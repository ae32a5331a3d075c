"""ngspice runs of the command benches."""

from __future__ import annotations

import os
import re
import subprocess
import time
from pathlib import Path

# ngspice reports some failures in its log alone and still exits with 0.
FAILURE = re.compile(r"error|abort|timestep too small|singular matrix|could not find"
                     r"|unknown (subckt|model|device)|no such|cannot open|can't open"
                     r"|not converge|\bnan\b", re.IGNORECASE)


class BenchError(Exception):
    pass


def setting(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def workers(default: int) -> int:
    """ngspice runs that a bench keeps side by side: SCORIA_BENCH_WORKERS if set, else default.

    On this machine a run's processor time grows once more than two runs share
    it (about 16% more with three and 28% with four), so the whole sign-off
    sets one worker a bench and two sign-off jobs (README, CI).
    """
    value = os.environ.get("SCORIA_BENCH_WORKERS")
    if value is None:
        return default
    if not value.isdigit() or int(value) < 1:
        raise BenchError(f"SCORIA_BENCH_WORKERS is '{value}', not a whole number of at least 1")
    return int(value)


def existing(path: Path, what: str) -> Path:
    if not path.is_file():
        raise BenchError(f"{what} {path} not found")
    return path.resolve()


def signoff_includes(root: Path) -> list[Path]:
    """Corner header, the buffer's netlist and the bench environment."""
    return [existing(Path(setting("SIGNOFF_HEADER")), "corner header"),
            existing(Path(setting("SIGNOFF_NETLIST")), "cell netlist"),
            existing(root / "benches" / "environment.inc", "bench environment")]


def buffer_view(netlist: Path) -> str:
    """'extracted' or 'schematic', from the comment that signoff puts above the buffer."""
    for line in netlist.read_text().splitlines():
        words = line.lstrip("* ").split(",")[0].split()
        if line.startswith("* ") and words == ["scoria_buffer"]:
            return "extracted" if "extracted" in line else "schematic"
    raise BenchError(f"{netlist}: no scoria_buffer")


def inner_net(netlist: Path, path: str) -> str:
    """Name of an inner net of the buffer instance xdut, such as xcore.p.

    The extracted macro is flat and names xcore/p as xcore_p.
    """
    if buffer_view(netlist) == "extracted":
        path = path.replace(".", "_")
    return f"xdut.{path}"


def corner_label() -> str:
    return (f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
            f"vdd {os.environ.get('SIGNOFF_VDD', '?')}, "
            f"temperature {os.environ.get('SIGNOFF_TEMP', '?')}, "
            f"seed {os.environ.get('SIGNOFF_SEED') or 'none'}")


def include_lines(includes: list[Path]) -> str:
    return "\n".join(f'.include "{path}"' for path in includes)


def run_ngspice(folder: Path, text: str, what: str) -> float:
    """Write a deck into its own folder, run ngspice on one thread, return the seconds taken."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()

    # The run keeps signoff's start-up file (SPICE_USERINIT_DIR, with the kit's
    # HSPICE compatibility mode), so a .spiceinit of its own must not shadow it.
    # The mismatch seed comes from the corner header's .option seed.
    (folder / ".spiceinit").unlink(missing_ok=True)
    (folder / "deck.sp").write_text(text)

    began = time.monotonic()
    with open(folder / "ngspice.log", "w") as output:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT,
                                env={**os.environ, "OMP_NUM_THREADS": "1"}).returncode
    complaints = [line.strip() for line in (folder / "ngspice.log").read_text().splitlines()
                  if FAILURE.search(line)]
    if status != 0 or complaints:
        detail = complaints[0] if complaints else f"exit status {status}"
        raise BenchError(f"{what} failed ({detail}), see {folder / 'ngspice.log'}")
    return time.monotonic() - began
