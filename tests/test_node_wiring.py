import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import node_wiring  # noqa: E402

SCRIPT = ROOT / "layout" / "node_wiring.py"

FRAGMENT = """\
* ring, extracted by Magic
.subckt ring vdd vss n0 n1
X0 n1 n0 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
Cw0 n0 vss 1.25e-14
Cw1 n0 n1 3.5e-15
Cw2 n1 vdd 2f
Cw3 vdd
+ n1 0.5fF
Cw4 vdd vss 4e-14
.ends ring
"""


def run(tmp_path, text, *options):
    netlist = tmp_path / "ring.spice"
    netlist.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), "--nodes", "n0 n1", *options],
                          capture_output=True, text=True)


def test_sums_every_capacitor_on_a_node():
    rows = {node: total for node, total, _ in node_wiring.table(node_wiring.wiring(FRAGMENT), ["n0", "n1"])}
    assert rows["n0"] == pytest.approx(16.0e-15, rel=1e-9)
    assert rows["n1"] == pytest.approx(6.0e-15, rel=1e-9)


def test_table_printed(tmp_path):
    result = run(tmp_path, FRAGMENT)
    assert result.returncode == 0
    assert "16.00" in result.stdout and "6.00" in result.stdout


def test_missing_node_fails(tmp_path):
    result = run(tmp_path, FRAGMENT.replace("Cw1 n0 n1", "Cw1 n0 vdd").replace("n1 vdd 2f", "vss vdd 2f")
                 .replace("+ n1", "+ vss"))
    assert result.returncode != 0
    assert "n1" in result.stderr


def test_garbled_line_fails(tmp_path):
    result = run(tmp_path, FRAGMENT.replace("3.5e-15", "3.5e-1x5"))
    assert result.returncode != 0


def test_short_line_fails(tmp_path):
    result = run(tmp_path, FRAGMENT.replace("Cw2 n1 vdd 2f", "Cw2 n1 vdd"))
    assert result.returncode != 0


def test_absent_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_limits(tmp_path):
    assert run(tmp_path, FRAGMENT, "--max-ff", "20").returncode == 0
    assert run(tmp_path, FRAGMENT, "--max-ff", "10").returncode != 0
    assert run(tmp_path, FRAGMENT, "--spread-pct", "50").returncode != 0
