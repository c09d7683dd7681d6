# ----------------------------------------------------------------------------
# tests/test_cputime.py   CPU time summed from ngspice logs
# ----------------------------------------------------------------------------
import pytest

from medrik import cputime


def test_each_bench_sums_the_last_total_of_every_log(tmp_path):
    run = tmp_path / "spec" / "pulse" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("Total analysis time (seconds) = 10\nTotal analysis time (seconds) = 30\n")
    (run / "post.log").write_text("nothing\n")
    other = tmp_path / "spec" / "loops" / "tt"
    other.mkdir(parents=True)
    (other / "loop_a.log").write_text("Total analysis time (seconds) = 1.2E+01\n")
    (other / "loop_b.log").write_text("Total analysis time (seconds) = 48\n")
    silent = tmp_path / "spec" / "loops" / "ss_hot"
    silent.mkdir(parents=True)
    rows = {bench: (runs, timed, minutes) for bench, runs, timed, minutes in cputime.table(tmp_path)}
    assert rows["pulse"] == (1, 1, pytest.approx(0.5))
    assert rows["loops"] == (2, 1, pytest.approx(1.0))
