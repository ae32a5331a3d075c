"""OpenROAD flow of the trim search."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
CONFIG = ROOT / "logic" / "flow" / "config.mk"
DESIGN = "scoria_trim_search"
PLATFORM = "sky130hd"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORES = 2
STAGE_MINUTES = 30
VIOLATION = re.compile(r"^\s*violation type:", re.IGNORECASE | re.MULTILINE)


class FlowError(Exception):
    pass


def work_folder() -> Path:
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        return Path(signoff_dir).resolve() / "flow"
    return ROOT / "build" / "flow"


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow scripts")
    return Path(home)


def run_stage(stage: str, home: Path, work: Path) -> float:
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", stage]
    log = work / f"make_{stage}.log"
    began = time.monotonic()
    with open(log, "w") as output:
        try:
            status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=60 * STAGE_MINUTES).returncode
        except subprocess.TimeoutExpired:
            raise FlowError(f"{stage} took more than {STAGE_MINUTES} minutes, see {log}") from None
    if status != 0:
        raise FlowError(f"{stage} failed with status {status}, see {log}")
    return time.monotonic() - began


def read_metrics(path: Path) -> dict:
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise FlowError(f"{path} not found") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON ({error})") from None


def metric(metrics: dict, name: str, source: Path) -> float:
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source} has no number for {name}")
    return float(value)


def route_violations(report: Path, metrics: dict, source: Path) -> int:
    """Violations listed by the detailed router, checked against its own count."""
    if not report.is_file():
        raise FlowError(f"{report} not found")
    listed = len(VIOLATION.findall(report.read_text()))
    counted = metric(metrics, "detailedroute__route__drc_errors", source)
    if listed != counted:
        raise FlowError(f"{report} lists {listed} violations but {source} counts {counted:g}")
    return listed


def worst_setup_in_report(report: Path) -> float:
    try:
        text = report.read_text()
    except FileNotFoundError:
        raise FlowError(f"{report} not found") from None
    match = re.search(r"^worst slack max (\S+)\s*$", text, re.MULTILINE)
    try:
        return float(match.group(1))
    except (AttributeError, ValueError):
        raise FlowError(f"{report} has no worst setup slack") from None


def main() -> int:
    try:
        home = flow_home()
        if not CONFIG.is_file():
            raise FlowError(f"{CONFIG} not found")
        work = work_folder()

        # start from an empty folder
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        print(f"flow: {DESIGN} on {PLATFORM} in {work}", file=sys.stderr, flush=True)

        # run the stages
        total = 0.0
        for stage in STAGES:
            seconds = run_stage(stage, home, work)
            total += seconds
            print(f"flow: {stage} done ({seconds:.0f} s)", file=sys.stderr, flush=True)
        print(f"flow: all stages in {total / 60:.1f} min", file=sys.stderr, flush=True)

        # read the router's report and the final timing
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        route_json = logs / "5_2_route.json"
        final_json = logs / "6_report.json"
        route = read_metrics(route_json)
        final = read_metrics(final_json)
        violations = route_violations(reports / "5_route_drc.rpt", route, route_json)

        # The final report times both corners in one session, so its worst slack
        # is the worse of the two, and its text must agree with its metrics.
        setup = metric(final, "finish__timing__setup__ws", final_json)
        hold = metric(final, "finish__timing__hold__ws", final_json)
        written = worst_setup_in_report(reports / "6_finish.rpt")
        if abs(written - setup) > 0.006:
            raise FlowError(f"setup slack {written} in the report against {setup} in {final_json}")

        cells = metric(final, "finish__design__instance__count__stdcell", final_json)
        taps = metric(final, "finish__design__instance__count__class:tap_cell", final_json)
        core_area = metric(final, "finish__design__core__area", final_json)
        cell_area = metric(final, "finish__design__instance__area__stdcell", final_json)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4g}")
    print(f"hold_slack_ns = {hold:.4g}")
    print(f"route_violations = {violations}")
    print(f"cell_count = {cells - taps:.0f}")
    print(f"area_um2 = {core_area:.6g}")
    print(f"cell_area_um2 = {cell_area:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
