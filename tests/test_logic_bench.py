import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

REPORT = "- S i m u l a t i o n   R e p o r t: Verilator 5.046\n"
PASS_LOG = "pass balance_12 code 12\n- tb_elliq_model.sv:239: Verilog $finish\n" + REPORT
MISS_LOG = ("error at 606.0 ns: decision 4 cycle 5: code 13 done 0\n"
            "error at 776.0 ns: final code 12, want 13 within 0\n"
            "FAIL rounding_up_12_6 code 12\n" + REPORT)
RESET_PASS = "samples = 5370\ndone_rises = 2\nunknown_outputs = 0\n"
RESET_TWO = ("unknown az from 0.5 ns\nunknown az_b from 0.5 ns\n"
             "samples = 5370\ndone_rises = 2\nunknown_outputs = 2\n")


def case(name, expected=0):
    return bench.Case(name, "calibrate", float(expected), expected)


# model bench logs

def test_case_pass():
    assert bench.read_case(PASS_LOG, 0, "balance_12") == (True, 12, [])


def test_case_miss_keeps_its_errors():
    passed, code, errors = bench.read_case(MISS_LOG, 0, "rounding_up_12_6")
    assert not passed
    assert code == 12
    assert len(errors) == 2


def test_failure_count(capsys):
    results = [(case("balance_00"), True, 0, []),
               (case("balance_01", 1), False, 2, ["error at 1.0 ns: a"]),
               (case("balance_02", 2), True, 2, []),
               (case("balance_03", 3), False, 4, ["error at 2.0 ns: b"])]
    assert bench.report_cases(results) == 2
    lines = capsys.readouterr().out.splitlines()
    assert "missed: balance_01 balance_03" in lines
    assert "checks = 4" in lines
    assert "failures = 2" in lines


@pytest.mark.parametrize("text, returncode", [
    ("", 0),
    (REPORT, 0),
    (PASS_LOG, 1),
    (PASS_LOG.replace("code 12", "code twelve"), 0),
    (PASS_LOG + "pass balance_12 code 12\n", 0),
    ("pass balance_13 code 13\n", 0),
    ("error at 5.0 ns: done low\npass balance_12 code 12\n", 0),
    ("FAIL balance_12 code 11\n", 0),
    ("%Error: model: cannot open params\n" + PASS_LOG, 0),
])
def test_case_log_that_does_not_say_fails(text, returncode):
    with pytest.raises(bench.BenchError):
        bench.read_case(text, returncode, "balance_12")


# reset test logs

def test_reset_pass():
    assert bench.read_reset(RESET_PASS, 0) == []


def test_reset_unknown_count():
    assert bench.read_reset(RESET_TWO, 0) == [("az", 0.5), ("az_b", 0.5)]


@pytest.mark.parametrize("text, returncode", [
    ("", 0),
    (RESET_PASS, 1),
    ("samples = 5370\ndone_rises = 2\n", 0),
    (RESET_PASS.replace("done_rises = 2", "done_rises = 1"), 0),
    (RESET_PASS.replace("samples = 5370", "samples = 0"), 0),
    (RESET_TWO.replace("unknown_outputs = 2", "unknown_outputs = 1"), 0),
    ("timeout at 4000.0 ns\n" + RESET_PASS, 0),
    (RESET_PASS.replace("unknown_outputs = 0", "unknown_outputs = none"), 0),
])
def test_reset_log_that_does_not_say_fails(text, returncode):
    with pytest.raises(bench.BenchError):
        bench.read_reset(text, returncode)


# the reset test on the RTL, and on a copy with one reset value dropped

def test_reset_test_on_the_sar(tmp_path):
    assert bench.run_reset_test(tmp_path) == []


def test_reset_test_counts_an_unreset_flop(tmp_path, monkeypatch):
    source = (ROOT / "logic/elliq_sar.sv").read_text()
    line = "            az      <= 1'b1;\n"
    assert source.count(line) == 1
    copy = tmp_path / "elliq_sar.sv"
    copy.write_text(source.replace(line, ""))
    monkeypatch.setattr(bench, "SAR", [copy, ROOT / "logic/sg13g2_lgcp_1.sv"])
    assert bench.run_reset_test(tmp_path / "run") == [("az", 0.5), ("az_b", 0.5)]


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.shutil, "which", lambda name: None)
    assert bench.main() == 1
    out = capsys.readouterr().out
    assert "failures =" not in out
    assert "unknown_outputs =" not in out


def test_build_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "tb_elliq_model.sv"
    broken.write_text("module tb_elliq_model;\n    logic clk\nendmodule\n")
    monkeypatch.setattr(bench, "MODEL_BENCH", broken)
    with pytest.raises(bench.BenchError):
        bench.build_model_bench(tmp_path / "build")


def test_hung_tool_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.execute(["sleep", "5"], tmp_path, 0.2, "sleep")
