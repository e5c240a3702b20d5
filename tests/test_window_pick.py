"""Tests of the read-window pick on logs with a known answer."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "pick"))
import window_pick  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NOMINAL = 1.07


def log(rows, nominal=NOMINAL, count=None):
    """A deck log: rows of (vref_v, flags) with flags as four 0/1 values, or one bool for all four."""
    lines = ["some ngspice chatter", "vdd_level           =  1.320000e+00", f"window_nominal {nominal}"]
    for vref, flags in rows:
        if isinstance(flags, bool):
            flags = (int(flags),) * 4
        signals = " ".join(f"{(NOMINAL - vref) * 1000 + 300:.3f}" for _ in flags)
        lines.append(f"window_step {vref:.6g} {' '.join(str(flag) for flag in flags)} {signals}")
    lines.append(f"window_steps_done {len(rows) if count is None else count}")
    return "\n".join(lines) + "\n"


def sweep(low, high, first=0.60, last=1.40, step=0.01):
    """Steps from first to last that pass between low and high, both included."""
    count = round((last - first) / step) + 1
    vrefs = [round(first + index * step, 6) for index in range(count)]
    return [(vref, low - 1e-9 <= vref <= high + 1e-9) for vref in vrefs]


def pick(text):
    return window_pick.figures(*window_pick.parse_steps(text))


def run(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return window_pick.main(["pick", str(tmp_path)])


# Known answers

def test_low_margin_wider():
    values = pick(log(sweep(0.78, 1.24)))
    assert values["vref_low_v"] == pytest.approx(0.78, abs=1e-9)
    assert values["vref_high_v"] == pytest.approx(1.24, abs=1e-9)
    assert values["vref_nominal_v"] == pytest.approx(1.07, abs=1e-9)
    assert values["window_low_margin_mv"] == pytest.approx(290.0, abs=1e-6)
    assert values["window_high_margin_mv"] == pytest.approx(170.0, abs=1e-6)


def test_high_margin_wider():
    values = pick(log(sweep(0.95, 1.33)))
    assert values["vref_low_v"] == pytest.approx(0.95, abs=1e-9)
    assert values["vref_high_v"] == pytest.approx(1.33, abs=1e-9)
    assert values["window_low_margin_mv"] == pytest.approx(120.0, abs=1e-6)
    assert values["window_high_margin_mv"] == pytest.approx(260.0, abs=1e-6)


def test_one_failing_case_fails_the_step():
    rows = sweep(0.70, 1.30)
    # only the aged 0 fails at 1.25 V and above
    rows = [(vref, (1, 1, 1, 0) if vref >= 1.25 - 1e-9 else passed) for vref, passed in rows]
    values = pick(log(rows))
    assert values["vref_high_v"] == pytest.approx(1.24, abs=1e-9)
    assert values["window_high_margin_mv"] == pytest.approx(170.0, abs=1e-6)


def test_steps_in_search_order():
    # coarse steps out from the nominal, then fine steps back in, as the deck visits them
    rows = [
        (1.07, True), (1.03, True), (0.99, True), (0.95, True), (0.91, True), (0.87, True),
        (0.83, True), (0.79, False), (0.82, True), (0.81, False),
        (1.11, True), (1.15, True), (1.19, True), (1.23, True), (1.27, False),
        (1.24, True), (1.25, True), (1.26, False),
    ]
    values = pick(log(rows))
    assert values["vref_low_v"] == pytest.approx(0.82, abs=1e-9)
    assert values["vref_high_v"] == pytest.approx(1.25, abs=1e-9)
    assert values["window_low_margin_mv"] == pytest.approx(250.0, abs=1e-6)
    assert values["window_high_margin_mv"] == pytest.approx(180.0, abs=1e-6)


def test_hole_away_from_nominal_ends_the_window():
    rows = [(vref, passed and abs(vref - 0.85) > 1e-9 and abs(vref - 1.20) > 1e-9)
            for vref, passed in sweep(0.70, 1.30)]
    values = pick(log(rows))
    # 0.70 to 0.84 and 1.21 to 1.30 read again, but lie beyond a failing step
    assert values["vref_low_v"] == pytest.approx(0.86, abs=1e-9)
    assert values["vref_high_v"] == pytest.approx(1.19, abs=1e-9)
    assert values["window_low_margin_mv"] == pytest.approx(210.0, abs=1e-6)
    assert values["window_high_margin_mv"] == pytest.approx(120.0, abs=1e-6)


def test_main_prints_figures(tmp_path, capsys):
    assert run(tmp_path, log(sweep(0.78, 1.24))) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"vref_low_v", "vref_high_v", "vref_nominal_v",
                            "window_low_margin_mv", "window_high_margin_mv"}
    assert float(printed["window_low_margin_mv"]) == pytest.approx(290.0)
    assert float(printed["window_high_margin_mv"]) == pytest.approx(170.0)


def test_a_logged_run(tmp_path):
    text = (CASES / "window_run.log").read_text()
    assert run(tmp_path, text) == 0
    values = pick(text)
    # a 1 fails at 0.64 V and a 0 at 1.24 V
    assert values["vref_nominal_v"] == pytest.approx(1.07, abs=1e-9)
    assert values["vref_low_v"] == pytest.approx(0.65, abs=1e-9)
    assert values["vref_high_v"] == pytest.approx(1.23, abs=1e-9)
    assert values["window_low_margin_mv"] == pytest.approx(420.0, abs=1e-6)
    assert values["window_high_margin_mv"] == pytest.approx(160.0, abs=1e-6)


# Inputs that must fail

def test_missing_log(tmp_path):
    assert window_pick.main(["pick", str(tmp_path)]) == 1


def test_no_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert window_pick.main(["pick"]) == 1


GOOD = log(sweep(0.78, 1.24, first=0.70, last=1.30))


@pytest.mark.parametrize(
    "text",
    [
        "",
        "window_nominal 1.07\n",
        GOOD.replace("window_steps_done 61", "window_steps_done 60"),
        GOOD.replace("window_steps_done 61\n", ""),
        GOOD.replace("window_steps_done 61", "window_steps_done sixty"),
        GOOD.replace("window_nominal 1.07\n", ""),
        GOOD.replace("window_nominal 1.07", "window_nominal"),
        GOOD.replace("window_step 1.1 1 1 1 1", "window_step 1.1 1 1 1"),
        GOOD.replace("window_step 1.1 1 1 1 1", "window_step 1.1 1 2 1 1"),
        GOOD.replace("window_step 1.1 1 1 1 1", "window_step nan 1 1 1 1"),
        GOOD.replace("window_step 1.1 1 1 1 1", "window_step 1.1 1 1 1 one"),
        GOOD.replace("window_step 1.1 1 1 1 1", "window_step 1.09 1 1 1 1"),
        GOOD + "window_nominal 1.2\n",
    ],
)
def test_garbled_logs_fail(tmp_path, text):
    assert run(tmp_path, text) == 1


def test_no_step_at_nominal(tmp_path):
    rows = [(vref, passed) for vref, passed in sweep(0.78, 1.24) if abs(vref - NOMINAL) > 1e-9]
    assert run(tmp_path, log(rows)) == 1


def test_nominal_step_fails(tmp_path):
    rows = [(vref, passed and abs(vref - NOMINAL) > 1e-9) for vref, passed in sweep(0.78, 1.24)]
    assert run(tmp_path, log(rows)) == 1


def test_nominal_fails_alone(tmp_path):
    # the deck stops after a failing nominal step
    assert run(tmp_path, log([(NOMINAL, (1, 1, 0, 1))])) == 1


@pytest.mark.parametrize(
    "rows",
    [
        sweep(0.78, 1.24, first=0.80),
        sweep(0.78, 1.24, last=1.20),
        sweep(0.78, 1.24, first=0.90, last=1.10),
    ],
    ids=["low edge beyond the range", "high edge beyond the range", "both beyond"],
)
def test_too_short_a_range_fails(tmp_path, rows):
    assert run(tmp_path, log(rows)) == 1
