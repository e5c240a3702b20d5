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


def test_sixteen_row_log_gives_the_same_figures():
    text = "power_reads checker 0.9209\npower_reads ones 1.0318\npower_period_ns 5\n"
    assert power_pick.pick(text) == {
        "power_checker_mw": pytest.approx(0.9209),
        "power_ones_mw": pytest.approx(1.0318),
        "power_mw": pytest.approx(1.0318),
        "energy_per_read_pj": pytest.approx(5.159),
    }


# Power by block: known answers

BLOCKS = {
    "ones": {"decoder": 0.3, "bitlines": 0.4, "latches": 0.1, "control": 0.25, "replica": 0.05},
    "checker": {"decoder": 0.3, "bitlines": 0.2, "latches": 0.15, "control": 0.25, "replica": 0.05},
}


def block_log(blocks=BLOCKS, totals=None, swings=None, vdd="1.2"):
    totals = totals or {data: sum(split.values()) for data, split in blocks.items()}
    swings = swings or {"ones": 4.0, "checker": 2.0}
    lines = [f"power_reads {data} {total}" for data, total in totals.items()]
    lines += [f"power_block {data} {block} {value}" for data, split in blocks.items() for block, value in split.items()]
    lines += ["power_period_ns 5", f"power_vdd_v {vdd}"]
    lines += [f"rbl_swing {data} {swing}" for data, swing in swings.items()]
    return "\n".join(lines) + "\n"


def test_energy_of_the_worse_pattern_by_block(tmp_path):
    values = power_pick.pick(block_log())
    assert values["power_mw"] == pytest.approx(1.1)
    assert values["energy_per_read_pj"] == pytest.approx(5.5)
    assert values["energy_decoder_pj"] == pytest.approx(1.5)
    assert values["energy_bitlines_pj"] == pytest.approx(2.0)
    assert values["energy_replica_pj"] == pytest.approx(0.25)
    # 2 pJ at 1.2 V is 1.667 pC, over 4 V of swing
    assert values["bitline_charge_ff"] == pytest.approx(416.67, rel=1e-4)
    assert pick(block_log(), tmp_path, power_pick) == 0


def test_blocks_follow_the_worse_pattern():
    blocks = {data: dict(split) for data, split in BLOCKS.items()}
    blocks["checker"]["control"] = 0.6
    values = power_pick.pick(block_log(blocks))
    assert values["power_mw"] == pytest.approx(1.3)
    assert values["energy_control_pj"] == pytest.approx(3.0)
    assert values["bitline_charge_ff"] == pytest.approx(1e3 * 0.2 * 5 / 1.2 / 2.0)


@pytest.mark.parametrize(
    "text",
    [
        # a block that failed to measure leaves a watt, so the blocks no longer add up
        block_log({**BLOCKS, "ones": {**BLOCKS["ones"], "latches": 1200.0}}, {"ones": 1.1, "checker": 0.95}),
        block_log(totals={"ones": 1.2, "checker": 0.95}),
        # a block missing from one pattern
        block_log({**BLOCKS, "checker": {k: v for k, v in BLOCKS["checker"].items() if k != "replica"}},
                  {"ones": 1.1, "checker": 0.95}),
        # an RBL that failed to measure makes its swing negative
        block_log(swings={"ones": -994.0, "checker": 2.0}),
        block_log(swings={"ones": 4.0}),
        block_log(vdd="nan"),
        block_log().replace("power_vdd_v 1.2\n", ""),
        block_log().replace("power_block checker replica 0.05\n", "power_block checker replica 0.05\n" * 2),
        block_log().replace("power_block ones decoder 0.3", "power_block ones decoder"),
    ],
)
def test_garbled_block_logs_fail(tmp_path, text):
    assert pick(text, tmp_path, power_pick) == 1
