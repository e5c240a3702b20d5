import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "pick"))

from run_profile import ProfileError, count_transistors, main, runs, rusage, table  # noqa: E402

DECK = """* title
.include cells.spice
xa in mid vdd 0 pair
xb mid out vdd 0 pair
xc out 0 cparasitic c=10f
.end
"""

CELLS = """* cells
.subckt inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u
+ l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u $ comment
.ends
.subckt pair a y vdd vss
x1 m a vdd vss inv
x2 y m vdd vss inv
* xcomment y m vdd vss inv
xw y vss sg13_hv_nmos w=0.3u l=0.6u
xr y vss rppd w=0.5u l=1u
.ends
"""

LOG = """Total analysis time (seconds) = 12.5
Accepted timepoints = 400
Rejected timepoints = 100
Transient iterations = 2000
"""


def write_run(folder, log=LOG):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.log").write_text(log)


def test_count_expands_every_level(tmp_path):
    write_run(tmp_path / "run")
    # pair holds two inverters and one hv device: 5, twice
    assert count_transistors(tmp_path / "run" / "run.sp") == 10


def test_count_refuses_a_loop(tmp_path):
    (tmp_path / "loop.sp").write_text(".subckt a x\nx1 x b\n.ends\n.subckt b x\nx1 x a\n.ends\nx0 n a\n")
    with pytest.raises(ProfileError, match="instances itself"):
        count_transistors(tmp_path / "loop.sp")


def test_rusage_reads_the_figures():
    assert rusage(LOG) == {"seconds": 12.5, "accepted": 400, "rejected": 100, "iterations": 2000, "analyses": 1}


def test_rusage_sums_the_analyses_of_a_rerun_deck():
    assert rusage(LOG + LOG)["iterations"] == 4000


@pytest.mark.parametrize("text", [LOG.replace("Rejected timepoints = 100\n", ""), LOG + "Accepted timepoints = 3\n", LOG + LOG.replace("Transient iterations = 2000\n", ""),
                                  LOG.replace("= 400", "= 0"), "garbled"])
def test_rusage_refuses_a_missing_incomplete_or_empty_run(text):
    with pytest.raises(ProfileError):
        rusage(text)


def test_table_orders_benches_by_time_and_averages_a_run(tmp_path):
    write_run(tmp_path / "semkeep" / "spec" / "short" / "tt")
    write_run(tmp_path / "semkeep" / "spec" / "long" / "tt", LOG.replace("12.5", "600"))
    write_run(tmp_path / "semkeep" / "spec" / "long" / "ff_hot", LOG.replace("12.5", "600").replace("= 100", "= 300"))
    lines = table(runs(tmp_path))
    assert lines[1].split() == ["semkeep", "long", "2", "20.0", "10", "400", "200", "3.33"]
    assert lines[2].split() == ["semkeep", "short", "1", "0.2", "10", "400", "100", "4.00"]
    assert lines[-1].endswith("20.2 minutes (elapsed, per run)")


def test_an_empty_tree_fails(tmp_path, capsys):
    assert main([str(tmp_path)]) == 1
    assert "no ngspice run logs" in capsys.readouterr().out


def test_a_deck_whose_log_has_no_analysis_is_listed(tmp_path):
    write_run(tmp_path / "semkeep" / "spec" / "long" / "tt")
    write_run(tmp_path / "semkeep" / "spec" / "crashed" / "tt", "Error: no such vector\n")
    (tmp_path / "semkeep" / "spec" / "long" / "tt" / "post.log").write_text("t_access_ns = 1.3\n")
    lines = table(runs(tmp_path))
    assert lines[-1] == "semkeep crashed: 1 decks without an ngspice analysis time in their log"
    assert not any("long:" in line for line in lines)
