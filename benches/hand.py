"""Hand analysis bench of scoria-buffer."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scoria.bench import (BenchError, corner_label, existing, include_lines,  # noqa: E402
                          inner_net, run_ngspice, setting, signoff_includes, workers)
from scoria.hand import (BodyFit, HandError, cascade_terms, fit_body,  # noqa: E402
                         predict_optimum, read_columns, read_values, zero_crossing)
from scoria.post import print_figures  # noqa: E402
from scoria.thd import harmonics, read_wrdata  # noqa: E402

ROOT = Path.cwd()
NOMINAL_CODE = 8
NOMINAL_INPUT = 0.25
WORKERS = 2

# input common mode sweep, wider than the trim reaches
SWEEP_SPAN = 0.2
SWEEP_STEP = 0.02
TONE_FREQ = 1e6
TONE_AMPLITUDE = 0.2
POINTS_PER_PERIOD = 256
SETTLING_PERIODS = 2
PERIODS = 4

# device sweeps, gate level in V
PMOS_GATE_SWEEP = (-0.5, 1.15, 0.01)
NMOS_GATE_SWEEP = (0.55, 1.75, 0.01)

# Each body fit covers the V_SB that its follower sees in the common mode
# sweep, crest and trough included, with this much to spare on either side.
FIT_MARGIN = 0.05

@dataclass(frozen=True)
class Device:
    role: str
    circuit: str
    model: str
    polarity: str
    nodes: dict[str, str]


# The bench nodes replace the subcircuit's own, so a change of topology (a
# well or bulk that moves off its rail) stops the bench instead of being fitted.
DEVICES = {
    "p": Device("M_P1", "scoria_psf.spice", "sky130_fd_pr__pfet_01v8_lvt", "p",
                {"vss": "0", "in": "gate", "p": "source", "vdd": "vdd"}),
    "n": Device("M_N1", "scoria_nsf.spice", "sky130_fd_pr__nfet_01v8_lvt", "n",
                {"vdd": "vdd", "p": "gate", "out": "source", "vss": "0"}),
}


@dataclass(frozen=True)
class Point:
    input_level: float
    out_level: float
    p_level: float
    hd2_in_phase: float
    hd2_quadrature: float
    thd_db: float


def log(message: str) -> None:
    print(f"hand: {message}", file=sys.stderr, flush=True)


def instance(device: Device, prefix: str, nodes: dict[str, str]) -> str:
    """The follower's instance line from its circuit file, on the bench's nodes."""
    path = existing(ROOT / "circuits" / device.circuit, "circuit")

    # join continuation lines, drop comments
    statements = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            statements.append(line.split(";")[0])

    lines = [statement.split() for statement in statements
             if statement.split()[5:6] == [device.model]]
    if len(lines) != 1:
        raise BenchError(f"{path}: {len(lines)} instances of {device.model}, "
                         f"exactly one expected for {device.role}")
    name, *terminals = lines[0][:5]
    unknown = [node for node in terminals if node not in device.nodes]
    if unknown:
        raise BenchError(f"{path}: {device.role} sits on {' '.join(terminals)}, "
                         f"the bench knows no node {' '.join(unknown)}")
    bench_nodes = " ".join(nodes.get(device.nodes[node], device.nodes[node])
                           for node in terminals)
    return f"{prefix}_{name} {bench_nodes} {' '.join(lines[0][5:])}"


def buffer_deck(level: float, includes: list[Path], tone: bool) -> str:
    p_net = inner_net(includes[1], "xcore.p")
    source = (f"vsrc src 0 dc {level:.6f} sin({level:.6f} {TONE_AMPLITUDE} {TONE_FREQ:.9g})"
              if tone else f"vsrc src 0 dc {level:.6f}")
    step = 1.0 / (POINTS_PER_PERIOD * TONE_FREQ)
    start = SETTLING_PERIODS / TONE_FREQ
    stop = (SETTLING_PERIODS + PERIODS) / TONE_FREQ
    transient = f"""tran {step:.9e} {stop:.9e} {start:.9e} {step:.9e}
linearize v(out) v(in)
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(out) v(in)""" if tone else ""
    return f"""* scoria-buffer hand analysis, input at {level:.3f} V, code {NOMINAL_CODE}
{include_lines(includes)}
.param code={NOMINAL_CODE}

* input and buffer
{source}
xdut in out iref trim3 trim2 trim1 trim0 en vdd 0 scoria_buffer

.options method=gear reltol=1e-4
.save v(out) v(in) v({p_net}) v(vdd)

.control
set num_threads=1
op
let in_level = v(in)
let p_level = v({p_net})
let out_level = v(out)
let vdd_level = v(vdd)
print in_level p_level out_level vdd_level > op.txt
{transient}
quit
.endc

