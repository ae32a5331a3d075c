"""Noise contributors of the noise bench."""

import math
import os
import re
import sys
from pathlib import Path

TOP = 10

# Always listed, whatever their rank, because the noise budget names them.
NAMED = ("rsrc", "mp1", "mp2", "mn1", "mn2")

# Levels of the hierarchy that add nothing to a device's short name.
TRANSPARENT = {"xdut", "xcore", "xpsf", "xnsf"}

# The vbp diode is drawn inside the core's PMOS array but is the bias's mirror
# input, so its elements count as one bias device in both views.
VBP_DIODE = "bias_vbp_diode"

# Blocks whose devices are also summed into one figure.
BLOCKS = ("bias", "trim", "start", "enable")

# nets of the en buffer's outputs, which only the power-down switches and the
# fast start use
ENABLE_NETS = {"en", "en_n", "en_buf"}

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")

# The extracted macro's devices are renumbered (X0, X1 and on), so each one is
# named here by its model and nets, as the schematic names it.
MACRO = "scoria_buffer"


class NoiseError(Exception):
    pass


def read_totals(path: Path) -> dict[str, float]:
    try:
        text = path.read_text()
    except OSError as error:
        raise NoiseError(f"{path} cannot be read ({error})") from None
    totals = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseError(f"{path} line {number} is not 'name = value': {line.strip()[:80]}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise NoiseError(f"{path} line {number} is not numeric: {line.strip()[:80]}") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{path} line {number} holds {value}")
        totals[match.group(1).lower()] = value
    if "onoise_total" not in totals:
        raise NoiseError(f"{path} holds no onoise_total")
    return totals


def device_path(name: str) -> list[str] | None:
    """Instance path of a per-device total, or None for a single generator or an input-referred total."""
    if not name.startswith("onoise_total") or name == "onoise_total":
        return None
    rest = name[len("onoise_total"):]

    # MOS in a kit cell: onoise_total.m.<path>.<element>[.<generator>]
    if rest.startswith("."):
        parts = rest[1:].split(".")
        kind, path = parts[0], parts[1:]
        if len(path) < 2 or not path[-1].startswith(kind):
            return None
        return path[:-1]

    # resistor: onoise_total_<element> or onoise_total_r.<path>.<element>, with _thermal and _1overf
    if rest.startswith("_"):
        element = rest[1:]
        if element.endswith(("_thermal", "_1overf")):
            return None
        parts = element.split(".")
        if len(parts) == 1:
            return parts
        path = parts[1:-1]

        # kit resistors nest their body and heads one level down, as x0
        if path and path[-1] == "x0":
            path = path[:-1]
        return path or parts[-1:]
    return None


def role(model: str, nets: list[str]) -> str | None:
    """Schematic name of one extracted device from its model and nets, None for no noise."""
    if model.startswith("res_"):
        return "bias_filter"
    if "fet" not in model:
        return None
    drain, gate, source, bulk = nets[:4]
    channel = {drain, source}

    # The fast start's devices each touch one of its own nets, flattened as
    # xstart_NAME, and the power-down switches and en buffer an en net.
    if any(net.startswith("xstart_") for net in (drain, gate, source)):
        return "start"
    if ENABLE_NETS & {drain, gate, source}:
        return "enable"
    if model == "pfet_01v8_lvt":
        return "mp1"
    if model == "nfet_01v8_lvt":
        return "mn1"
    if channel | {gate} == {"vdd"}:
        return "trim_dummy" if bulk == "vdd" else "dummy"
    if channel | {gate} == {"vss"}:
        return "bias_dummy"
    if model == "nfet_01v8" and gate == "vbn":
        return "mn2"
    if model == "nfet_01v8" and gate == "iref":
        for net, name in (("iref", "bias_diode"), ("vbp_diode", "bias_branch"),
                          ("vcas", "bias_cas_sink")):
            if net in channel:
                return name
    if gate == "vbp_diode":
        return VBP_DIODE
    if model == "pfet_01v8" and gate == "vcas":
        return "bias_cas_diode"
    if model == "pfet_01v8" and gate == "vbp":
        return "mp2" if "p" in channel else "trim_source"
    if gate.startswith("xtrim_steer_gate"):
        return "trim_steer"
    if gate.startswith("xtrim_dump_gate"):
        return "trim_dump"
    return "trim_drive"


