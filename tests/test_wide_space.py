# ---------------------------------------------------------------------------
# test_wide_space.py    the deck of space beside wide metal, on drawn cases
# ---------------------------------------------------------------------------
import pathlib
import shutil
import subprocess

import klayout.db as kdb
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "layout" / "wide_space.drc"
FAULTS = ROOT / "tests" / "faults"
METAL5 = (67, 0)


def run_deck(gds, tmp_path):
    result = subprocess.run(["klayout", "-b", "-rd", "gds=%s" % gds,
                             "-rd", "report=%s" % (tmp_path / "wide.lyrdb"), "-r", str(DECK)],
                            capture_output=True, text=True, timeout=300)
    counts = {}
    for line in result.stdout.splitlines():
        rule, _, count = line.partition(": ")
        if rule.startswith("M") and "." in rule and count.isdigit():
            counts[rule] = int(count)
    assert len(counts) == 10, result.stdout + result.stderr
    return result.returncode, counts


def draw(tmp_path, boxes):
    """A cell of Metal5 boxes, in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    index = layout.layer(*METAL5)
    for box in boxes:
        cell.shapes(index).insert(kdb.DBox(*box))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("rule, boxes, markers", [
    # two 12 um plates 0.3 um apart over 12 um, as the trim ladder's MIM plates stood
    ("M5.f", [(0, 0, 12, 12), (0, 12.3, 12, 24.3)], 1),
    # a 0.5 um line 0.3 um beside a 12 um plate over 12 um
    ("M5.f", [(0, 0, 12, 12), (0, 12.3, 12, 12.8)], 1),
    # the same line at 0.6 um
    ("M5.f", [(0, 0, 12, 12), (0, 12.6, 12, 13.1)], 0),
    # the same line over a run of 8 um only
    ("M5.f", [(0, 0, 12, 12), (0, 12.3, 8, 12.8)], 0),
    # two 9 um plates, neither wider than 10 um
    ("M5.f", [(0, 0, 9, 9), (0, 9.3, 9, 18.3)], 0),
    # a 0.2 um line 0.2 um beside a 0.5 um line over 2 um
    ("M5.e", [(0, 0, 0.5, 2), (0.7, 0, 0.9, 2)], 1),
    # two 0.2 um lines 0.22 um apart over 2 um, neither wider than 0.39 um
    ("M5.e", [(0, 0, 0.2, 2), (0.42, 0, 0.62, 2)], 0),
])
def test_wide_metal5_space(tmp_path, rule, boxes, markers):
    code, counts = run_deck(draw(tmp_path, boxes), tmp_path)
    assert counts[rule] == markers
    assert sum(counts.values()) == markers
    assert (code != 0) == (markers > 0)


def test_a_narrow_tab_does_not_make_its_line_wide(tmp_path):
    # a 0.26 um line with a 0.56 um tab 0.33 um long, 0.2 um beside a 0.16 um
    # line over 1.2 um: only the tab is wider than 0.39 um, and it runs 0.33 um
    boxes = [(0, 0, 0.26, 1.6), (-0.3, 0.6, 0.26, 0.93), (0.46, 0.2, 0.62, 1.4)]
    code, counts = run_deck(draw(tmp_path, boxes), tmp_path)
    assert counts["M5.e"] == 0
    assert code == 0


def test_the_trim_ladder_plates_are_caught(tmp_path):
    """The planted patch draws the ladder's MIM plates apart again."""
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "layout", copy / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / "wide_plates.patch")], cwd=copy, check=True,
                   capture_output=True)
    subprocess.run(["make", "-f", str(ROOT / "Makefile"), "-C", str(copy), "build/layout/trimladder.gds"],
                   check=True, capture_output=True, timeout=300)
    code, counts = run_deck(copy / "build" / "layout" / "trimladder.gds", tmp_path)
    assert counts["M5.f"] == 2
    assert code != 0