.end
"""


def device_deck(device: Device, operating: dict[str, float], header: Path) -> str:
    gate_level, source_level = ((operating["in_level"], operating["p_level"])
                                if device.polarity == "p" else
                                (operating["p_level"], operating["out_level"]))
    sweep = PMOS_GATE_SWEEP if device.polarity == "p" else NMOS_GATE_SWEEP
    feed = ("isource vdd source dc 100u" if device.polarity == "p"
            else "isource source 0 dc 100u")
    vsb = "v(vdd) - v(source)" if device.polarity == "p" else "v(source)"
    level = "v(source) - v(gate)" if device.polarity == "p" else "v(gate) - v(source)"
    return f"""* scoria-buffer hand analysis, {device.role} body sweep
.include "{header}"
vdd vdd 0 {{vdd}}

* {device.role} at the buffer's nominal operating point
vgate_op gate_op 0 dc {gate_level:.9g}
vsource_op source_op 0 dc {source_level:.9g}
{instance(device, "xop", {"gate": "gate_op", "source": "source_op"})}

* {device.role} as a follower on an ideal current source
vgate gate 0 dc {gate_level:.9g}
{feed}
{instance(device, "xfollower", {})}

.control
set num_threads=1

* read the nominal current
op
let current = abs(i(vsource_op))
print current > current.txt

* sweep the follower at that current
alter isource dc = $&current
dc vgate {sweep[0]} {sweep[1]} {sweep[2]}
let vsb = {vsb}
let level = {level}
set wr_singlescale
set wr_vecnames
wrdata sweep.txt vsb level
quit
.endc

