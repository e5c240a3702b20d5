"""Tests of the nominal-offset pick on bisection logs with a known answer."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "pick"))
import offset_pick  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def log(trials):
    """A deck log with one trial line for each (delta_mv, q)."""
    lines = ["some ngspice chatter", "level               =  1.200000e+00"]
    lines += [f"offset_trial {delta:g} {q}" for delta, q in trials]
    return "\n".join(lines) + "\n"


def bisect(offset_mv, low=-20.0, high=20.0, halvings=8):
    """The trials the deck runs against a latch that flips exactly at offset_mv."""
    trials = [(low, 1), (high, 0)]
    for _ in range(halvings):
        middle = (low + high) / 2
        q = int(middle < offset_mv)
        trials.append((middle, q))
        if q:
            low = middle
        else:
            high = middle
    return trials


def pick(text):
    return offset_pick.offset(offset_pick.parse_trials(text))


def run(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return offset_pick.main(["pick", str(tmp_path)])


# Known answers

def test_positive_offset():
    # 3.4 mV lies between 3.28125 (reads 1) and 3.4375 (reads 0)
    values = pick(log(bisect(3.4)))
    assert values["offset_mv"] == pytest.approx(3.359375, abs=1e-9)
    assert values["offset_bracket_mv"] == pytest.approx(0.15625, abs=1e-9)
    assert values["offset_trials"] == 10


def test_negative_offset():
    values = pick(log(bisect(-0.9)))
    assert values["offset_mv"] == pytest.approx(-0.859375, abs=1e-9)
    assert values["offset_bracket_mv"] == pytest.approx(0.15625, abs=1e-9)


def test_both_orders():
    trials = bisect(1.7)
    forward = pick(log(trials))
    backward = pick(log(trials[::-1]))
    assert forward == backward
    assert forward["offset_mv"] == pytest.approx(1.640625, abs=1e-9)


def test_bracket_from_the_nearest_trials():
    # a far 1 and a far 0 logged after the close ones change nothing
    trials = [(0.5, 1), (0.7, 0), (-3.0, 1), (4.0, 0)]
    values = pick(log(trials))
    assert values["offset_mv"] == pytest.approx(0.6, abs=1e-9)
    assert values["offset_bracket_mv"] == pytest.approx(0.2, abs=1e-9)


def test_main_prints_figures(tmp_path, capsys):
    assert run(tmp_path, log(bisect(3.4))) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"offset_mv", "offset_bracket_mv", "offset_trials"}
    assert float(printed["offset_mv"]) == pytest.approx(3.359375, abs=1e-5)


def test_a_logged_run(tmp_path):
    text = (CASES / "offset_nominal_run.log").read_text()
    assert run(tmp_path, text) == 0
    values = pick(text)
    # -0.3125 mV reads 1 and -0.15625 mV reads 0
    assert values["offset_mv"] == pytest.approx(-0.234375, abs=1e-9)
    assert values["offset_bracket_mv"] == pytest.approx(0.15625, abs=1e-9)
    assert values["offset_trials"] == 10


# Inputs that must fail

def test_missing_log(tmp_path):
    assert offset_pick.main(["pick", str(tmp_path)]) == 1


def test_no_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert offset_pick.main(["pick"]) == 1


GOOD = log(bisect(3.4))


@pytest.mark.parametrize(
    "text",
    [
        "",
        "some ngspice chatter\n",
        GOOD.replace("offset_trial 3.4375 0", "offset_trial 3.4375"),
        GOOD.replace("offset_trial 3.4375 0", "offset_trial 3.4375 0 1"),
        GOOD.replace("offset_trial 3.4375 0", "offset_trial 3.4375 0.5"),
        GOOD.replace("offset_trial 3.4375 0", "offset_trial nan 0"),
        GOOD.replace("offset_trial 3.4375 0", "offset_trial 3.4375 zero"),
        GOOD.replace("offset_trial 3.4375 0", "offset_trial 3,4375 0"),
        GOOD + "error: Q at 0.6 V after the read at 3.4 mV\n",
    ],
    ids=["empty", "no trials", "short line", "long line", "half a bit", "nan", "word",
         "comma", "deck error"],
)
def test_garbled_logs_fail(tmp_path, text):
    assert run(tmp_path, text) == 1


def test_a_one_above_a_zero_fails(tmp_path):
    assert run(tmp_path, log(bisect(3.4) + [(3.0, 0)])) == 1
    assert run(tmp_path, log([(0.5, 0), (0.6, 1)])) == 1


def test_one_difference_read_both_ways_fails(tmp_path):
    assert run(tmp_path, log([(-1.0, 1), (0.0, 1), (0.0, 0), (1.0, 0)])) == 1


def test_too_wide_a_bracket_fails(tmp_path):
    # seven halvings leave 0.3125 mV
    assert run(tmp_path, log(bisect(3.4, halvings=7))) == 1
    assert run(tmp_path, log([(-20, 1), (20, 0)])) == 1


@pytest.mark.parametrize("q", [0, 1])
def test_one_sided_trials_fail(tmp_path, q):
    assert run(tmp_path, log([(-20, q), (20, q), (0, q)])) == 1
