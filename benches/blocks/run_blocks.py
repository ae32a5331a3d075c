#!/usr/bin/env python3
"""Trim DAC and bias block checks over the sign-off corners."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# name: process, supply, temperature, p at the crest, resistor and capacitor corner
CORNERS = {
    "tt": ("tt", 1.8, 27, 1.28, "nom"),
    "ss_cold": ("ss", 1.7, -20, 1.39, "high"),
    "ss_hot": ("ss", 1.7, 85, 1.28, "high"),
    "ff_hot": ("ff", 1.9, 85, 1.16, "low"),
}
P_HALF_SWING = 0.17

DAC_FIGURES = [
    "lsb_crest_ua", "lsb_trough_ua", "full_scale_crest_ua", "full_scale_trough_ua",
    "zero_code_ua", "min_step_crest_ua", "min_step_trough_ua", "inl_crest_lsb",
    "dnl_crest_lsb", "dnl_trough_lsb", "crest_trough_shift_pct", "supply_mean_ua",
    "supply_spread_crest_ua", "supply_spread_trough_ua", "source0_margin",
    "source1_margin", "source2_margin", "source3_margin", "min_source_margin",
    "source_vdsat", "steer0_drop_mv", "steer1_drop_mv", "steer2_drop_mv",
    "steer3_drop_mv", "steer3_vdsat", "dump3_drain_v", "dumped_source_margin",
]
BIAS_FIGURES = [
    "vbn_v", "vbp_v", "vbp_gate_drive_v", "sink_ua", "source_ua", "sink_error_pct",
    "source_error_pct", "bias_supply_ua", "bias_pin_ua", "filter_drop_vbn_uv",
    "filter_drop_vbp_uv", "sink_vdsat", "sink_margin", "source_vdsat", "source_margin",
    "vbn_corner_hz", "vbp_corner_hz", "sink_noise_na", "source_noise_na",
    "source_at_crest_ua", "sink_at_0v65_ua", "crest_source_margin",
    "source_at_trough_ua", "sink_at_0v30_ua", "trough_sink_margin",
]
LOG_ERRORS = re.compile(
    r"error|fatal|singular|timestep too small|no convergence|could not find|"
    r"not available|no such vector|failed", re.IGNORECASE)


class CheckError(Exception):
    pass


def rescap_library(process, level, folder):
    """Write the kit's process section with another resistor and capacitor corner."""
    text = (KIT / "sky130.lib.spice").read_text()
    match = re.search(rf"^\.lib {process}\n(.*?)^\.endl {process}$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise CheckError(f"no section {process} in the kit library")
    section = match.group(1)
    swaps = [("parameters_res_nom", f"parameters_res_{level}"),
             ("parameters_cap_nom", f"parameters_cap_{level}"),
             ("res_typical__cap_typical", f"res_{level}__cap_{level}")]
    for old, new in swaps:
        if old not in section:
            raise CheckError(f"section {process} has no {old}")
        section = section.replace(old, new)
    section = re.sub(r"^\.include (\S+)", lambda m: f".include {KIT / m.group(1)}",
                     section, flags=re.MULTILINE)
    path = folder / "corner.lib"
    path.write_text(f"* {process} with resistors and capacitors {level}\n"
                    f".lib corner\n{section}.endl corner\n")
    return path


def corner_deck(deck, corner, folder, rescap, seed):
    process, vdd, temp, p_crest, level = CORNERS[corner]
    if seed:
        library = f"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {process}_mm"
    elif rescap and level != "nom":
        library = f"{rescap_library(process, level, folder)} corner"
    else:
        library = f"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {process}"
    text = (HERE / deck).read_text()
    edits = [
        (r"^\.lib \$PDK_ROOT/\S+/sky130\.lib\.spice tt$", f".lib {library}"),
        (r"^\.temp 27$", f".temp {temp}"),
        (r"^\.param vdd=1\.8 p_crest=1\.28$", f".param vdd={vdd} p_crest={p_crest}"),
        (r"^\.param vdd=1\.8 p_quiescent=1\.11$",
         f".param vdd={vdd} p_quiescent={p_crest - P_HALF_SWING:.3f}"),
        (r"^\.include \.\./\.\./(\S+)$", lambda m: f".include {ROOT / m.group(1)}"),
    ]
    applied = 0
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        applied += count
    # expect the .lib, .temp, one corner .param line and one .include
    if applied != 4:
        raise CheckError(f"{deck}: {applied} corner edits applied, expected 4")
    # seed the netlist itself, because set rndseed in .spiceinit does not fix agauss
    if seed:
        text = re.sub(r"^(\.lib .*)$", rf"\1\n.options seed={seed}", text, count=1, flags=re.MULTILINE)
    return text


def run_deck(deck, corner, work, rescap, seed):
    label = f"{corner}_seed{seed}" if seed else corner
    folder = work / f"{Path(deck).stem}_{label}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(corner_deck(deck, corner, folder, rescap, seed))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return folder, result.returncode, log


def parse_figures(log, names, where):
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise CheckError(f"{where}: figures missing: {', '.join(missing)}")
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise CheckError(f"{where}: figures not finite: {', '.join(bad)}")
    return figures


def check_log(log, returncode, where):
    if returncode != 0:
        raise CheckError(f"{where}: ngspice exit code {returncode}")
    for line in log.splitlines():
        # skip figure lines, whose names may hold "error"
        if re.match(r"^\s*\w+\s*=\s*\S+\s*$", line):
            continue
        if LOG_ERRORS.search(line):
            raise CheckError(f"{where}: {line.strip()}")
    if re.search(r"\bnan\b", log, re.IGNORECASE):
        raise CheckError(f"{where}: NaN in the log")


def noise_contributors(path):
    """Group the integrated noise of each generator by device instance."""
    total = None
    devices = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(onoise_total\S*)\s*=\s*(\S+)$", line.strip())
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if not math.isfinite(value):
            raise CheckError(f"{path.name}: {name} is not finite")
        if name == "onoise_total":
            total = value
            continue
        mos = re.match(r"^onoise_total\.m\.(\S+)\.msky130_fd_pr__\w+$", name)
        resistor = re.match(r"^onoise_total_r\.(\S+)\.x0\.r(body|head)$", name)
        if mos:
            device = mos.group(1)
        elif resistor:
            device = resistor.group(1)
        else:
            continue
        devices[device] = devices.get(device, 0.0) + value * value
    if total is None or not devices:
        raise CheckError(f"{path.name}: no integrated noise found")
    summed = math.sqrt(sum(devices.values()))
    if abs(summed - total) > 0.02 * total:
        raise CheckError(f"{path.name}: devices sum to {summed:.3e}, total {total:.3e}")
    return total, devices


def group_name(device):
    # fold repeated instances (xsink12, xbias.xrn7) into one row
    return re.sub(r"\d+$", "*", device)


def grouped(devices):
    groups = {}
    for device, power in devices.items():
        key = group_name(device)
        count, total = groups.get(key, (0, 0.0))
        groups[key] = (count + 1, total + power)
    return sorted(groups.items(), key=lambda item: -item[1][1])


def judge_dac(figures):
    failures = []
    if figures["min_step_crest_ua"] <= 0 or figures["min_step_trough_ua"] <= 0:
        failures.append("not monotonic")
    if abs(figures["lsb_crest_ua"] - 8) > 0.8:
        failures.append(f"LSB {figures['lsb_crest_ua']:.2f} uA at the crest")
    if abs(figures["full_scale_crest_ua"] - 120) > 12:
        failures.append(f"full scale {figures['full_scale_crest_ua']:.1f} uA")
    if figures["supply_spread_crest_ua"] > figures["lsb_crest_ua"]:
        failures.append("supply current moves by more than 1 LSB over the codes")
    if figures["min_source_margin"] < 0.1:
        failures.append(f"source margin {figures['min_source_margin']:.3f} V at the crest")
    return failures


def judge_bias(figures, sink_devices, source_devices):
    failures = []
    if figures["sink_error_pct"] > 10:
        failures.append(f"M_N2 replica off by {figures['sink_error_pct']:.1f} %")
    if figures["source_error_pct"] > 10:
        failures.append(f"M_P2 replica off by {figures['source_error_pct']:.1f} %")
    for name in ("source_at_crest_ua", "source_at_trough_ua"):
        if abs(figures[name] - 200) > 20:
            failures.append(f"{name} {figures[name]:.1f}")
    for name in ("sink_at_0v30_ua", "sink_at_0v65_ua"):
        if abs(figures[name] - 500) > 50:
            failures.append(f"{name} {figures[name]:.1f}")
    if figures["bias_pin_ua"] > 30:
        failures.append(f"bias draws {figures['bias_pin_ua']:.1f} uA besides iref")
    for name in ("vbn_corner_hz", "vbp_corner_hz"):
        if figures[name] >= 20e3:
            failures.append(f"{name} {figures[name]:.0f}")
    for label, devices, prefix in (("vbn", sink_devices, "xbias.xrn"),
                                   ("vbp", source_devices, "xbias.xrp")):
        power = sum(p for d, p in devices.items() if d.startswith(prefix))
        if power <= 0:
            failures.append(f"the {label} filter resistor makes no noise")
    return failures


def show_noise(title, total, devices, count=6):
    print(f"    {title}: {total * 1e9:.1f} nA rms, 1 kHz to 20 MHz")
    for key, (instances, power) in grouped(devices)[:count]:
        share = 100 * power / (total * total)
        label = key if instances == 1 else f"{key} ({instances} instances)"
        print(f"      {label:36s} {math.sqrt(power) * 1e9:7.1f} nA  {share:5.1f} % of power")


def report_dac(corner, figures):
    f = figures
    print(f"  dac_check {corner}")
    print(f"    LSB {f['lsb_crest_ua']:.3f} uA at the crest, {f['lsb_trough_ua']:.3f} uA at the trough")
    print(f"    full scale {f['full_scale_crest_ua']:.2f} / {f['full_scale_trough_ua']:.2f} uA, "
          f"code 0 leaves {f['zero_code_ua']:.2e} uA in p")
    print(f"    smallest step {f['min_step_crest_ua']:.3f} / {f['min_step_trough_ua']:.3f} uA, "
          f"INL {f['inl_crest_lsb']:.4f} LSB, DNL {f['dnl_crest_lsb']:.4f} / {f['dnl_trough_lsb']:.4f} LSB")
    print(f"    supply {f['supply_mean_ua']:.2f} uA, spread over codes {f['supply_spread_crest_ua']:.2f} uA "
          f"(crest), {f['supply_spread_trough_ua']:.2f} uA (trough)")
    print(f"    source margin at the crest {f['source0_margin']:.3f} {f['source1_margin']:.3f} "
          f"{f['source2_margin']:.3f} {f['source3_margin']:.3f} V (V_Dsat {f['source_vdsat']:.3f} V)")
    print(f"    steer switch drop {f['steer0_drop_mv']:.1f} {f['steer1_drop_mv']:.1f} "
          f"{f['steer2_drop_mv']:.1f} {f['steer3_drop_mv']:.1f} mV (triode, V_Dsat {f['steer3_vdsat']:.3f} V)")
    print(f"    dumped group drain {f['dump3_drain_v']:.3f} V, source margin {f['dumped_source_margin']:.3f} V")


def report_bias(corner, figures, sink, source):
    f = figures
    print(f"  bias_check {corner}")
    print(f"    vbn {f['vbn_v']:.4f} V, vbp {f['vbp_v']:.4f} V (V_SG {f['vbp_gate_drive_v']:.4f} V)")
    print(f"    M_N2 replica {f['sink_ua']:.1f} uA at 0.49 V ({f['sink_error_pct']:.2f} %), "
          f"{f['sink_at_0v30_ua']:.1f} at 0.30 V, {f['sink_at_0v65_ua']:.1f} at 0.65 V")
    print(f"    M_P2 replica {f['source_ua']:.1f} uA at p quiescent ({f['source_error_pct']:.2f} %), "
          f"{f['source_at_crest_ua']:.1f} at the crest, {f['source_at_trough_ua']:.1f} at the trough")
    print(f"    margins: sink {f['sink_margin']:.3f} V quiescent, {f['trough_sink_margin']:.3f} V at 0.30 V "
          f"(V_Dsat {f['sink_vdsat']:.3f}), source {f['source_margin']:.3f} V quiescent, "
          f"{f['crest_source_margin']:.3f} V at the crest (V_Dsat {f['source_vdsat']:.3f})")
    print(f"    bias supply {f['bias_supply_ua']:.2f} uA with iref, {f['bias_pin_ua']:.2f} uA besides iref")
    print(f"    filter corners vbn {f['vbn_corner_hz']:.0f} Hz, vbp {f['vbp_corner_hz']:.0f} Hz")
    show_noise("M_N2 replica current noise", *sink)
    show_noise("M_P2 replica current noise", *source)


def check(deck, corner, work, rescap, seed):
    where = f"{deck} at {corner}" + (f" mismatch seed {seed}" if seed else "")
    folder, returncode, log = run_deck(deck, corner, work, rescap, seed)
    check_log(log, returncode, where)
    if deck == "dac_check.sp":
        figures = parse_figures(log, DAC_FIGURES, where)
        return figures, None, None, judge_dac(figures)
    figures = parse_figures(log, BIAS_FIGURES, where)
    sink = noise_contributors(folder / "sink_noise.txt")
    source = noise_contributors(folder / "source_noise.txt")
    for label, (total, _), printed in (("sink", sink, "sink_noise_na"),
                                       ("source", source, "source_noise_na")):
        if abs(total * 1e9 - figures[printed]) > 1e-3 * figures[printed]:
            raise CheckError(f"{where}: {label} noise file does not match the log")
    return figures, sink, source, judge_bias(figures, sink[1], source[1])


def report_sample(deck, seed, figures):
    f = figures
    if deck == "dac_check.sp":
        print(f"  dac_check tt mismatch seed {seed}: LSB {f['lsb_crest_ua']:.3f} uA, smallest step "
              f"{f['min_step_crest_ua']:.3f} uA, DNL {f['dnl_crest_lsb']:.3f} LSB, "
              f"INL {f['inl_crest_lsb']:.3f} LSB")
    else:
        print(f"  bias_check tt mismatch seed {seed}: M_N2 replica {f['sink_ua']:.1f} uA, "
              f"M_P2 replica {f['source_ua']:.1f} uA, noise {f['sink_noise_na']:.1f} / "
              f"{f['source_noise_na']:.1f} nA")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS),
                        help="run one corner (repeat for more); default all four")
    parser.add_argument("--deck", action="append", choices=["dac_check.sp", "bias_check.sp"])
    parser.add_argument("--rescap", action="store_true",
                        help="use the corners' resistor and capacitor corners as well")
    parser.add_argument("--mismatch", type=int, default=0, metavar="N",
                        help="also run tt with mismatch, seeds 1 to N")
    parser.add_argument("--work", type=Path, help="run folder (default: a new one under /tmp)")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    args = parser.parse_args()

    corners = args.corner or list(CORNERS)
    decks = args.deck or ["dac_check.sp", "bias_check.sp"]
    work = args.work or Path(tempfile.mkdtemp(prefix="scoria_blocks_", dir="/tmp"))
    work.mkdir(parents=True, exist_ok=True)
    print(f"run folder {work}", flush=True)

    # list the runs, mismatch samples last
    jobs = [(deck, corner, 0) for corner in corners for deck in decks]
    jobs += [(deck, "tt", seed) for seed in range(1, args.mismatch + 1) for deck in decks]
    results = {}
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(check, deck, corner, work, args.rescap, seed): (deck, corner, seed)
                   for deck, corner, seed in jobs}
        for future in concurrent.futures.as_completed(futures):
            deck, corner, seed = futures[future]
            label = f"{corner} seed {seed}" if seed else corner
            try:
                results[(deck, corner, seed)] = future.result()
                print(f"finished {deck} at {label}", flush=True)
            except (CheckError, subprocess.TimeoutExpired, OSError) as error:
                failed += 1
                print(f"FAIL {deck} at {label}: {error}", flush=True)

    # report in a fixed order
    for deck, corner, seed in jobs:
        if (deck, corner, seed) not in results:
            continue
        figures, sink, source, failures = results[(deck, corner, seed)]
        if seed:
            report_sample(deck, seed, figures)
        elif deck == "dac_check.sp":
            report_dac(corner, figures)
        else:
            report_bias(corner, figures, sink, source)
        for failure in failures:
            print(f"    FAIL {failure}")
        failed += bool(failures)

    print("all block checks passed" if failed == 0 else f"{failed} block checks failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