.end
"""


def sweep_point(level: float, folder: Path, includes: list[Path]) -> Point:
    seconds = run_ngspice(folder, buffer_deck(level, includes, tone=True),
                  f"buffer at {level:.3f} V")
    operating = read_values(folder / "op.txt", ["in_level", "p_level", "out_level"])
    waveform = folder / "tran.txt"
    time_points, columns = read_wrdata(waveform, ["v(out)"])
    out = harmonics(time_points, columns["v(out)"], TONE_FREQ, PERIODS, source=waveform)
    point = Point(level, operating["out_level"], operating["p_level"], out.hd2_in_phase,
                  out.hd2_quadrature, out.thd_db)
    log(f"input {level:.3f} V: out {point.out_level:.4f} V, HD2 {point.hd2_in_phase:+.3e} "
        f"in phase, {point.hd2_quadrature:+.3e} quadrature, THD {point.thd_db:.2f} dB "
        f"({seconds:.1f} s)")
    return point


def device_sweep(device: Device, operating: dict[str, float], header: Path,
                 folder: Path) -> tuple[float, dict[str, np.ndarray]]:
    seconds = run_ngspice(folder, device_deck(device, operating, header), f"{device.role} sweep")
    current = read_values(folder / "current.txt", ["current"])["current"]
    if not 10e-6 < current < 2e-3:
        raise BenchError(f"{device.role} carries {current * 1e6:.1f} uA at the nominal "
                         "point, not a follower's current")
    columns = read_columns(folder / "sweep.txt", ["vsb", "level"])
    log(f"{device.role} swept at {current * 1e6:.1f} uA ({seconds:.1f} s)")
    return current, columns


def fit_window(device: Device, curve: dict[str, np.ndarray], low: float,
               high: float) -> BodyFit:
    vsb, level = curve["vsb"], curve["level"]
    inside = (vsb >= low - FIT_MARGIN) & (vsb <= high + FIT_MARGIN)
    if vsb.min() > low - FIT_MARGIN or vsb.max() < high + FIT_MARGIN:
        raise BenchError(f"{device.role} sweep covers V_SB {vsb.min():.3f} to "
                         f"{vsb.max():.3f} V, the fit needs {low - FIT_MARGIN:.3f} to "
                         f"{high + FIT_MARGIN:.3f} V")
    fit = fit_body(vsb[inside], level[inside], source=f"{device.role} sweep")
    log(f"{device.role}: gamma {fit.gamma:.4f} V^0.5, 2phiF {fit.phi2f:.4f} V, "
        f"offset {fit.offset:.4f} V over V_SB {low - FIT_MARGIN:.3f} to "
        f"{high + FIT_MARGIN:.3f} V, rms error {fit.rms_error * 1e3:.2f} mV")
    return fit


def main() -> int:
    began = time.monotonic()
    try:
        # gather the corner
        work = Path(setting("SIGNOFF_DIR")).resolve()
        includes = signoff_includes(ROOT)
        header = includes[0]
        log(corner_label())

        # read the nominal operating point
        nominal_folder = work / "nominal"
        run_ngspice(nominal_folder, buffer_deck(NOMINAL_INPUT, includes, tone=False),
            "nominal operating point")
        nominal = read_values(nominal_folder / "op.txt",
                              ["in_level", "p_level", "out_level", "vdd_level"])
        vdd = nominal["vdd_level"]
        log(f"nominal point: in {nominal['in_level']:.4f} V, p {nominal['p_level']:.4f} V, "
            f"out {nominal['out_level']:.4f} V, vdd {vdd:.4f} V")

        # sweep both devices and the buffer, WORKERS runs at a time unless set otherwise
        count = round(2 * SWEEP_SPAN / SWEEP_STEP)
        levels = NOMINAL_INPUT + SWEEP_STEP * (np.arange(count + 1) - count // 2)
        with ThreadPoolExecutor(max_workers=workers(WORKERS)) as pool:
            devices = {key: pool.submit(device_sweep, device, nominal, header,
                                        work / f"device_{key}")
                       for key, device in DEVICES.items()}
            points = [pool.submit(sweep_point, float(level),
                                  work / f"input_{round(level * 1e3):03d}mv", includes)
                      for level in levels]
            try:
                sweeps = {key: future.result() for key, future in devices.items()}
                points = [future.result() for future in points]
            except BaseException:
                for future in [*devices.values(), *points]:
                    future.cancel()
                raise

        # fit each follower over the V_SB of the sweep, crest and trough included
        out_levels = np.array([point.out_level for point in points])
        p_levels = np.array([point.p_level for point in points])
        out_swing = TONE_AMPLITUDE * (out_levels[-1] - out_levels[0]) / (levels[-1] - levels[0])
        p_swing = TONE_AMPLITUDE * (p_levels[-1] - p_levels[0]) / (levels[-1] - levels[0])
        pmos = fit_window(DEVICES["p"], sweeps["p"][1], vdd - p_levels.max() - p_swing,
                          vdd - p_levels.min() + p_swing)
        nmos = fit_window(DEVICES["n"], sweeps["n"][1], out_levels.min() - out_swing,
                          out_levels.max() + out_swing)

        # predict the optimum
        predicted = predict_optimum(pmos, nmos, vdd, out_levels.min(), out_levels.max())
        terms = cascade_terms(pmos, nmos, nominal["out_level"], vdd)
        log(f"predicted optimum: out at {predicted:.4f} V, body ratio at the nominal point "
            f"{terms.body_ratio:.3f}")

        # Take the simulated optimum at the zero crossing of the in-phase HD2 on out
        # at 1 MHz. That is the static cancellation that the hand analysis predicts,
        # and at 1 MHz the quadrature part is small.
        in_phase = np.array([point.hd2_in_phase for point in points])
        quadrature = np.array([point.hd2_quadrature for point in points])
        crossing = zero_crossing(levels, in_phase, source="in-phase HD2 against input")
        simulated = float(np.interp(crossing, levels, out_levels))
        quadrature_at = float(np.interp(crossing, levels, quadrature))
        in_phase_at = float(np.interp(crossing, levels, in_phase))
        thd_best = min(points, key=lambda point: point.thd_db)
        log(f"simulated optimum: in-phase HD2 crosses zero at input {crossing:.4f} V, "
            f"out at {simulated:.4f} V")
        log(f"least THD of the grid: {thd_best.thd_db:.2f} dB at out "
            f"{thd_best.out_level:.4f} V (for comparison only)")
    except (BenchError, HandError, ValueError, OSError) as error:
        log(str(error))
        return 1

    # report
    figures = {
        "optimum_error_mv": 1e3 * abs(predicted - simulated),
        "predicted_optimum_v": predicted,
        "simulated_optimum_v": simulated,
        "simulated_optimum_input_v": crossing,
        "gamma_p": pmos.gamma,
        "phi2f_p": pmos.phi2f,
        "gamma_n": nmos.gamma,
        "phi2f_n": nmos.phi2f,
        "body_ratio": terms.body_ratio,
        "current_p_ua": 1e6 * sweeps["p"][0],
        "current_n_ua": 1e6 * sweeps["n"][0],
        "nominal_out_v": nominal["out_level"],
        "hd2_in_phase_at_optimum": in_phase_at,
        "hd2_quadrature_at_optimum": quadrature_at,
    }
    log("simulated optimum taken at the zero crossing of the in-phase HD2 on out, "
        f"{TONE_FREQ / 1e6:g} MHz tone")
    status = print_figures(figures, "hand")
    log(f"done in {time.monotonic() - began:.1f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
