"""Figure output of the post scripts."""

import math
import os
import sys
from collections.abc import Callable, Mapping
from pathlib import Path


def print_figures(figures: Mapping[str, float], program: str) -> int:
    """Print 'name = value' lines, or nothing and 1 when any figure is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{program}: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def run_post(program: str, filename: str,
             measure: Callable[[Path], Mapping[str, float]]) -> int:
    """Measure a file of the run folder that signoff names in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{program}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = Path(folder) / filename
    print(f"{program}: measuring {path}", file=sys.stderr)

    try:
        figures = measure(path)
    except (ValueError, ZeroDivisionError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, program)
