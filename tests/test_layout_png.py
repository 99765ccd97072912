# Layout picture tests

import os
import subprocess
import sys

import pytest

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "layout_png.py")


def run_tool(*args):
    result = subprocess.run([sys.executable, TOOL, *args], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def write_square_gds(path):
    # draw a 10 x 4 um metal1 bar and a 2 um via square in one cell
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("square")
    top.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 10, 4))
    top.shapes(layout.layer(68, 44)).insert(db.DBox(4, 1, 6, 3))
    layout.write(str(path))


def test_tiny_gds_gives_png(tmp_path):
    gds, png = tmp_path / "square.gds", tmp_path / "square.png"
    write_square_gds(gds)
    result = run_tool(str(gds), str(png))
    assert result.returncode == 0
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 0 < len(data) < 150_000

    # check the picture keeps the 10 : 4 aspect at 600 px
    width = int.from_bytes(data[16:20], "big")
    height = int.from_bytes(data[20:24], "big")
    assert (width, height) == (600, 240)


def test_missing_gds_fails(tmp_path):
    result = run_tool(str(tmp_path / "absent.gds"), str(tmp_path / "absent.png"))
    assert result.returncode != 0
    assert "no such GDS file" in result.stderr
    assert not (tmp_path / "absent.png").exists()


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"this is not a stream file\n" * 8)
    result = run_tool(str(gds), str(tmp_path / "garbled.png"))
    assert result.returncode != 0
    assert "can't read" in result.stderr


def test_wrong_arguments_fail():
    result = run_tool("only_one.gds")
    assert result.returncode != 0
    assert "usage" in result.stderr
