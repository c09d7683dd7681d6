# ----------------------------------------------------------------------------
# tests/test_deck.py   command benches' ngspice runs, failed and clean
# ----------------------------------------------------------------------------
import os
import stat

import pytest

from medrik import deck
from medrik.measure import MeasureError

CLEAN = "Doing analysis at TEMP = 27.000000\nTotal analysis time (seconds) = 1.5\n"
FALLBACK = ("Warning: gmin stepping failed\nWarning: source stepping failed\n"
            "Note: Transient op started\nNote: Transient op finished successfully\n" + CLEAN)


def fake_ngspice(folder, log, status=0):
    """An ngspice on PATH that prints log and exits with status."""
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    (folder / "log.txt").write_text(log)
    tool.write_text(f"#!/bin/sh\ncat '{folder / 'log.txt'}'\nexit {status}\n")
    tool.chmod(tool.stat().st_mode | stat.S_IXUSR)
    return f"{tool.parent}{os.pathsep}{os.environ['PATH']}"


def run(tmp_path, monkeypatch, log, status=0):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, log, status))
    path = tmp_path / "bench.sp"
    path.write_text("* bench\n.end\n")
    return deck.run_ngspice(tmp_path, path, "bench")


def test_a_clean_run_returns_its_log(tmp_path, monkeypatch):
    assert "Total analysis time" in run(tmp_path, monkeypatch, CLEAN)


def test_an_operating_point_from_a_transient_start_fails_the_run(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="ngspice failed"):
        run(tmp_path, monkeypatch, FALLBACK)


@pytest.mark.parametrize("log, status", [("Error: no such vector shaper\n" + CLEAN, 0),
                                         ("doAnalyses: TRAN:  Timestep too small\n", 0),
                                         (CLEAN, 1)])
def test_an_error_or_a_failed_exit_fails_the_run(tmp_path, monkeypatch, log, status):
    with pytest.raises(MeasureError, match="ngspice failed"):
        run(tmp_path, monkeypatch, log, status)
