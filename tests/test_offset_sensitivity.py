import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import offset_sensitivity as study  # noqa: E402

CELLS = """
.subckt inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""

OWN = """
.subckt cp vdd vss a y
XM1 y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ nrd='0.29 / W' mult=1 m=1
x7 a vss vss vdd vdd b inv
.ends
"""


def test_sigma_follows_area():
    # a quarter of the area doubles the sigma; lvt has no width and length terms
    assert study.sigma("nfet_01v8_lvt", 1.0, 0.15) == pytest.approx(5.456e-3 / math.sqrt(0.15))
    assert study.sigma("pfet_01v8", 4.0, 2.0) == pytest.approx(2 * study.sigma("pfet_01v8", 16.0, 2.0))


def test_sigma_of_small_nfet_has_the_kit_terms():
    plain = 3.356e-3 / math.sqrt(0.42 * 0.15)
    assert study.sigma("nfet_01v8", 0.42, 0.15) == pytest.approx(plain * 1.4187 * 1.5483 * 1.8879, rel=1e-3)


def test_gate_sources_reach_kit_cells():
    devices = []
    text = study.with_gate_sources("cp", *study.subcircuits(OWN)["cp"], study.subcircuits(CELLS), "xcp", devices)
    names = [device[0] for device in devices]
    assert names == ["v.xcp.vmm_xm1", "v.xcp.x7.vmm_x0", "v.xcp.x7.vmm_x1"]
    assert "vmm_xm1 a a__xm1 dc 0" in text
    assert "XM1 y a__xm1 vss vss" in text
    assert "x7 a vss vss vdd vdd b inv__xcp_x7" in text
    assert ".subckt inv__xcp_x7 A VGND VNB VPB VPWR Y" in text
    widths = [(device[3], device[4]) for device in devices]
    assert widths == [(1.0, 0.15), (pytest.approx(0.42), pytest.approx(0.15)), (pytest.approx(1.0), pytest.approx(0.15))]


def test_geometry_missing_width_fails():
    with pytest.raises(KeyError):
        study.geometry(["XM1", "d", "g", "s", "b", "sky130_fd_pr__nfet_01v8", "L=0.15"])
