import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import loop  # noqa: E402
from model import ModelError  # noqa: E402

CASES = ROOT / "tests/cases"
SCHEMATIC = """.subckt regulator vin vout gnd
xcore vin vout gate casc fb gnd core
xpass vin gate vout casc gnd pass
.ends
"""


def test_flat_gates_move_to_gatep():
    # one finger has its drain and source the other way round
    text = loop.open_loop((CASES / "loop_flat/cells.spice").read_text())
    lines = text.splitlines()
    moved = [line.split()[0] for line in lines if line.startswith("X") and line.split()[2] == "gatep"]
    # the two fingers, the replica and the lift
    assert moved == ["X0", "X1", "X3", "X4"]
    # the tracker's device and the pull-down have gate on their drains and keep it
    assert any(line.startswith("X2 gate xcore_xea_p") for line in lines)
    assert any(line.startswith("X5 gate xcore_xstartup_nbs") for line in lines)
    assert "C0 gate gnd 20f" in lines
    assert lines.index(loop.PROBES[0]) < lines.index(".ends")


def test_schematic_fails():
    with pytest.raises(ModelError, match="only on the flat extraction"):
        loop.open_loop(SCHEMATIC)


def test_wrong_width_fails():
    text = (CASES / "loop_flat/cells.spice").read_text().replace("w=40u l=1u\n", "w=20u l=1u\n", 1)
    with pytest.raises(ModelError, match="not 80 um"):
        loop.open_loop(text)


def test_no_pass_device_fails():
    text = (CASES / "loop_flat/cells.spice").read_text().replace("vout gate vin", "vout gd vin")
    text = text.replace("vin gate vout", "vin gd vout")
    with pytest.raises(ModelError, match="no pass fingers"):
        loop.open_loop(text)


def test_no_regulator_fails():
    with pytest.raises(ModelError, match="0 subcircuits named regulator"):
        loop.open_loop(SCHEMATIC.replace("regulator", "other"))


def test_missing_ends_fails():
    with pytest.raises(ModelError, match="no .ends"):
        loop.open_loop(SCHEMATIC.replace(".ends", ""))
