"""Tests of the layout picture"""
import os
import pathlib
import struct
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "render_layout.py"

# Diffusion, first metal and a MIM plate, in um
TINY_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tiny")
for layer, datatype, box in [(65, 20, (0, 0, 4, 2)), (68, 20, (1, -1, 2, 6)), (89, 44, (5, 0, 15, 5))]:
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
if sys.argv[2] == "empty":
    top.clear()
layout.write(sys.argv[1])
"""


@pytest.fixture(scope="module")
def python():
    # Fail rather than skip, because the picture cannot be made without the klayout module
    executable = os.environ.get("PYTHON_EXE") or sys.executable
    check = subprocess.run([executable, "-c", "import klayout.lay"], capture_output=True, text=True)
    assert check.returncode == 0, f"{executable} has no klayout module: {check.stderr}"
    return executable


def make_gds(python, path, content="shapes"):
    subprocess.run([python, "-c", TINY_GDS, str(path), content], check=True)
    print(f"made {path}")
    return path


def render(python, gds, png):
    result = subprocess.run([python, str(SCRIPT), str(gds), str(png)], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is no PNG"
    return struct.unpack(">II", header[16:24])


def test_renders_a_small_picture(python, tmp_path):
    png = tmp_path / "tiny.png"
    result = render(python, make_gds(python, tmp_path / "tiny.gds"), png)
    assert result.returncode == 0
    assert str(png) in result.stdout
    width, height = png_size(png)
    assert width == 1000
    assert 0 < height < width
    assert png.stat().st_size <= 200 * 1024


def test_missing_gds_fails(python, tmp_path):
    png = tmp_path / "missing.png"
    result = render(python, tmp_path / "missing.gds", png)
    assert result.returncode != 0
    assert "missing.gds" in result.stderr
    assert not png.exists()


def test_gds_without_shapes_fails(python, tmp_path):
    png = tmp_path / "empty.png"
    result = render(python, make_gds(python, tmp_path / "empty.gds", "empty"), png)
    assert result.returncode != 0
    assert "no shapes" in result.stderr
    assert not png.exists()
