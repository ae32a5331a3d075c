"""Noise contributors of the noise bench."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from noise_post import NoiseError, contributors, extracted_roles  # noqa: E402

EXTRACTED = """\
* scoria_buffer, extracted
.subckt scoria_buffer in out iref trim3 trim2 trim1 trim0 en vdd vss
X0 xcore_p in vss vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.7
X1 out vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1
X2 vdd vbp xcore_p vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X3 vdd xcore_p out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.6
X4 xcore_xtrim_drain3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X5 xcore_xtrim_drain3 xcore_xtrim_steer_gate3 xcore_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
X6 vss xcore_xtrim_dump_gate3 xcore_xtrim_drain3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
X7 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X8 vss trim3 xcore_xtrim_trim3_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X9 iref iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=1
X10 vss iref vbp_diode vss sky130_fd_pr__nfet_01v8 w=16 l=1
X11 vcas iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1
X12 vbp_diode vbp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X13 vcas vcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.85 l=2
X14 vss vss vss vss sky130_fd_pr__nfet_01v8 w=16 l=1
X15 iref a_10_20# vss sky130_fd_pr__res_high_po_0p35 l=100
X16 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X17 xstart_xsense_clamp_p vbp vbp_diode vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X18 iref xstart_hold vbn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5
X19 xstart_vbn_short iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1
X20 iref en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
C0 xcore_p vss 1f
.ends
"""


def test_extracted_devices_take_their_schematic_names(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    roles = extracted_roles(path)
    print(roles)
    assert roles == {"x0": "mp1", "x1": "mn2", "x2": "mp2", "x3": "mn1", "x4": "trim_source",
                     "x5": "trim_steer", "x6": "trim_dump", "x7": "trim_dummy",
                     "x8": "trim_drive", "x9": "bias_diode", "x10": "bias_branch",
                     "x11": "bias_cas_sink", "x12": "bias_vbp_diode", "x13": "bias_cas_diode",
                     "x14": "bias_dummy", "x15": "bias_filter", "x17": "start",
                     "x18": "start", "x19": "start", "x20": "enable"}


def test_fingers_fold_into_one_device(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    totals = {"onoise_total": 5e-6,
              "onoise_total.m.xdut.x2.msky130_fd_pr__pfet_01v8": 3e-6,
              "onoise_total.m.xdut.x1.msky130_fd_pr__nfet_01v8": 4e-6,
              "onoise_total.m.xdut.x9.msky130_fd_pr__nfet_01v8": 1e-6,
              "onoise_total_r.xdut.x15.x0.rbody": 2e-6}
    devices = contributors(totals, extracted_roles(path))
    assert devices == pytest.approx({"mp2": 3e-6, "mn2": 4e-6, "bias_diode": 1e-6,
                                     "bias_filter": 2e-6})


def test_schematic_core_keeps_its_names(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt scoria_buffer in out iref trim3 trim2 trim1 trim0 en vdd vss\n"
                    "xcore in out vbp vbp_diode vbn vcas trim3 trim2 trim1 trim0 vdd vss scoria_core\n"
                    ".ends\n")
    assert extracted_roles(path) == {}
    totals = {"onoise_total.m.xdut.xcore.xpsf.xmp2_7.msky130_fd_pr__pfet_01v8": 2e-6,
              "onoise_total.m.xdut.xcore.xvbp_diode.xpdiode3.msky130_fd_pr__pfet_01v8": 1e-6}
    assert contributors(totals, {}) == pytest.approx({"mp2": 2e-6, "bias_vbp_diode": 1e-6})


def test_a_netlist_without_the_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt scoria_bias iref vbp_diode vbp vbn vcas vdd vss\n.ends\n")
    with pytest.raises(NoiseError, match="no subcircuit scoria_buffer"):
        extracted_roles(path)
    with pytest.raises(NoiseError, match="cannot be read"):
        extracted_roles(tmp_path / "missing.spice")
