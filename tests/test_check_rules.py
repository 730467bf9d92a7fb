"""The project's own LU.b and wide-metal check on small drawn layouts."""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "check_rules.py"
ACTIV, PSD, METAL2, TOPMETAL2 = (1, 0), (14, 0), (10, 0), (134, 0)


def draw(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("test")
    for pair, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*pair)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def check(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    print(result.stdout)
    return result.returncode, result.stdout


def tie(x):
    return [(ACTIV, (x, 0, x + 1, 1)), (PSD, (x - 0.1, -0.1, x + 1.1, 1.1))]


def n_plus(x):
    return [(ACTIV, (x, 0, x + 2, 1))]


def farthest(report):
    return float(re.search(r"farthest N\+ point ([0-9.]+) um", report).group(1))


# Latch-up

def test_clean_layout_passes(tmp_path):
    shapes = tie(0) + n_plus(6) + [(METAL2, (0, 5, 0.5, 10)), (METAL2, (0.8, 5, 1.3, 10))]
    code, report = check(draw(tmp_path / "clean.gds", shapes))
    assert code == 0
    assert farthest(report) == pytest.approx(7.0, abs=0.05)
    assert "no violation" in report


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_far_n_plus_fails(tmp_path, order):
    near, far = n_plus(5), n_plus(-26)
    shapes = tie(0) + (near + far if order == "near first" else far + near)
    code, report = check(draw(tmp_path / "far.gds", shapes))
    assert code == 1
    assert farthest(report) == pytest.approx(26.0, abs=0.05)
    assert report.count("LU.b violated") == 1


def test_n_plus_inside_a_well_needs_no_tie(tmp_path):
    shapes = tie(0) + n_plus(40) + [((31, 0), (39, -1, 43, 2))]
    code, report = check(draw(tmp_path / "well.gds", shapes))
    assert code == 0
    assert "LU.b violated" not in report


# Wide metal

@pytest.mark.parametrize("wide_side", ["left", "right"])
def test_space_beside_wide_metal2_fails(tmp_path, wide_side):
    wide, thin = (0.0, 0.5), (0.72, 0.92)
    if wide_side == "right":
        wide, thin = (0.42, 0.92), (0.0, 0.2)
    shapes = tie(0) + [(METAL2, (wide[0], 5, wide[1], 10)), (METAL2, (thin[0], 5, thin[1], 10))]
    code, report = check(draw(tmp_path / "wide.gds", shapes))
    assert code == 1
    assert "M2.e violated: Metal2 space 0.220 um" in report


def test_same_space_beside_narrow_metal2_passes(tmp_path):
    shapes = tie(0) + [(METAL2, (0, 5, 0.38, 10)), (METAL2, (0.6, 5, 0.98, 10))]
    code, report = check(draw(tmp_path / "narrow.gds", shapes))
    assert code == 0
    assert "violated" not in report


def test_short_run_beside_wide_metal2_passes(tmp_path):
    shapes = tie(0) + [(METAL2, (0, 5, 0.5, 10)), (METAL2, (0.72, 9.5, 0.92, 10.5))]
    code, _ = check(draw(tmp_path / "short.gds", shapes))
    assert code == 0


def test_wide_topmetal2_needs_five_um(tmp_path):
    lines = [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (10, 0, 16, 60))]
    code, report = check(draw(tmp_path / "tm2.gds", tie(-30) + lines))
    assert code == 1
    assert "TM2.bR violated: TopMetal2 space 4.000 um" in report

    lines = [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (11, 0, 17, 60))]
    code, _ = check(draw(tmp_path / "tm2_wide_apart.gds", tie(-30) + lines))
    assert code == 0


# Unreadable input

def test_missing_file_fails(tmp_path):
    code, report = check(tmp_path / "missing.gds")
    assert code == 2
    assert "cannot read" in report


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage that is not a stream file")
    code, report = check(path)
    assert code == 2
    assert "cannot read" in report
