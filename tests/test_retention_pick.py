"""Tests of the retention pick on logs with a known answer."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "pick"))
import retention_pick  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def log(rows):
    lines = ["some ngspice chatter", "vdd_level = 1.32"]
    for number, (hold, one, zero) in enumerate(rows, start=1):
        lines.append(f"retention_read {number} {hold} {one} {zero} 1.1 0.1")
    lines.append(f"retention_reads_done {len(rows)}")
    return "\n".join(lines) + "\n"


def decaying(side, slope=1.0, start=400.0, holds=range(0, 1001, 20)):
    """One side falls by slope mV per us from start, the other stays at 500 mV."""
    rows = []
    for hold in holds:
        falling = start - slope * hold
        rows.append((hold, falling, 500.0) if side == "one" else (hold, 500.0, falling))
    return rows


# Known answers

@pytest.mark.parametrize("side", ["one", "zero"])
def test_crossing_of_a_straight_decay(side):
    values = retention_pick.figures(retention_pick.parse_reads(log(decaying(side))))
    assert values["t_retention_us"] == pytest.approx(300.0)
    assert values["retention_lower_bound"] == 0
    assert values[f"{side}_mv"] == pytest.approx(380.0)
    assert values["signal_mv"] == pytest.approx(380.0)


def test_crossing_between_reads_is_interpolated():
    rows = [(0, 300, 500), (20, 200, 500), (40, 50, 500)]
    values = retention_pick.figures(retention_pick.parse_reads(log(rows)))
    # 200 mV at 20 us to 50 mV at 40 us crosses 100 mV two thirds of the way
    assert values["t_retention_us"] == pytest.approx(20 + 20 * 100 / 150)


def test_worse_side_sets_the_crossing_in_both_orders():
    for one_slope, zero_slope in ((1.0, 2.0), (2.0, 1.0)):
        rows = [(hold, 400 - one_slope * hold, 400 - zero_slope * hold) for hold in range(0, 401, 20)]
        values = retention_pick.figures(retention_pick.parse_reads(log(rows)))
        assert values["t_retention_us"] == pytest.approx(150.0)
        assert values["signal_mv"] == pytest.approx(360.0)


def test_no_crossing_is_a_lower_bound():
    rows = [(hold, 300.0, 290.0) for hold in range(0, 1501, 20)]
    values = retention_pick.figures(retention_pick.parse_reads(log(rows)))
    assert values["t_retention_us"] == 1500
    assert values["retention_lower_bound"] == 1


def test_first_read_under_the_limit():
    rows = [(0, 90, 500), (20, 80, 500)]
    values = retention_pick.figures(retention_pick.parse_reads(log(rows)))
    assert values["t_retention_us"] == 0
    assert values["retention_lower_bound"] == 0


def test_a_logged_run(tmp_path):
    # a cut of a real run's log, with the read lines the deck writes
    (tmp_path / "run.log").write_text((CASES / "retention_run.log").read_text())
    assert retention_pick.main(["pick", str(tmp_path)]) == 0
    values = retention_pick.figures(retention_pick.parse_reads((CASES / "retention_run.log").read_text()))
    # the stored 0 falls from 109.9 mV at 700 us to 42.6 mV at 800 us
    assert values["t_retention_us"] == pytest.approx(714.75, abs=0.1)
    assert values["zero_crossing_us"] == values["t_retention_us"]
    assert "one_crossing_us" not in values


# Inputs that must fail

def test_missing_log(tmp_path):
    assert retention_pick.main(["pick", str(tmp_path)]) == 1


@pytest.mark.parametrize(
    "text",
    [
        "retention_read 1 0 400 400 1 0\nretention_read 2 20 400\nretention_reads_done 2\n",
        "retention_read 1 0 400 400 1 0\nretention_read 2 20 nan? 400 1 0\nretention_reads_done 2\n",
        "retention_read 1 0 400 400 1 0\nretention_read 2 20 400 400 1 0\n",
        "retention_read 1 0 400 400 1 0\nretention_reads_done 2\n",
        "retention_read 1 0 400 400 1 0\nretention_read 2 -1 400 400 1 0\nretention_reads_done 2\n",
        "retention_read 2 0 400 400 1 0\nretention_read 1 20 400 400 1 0\nretention_reads_done 2\n",
        "",
    ],
)
def test_garbled_logs_fail(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    assert retention_pick.main(["pick", str(tmp_path)]) == 1
