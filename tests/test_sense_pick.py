"""Tests of the SAE margin and precharge picks, and of the schedule check of the deck generator."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "pick"))
import access_pick  # noqa: E402
import make_decks  # noqa: E402


def read_log(reads, precharge=None, pre_n=None):
    """reads: list of (tclk, trwl, (sae rise, sae fall), [tq per bit]); precharge: list per read of
    VDD - V(RBL) in mV per bit; pre_n: list per read of (PRE_N rise, PRE_N fall)."""
    lines = ["vdd_level = 1.08"]
    for number, (tclk, trwl, sae, edges) in enumerate(reads):
        lines.append(f"access_read {number} {tclk} {trwl}")
        if sae is not None:
            lines.append(f"access_sae {number} {sae[0]} {sae[1]}")
        if pre_n is not None and pre_n[number] is not None:
            lines.append(f"access_precharge {number} {pre_n[number][0]} {pre_n[number][1]}")
        lines += [f"access_bit {number} {bit} {edge}" for bit, edge in enumerate(edges)]
    lines.append(f"access_reads_done {len(reads)}")
    for number, levels in enumerate(precharge or []):
        lines += [f"precharge_bit {number} {bit} {level}" for bit, level in enumerate(levels)]
    return "\n".join(lines) + "\n"


def figures(text):
    return access_pick.figures(access_pick.parse_edges(text))


def pick(text, tmp_path):
    (tmp_path / "run.log").write_text(text)
    return access_pick.main(["pick", str(tmp_path)])


# SAE margin: known answers

def test_sae_margin_is_fall_less_last_q():
    reads = [(20e-9, 21.3e-9, (22.2e-9, 23.8e-9), [23.1e-9, 23.3e-9, 23.2e-9])]
    values = figures(read_log(reads))
    assert values["sae_width_ns"] == pytest.approx(1.6)
    assert values["sense_decide_ns"] == pytest.approx(1.1)
    assert values["sae_margin_ns"] == pytest.approx(0.5)


def test_smallest_margin_in_both_orders():
    wide = (20e-9, 21.3e-9, (22.2e-9, 23.8e-9), [23.1e-9, 23.0e-9])
    tight = (25e-9, 26.3e-9, (27.2e-9, 28.3e-9), [28.1e-9, 27.9e-9])
    for reads in ([wide, tight], [tight, wide]):
        values = figures(read_log(reads))
        assert values["sae_margin_ns"] == pytest.approx(0.2)
        assert values["sae_width_ns"] == pytest.approx(1.1)
        assert values["sense_decide_ns"] == pytest.approx(0.9)


def test_margin_may_be_negative():
    reads = [(20e-9, 21.3e-9, (22.2e-9, 22.8e-9), [23.1e-9, 23.0e-9])]
    assert figures(read_log(reads))["sae_margin_ns"] == pytest.approx(-0.3)


def test_no_sae_lines_gives_no_sae_figures():
    reads = [(20e-9, 21.3e-9, None, [23.1e-9, 23.0e-9])]
    assert "sae_margin_ns" not in figures(read_log(reads))


# SAE margin: inputs that must fail

@pytest.mark.parametrize(
    "reads",
    [
        [(20e-9, 21.3e-9, (-1, -1), [23.1e-9])],                   # no SAE edge
        [(20e-9, 21.3e-9, (22.2e-9, -1), [23.1e-9])],              # SAE never falls
        [(20e-9, 21.3e-9, (23.8e-9, 22.2e-9), [23.1e-9])],         # rise and fall swapped
        [(20e-9, 21.3e-9, (21.0e-9, 23.8e-9), [23.1e-9])],         # SAE ahead of the wordline
        [(20e-9, 21.3e-9, (22.2e-9, 23.8e-9), [21.9e-9])],         # Q moved before SAE
        [(20e-9, 21.3e-9, (22.2e-9, 23.8e-9), [23.1e-9]),
         (25e-9, 26.3e-9, None, [28.0e-9])],                       # SAE logged for one read only
    ],
)
def test_missing_or_swapped_sae_fails(tmp_path, reads):
    assert pick(read_log(reads), tmp_path) == 1


def test_sae_logged_twice_fails(tmp_path):
    text = read_log([(20e-9, 21.3e-9, (22.2e-9, 23.8e-9), [23.1e-9])])
    text = text.replace("access_bit", "access_sae 0 22.2e-9 23.8e-9\naccess_bit", 1)
    assert pick(text, tmp_path) == 1


@pytest.mark.parametrize("line", ["access_sae 0 22.2e-9", "access_sae 0 22.2e-9 fall"])
def test_garbled_sae_line_fails(tmp_path, line):
    text = read_log([(20e-9, 21.3e-9, None, [23.1e-9])]).replace("access_bit", line + "\naccess_bit", 1)
    assert pick(text, tmp_path) == 1


# PRE_N against the wordline and SAE: known answers

def test_pre_n_edges_against_rwl_and_sae():
    reads = [(20e-9, 21.3e-9, (22.2e-9, 23.8e-9), [23.1e-9])]
    values = figures(read_log(reads, pre_n=[(20.9e-9, 23.95e-9)]))
    assert values["pre_n_off_before_rwl_ns"] == pytest.approx(0.4)
    assert values["pre_n_on_after_sae_ns"] == pytest.approx(0.15)
    assert values["rwl_to_sae_ns"] == pytest.approx(0.9)


def test_pre_n_smallest_in_both_orders():
    early = (20e-9, 21.3e-9, (22.2e-9, 23.8e-9), [23.1e-9])
    late = (25e-9, 26.3e-9, (27.3e-9, 28.8e-9), [28.1e-9])
    wide, tight = (20.9e-9, 24.3e-9), (26.1e-9, 28.85e-9)
    for reads, pre_n in (([early, late], [wide, tight]), ([late, early], [tight, wide])):
        values = figures(read_log(reads, pre_n=pre_n))
        assert values["pre_n_off_before_rwl_ns"] == pytest.approx(0.2)
        assert values["pre_n_on_after_sae_ns"] == pytest.approx(0.05)
        assert values["rwl_to_sae_ns"] == pytest.approx(1.0)


def test_precharge_on_under_sae_is_negative():
    reads = [(20e-9, 21.3e-9, (22.2e-9, 23.8e-9), [23.1e-9])]
    values = figures(read_log(reads, pre_n=[(20.9e-9, 23.5e-9)]))
    assert values["pre_n_on_after_sae_ns"] == pytest.approx(-0.3)


@pytest.mark.parametrize(
    "pre_n",
    [
        [(-1, 23.9e-9)],             # PRE_N never rose
        [(20.9e-9, -1)],             # PRE_N never fell after SAE
        [(23.9e-9, 20.9e-9)],        # rise and fall swapped
        [(20.9e-9, 22.0e-9)],        # PRE_N fell before SAE rose
    ],
)
def test_missing_or_swapped_pre_n_fails(tmp_path, pre_n):
    reads = [(20e-9, 21.3e-9, (22.2e-9, 23.8e-9), [23.1e-9])]
    assert pick(read_log(reads, pre_n=pre_n), tmp_path) == 1


def test_pre_n_for_one_read_only_fails(tmp_path):
    reads = [(20e-9, 21.3e-9, (22.2e-9, 23.8e-9), [23.1e-9]), (25e-9, 26.3e-9, (27.2e-9, 28.8e-9), [28.1e-9])]
    assert pick(read_log(reads, pre_n=[(20.9e-9, 23.9e-9), None]), tmp_path) == 1


@pytest.mark.parametrize("line", ["access_precharge 0 20.9e-9", "access_precharge 0 20.9e-9 on"])
def test_garbled_pre_n_line_fails(tmp_path, line):
    text = read_log([(20e-9, 21.3e-9, (22.2e-9, 23.8e-9), [23.1e-9])]).replace("access_bit", line + "\naccess_bit", 1)
    assert pick(text, tmp_path) == 1


# Precharge: known answers

def test_precharge_is_the_farthest_bitline_either_side():
    reads = [(20e-9, 21.3e-9, (22.2e-9, 23.8e-9), [23.1e-9, 23.0e-9, 23.2e-9])]
    for levels in ([2.0, 12.5, -3.0], [12.5, -3.0, 2.0]):
        assert figures(read_log(reads, [levels]))["rbl_precharge_mv"] == pytest.approx(12.5)
    assert figures(read_log(reads, [[2.0, -14.0, 3.0]]))["rbl_precharge_mv"] == pytest.approx(14.0)


def test_failed_precharge_measure_reads_as_volts():
    # the deck starts each level 10 V low, so a measure that failed is 11,080 mV from VDD
    reads = [(20e-9, 21.3e-9, (22.2e-9, 23.8e-9), [23.1e-9, 23.0e-9])]
    assert figures(read_log(reads, [[1.0, 11080.0]]))["rbl_precharge_mv"] > 10000


# Precharge: inputs that must fail

def test_precharge_missing_a_bit_fails(tmp_path):
    reads = [(20e-9, 21.3e-9, (22.2e-9, 23.8e-9), [23.1e-9, 23.0e-9])]
    assert pick(read_log(reads, [[1.0]]), tmp_path) == 1


@pytest.mark.parametrize("line", ["precharge_bit 0 0", "precharge_bit 0 0 low", "precharge_bit 3 0 1.0"])
def test_garbled_precharge_line_fails(tmp_path, line):
    reads = [(20e-9, 21.3e-9, (22.2e-9, 23.8e-9), [23.1e-9])]
    assert pick(read_log(reads) + line + "\n", tmp_path) == 1


# The deck generator's schedules

def test_generated_schedules_are_accepted():
    for build in (make_decks.pattern_schedule, make_decks.address_schedule, make_decks.column_read_schedule):
        reads = build().expected_reads()
        assert reads


def test_pattern_checks_512_bits():
    assert len(make_decks.pattern_schedule().expected_reads()) * make_decks.WORD_BITS == 512


def test_first_read_checked_is_refused():
    schedule = make_decks.Schedule()
    schedule.write(0, 0x5555)
    schedule.read(0)
    with pytest.raises(make_decks.ScheduleError, match="first read"):
        schedule.expected_reads()


def test_read_expecting_the_word_before_it_is_refused():
    # the inverse pass of the first pattern bench read row 0 right after row 15, both 0xAAAA
    schedule = make_decks.Schedule()
    schedule.write(15, 0xAAAA)
    schedule.write(0, 0x5555)
    schedule.read(15, checked=False)
    schedule.write(0, 0xAAAA)
    schedule.read(0)
    with pytest.raises(make_decks.ScheduleError, match="word of the read before"):
        schedule.expected_reads()


def test_unchecked_read_still_counts_as_the_read_before():
    schedule = make_decks.Schedule()
    schedule.write(1, 0x1234)
    schedule.write(2, 0x1234)
    schedule.read(1, checked=False)
    schedule.read(2)
    with pytest.raises(make_decks.ScheduleError):
        schedule.expected_reads()


def test_read_of_an_unwritten_row_is_refused():
    schedule = make_decks.Schedule()
    schedule.write(1, 0x1234)
    schedule.read(1, checked=False)
    schedule.read(2)
    with pytest.raises(make_decks.ScheduleError, match="never written"):
        schedule.expected_reads()
