"""Noise contributors of the noise bench."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from noise_post import NoiseError, contributors, extracted_roles  # noqa: E402

EXTRACTED = """\
* scoria_core, extracted
.subckt scoria_core in out vbp vbp_diode vbn vcas trim3 trim2 trim1 trim0 vdd vss
X0 p in vss vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.7
X1 out vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1
X2 vdd vbp p vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X3 vdd p out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.6
X4 xtrim_drain3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X5 xtrim_drain3 xtrim_steer_gate3 p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
X6 vss xtrim_dump_gate3 xtrim_drain3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
X7 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X8 vss trim3 xtrim_trim3_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X9 vdd vbp_diode vbp_diode vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X10 vbp_diode vbp_diode vbp_diode vdd sky130_fd_pr__pfet_01v8 w=4 l=1
C0 p vss 1f
.ends
"""


def test_extracted_devices_take_their_schematic_names(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    roles = extracted_roles(path)
    print(roles)
    assert roles == {"x0": "mp1", "x1": "mn2", "x2": "mp2", "x3": "mn1", "x4": "trim_source",
                     "x5": "trim_steer", "x6": "trim_dump", "x7": "trim_dummy",
                     "x8": "trim_drive", "x9": "bias_vbp_diode", "x10": "bias_vbp_diode"}


def test_fingers_fold_into_one_device(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    totals = {"onoise_total": 5e-6,
              "onoise_total.m.xdut.xcore.x2.msky130_fd_pr__pfet_01v8": 3e-6,
              "onoise_total.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8": 4e-6,
              "onoise_total.m.xdut.xbias.xdiode.msky130_fd_pr__nfet_01v8": 1e-6}
    devices = contributors(totals, extracted_roles(path))
    assert devices == pytest.approx({"mp2": 3e-6, "mn2": 4e-6, "bias_diode": 1e-6})


def test_schematic_core_keeps_its_names(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt scoria_core in out vbp vbp_diode vbn vcas trim3 trim2 trim1 trim0 vdd vss\n"
                    "xpsf in p vbp vdd vss scoria_psf\n.ends\n")
    assert extracted_roles(path) == {}
    totals = {"onoise_total.m.xdut.xcore.xpsf.xmp2_7.msky130_fd_pr__pfet_01v8": 2e-6}
    assert contributors(totals, {}) == pytest.approx({"mp2": 2e-6})


def test_vbp_diode_counts_as_bias_in_both_views(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    extracted = {"onoise_total.m.xdut.xcore.x9.msky130_fd_pr__pfet_01v8": 3e-6,
                 "onoise_total.m.xdut.xcore.x10.msky130_fd_pr__pfet_01v8": 4e-6}
    assert contributors(extracted, extracted_roles(path)) == pytest.approx({"bias_vbp_diode": 5e-6})
    schematic = {f"onoise_total.m.xdut.xcore.xvbp_diode.xpdiode{element}.msky130_fd_pr__pfet_01v8": 1e-6
                 for element in range(1, 5)}
    assert contributors(schematic, {}) == pytest.approx({"bias_vbp_diode": 2e-6})


def test_a_netlist_without_the_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt scoria_bias iref vbp vbn vcas vdd vss\n.ends\n")
    with pytest.raises(NoiseError, match="no subcircuit scoria_core"):
        extracted_roles(path)
    with pytest.raises(NoiseError, match="cannot be read"):
        extracted_roles(tmp_path / "missing.spice")
