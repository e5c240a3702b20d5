"""Tests of the access and power picks on logs with a known answer."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "pick"))
import access_pick  # noqa: E402
import power_pick  # noqa: E402


def edge_log(reads, clock=True):
    """reads: list of (tclk, trwl, [tq per bit]) in seconds."""
    lines = ["vdd_level = 1.2"]
    for number, (tclk, trwl, edges) in enumerate(reads):
        lines.append(f"access_read {number} {tclk} {trwl}" if clock else f"access_read {number} {trwl}")
        lines += [f"access_bit {number} {bit} {edge}" for bit, edge in enumerate(edges)]
    lines.append(f"access_reads_done {len(reads)}")
    return "\n".join(lines) + "\n"


def pick(text, tmp_path, module):
    (tmp_path / "run.log").write_text(text)
    return module.main(["pick", str(tmp_path)])


# Access: known answers

def test_slowest_bit_of_every_read():
    reads = [
        (10e-9, 10.8e-9, [12.0e-9, 12.2e-9, 11.9e-9]),
        (15e-9, 15.8e-9, [17.0e-9, 16.9e-9, 17.3e-9]),
    ]
    values = access_pick.figures(access_pick.parse_edges(edge_log(reads)))
    assert values["t_access_ns"] == pytest.approx(1.5)
    assert values["clk_to_q_ns"] == pytest.approx(2.3)


def test_worst_read_found_in_both_orders():
    slow = (10e-9, 10.8e-9, [12.8e-9, 11.9e-9])
    fast = (15e-9, 15.8e-9, [16.9e-9, 16.8e-9])
    for reads in ([slow, fast], [fast, slow]):
        values = access_pick.figures(access_pick.parse_edges(edge_log(reads)))
        assert values["t_access_ns"] == pytest.approx(2.0)
        assert values["clk_to_q_ns"] == pytest.approx(2.8)


def test_access_without_a_clock():
    reads = [(0, 2.0e-9, [3.1e-9, 3.0e-9, 3.2e-9])]
    values = access_pick.figures(access_pick.parse_edges(edge_log(reads, clock=False)))
    assert values["t_access_ns"] == pytest.approx(1.2)
    assert "clk_to_q_ns" not in values


# Access: inputs that must fail

@pytest.mark.parametrize(
    "reads",
    [
        [(10e-9, 10.8e-9, [-1, 12e-9])],          # a Q edge not found
        [(10e-9, -1, [12e-9, 12e-9])],            # the wordline edge not found
        [(10e-9, 10.8e-9, [10.5e-9, 12e-9])],     # Q moved before the wordline
        [(11e-9, 10.8e-9, [12e-9, 12e-9])],       # clock after the wordline
    ],
)
def test_missing_or_swapped_edges_fail(tmp_path, reads):
    assert pick(edge_log(reads), tmp_path, access_pick) == 1


@pytest.mark.parametrize(
    "text",
    [
        "",
        "access_read 0 1e-8 1.1e-8\naccess_bit 0 0 1.2e-8\n",
        "access_read 0 1e-8 1.1e-8\naccess_bit 0 0 1.2e-8\naccess_reads_done 2\n",
        "access_read 0 1e-8 1.1e-8\naccess_bit 0 0 1.2e-8 7\naccess_reads_done 1\n",
        "access_read 0 1e-8 1.1e-8\naccess_bit 0 0 garbage\naccess_reads_done 1\n",
        "access_read 0 1e-8 1.1e-8\naccess_bit 0 0 1.2e-8\naccess_bit 0 0 1.3e-8\naccess_reads_done 1\n",
        "access_read 0 1e-8 1.1e-8\naccess_bit 0 0 1.2e-8\naccess_read 1 2e-8 2.1e-8\naccess_reads_done 2\n",
    ],
)
def test_garbled_edge_logs_fail(tmp_path, text):
    assert pick(text, tmp_path, access_pick) == 1


def test_missing_edge_log(tmp_path):
    assert access_pick.main(["pick", str(tmp_path)]) == 1


# Power: known answers

@pytest.mark.parametrize("order", [("checker", "ones"), ("ones", "checker")])
def test_worse_power_in_both_orders(tmp_path, order):
    power = {"checker": 0.8, "ones": 1.1}
    text = "".join(f"power_reads {name} {power[name]}\n" for name in order) + "power_period_ns 5\n"
    values, worst = power_pick.figures(*power_pick.parse_windows(text))
    assert worst == "ones"
    assert values["power_mw"] == pytest.approx(1.1)
    assert values["energy_per_read_pj"] == pytest.approx(5.5)
    assert pick(text, tmp_path, power_pick) == 0


@pytest.mark.parametrize(
    "text",
    [
        "",
        "power_reads checker 0.8\npower_period_ns 5\n",
        "power_reads checker 0.8\npower_reads ones 1.1\n",
        "power_reads checker 0.8\npower_reads ones -1.1\npower_period_ns 5\n",
        "power_reads checker 0.8\npower_reads ones 1.1x\npower_period_ns 5\n",
        "power_reads checker 0.8\npower_reads checker 1.1\npower_period_ns 5\n",
        "power_reads checker 0.8\npower_reads ones nan\npower_period_ns 5\n",
    ],
)
def test_garbled_power_logs_fail(tmp_path, text):
    assert pick(text, tmp_path, power_pick) == 1
