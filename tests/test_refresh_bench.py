"""Tests of the refresh bench's summary reader and of its refusal to report a run that failed."""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "rtl"))
import refresh_bench  # noqa: E402
from refresh_bench import BenchError, read_count  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# The stand-in tools run with only their own folder on PATH
CAT = shutil.which("cat")
SLEEP = shutil.which("sleep")


def case(name):
    return (CASES / name).read_text()


# Known answers

def test_three_failures_read_as_three():
    assert read_count(case("refresh_three_failures.log")) == 3


def test_clean_run_reads_zero():
    text = "cycles = 6227\nrefreshes = 159\nfailures = 0\n"
    assert read_count(text) == 0


def test_record_run_gives_lost_bits_and_failures():
    text = case("refresh_record.log")
    assert read_count(text, "lost_bits") == 2
    assert read_count(text) == 1


# Output that must be refused

@pytest.mark.parametrize("name", [
    "refresh_no_summary.log",
    "refresh_garbled.log",
    "refresh_two_summaries.log",
    "refresh_uncounted.log",
    "refresh_crashed.log",
    "refresh_model_fatal.log",
])
def test_refused(name):
    with pytest.raises(BenchError):
        read_count(case(name))


@pytest.mark.parametrize("line", ["failures = -1", "failures = 2.5", "failures =", "failures: 0",
                                  "failures = nan", "failures = 0 0"])
def test_garbled_numbers(line):
    with pytest.raises(BenchError):
        read_count(f"cycles = 10\n{line}\n")


def test_lines_after_the_summary():
    with pytest.raises(BenchError):
        read_count("failures = 0\ncycles = 10\n")


def test_empty_output():
    with pytest.raises(BenchError):
        read_count("")


def test_record_run_without_lost_bits():
    with pytest.raises(BenchError):
        read_count(case("refresh_three_failures.log"), "lost_bits")


# The command on a fake project with stand-in tools

@pytest.fixture
def project(tmp_path, monkeypatch):
    root = tmp_path / "project"
    for source in refresh_bench.SOURCES + [refresh_bench.DEFAULT_PARAMS]:
        (root / source).parent.mkdir(parents=True, exist_ok=True)
        (root / source).write_text("// stand-in\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    monkeypatch.setattr(refresh_bench, "ROOT", root)
    monkeypatch.setenv("PATH", str(tools))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tools


def tool(folder, name, body):
    path = folder / name
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)


# iverilog stand-in that writes its -o file
COMPILER = 'while [ $# -gt 0 ]; do if [ "$1" = -o ]; then : > "$2"; fi; shift; done'


def test_command_prints_the_count(project, capsys):
    tool(project, "iverilog", COMPILER)
    tool(project, "vvp", f"{CAT} {CASES / 'refresh_three_failures.log'}")
    assert refresh_bench.main([]) == 0
    assert capsys.readouterr().out == "failures = 3\n"


@pytest.mark.parametrize("vvp, says", [
    ("echo 'failures = 0'; exit 139", "exited with 139"),
    ("echo 'cycles = 10'", "no 'failures = N' line"),
    (f"{SLEEP} 5; echo 'failures = 0'", "ran past 1 s"),
])
def test_failed_runs_exit_nonzero_and_print_no_count(project, capsys, vvp, says):
    tool(project, "iverilog", COMPILER)
    tool(project, "vvp", vvp)
    assert refresh_bench.main(["--timeout", "1"]) != 0
    printed = capsys.readouterr()
    assert "failures" not in printed.out
    assert says in printed.err


def test_compile_error(project, capsys):
    tool(project, "iverilog", "echo 'syntax error' >&2; exit 2")
    tool(project, "vvp", "echo 'failures = 0'")
    assert refresh_bench.main([]) != 0
    printed = capsys.readouterr()
    assert "failures" not in printed.out
    assert "iverilog failed" in printed.err


def test_missing_tool(project, capsys):
    tool(project, "iverilog", COMPILER)
    assert refresh_bench.main([]) != 0
    printed = capsys.readouterr()
    assert "failures" not in printed.out
    assert "vvp is not on PATH" in printed.err


def test_missing_parameter_file(project, capsys):
    tool(project, "iverilog", COMPILER)
    tool(project, "vvp", "echo 'failures = 0'")
    assert refresh_bench.main(["--params", "model/params/absent.txt"]) != 0
    printed = capsys.readouterr()
    assert "failures" not in printed.out
    assert "missing file" in printed.err
