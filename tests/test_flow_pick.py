"""Tests of the flow pick on finish reports and routing metrics with a known answer."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "pick"))
import flow_pick  # noqa: E402
from runlog import PickError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RULE = "=" * 74
DASHES = "-" * 74


def corner_report(slacks):
    """slacks: list of (corner, setup, hold) in ns, in report order."""
    lines = [RULE, "finish report_worst_slack", DASHES, "worst slack max 0.00"]
    for corner, setup, hold in slacks:
        lines += ["", RULE, f"finish worst_slack corner {corner}", DASHES,
                  f"worst slack max {setup:.4f}", f"worst slack min {hold:.4f}"]
    return "\n".join(lines) + "\n"


def flow_folder(tmp_path, report=None, metrics=None):
    """A run folder laid out as the flow leaves it; None leaves that file out."""
    if report is not None:
        path = tmp_path / flow_pick.FINISH_REPORT
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(report)
    if metrics is not None:
        path = tmp_path / flow_pick.ROUTE_METRICS
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(metrics)
    return tmp_path


def run(folder, capsys):
    code = flow_pick.main(["flow_pick", str(folder)])
    return code, capsys.readouterr().out


# Known answers

def test_known_report_and_metrics(tmp_path, capsys):
    folder = flow_folder(tmp_path, (CASES / "flow_finish.rpt").read_text(), (CASES / "flow_route.json").read_text())
    values = flow_pick.figures(folder)
    assert values["setup_slack_ns"] == pytest.approx(-0.1234, abs=1e-6)
    assert values["hold_slack_ns"] == pytest.approx(0.0713, abs=1e-6)
    assert values["drc_violations"] == 3
    code, out = run(folder, capsys)
    assert code == 0
    assert out.splitlines() == ["setup_slack_ns = -0.1234", "hold_slack_ns = 0.0713", "drc_violations = 3"]


def test_clean_route_counts_zero():
    assert flow_pick.route_violations('{"detailedroute__route__drc_errors__iter:0": 61, "detailedroute__route__drc_errors": 0}') == 0


# Worst over the corners, in both orders

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize(
    "slacks, setup, hold",
    [
        ([("slow", 0.21, 0.35), ("fast", 1.40, 0.62)], 0.21, 0.35),    # slow worse in both
        ([("slow", 0.90, 0.48), ("fast", 0.33, 0.07)], 0.33, 0.07),    # fast worse in both
        ([("slow", 0.12, 0.50), ("fast", 0.80, -0.04)], 0.12, -0.04),  # setup at slow, hold at fast
        ([("slow", 0.75, 0.02), ("fast", -0.15, 0.30)], -0.15, 0.02),  # setup at fast, hold at slow
    ],
)
def test_worst_corner_in_both_orders(slacks, setup, hold, order):
    found = flow_pick.worst_slacks(corner_report(slacks[::order]))
    assert found == pytest.approx((setup, hold), abs=1e-6)


# Inputs that must fail

def test_missing_corner_fails(tmp_path, capsys):
    folder = flow_folder(tmp_path, (CASES / "flow_finish_slow_only.rpt").read_text(), (CASES / "flow_route.json").read_text())
    code, out = run(folder, capsys)
    assert code == 1
    assert "fast" in out and "slack_ns" not in out


@pytest.mark.parametrize(
    "report",
    [
        "",
        corner_report([("slow", 0.2, 0.1)]),
        corner_report([("fast", 0.2, 0.1)]),
        corner_report([("slow", 0.2, 0.1), ("typical", 0.3, 0.2)]),
        corner_report([("slow", 0.2, 0.1), ("slow", 0.3, 0.2), ("fast", 0.4, 0.3)]),
        corner_report([("slow", 0.2, 0.1), ("fast", 0.4, 0.3)]).replace("worst slack min 0.3000", ""),
        corner_report([("slow", 0.2, 0.1), ("fast", 0.4, 0.3)]).replace("min 0.1000", "max 0.1000"),
        corner_report([("slow", 0.2, 0.1), ("fast", 0.4, 0.3)]).replace("0.4000", "garbage"),
        corner_report([("slow", 0.2, 0.1), ("fast", 0.4, 0.3)]).replace("0.4000", "nan"),
        corner_report([("slow", 0.2, 0.1), ("fast", 0.4, 0.3)]).replace("0.4000", "0.4000 ns"),
        corner_report([("slow", 0.2, 0.1), ("fast", 0.4, 0.3)]).replace("0.4000", "1000000043329398871556523614962693701632.0000"),
        corner_report([("slow", 0.2, 0.1), ("fast", 0.4, 0.3)]).replace("worst slack min 0.1000", "worst slack min 0.1000\ntns max 0.00"),
    ],
    ids=["empty", "slow only", "fast only", "unknown corner", "repeated corner", "no hold line",
         "two setup lines", "garbled number", "not a number", "trailing word", "no timed path", "stray line"],
)
def test_garbled_report_fails(tmp_path, capsys, report):
    with pytest.raises(PickError):
        flow_pick.worst_slacks(report)
    folder = flow_folder(tmp_path, report, (CASES / "flow_route.json").read_text())
    code, out = run(folder, capsys)
    assert code == 1
    assert out.startswith("error:") and " = " not in out


@pytest.mark.parametrize(
    "metrics",
    [
        "",
        "{",
        "[]",
        '{"detailedroute__route__drc_errors__iter:0": 5}',
        '{"detailedroute__route__drc_errors": "0"}',
        '{"detailedroute__route__drc_errors": 0.0}',
        '{"detailedroute__route__drc_errors": -1}',
        '{"detailedroute__route__drc_errors": null}',
    ],
)
def test_garbled_metrics_fail(tmp_path, capsys, metrics):
    with pytest.raises(PickError):
        flow_pick.route_violations(metrics)
    folder = flow_folder(tmp_path, (CASES / "flow_finish.rpt").read_text(), metrics)
    code, out = run(folder, capsys)
    assert code == 1 and " = " not in out


@pytest.mark.parametrize("missing", ["report", "metrics"])
def test_missing_file_fails(tmp_path, capsys, missing):
    report = None if missing == "report" else (CASES / "flow_finish.rpt").read_text()
    metrics = None if missing == "metrics" else (CASES / "flow_route.json").read_text()
    code, out = run(flow_folder(tmp_path, report, metrics), capsys)
    assert code == 1 and " = " not in out


def test_missing_folder_fails(tmp_path, capsys):
    code, out = run(tmp_path / "absent", capsys)
    assert code == 1 and " = " not in out
