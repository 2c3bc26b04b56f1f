import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "plot_layout.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "python3")


def write_gds(path):
    # One Metal1 box of 20 um by 10 um, no kit cells
    code = (
        "import klayout.db as db\n"
        "layout = db.Layout()\n"
        "layout.dbu = 0.001\n"
        "top = layout.create_cell('toy')\n"
        "top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 20, 10))\n"
        f"layout.write({str(path)!r})\n"
    )
    subprocess.run([PYTHON_EXE, "-c", code], check=True)


def test_writes_png_of_the_cell(tmp_path):
    gds = tmp_path / "toy.gds"
    png = tmp_path / "toy.png"
    write_gds(gds)
    result = subprocess.run([PYTHON_EXE, str(SCRIPT), str(gds), str(png), "200"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "generated" in result.stdout
    assert "20.0 x 10.0 um" in result.stdout
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_gds_fails(tmp_path):
    result = subprocess.run(
        [PYTHON_EXE, str(SCRIPT), str(tmp_path / "none.gds"), str(tmp_path / "none.png"), "200"],
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not (tmp_path / "none.png").exists()


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a layout")
    result = subprocess.run([PYTHON_EXE, str(SCRIPT), str(gds), str(tmp_path / "out.png"), "200"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.png").exists()
