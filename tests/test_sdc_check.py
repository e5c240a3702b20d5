"""Tests of the SDC's Q delay against the slowest measured clock to Q."""

import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import sdc_check  # noqa: E402

SDC = """create_clock -name clk -period 5.0 [get_ports clk]
set_input_delay {*}$outside -max 1.0 $processor_inputs
set_input_delay {*}$outside -max 3.6 $macro_data
set_input_delay {*}$outside -min 1.0 $macro_data
"""


def run_folder(bench, corner, tclk, tq):
    folder = bench / corner
    folder.mkdir(parents=True)
    lines = [f"access_read 0 {tclk} {tclk + 1.2e-9}"]
    lines += [f"access_bit 0 {bit} {edge}" for bit, edge in enumerate(tq)]
    lines.append("access_reads_done 1")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_worst_clock_to_q_over_benches_in_both_orders(tmp_path):
    for order, (first, second) in enumerate(((3.44e-9, 2.1e-9), (2.1e-9, 3.44e-9))):
        column, neighbours = tmp_path / f"c{order}", tmp_path / f"n{order}"
        run_folder(column, "tt", 20e-9, [22.0e-9, 22.1e-9])
        run_folder(column, "ss_cold_temp_85.0", 20e-9, [20e-9 + first, 21.5e-9])
        run_folder(neighbours, "ss_cold_temp_85.0", 20e-9, [20e-9 + second, 21.5e-9])
        worst_run, worst, delay = sdc_check.check(SDC, [column, neighbours])
        assert worst == pytest.approx(3.44)
        assert delay == pytest.approx(3.6)
        assert worst_run.endswith("ss_cold_temp_85.0")


def test_margin_under_a_tenth_fails(tmp_path):
    run_folder(tmp_path / "column", "tt", 20e-9, [23.55e-9])
    (tmp_path / "x.sdc").write_text(SDC)
    assert sdc_check.main([str(tmp_path / "x.sdc"), str(tmp_path / "column")]) == 1
    run_folder(tmp_path / "fast", "tt", 20e-9, [23.45e-9])
    assert sdc_check.main([str(tmp_path / "x.sdc"), str(tmp_path / "fast")]) == 0


@pytest.mark.parametrize(
    "text",
    [
        "",
        SDC.replace("-max 3.6 $macro_data", "-max x3.6 $macro_data"),
        SDC + "set_input_delay {*}$outside -max 3.7 $macro_data\n",
        SDC.replace("$macro_data\n", "$processor_inputs\n", 1),
    ],
)
def test_garbled_sdc_fails(text):
    with pytest.raises(sdc_check.PickError):
        sdc_check.sdc_q_delay(text)


def test_missing_runs_fail(tmp_path):
    (tmp_path / "x.sdc").write_text(SDC)
    assert sdc_check.main([str(tmp_path / "x.sdc"), str(tmp_path / "none")]) == 1
    (tmp_path / "empty" / "tt").mkdir(parents=True)
    assert sdc_check.main([str(tmp_path / "x.sdc"), str(tmp_path / "empty")]) == 1


def test_run_without_a_clock_edge_fails(tmp_path):
    folder = tmp_path / "column" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("access_read 0 21.2e-9\naccess_bit 0 0 22e-9\naccess_reads_done 1\n")
    with pytest.raises(sdc_check.PickError):
        sdc_check.check(SDC, [tmp_path / "column"])


def test_rows_hold_the_macro_inside_the_sdc():
    delay = sdc_check.sdc_q_delay((ROOT / "flow/semkeep_refresh.sdc").read_text())
    rows = []
    for config in ("signoff/semkeep.toml", "signoff/semkeep_column.toml"):
        specs = tomllib.loads((ROOT / config).read_text()).get("spec", [])
        # the bank's rows belong to its own controller, which is not built
        rows += [row for row in specs if row["figure"].endswith(".clk_to_q_ns") and not row["name"].startswith("bank_")]
    assert len(rows) == 4
    for row in rows:
        assert row["max"] + sdc_check.MARGIN_NS <= delay + 1e-9, row["name"]
