# ----------------------------------------------------------------------------
# tests/test_latchup.py   substrate ties' reach (LU.b), known answers
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from medrik import latchup

ROOT = Path(__file__).resolve().parent.parent
ACTIV, PSD, NWELL, NSD_BLOCK = (1, 0), (14, 0), (31, 0), (7, 21)


def gds(tmp_path, boxes, name="cell.gds", tops=1):
    """A layout of boxes (layer, x1, y1, x2, y2 in um) in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell")
    for index in range(1, tops):
        layout.create_cell(f"other{index}").shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, 100, 100))
    for pair, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(*pair)).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def test_n_active_within_reach_passes_with_its_farthest_distance(tmp_path):
    path = gds(tmp_path, tie(-1, 0, 0, 10) + [(ACTIV, 5, 0, 15, 10)])
    name, farthest, places = latchup.judge(path)
    assert (name, places) == ("cell", [])
    assert farthest == pytest.approx(15.0, abs=0.03)


def test_a_long_strip_with_one_end_at_a_tie_fails_beyond_the_reach(tmp_path):
    # one region, its near end 1 um from the tie: the failure the part-by-part judgement exists for
    path = gds(tmp_path, tie(-1, 0, 0, 1) + [(ACTIV, 1, 0, 31, 1)])
    _, farthest, places = latchup.judge(path)
    assert farthest == pytest.approx(31.0, abs=0.03)
    assert len(places) == 1
    assert places[0][0] == pytest.approx(25.5, abs=0.05)           # the part from x = 20 to 31


def test_distance_is_euclidean_across_a_corner(tmp_path):
    # a small square off the tie's corner: its far corner 14 um out in x and in y is 19.8 um away;
    # one 15 um out in both, 21.2 um, fails though each axis alone is within 20 um
    near = gds(tmp_path, tie(-1, -1, 0, 0) + [(ACTIV, 13.5, 13.5, 14, 14)], "near.gds")
    far = gds(tmp_path, tie(-1, -1, 0, 0) + [(ACTIV, 14.5, 14.5, 15, 15)], "far.gds")
    assert latchup.judge(near)[1] == pytest.approx(14 * 2 ** 0.5, abs=0.03)
    assert latchup.judge(near)[2] == []
    assert latchup.judge(far)[1] == pytest.approx(15 * 2 ** 0.5, abs=0.03)
    assert len(latchup.judge(far)[2]) == 1


def test_p_active_in_an_nwell_is_no_substrate_tie(tmp_path):
    boxes = tie(-1, 0, 0, 10) + [(NWELL, -2, -1, 1, 11), (ACTIV, 5, 0, 6, 10)]
    _, farthest, places = latchup.judge(gds(tmp_path, boxes))
    assert farthest is None and len(places) == 1


def test_n_active_in_an_nwell_or_under_nsd_block_is_not_judged(tmp_path):
    boxes = tie(-1, 0, 0, 1) + [(ACTIV, 5, 0, 6, 1), (ACTIV, 40, 0, 41, 1), (NWELL, 39, -1, 42, 2),
                                (ACTIV, 60, 0, 61, 1), (NSD_BLOCK, 59.5, -0.5, 61.5, 1.5)]
    _, farthest, places = latchup.judge(gds(tmp_path, boxes))
    assert farthest == pytest.approx(6.0, abs=0.03) and places == []


def test_a_cell_without_ties_fails(tmp_path):
    path = gds(tmp_path, [(ACTIV, 0, 0, 1, 1)])
    assert latchup.judge(path)[1] is None
    assert latchup.main([str(path)]) == 1


def test_missing_garbled_or_empty_layouts_are_errors(tmp_path, capsys):
    with pytest.raises(latchup.LatchupError, match="no such layout"):
        latchup.judge(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(latchup.LatchupError, match="not a readable layout"):
        latchup.judge(garbled)
    with pytest.raises(latchup.LatchupError, match="nothing to judge"):
        latchup.judge(gds(tmp_path, tie(0, 0, 1, 1), "ties.gds"))
    with pytest.raises(latchup.LatchupError, match="2 top cells"):
        latchup.judge(gds(tmp_path, tie(0, 0, 1, 1), "two.gds", tops=2))
    assert latchup.main([str(garbled)]) == 2
    assert latchup.main([]) == 2
    assert latchup.main([str(gds(tmp_path, tie(-1, 0, 0, 1) + [(ACTIV, 1, 0, 2, 1)], "good.gds"))]) == 0
    assert re.search(r"^cell: farthest N\+Activ from a substrate tie 2\.0[0-2] um", capsys.readouterr().out, re.M)


def test_planted_missing_gap_tie_in_the_drawn_core_fails(tmp_path):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is needed to draw the core"
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    assert kit.is_dir(), f"no kit's klayout folder at {kit}"
    for folder in ("layout", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(ROOT / "tests/faults/no_gap_tie.patch")],
                   check=True)
    output = tmp_path / "core.gds"
    subprocess.run([klayout, "-zz", "-r", str(tmp_path / "layout" / "core.py"), "-rd", f"output={output}"],
                   check=True, env={**os.environ, "KLAYOUT_PATH": str(kit)}, capture_output=True)
    run = subprocess.run([sys.executable, "-m", "medrik.latchup", str(output)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 1, run.stdout + run.stderr
    assert "LU.b: 4 parts of N+Activ beyond 20 um" in run.stdout
