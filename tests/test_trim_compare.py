"""The trimmed macro keeps what column_read needs, and the comparison of the two read benches fails
on a difference of 1% or on a missing figure."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "cells"))
import make_decks  # noqa: E402
import make_macro  # noqa: E402
import trim_compare  # noqa: E402


# Trimmed macro

def test_kept_rows_are_the_rows_column_read_uses():
    rows = {cycle["row"] for cycle in make_decks.column_read_schedule().cycles if cycle["op"] in "RW"}
    assert rows <= set(make_macro.KEEP_ROWS)


def test_same_ports_as_the_whole_macro():
    whole = make_macro.macro().splitlines()
    trimmed = make_macro.trimmed_macro().splitlines()

    def ports(lines, name):
        start = next(i for i, line in enumerate(lines) if line.startswith(f".subckt {name} "))
        words = lines[start].split()[2:]
        for line in lines[start + 1:]:
            if not line.startswith("+"):
                break
            words += line[1:].split()
        return words

    assert ports(trimmed, "semkeep_macro_trim") == ports(whole, "semkeep_macro")


def test_every_column_is_instanced_once():
    lines = make_macro.trimmed_macro(keep_rows=(3, 12), keep_columns=(0, 1)).splitlines()
    columns = [line.split()[0] for line in lines if line.startswith("xcol")]
    assert sorted(columns) == sorted(f"xcol{c}" for c in range(make_macro.COLUMNS))
    drawn = [line for line in lines if line.startswith(("xcol0 ", "xcol1 "))]
    assert all(not line.endswith("_trim") for line in drawn)


def test_left_out_cells_load_their_rows():
    lines = make_macro.trimmed_macro(keep_rows=(3, 12), keep_columns=(0, 1)).splitlines()
    loads = {line.split()[0]: line.split()[-1] for line in lines if line.startswith("xtrwl")}
    wire, device = make_macro.CELL_WIRE["RWL"], make_macro.CELL_DEVICE["RWL"]
    assert loads["xtrwl4"] == f"c={14 * (wire + device):.3f}f"
    assert loads["xtrwl3"] == f"c={14 * (wire - make_macro.RBL_TO_RWL):.3f}f"


def test_bad_rows_and_columns_are_refused():
    with pytest.raises(SystemExit):
        make_macro.trimmed_macro(keep_rows=(16,))
    with pytest.raises(SystemExit):
        make_macro.trimmed_macro(keep_columns=(16,))
    with pytest.raises(SystemExit):
        make_macro.trimmed_macro(rows=12)


# Comparison

RUSAGE = """Total analysis time (seconds) = {seconds}
Accepted timepoints = 472
Rejected timepoints = 149
Transient iterations = 2730
"""


def write_run(point, bench, access, clock_to_q, signal=270.0, post=True, seconds=100.0):
    folder = point / bench / "spec" / bench / "tt_temp_27.0"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"signal_mv_read0 = {signal}\n" + RUSAGE.format(seconds=seconds))
    if post:
        (folder / "post.log").write_text(f"t_access_ns = {access}\nclk_to_q_ns = {clock_to_q}\n")


def test_agreement_passes(tmp_path, capsys):
    point = tmp_path / "tt_27"
    write_run(point, "column_read", 1.3048, 2.1304)
    write_run(point, "column_read_trim", 1.3100, 2.1400, signal=272.0, seconds=80.0)
    assert trim_compare.main(["compare", str(point)]) == 0
    out = capsys.readouterr().out
    assert "| tt_27 | t_access_ns | 1.3048 | 1.31 | +0.40% |" in out
    assert "| tt_27 | column_read_trim | 80.0 | 472 | 149 | 2730 |" in out


def test_one_percent_fails(tmp_path, capsys):
    point = tmp_path / "ss_cold_85"
    write_run(point, "column_read", 2.0, 3.0)
    write_run(point, "column_read_trim", 2.02, 3.0)
    assert trim_compare.main(["compare", str(point)]) == 1
    assert "FAIL ss_cold_85: t_access_ns differs by +1.00%" in capsys.readouterr().out


def test_missing_figure_fails(tmp_path, capsys):
    point = tmp_path / "tt_27"
    write_run(point, "column_read", 1.3, 2.1)
    write_run(point, "column_read_trim", 1.3, 2.1, post=False)
    assert trim_compare.main(["compare", str(point)]) == 1
    assert "no t_access_ns" in capsys.readouterr().out


def test_missing_run_fails(tmp_path, capsys):
    point = tmp_path / "tt_27"
    write_run(point, "column_read", 1.3, 2.1)
    assert trim_compare.main(["compare", str(point)]) == 1
    assert "0 run folders" in capsys.readouterr().out
