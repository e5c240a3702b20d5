"""The trimmed macro keeps what column_read needs, and the comparison of the two read benches."""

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


# Tight decks

DECK = """* a read bench
.include ../cells/semkeep_sense.sp

.control
set num_threads=1
option method=gear
tran 5p 25n
rusage all
.endc
.end
"""


def test_tight_copy_changes_the_option_line_only(tmp_path):
    source = trim_compare.HERE / "column_read.sp"
    copy = trim_compare.tight_copy(DECK, source, tmp_path / "decks")
    assert "option method=gear reltol=1e-4\n" in copy
    assert "option method=gear\n" not in copy
    include = next(line for line in copy.splitlines() if line.startswith(".include"))
    target = (tmp_path / "decks" / include.split()[1]).resolve()
    assert target == ROOT / "cells" / "semkeep_sense.sp"
    rest = [line for line in copy.splitlines() if not line.startswith((".include", "option"))]
    assert rest == [line for line in DECK.splitlines() if not line.startswith((".include", "option"))]


@pytest.mark.parametrize("deck", [
    DECK.replace("option method=gear\n", ""),
    DECK.replace("option method=gear\n", "option method=gear\noption method=gear\n"),
    DECK.replace("option method=gear\n", "option method=gear reltol=1e-4\n"),
])
def test_option_line_not_there_once_fails(tmp_path, deck):
    with pytest.raises(trim_compare.CompareError, match="option method=gear"):
        trim_compare.tight_copy(deck, trim_compare.HERE / "column_read.sp", tmp_path)


def test_committed_decks_give_tight_copies(tmp_path):
    assert trim_compare.main(["trim_compare.py", "decks", str(tmp_path)]) == 0
    for bench in trim_compare.BENCHES:
        copy = (tmp_path / f"{bench}_tight.sp").read_text()
        assert copy.count("option method=gear reltol=1e-4\n") == 1


def test_deck_without_the_option_line_fails(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    for bench in trim_compare.BENCHES:
        (benches / f"{bench}.sp").write_text(DECK.replace("option method=gear\n", "option method=trap\n"))
    with pytest.raises(trim_compare.CompareError, match="0 times"):
        trim_compare.write_decks(tmp_path / "decks", benches)


# Comparison

RUSAGE = """Total analysis time (seconds) = {seconds}
Accepted timepoints = 472
Rejected timepoints = 149
Transient iterations = 2730
Transient iterations for the last time point = 0
"""

AGREE = {"access": 1.3, "clock_to_q": 2.0}


def write_run(point, bench, access, clock_to_q, signal=270.0, post=True, seconds=100.0):
    folder = point / bench / "spec" / bench / "tt_temp_27.0"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"signal_mv_read0 = {signal}\n" + RUSAGE.format(seconds=seconds))
    if post:
        (folder / "post.log").write_text(f"t_access_ns = {access}\nclk_to_q_ns = {clock_to_q}\n")


def write_point(point, own=None, tight=None, whole=None):
    """All four runs of a point; own and tight give the trimmed macro's figures at each tolerance."""
    for suffix, trimmed in (("", own or AGREE), ("_tight", tight or AGREE)):
        write_run(point, "column_read" + suffix, **(whole or AGREE))
        write_run(point, "column_read_trim" + suffix, **trimmed)


def test_agreement_passes(tmp_path, capsys):
    point = tmp_path / "tt_27"
    write_point(point, tight={"access": 1.3052, "clock_to_q": 2.0})
    assert trim_compare.main(["trim_compare.py", "compare", str(point)]) == 0
    out = capsys.readouterr().out
    assert "| Point | Figure | column_read_tight | column_read_trim_tight | Difference |" in out
    assert "| tt_27 | t_access_ns | 1.3 | 1.3052 | +0.40% |" in out
    assert "| tt_27 | column_read_trim_tight | 100.0 | 472 | 149 | 2730 |" in out
    assert "FAIL" not in out


def test_both_tables_are_printed(tmp_path, capsys):
    point = tmp_path / "tt_27"
    write_point(point)
    assert trim_compare.main(["trim_compare.py", "compare", str(point)]) == 0
    out = capsys.readouterr().out
    own = out.index("Decks' own tolerance, information only")
    tight = out.index("reltol 1e-4, judged")
    assert own < out.index("| Point | Figure | column_read | column_read_trim | Difference |") < tight
    assert out.count("| tt_27 | clk_to_q_ns |") == 2


def test_own_tolerance_is_not_judged(tmp_path, capsys):
    point = tmp_path / "tt_27"
    write_point(point, own={"access": 1.3212, "clock_to_q": 2.02})
    assert trim_compare.main(["trim_compare.py", "compare", str(point)]) == 0
    out = capsys.readouterr().out
    assert "| tt_27 | t_access_ns | 1.3 | 1.3212 | +1.63% |" in out
    assert "FAIL" not in out


def test_one_percent_at_reltol_fails(tmp_path, capsys):
    point = tmp_path / "ss_cold_85"
    write_point(point, tight={"access": 1.3, "clock_to_q": 2.02})
    assert trim_compare.main(["trim_compare.py", "compare", str(point)]) == 1
    assert "FAIL ss_cold_85: clk_to_q_ns differs by +1.00% at reltol 1e-4" in capsys.readouterr().out


@pytest.mark.parametrize("bench, row", [
    ("column_read", "| tt_27 | t_access_ns | missing | 1.3 | missing |"),
    ("column_read_trim_tight", "| tt_27 | t_access_ns | 1.3 | missing | missing |"),
])
def test_missing_figure_fails(tmp_path, capsys, bench, row):
    point = tmp_path / "tt_27"
    write_point(point)
    (point / bench / "spec" / bench / "tt_temp_27.0" / "post.log").unlink()
    assert trim_compare.main(["trim_compare.py", "compare", str(point)]) == 1
    out = capsys.readouterr().out
    assert f"FAIL {point / bench}/spec/{bench}/tt_temp_27.0/post.log: no t_access_ns" in out
    assert row in out


def test_zero_on_the_whole_macro_fails(tmp_path, capsys):
    point = tmp_path / "tt_27"
    write_point(point, whole={"access": 0, "clock_to_q": 2.0})
    assert trim_compare.main(["trim_compare.py", "compare", str(point)]) == 1
    assert "FAIL tt_27: column_read_tight gives t_access_ns = 0, not comparable" in capsys.readouterr().out


def test_read_without_sae_edge_fails(tmp_path, capsys):
    point = tmp_path / "tt_27"
    write_point(point)
    log = point / "column_read" / "spec" / "column_read" / "tt_temp_27.0" / "run.log"
    log.write_text(log.read_text().replace("signal_mv_read0 = 270.0", "signal_mv_read0 = -1"))
    assert trim_compare.main(["trim_compare.py", "compare", str(point)]) == 1
    assert "a read without an SAE edge" in capsys.readouterr().out


def test_missing_run_fails(tmp_path, capsys):
    point = tmp_path / "tt_27"
    write_point(point)
    for folder in (point / "column_read_tight" / "spec" / "column_read_tight").glob("*"):
        for path in folder.iterdir():
            path.unlink()
        folder.rmdir()
    assert trim_compare.main(["trim_compare.py", "compare", str(point)]) == 1
    assert "column_read_tight: 0 run folders" in capsys.readouterr().out
