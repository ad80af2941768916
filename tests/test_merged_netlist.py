import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merged_netlist  # noqa: E402

SCHEMATIC = """\
** sch_path: cells/ring.sch
.subckt ring vdd vss en n0 n1
XM1 n1 n0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=8 mult=1
.ends
"""

MAGIC = """\
* NGSPICE file created from ring.ext - technology: sky130A

X0 n1 n0 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15 M=8
X1 a_10_20# en vdd vdd sky130_fd_pr__pfet_01v8
+ ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X2 n0 a_10_20# sky130_fd_pr__cap_mim_m3_1 l=2.27 w=2.275
C0 n0 n1 0.19559f
C1 a_10_20# vss 6.09323f $ **FLOATING
"""


def test_merged_devices_carry_mult():
    text = merged_netlist.merged_subcircuit(MAGIC, SCHEMATIC)
    lines = text.split("\n")
    assert ".subckt ring vdd vss en n0 n1" in lines
    assert lines[-2] == ".ends ring"
    merged = [line for line in lines if " n1 n0 vss vss " in line]
    assert merged[0].endswith(" M=8 mult=8")
    single = [line for line in lines if " a_10_20# en vdd vdd " in line]
    assert "mult" not in single[0] and single[0].endswith("w=5 l=0.15")
    assert "C0 a_10_20# vss 6.09323f" in lines
    assert "FLOATING" not in text


def test_element_order_and_names_do_not_reach_the_netlist():
    shuffled = """\
C7 a_10_20# vss 6.09323f
X5 n0 a_10_20# sky130_fd_pr__cap_mim_m3_1 l=2.27 w=2.275
C3 n0 n1 0.19559f
X9 a_10_20# en vdd vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X4 n1 n0 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15 M=8
"""
    text = merged_netlist.merged_subcircuit(MAGIC, SCHEMATIC)
    assert merged_netlist.merged_subcircuit(shuffled, SCHEMATIC) == text
    body = [line.split()[0] for line in text.split("\n")[3:-2]]
    assert body == ["X0", "X1", "X2", "C0", "C1"]


def test_a_changed_value_still_changes_the_netlist():
    changed = MAGIC.replace("0.19559f", "0.29559f")
    assert merged_netlist.merged_subcircuit(changed, SCHEMATIC) != merged_netlist.merged_subcircuit(MAGIC, SCHEMATIC)


def test_port_order_is_the_schematics():
    schematic = SCHEMATIC.replace("vdd vss en n0 n1", "n1 n0 en vss vdd")
    text = merged_netlist.merged_subcircuit(MAGIC, schematic)
    assert ".subckt ring n1 n0 en vss vdd" in text


@pytest.mark.parametrize("extracted, message", [
    (MAGIC.replace(" en ", " enx "), "ports that no element touches: en"),
    (MAGIC.replace("M=8", "M=2.5"), "not a whole number"),
    (MAGIC.replace("M=8", "M=8 mult=8"), "already carries mult"),
    (MAGIC + "R0 n0 n1 10\n", "does not write"),
    ("* empty\n", "no devices"),
    ("+ w=1\n" + MAGIC, "continuation with no line before"),
])
def test_bad_extraction_fails(extracted, message):
    with pytest.raises(merged_netlist.NetlistError, match=message):
        merged_netlist.merged_subcircuit(extracted, SCHEMATIC)


def test_schematic_without_the_cell_fails():
    with pytest.raises(merged_netlist.NetlistError, match="no subcircuit ring"):
        merged_netlist.merged_subcircuit(MAGIC, SCHEMATIC.replace("ring", "bias"))


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merged_netlist.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
