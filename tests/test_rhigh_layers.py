import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "rhigh_layers.py"

# one straight rhigh as Magic writes it (nm): a 0.5 x 10 um body, 0.43 um heads and pSD, no nSD or EXTBlock
MAKE = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
cell = layout.create_cell(sys.argv[2])
shapes = {
    (128, 0): [(-250, -5000, 250, 5000)],
    (5, 0): [(-250, 5000, 250, 5430), (-250, -5430, 250, -5000)],
    (14, 0): [(-430, -5610, 430, 5610)],
    (28, 0): [(-450, -5000, 450, 5000)],
    (8, 0): [(-230, 5095, 230, 5385), (-230, -5385, 230, -5095)],
}
for (layer, datatype), boxes in shapes.items():
    for box in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(3000, 2000))))
layout.write(sys.argv[1])
"""

# every layer's merged polygons in the top cell, flattened, as sorted point lists
READ = """
import json
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
found = {}
for index in layout.layer_indexes():
    info = layout.get_info(index)
    region = db.Region(top.begin_shapes_rec(index)).merged()
    found[f"{info.layer}/{info.datatype}"] = sorted(
        sorted([point.x, point.y] for point in polygon.each_point_hull()) for polygon in region.each())
print(json.dumps(found))
"""


@pytest.fixture
def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        pytest.fail("PYTHON_EXE is not set; the script needs the kit's KLayout Python")
    return exe


def run(exe, *args):
    return subprocess.run([exe, *map(str, args)], capture_output=True, text=True)


def make(exe, path, cell):
    result = run(exe, "-c", MAKE, path, cell)
    assert result.returncode == 0, result.stderr


def read(exe, path):
    result = run(exe, "-c", READ, path)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def box(x0, y0, x1, y1):
    return sorted([[x0, y0], [x0, y1], [x1, y0], [x1, y1]])


def test_rhigh_body_gets_nsd_and_extblock(python_exe, tmp_path):
    gds = tmp_path / "one.gds"
    make(python_exe, gds, "rhigh_w0p5_l10")
    before = read(python_exe, gds)
    result = run(python_exe, SCRIPT, gds)
    assert result.returncode == 0, result.stderr
    after = read(python_exe, gds)

    # the body and heads from y -5.43 to 5.43 at (3, 2), grown by 0.18
    assert after["7/0"] == [box(3000 - 430, 2000 - 5610, 3000 + 430, 2000 + 5610)]
    assert after["7/0"] == after["14/0"]
    # heads grown by 0.18, the body grown across by 0.2
    cross = sorted([
        [2570, -3610], [3430, -3610], [3430, -3000], [3450, -3000],
        [3450, 7000], [3430, 7000], [3430, 7610], [2570, 7610],
        [2570, 7000], [2550, 7000], [2550, -3000], [2570, -3000],
    ])
    assert after["111/0"] == [cross]
    for layer in before:
        assert after[layer] == before[layer]


def test_second_run_adds_nothing(python_exe, tmp_path):
    gds = tmp_path / "twice.gds"
    make(python_exe, gds, "rhigh_w0p5_l10")
    assert run(python_exe, SCRIPT, gds).returncode == 0
    once = read(python_exe, gds)
    assert run(python_exe, SCRIPT, gds).returncode == 0
    assert read(python_exe, gds) == once


def test_layout_without_rhigh_is_unchanged(python_exe, tmp_path):
    gds = tmp_path / "none.gds"
    # the same shapes in a cell that is not an rhigh, as an rppd would be
    make(python_exe, gds, "rppd_w0p5_l10")
    before = gds.read_bytes()
    result = run(python_exe, SCRIPT, gds)
    assert result.returncode == 0, result.stderr
    assert gds.read_bytes() == before


def test_missing_file_fails(python_exe, tmp_path):
    result = run(python_exe, SCRIPT, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no file" in result.stderr


def test_unreadable_file_fails(python_exe, tmp_path):
    gds = tmp_path / "broken.gds"
    gds.write_bytes(b"not a layout")
    result = run(python_exe, SCRIPT, gds)
    assert result.returncode != 0
