# ----------------------------------------------------------------------------
# tests/test_logic.py   logic bench runner: parsing and failures
# ----------------------------------------------------------------------------
import pytest

from medrik import logic


def test_count_read():
    assert logic.parse_count("cases = 272\nfailures = 3\n", "failures") == 3


def test_count_other_name_ignored():
    text = "reset_unknowns = 7\nfailures = 0\n"
    assert logic.parse_count(text, "reset_unknowns") == 7
    assert logic.parse_count(text, "failures") == 0


@pytest.mark.parametrize("text", ["cases = 272\n", "", "failures = 1\nfailures = 0\n"])
def test_missing_or_repeated_line_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_count(text, "failures")


@pytest.mark.parametrize("value", ["x", "-1", "1.5", "3a"])
def test_garbled_count_fails(value):
    with pytest.raises(logic.LogicError):
        logic.parse_count(f"failures = {value}\n", "failures")


def test_compile_error_fails(tmp_path):
    bench = tmp_path / "broken_tb.sv"
    bench.write_text("module broken_tb; initial begin $display(\"failures = 0\") end endmodule\n")
    with pytest.raises(logic.LogicError):
        logic.run_bench(str(bench), "failures", tmp_path)


def test_run_without_count_fails(tmp_path):
    bench = tmp_path / "silent_tb.sv"
    bench.write_text("module silent_tb; initial $finish; endmodule\n")
    with pytest.raises(logic.LogicError):
        logic.run_bench(str(bench), "failures", tmp_path)
