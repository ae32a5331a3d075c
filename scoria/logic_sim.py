"""Icarus runs of the logic testbenches."""

from __future__ import annotations

import re
import subprocess
from collections.abc import Sequence
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "logic" / "rtl" / "scoria_trim_search.sv"
RESET_TESTBENCH = ROOT / "logic" / "tb" / "scoria_trim_search_reset_tb.sv"
RESET_TOP = "scoria_trim_search_reset_tb"
TIMEOUT_SECONDS = 600


class LogicSimError(Exception):
    pass


def run_testbench(folder: Path, top: str, sources: Sequence[Path]) -> str:
    """Compile the sources with iverilog -g2012 into folder, run vvp there and return its output."""
    folder.mkdir(parents=True, exist_ok=True)
    for source in sources:
        if not Path(source).is_file():
            raise LogicSimError(f"{source} not found")
    compiled = folder / f"{top}.vvp"
    compiled.unlink(missing_ok=True)

    # compile
    command = ["iverilog", "-g2012", "-o", str(compiled), "-s", top,
               *(str(Path(source).resolve()) for source in sources)]
    try:
        status = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_SECONDS)
    except FileNotFoundError:
        raise LogicSimError("iverilog not found") from None
    except subprocess.TimeoutExpired:
        raise LogicSimError(f"iverilog took more than {TIMEOUT_SECONDS} s on {top}") from None
    (folder / f"{top}.compile.log").write_text(status.stdout + status.stderr)
    if status.returncode != 0 or not compiled.is_file():
        detail = (status.stderr or status.stdout).strip().splitlines()
        raise LogicSimError(f"iverilog failed on {top}: {detail[0] if detail else status.returncode}")

    # simulate
    try:
        status = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_SECONDS)
    except FileNotFoundError:
        raise LogicSimError("vvp not found") from None
    except subprocess.TimeoutExpired:
        raise LogicSimError(f"vvp took more than {TIMEOUT_SECONDS} s on {top}") from None
    (folder / f"{top}.log").write_text(status.stdout + status.stderr)
    if status.returncode != 0:
        raise LogicSimError(f"vvp failed on {top} with status {status.returncode}, "
                            f"see {folder / (top + '.log')}")
    return status.stdout


def count_figure(output: str, name: str) -> int:
    """The count printed exactly once as 'name = N'."""
    lines = [line for line in output.splitlines() if re.match(rf"\s*{re.escape(name)}\b", line)]
    if len(lines) != 1:
        raise LogicSimError(f"expected one line '{name} = N', found {len(lines)}")
    match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise LogicSimError(f"garbled line '{lines[0].strip()}'")
    return int(match.group(1))


def unknown_outputs(folder: Path, testbench: Path = RESET_TESTBENCH, rtl: Path = RTL,
                    top: str = RESET_TOP) -> int:
    """Outputs of the trim search still unknown after reset, from its Icarus reset test."""
    return count_figure(run_testbench(folder, top, [testbench, rtl]), "unknown_outputs")