def extracted_roles(path: Path) -> dict[str, str]:
    """Schematic name of each renumbered device of the extracted macro, empty for a schematic."""
    try:
        text = path.read_text()
    except OSError as error:
        raise NoiseError(f"{path} cannot be read ({error})") from None
    body = re.search(rf"^\.subckt {MACRO} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise NoiseError(f"{path} holds no subcircuit {MACRO}")
    roles = {}
    for line in body.group(0).splitlines():
        fields = line.lower().split()
        if not fields or not re.fullmatch(r"x\d+", fields[0]):
            continue
        models = [index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__")]
        if not models:
            raise NoiseError(f"{path}: no kit model in '{line.strip()[:80]}'")

        # the core's inner nets are flattened as xcore_NAME
        nets = [net.removeprefix("xcore_") for net in fields[1:models[0]]]
        name = role(fields[models[0]].removeprefix("sky130_fd_pr__"), nets)
        if name is not None:
            roles[fields[0]] = name
    return roles


def short_name(path: list[str], roles: dict[str, str] | None = None) -> str:
    if roles and path[:-1] == ["xdut"] and path[-1] in roles:
        return roles[path[-1]]
    if "xvbp_diode" in path[:-1]:
        return VBP_DIODE
    kept = [part for part in path if part not in TRANSPARENT] or path[-1:]
    words = [part[1:] if part.startswith("x") and len(part) > 1 else part for part in kept]

    # fold repeated elements of one device (xmp2_1 to xmp2_50) into that device
    words[-1] = re.sub(r"_\d+$", "", words[-1])
    return re.sub(r"[^a-z0-9_]", "_", "_".join(words))


def contributors(totals: dict[str, float],
                 roles: dict[str, str] | None = None) -> dict[str, float]:
    """Integrated noise of each device, in V rms, its generators summed in power."""
    power: dict[str, float] = {}
    for name, value in totals.items():
        path = device_path(name)
        if path is None:
            continue
        device = short_name(path, roles)
        power[device] = power.get(device, 0.0) + value ** 2
    return {device: math.sqrt(value) for device, value in power.items()}


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder)
    print(f"noise_post: reading {folder / 'noise_totals.txt'}", file=sys.stderr)

    try:
        # check the solver, because KLU silently breaks .noise
        log = folder / "run.log"
        try:
            if "Using SPARSE 1.3" not in log.read_text(errors="replace"):
                raise NoiseError(f"{log} does not show the Sparse 1.3 solver")
        except OSError as error:
            raise NoiseError(f"{log} cannot be read ({error})") from None

        # group generators by device
        totals = read_totals(folder / "noise_totals.txt")
        devices = contributors(totals, extracted_roles(folder / "cells.spice"))
        total = totals["onoise_total"]
        if not total > 0:
            raise NoiseError(f"onoise_total is {total}")

        # the devices must account for the whole output noise
        summed = math.sqrt(sum(value ** 2 for value in devices.values()))
        if abs(summed / total - 1) > 0.01:
            raise NoiseError(f"devices sum to {summed:.4g} V, onoise_total is {total:.4g} V")
        missing = [name for name in NAMED if name not in devices]
        if not any(name.startswith("bias_") for name in devices):
            missing.append("bias_*")
        if missing:
            raise NoiseError(f"no noise from {', '.join(missing)} "
                             f"(devices: {' '.join(sorted(devices))})")
    except NoiseError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1

    # pick the largest and the named ones
    ranked = sorted(devices, key=devices.get, reverse=True)
    shown = ranked[:TOP] + [name for name in ranked[TOP:] if name in NAMED]
    print(f"noise_post: {len(devices)} devices, {len(shown)} listed, "
          f"{summed * 1e6:.2f} uVrms in all", file=sys.stderr)

    for name in shown:
        print(f"noise_{name}_uvrms = {devices[name] * 1e6:.3f}")
    for block in BLOCKS:
        members = [value for name, value in devices.items() if name.startswith(block + "_")]
        if members:
            block_total = math.sqrt(sum(value ** 2 for value in members))
            print(f"noise_{block}_total_uvrms = {block_total * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
