import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import wells  # noqa: E402

CASES = ROOT / "tests/cases/wells"
FLAT = """.subckt regulator vin vout gnd
X0 fb fb vout vout sg13_hv_pmos w=5u l=1u
X1 xdivider_n1 xdivider_n1 fb fb sg13_hv_pmos w=5u l=1u
C0 fb gnd 3f
.ends
"""
LEAF = """.subckt divider top fb gnd
X0 fb fb top top sg13_hv_pmos w=5u l=1u
X1 n1 n1 fb fb sg13_hv_pmos w=5u l=1u
.ends
"""


def test_leaf_gets_its_estimates():
    cells = wells.read_subcircuits(CASES)
    text = wells.add_wells(LEAF, "divider", wells.wells_under(cells, "divider"))
    lines = text.splitlines()
    assert "cw3_well top gnd 20f" in lines
    assert "cw1_well n1 gnd 12f" in lines
    assert lines[-1] == ".ends"


def test_top_cell_gets_flat_names():
    cells = wells.read_subcircuits(CASES)
    found = wells.wells_under(cells, "regulator")
    # the divider's top port is vout at the top level, its inner n1 is xdivider_n1
    assert ("xdivider_cw3", "vout", "gnd", "20f") in found
    assert ("xdivider_cw1", "xdivider_n1", "gnd", "12f") in found
    text = wells.add_wells(FLAT, "regulator", found)
    assert "cxdivider_cw1_well xdivider_n1 gnd 12f" in text


def test_net_missing_from_extraction_fails():
    cells = wells.read_subcircuits(CASES)
    with pytest.raises(wells.WellError, match="net n1 is not in the extraction"):
        wells.add_wells(LEAF.replace("n1", "n9"), "divider", wells.wells_under(cells, "divider"))


def test_garbled_well_line_fails(tmp_path):
    (tmp_path / "divider.spice").write_text(".subckt divider top fb gnd\n*well: cw3 top 20f\n.ends\n")
    with pytest.raises(wells.WellError, match="garbled"):
        wells.read_subcircuits(tmp_path)


def test_missing_extraction_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/wells.py"), str(CASES), str(tmp_path),
                           str(tmp_path / "out"), "divider"], capture_output=True, text=True)
    assert done.returncode == 1
    assert "file not found" in done.stderr
