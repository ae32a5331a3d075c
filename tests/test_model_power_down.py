"""Power-down of the Verilog-A model."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from scoria.thd import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 10e6
WAKE_TIME = 2e-6

# en falls at a whole number of tone periods and rises 6 us later
EN_FALL = 1e-6
EN_RISE = 7e-6
STOP = EN_RISE + 2 * WAKE_TIME
EDGE = 2e-9

# samp swings about 290 mVpp, so these bounds separate holding from following
HOLD_SETTLE = 0.2e-6
HOLD_BOUND = 5e-3
FOLLOW_BOUND = 2e-3
AWAKE_BOUND = 1e-6


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


@pytest.fixture(scope="module")
def waveforms(tmp_path_factory):
    folder = tmp_path_factory.mktemp("power_down")
    osdi = folder / "scoria_buffer.osdi"
    print(f"compiling {ROOT / 'model' / 'scoria_buffer.va'}")
    subprocess.run([tool("openvaf"), str(ROOT / "model" / "scoria_buffer.va"), "-o", str(osdi)],
                   check=True, capture_output=True)

    # one instance with en held high beside one whose en falls and rises
    step = 1 / (64 * FREQUENCY)
    (folder / "deck.sp").write_text(f"""* scoria-buffer model power-down check
.control
pre_osdi {osdi}
.endc
.model buffer scoria_buffer_va vin_ref=0.25 vout_ref=0.44 a0_0=0.44 a1_0=0.72 a2_0=0.01
+ t0_0=450e-12 c0_0=95e-15 wake_time={WAKE_TIME:.9e}
vdd vdd 0 dc 1.8
vlow low 0 dc 0
ven en 0 pwl(0 1.8 {EN_FALL:.9e} 1.8 {EN_FALL + EDGE:.9e} 0
+ {EN_RISE:.9e} 0 {EN_RISE + EDGE:.9e} 1.8)
vsrc src 0 dc 0.25 sin(0.25 0.2 {FREQUENCY:.9g})
nawake src awake low low low low vdd vdd 0 buffer
npaused src paused low low low low en vdd 0 buffer
.options method=gear reltol=1e-4
.control
tran {step:.9e} {STOP:.9e} 0 {step:.9e}
linearize v(awake) v(paused)
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(awake) v(paused)
quit
.endc
.end
""")
    print(f"running ngspice on the compiled model, en low from {EN_FALL * 1e6:g} to "
          f"{EN_RISE * 1e6:g} us")
    result = subprocess.run([tool("ngspice"), "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    time, columns = read_wrdata(folder / "tran.txt", ["v(awake)", "v(paused)"])
    return time, columns["v(awake)"], columns["v(paused)"]


def test_en_high_changes_nothing(waveforms):
    time, awake, paused = waveforms
    before = time < EN_FALL
    difference = np.max(abs(paused[before] - awake[before]))
    print(f"before en falls the two instances differ by {difference:.2e} V")
    assert np.ptp(awake[before]) > 0.2
    assert difference < AWAKE_BOUND


def test_samp_holds_with_en_low(waveforms):
    time, awake, paused = waveforms
    held = (time >= EN_FALL + HOLD_SETTLE) & (time <= EN_RISE)
    print(f"samp moves {np.ptp(paused[held]) * 1e3:.3f} mV from "
          f"{(EN_FALL + HOLD_SETTLE) * 1e6:g} to {EN_RISE * 1e6:g} us, while the awake "
          f"instance swings {np.ptp(awake[held]) * 1e3:.1f} mV")
    assert np.ptp(paused[held]) < HOLD_BOUND


def test_samp_follows_after_the_wake_time(waveforms):
    time, awake, paused = waveforms
    after = time >= EN_RISE
    apart = np.flatnonzero(abs(paused[after] - awake[after]) > FOLLOW_BOUND)
    assert len(apart) > 0, "samp follows at once when en rises"
    assert apart[-1] < np.count_nonzero(after) - 1, "samp never follows after en rises"
    follows = time[after][apart[-1] + 1] - EN_RISE
    print(f"samp follows within {FOLLOW_BOUND * 1e3:g} mV {follows * 1e6:.3f} us after en "
          f"rises, wake_time {WAKE_TIME * 1e6:g} us")
    assert 0.5 * WAKE_TIME < follows < 1.5 * WAKE_TIME
