import subprocess
import sys
from pathlib import Path

import pytest  # noqa: F401

import klayout.db as db  # noqa: E402

LAYOUT = Path(__file__).resolve().parents[1] / "layout"
sys.path.insert(0, str(LAYOUT))
import capm_check  # noqa: E402


def _layout(shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    return layout, cell


def _write(tmp_path, shapes):
    layout, _ = _layout(shapes)
    path = tmp_path / "top.gds"
    layout.write(str(path))
    return path


PLATE = ((89, 44), (0, 0, 4, 4))


def test_clean_plate_over_metal2_only():
    layout, cell = _layout([PLATE, ((69, 20), (-1, -1, 5, 5)), ((66, 20), (6, 0, 7, 4))])
    found, plates = capm_check.violations(layout, cell)
    assert found == {} and plates == 1


def test_poly_edge_under_the_plate():
    layout, cell = _layout([PLATE, ((66, 20), (3, -1, 3.5, 1))])
    found, _ = capm_check.violations(layout, cell)
    assert list(found) == ["poly"]


def test_met1_plane_around_the_plate_has_no_edge_under_it():
    layout, cell = _layout([PLATE, ((68, 20), (-1, -1, 5, 5)), ((67, 20), (1, 1, 2, 2))])
    found, _ = capm_check.violations(layout, cell)
    assert list(found) == ["li"]


def test_command_fails_on_a_violation(tmp_path):
    path = _write(tmp_path, [PLATE, ((65, 20), (1, 1, 2, 2))])
    result = subprocess.run([sys.executable, str(LAYOUT / "capm_check.py"), str(path), "top"],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "diff edge under capm" in result.stdout


def test_command_fails_without_the_cell_or_a_plate(tmp_path):
    path = _write(tmp_path, [((66, 20), (0, 0, 1, 1))])
    missing = subprocess.run([sys.executable, str(LAYOUT / "capm_check.py"), str(path), "pixel_core"],
                             capture_output=True, text=True)
    assert missing.returncode != 0 and "no cell" in missing.stderr
    bare = subprocess.run([sys.executable, str(LAYOUT / "capm_check.py"), str(path), "top"],
                          capture_output=True, text=True)
    assert bare.returncode != 0 and "no capm" in bare.stderr


def test_command_fails_on_an_unreadable_file(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"not a layout")
    result = subprocess.run([sys.executable, str(LAYOUT / "capm_check.py"), str(path), "top"],
                            capture_output=True, text=True)
    assert result.returncode != 0
