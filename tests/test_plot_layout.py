# ----------------------------------------------------------------------------
# test_plot_layout.py  floorplan picture from a GDS
# ----------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
PNG = b"\x89PNG\r\n\x1a\n"

# Metal1 (8/0) box of 20 x 5 um in the cell block
MAKE_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("block")
cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 20, 5))
layout.write(sys.argv[1])
"""


def plot(*arguments):
    return subprocess.run([PYTHON_EXE, str(ROOT / "layout" / "plot_layout.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


@pytest.fixture
def gds(tmp_path):
    path = tmp_path / "block.gds"
    subprocess.run([PYTHON_EXE, "-c", MAKE_GDS, str(path)], check=True, timeout=60)
    return path


def test_picture_of_a_cell(gds, tmp_path):
    result = plot(gds, "block", tmp_path / "block.png")
    assert result.returncode == 0, result.stderr
    assert "(20.0 x 5.0 um)" in result.stdout
    assert (tmp_path / "block.png").read_bytes().startswith(PNG)


def test_missing_gds_fails(tmp_path):
    result = plot(tmp_path / "absent.gds", "block", tmp_path / "block.png")
    assert result.returncode == 1 and "missing GDS" in result.stderr


def test_gds_without_the_cell_fails(gds, tmp_path):
    result = plot(gds, "nocell", tmp_path / "block.png")
    assert result.returncode == 1 and "holds no cell nocell" in result.stderr
    assert not (tmp_path / "block.png").exists()


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    result = plot(path, "block", tmp_path / "block.png")
    assert result.returncode == 1 and "cannot read" in result.stderr
