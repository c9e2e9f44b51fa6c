# ----------------------------------------------------------------------------
# test_layout.py  reproducibility of the miller_ota layout
# ----------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GDS = "build/gds/miller_ota.gds"


def build_layout(folder):
    shutil.copy(ROOT / "Makefile", folder)
    shutil.copytree(ROOT / "layout", folder / "layout")
    shutil.copytree(ROOT / "design", folder / "design")
    subprocess.run(["make", "--no-print-directory", "layout"], cwd=folder, check=True,
                   capture_output=True, timeout=600)
    return (folder / GDS).read_bytes()


def test_two_runs_give_the_same_gds(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    gds = build_layout(first)
    assert len(gds) > 0
    assert gds == build_layout(second)
