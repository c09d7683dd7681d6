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


def test_a_configuration_without_spec_runs_fails(tmp_path, capsys):
    ran = tmp_path / "ran" / "spec" / "pulse" / "tt"
    ran.mkdir(parents=True)
    (ran / "run.log").write_text("Total analysis time (seconds) = 60\n")
    (tmp_path / "empty").mkdir()
    with pytest.raises(SystemExit) as stop:
        cputime.main([str(tmp_path / "ran"), str(tmp_path / "empty")])
    assert "no bench ran" in str(stop.value.code)
    assert "total CPU-minutes: 1.0" in capsys.readouterr().out


def test_every_configuration_with_runs_passes(tmp_path, capsys):
    ran = tmp_path / "ran" / "spec" / "pulse" / "tt"
    ran.mkdir(parents=True)
    (ran / "run.log").write_text("Total analysis time (seconds) = 30\n")
    cputime.main([str(tmp_path / "ran")])
    assert "total CPU-minutes: 0.5" in capsys.readouterr().out
