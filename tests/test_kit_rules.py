# ==============================================================================
# tests/test_kit_rules.py
# LU.b and wide-metal spacing on small built layouts
# ==============================================================================

import importlib.util
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "layout" / "kit_rules.py"
spec = importlib.util.spec_from_file_location("kit_rules", SCRIPT)
kit_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_rules)

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
         "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}


def write(path, boxes, top="top"):
    """boxes: list of ((layer, datatype), (x1, y1, x2, y2)) in um, in file order."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for number, box in boxes:
        cell.shapes(layout.layer(*number)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def run(path, capsys):
    code = kit_rules.main([path])
    out = capsys.readouterr()
    return code, out.out, out.err


def reported(out, rule):
    """(x, y, distance) of each line of one rule."""
    found = []
    for line in out.splitlines():
        match = re.match(rf"{re.escape(rule)} at \(([-\d.]+), ([-\d.]+)\): ([\d.]+) um", line)
        if match:
            found.append(tuple(float(value) for value in match.groups()))
    return found


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def test_latchup_clean(tmp_path, capsys):
    path = write(tmp_path / "a.gds", [(ACTIV, (0, 0, 5, 2))] + tie(15, 0))
    code, out, _ = run(path, capsys)
    assert code == 0
    assert "meets LU.b" in out


def test_latchup_far_area(tmp_path, capsys):
    path = write(tmp_path / "a.gds", [(ACTIV, (0, 0, 5, 2))] + tie(40, 0))
    code, out, _ = run(path, capsys)
    assert code == 1
    assert "LU.b at (2.500, 1.000)" in out


def test_latchup_only_the_far_part(tmp_path, capsys):
    # A 60 um strip with a tie at its left end: the part past 20 um is reported
    path = write(tmp_path / "a.gds", tie(-2, 0) + [(ACTIV, (0, 0, 60, 1))])
    code, out, _ = run(path, capsys)
    assert code == 1
    match = re.search(r"LU\.b at \(([\d.]+), [\d.]+\): N\+ area of ([\d.]+) x", out)
    left = float(match.group(1)) - float(match.group(2)) / 2
    assert 18.9 < left < 19.2


def test_latchup_ignores_well_and_tie_diffusion(tmp_path, capsys):
    boxes = [(ACTIV, (0, 0, 5, 2)), (NWELL, (-1, -1, 6, 3)), (ACTIV, (40, 0, 45, 2)), (PSD, (39, -1, 46, 3))]
    code, out, _ = run(write(tmp_path / "a.gds", boxes), capsys)
    assert code == 0


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
def pair(metal, wide, narrow, space, run_length, wide_first=True, wide_left=True):
    """A wide and a narrow line side by side, with their run along y."""
    if wide_left:
        first = (0, 0, wide, run_length)
        second = (wide + space, 0, wide + space + narrow, run_length)
    else:
        first = (narrow + space, 0, narrow + space + wide, run_length)
        second = (0, 0, narrow, run_length)
    boxes = [(METAL[metal], first), (METAL[metal], second)]
    return boxes if wide_first else boxes[::-1]


CASES = [
    # metal, wide, narrow, run, space that fails, space that passes
    ("Metal1", 0.5, 0.16, 5.0, 0.20, 0.23),
    ("Metal2", 0.5, 0.2, 5.0, 0.22, 0.25),
    ("Metal3", 0.5, 0.2, 5.0, 0.22, 0.25),
    ("Metal4", 0.5, 0.2, 5.0, 0.22, 0.25),
    ("Metal5", 0.5, 0.2, 5.0, 0.22, 0.25),
    ("Metal1", 12.0, 0.5, 12.0, 0.5, 0.65),
    ("Metal3", 12.0, 0.5, 12.0, 0.5, 0.65),
    ("TopMetal2", 6.0, 2.0, 60.0, 4.0, 5.5),
]


@pytest.mark.parametrize("metal, wide, narrow, run_length, bad, good", CASES)
@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("wide_left", [True, False])
def test_wide_spacing(tmp_path, capsys, metal, wide, narrow, run_length, bad, good, wide_first, wide_left):
    path = write(tmp_path / "bad.gds", pair(metal, wide, narrow, bad, run_length, wide_first, wide_left))
    code, out, _ = run(path, capsys)
    assert code == 1
    found = reported(out, f"{metal} wide spacing")
    assert len(found) == 1
    x, y, distance = found[0]
    assert distance == pytest.approx(bad, abs=1e-3)
    gap_centre = wide + bad / 2 if wide_left else narrow + bad / 2
    assert x == pytest.approx(gap_centre, abs=1e-3)
    assert y == pytest.approx(run_length / 2, abs=1e-3)

    path = write(tmp_path / "good.gds", pair(metal, wide, narrow, good, run_length, wide_first, wide_left))
    code, out, _ = run(path, capsys)
    assert code == 0, out


@pytest.mark.parametrize("metal, wide, narrow, run_length, space", [
    ("Metal1", 0.5, 0.16, 0.9, 0.20),      # run of 1 um or less
    ("Metal2", 0.39, 0.2, 5.0, 0.22),      # exactly 0.39 um is not wider
    ("Metal4", 12.0, 0.5, 9.0, 0.5),       # run under 10 um
    ("TopMetal2", 6.0, 2.0, 45.0, 4.0),    # run under 50 um
    ("TopMetal2", 4.5, 2.0, 60.0, 4.0),    # not wider than 5 um
])
def test_wide_spacing_outside_the_rule(tmp_path, capsys, metal, wide, narrow, run_length, space):
    path = write(tmp_path / "a.gds", pair(metal, wide, narrow, space, run_length))
    code, out, _ = run(path, capsys)
    assert code == 0, out


def test_wide_spacing_two_wide_lines(tmp_path, capsys):
    boxes = [(METAL["Metal5"], (0, 0, 12, 20)), (METAL["Metal5"], (12.4, 0, 24.4, 20))]
    code, out, _ = run(write(tmp_path / "a.gds", boxes), capsys)
    assert code == 1
    assert [found[2] for found in reported(out, "Metal5 wide spacing")] == pytest.approx([0.4], abs=1e-3)
    assert "needs 0.6 um" in out


def test_wide_spacing_own_shape_clean(tmp_path, capsys):
    # A wide L and a plate with a narrow tab raise nothing by themselves
    boxes = [(METAL["Metal2"], (0, 0, 12, 12)), (METAL["Metal2"], (12, 5, 12.3, 6)),
             (METAL["Metal2"], (20, 0, 21, 10)), (METAL["Metal2"], (20, 0, 30, 1))]
    code, out, _ = run(write(tmp_path / "a.gds", boxes), capsys)
    assert code == 0, out


def test_wide_spacing_notch(tmp_path, capsys):
    # One polygon with a 0.2 um slot beside its wide part
    boxes = [(METAL["Metal2"], (0, 0, 1, 5)), (METAL["Metal2"], (1, 0, 1.5, 0.5)),
             (METAL["Metal2"], (1.2, 0, 1.5, 5))]
    code, out, _ = run(write(tmp_path / "a.gds", boxes), capsys)
    assert code == 1
    assert reported(out, "Metal2 wide spacing")[0][2] == pytest.approx(0.2, abs=1e-3)


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def test_missing_gds(tmp_path, capsys):
    code, out, err = run(str(tmp_path / "none.gds"), capsys)
    assert code == 2
    assert "no such file" in err


def test_unreadable_gds(tmp_path, capsys):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"this is not a layout\n" * 10)
    code, out, err = run(str(path), capsys)
    assert code == 2
    assert "not a readable layout" in err


def test_empty_gds(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    code, out, err = run(str(path), capsys)
    assert code == 2
    assert "no top cell" in err


def test_named_top_missing(tmp_path, capsys):
    path = write(tmp_path / "a.gds", [(ACTIV, (0, 0, 1, 1))])
    code = kit_rules.main([path, "--top", "capbank"])
    assert code == 2
    assert "no cell named capbank" in capsys.readouterr().err


def test_several_tops(tmp_path, capsys):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    path = str(tmp_path / "a.gds")
    layout.write(path)
    code, out, err = run(path, capsys)
    assert code == 2
    assert "several top cells" in err
    assert kit_rules.main([path, "--top", "two"]) == 0


def test_exit_status_from_the_shell(tmp_path):
    bad = write(tmp_path / "a.gds", pair("Metal1", 0.5, 0.16, 0.2, 5.0))
    result = subprocess.run([sys.executable, str(SCRIPT), bad], capture_output=True, text=True)
    assert result.returncode == 1
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds")],
                            capture_output=True, text=True)
    assert result.returncode == 2
