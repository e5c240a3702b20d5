"""Tests of the model bench: its block-run readers, the error it reports, and the model itself in Icarus."""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import model_bench  # noqa: E402
from runlog import PickError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# error against the transistors

def test_error_known_answer():
    assert model_bench.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model_bench.error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert model_bench.error_pct(2.0, 1.0) == pytest.approx(100.0)


def test_error_is_taken_against_the_transistors():
    assert model_bench.error_pct(1.0, 1.25) == pytest.approx(20.0)
    assert model_bench.error_pct(1.25, 1.0) == pytest.approx(25.0)


@pytest.mark.parametrize("model, transistor", [(1.0, 0.0), (0.0, 1.0), (-1.0, 1.0), (1.0, -1.0)])
def test_error_refuses_times_that_are_not_positive(model, transistor):
    with pytest.raises(PickError):
        model_bench.error_pct(model, transistor)


# timing deck

TIMING = ("t_clk_wwl_ns = 1.02\nt_clk_rwl_ns = 0.86\nt_rwl_sae_ns = 0.69\nt_sae_width_ns = 8.79\n"
          "t_sae_width_short_ns = 2.79\nt_cut_ns = 0.34\n")


def test_timing_known_answer():
    values = model_bench.parse_timing("noise = 3\n" + TIMING)
    assert values["t_rwl_sae_ns"] == pytest.approx(0.69)
    assert values["t_cut_ns"] == pytest.approx(0.34)
    assert values["t_sae_width_short_ns"] == pytest.approx(2.79)


@pytest.mark.parametrize(
    "text",
    [
        TIMING.replace("t_cut_ns = 0.34\n", ""),
        TIMING.replace("t_sae_width_ns = 8.79\n", ""),
        TIMING + "t_cut_ns = 0.35\n",
        TIMING.replace("0.69", "0.6x9"),
        TIMING.replace("0.69", "-1e+09"),
        TIMING.replace("0.69", "nan"),
        TIMING.replace("2.79", "-1e+09"),
        TIMING.replace("0.34", "9.9e+10"),
        "",
    ],
)
def test_timing_refuses_missing_twice_garbled_or_failed(text):
    with pytest.raises(PickError):
        model_bench.parse_timing(text)


# end of SAE: its own width, and CLK's delay where CLK ends it

def timing(own, short, cut):
    return {"t_sae_width_ns": own, "t_sae_width_short_ns": short, "t_cut_ns": cut}


def test_sae_cut_by_clk_falling():
    # today's control: SAE lasts until CLK falls, so the short read's pulse is 6 ns narrower
    assert model_bench.sae_end(timing(8.79, 2.79, 0.34)) == (8.79, 0.34)


def test_sae_of_its_own_width():
    # SAE set by its own rise ends alike on both reads, whether or not CLK fell while it was high
    assert model_bench.sae_end(timing(0.9, 0.9, -1.2)) == (0.9, None)
    assert model_bench.sae_end(timing(0.9, 0.93, 0.4)) == (0.9, None)
    assert model_bench.sae_end(timing(0.9, 0.87, 0.4)) == (0.9, None)


@pytest.mark.parametrize("values", [timing(0.9, 2.9, 0.3), timing(8.79, 2.79, -0.2), timing(8.79, 2.79, 0.0)])
def test_sae_end_refuses_a_wider_short_read_or_an_early_end(values):
    with pytest.raises(PickError):
        model_bench.sae_end(values)


# cell deck: bitline drop against storage node and time

def drop_log(levels=9, deltas=8, t_rwl=5.26e-9, swap=None):
    times = [0.25, 0.5, 0.75, 1, 1.5, 2, 2.5, 3][:deltas]
    lines = []
    for level in range(levels):
        node = -0.1 + 0.15 * level
        for time in times:
            lines.append(f"drop {node:.4f} {time} {max(0.0, node - 0.3) * 800 * time:.3f} {t_rwl}")
    if swap:
        lines[swap[0]], lines[swap[1]] = lines[swap[1]], lines[swap[0]]
    return "\n".join(lines) + "\n"


def test_drop_known_answer():
    table = model_bench.parse_drop(drop_log())
    assert len(table) == 9
    node = sorted(table)[-1]
    assert node == pytest.approx(1.1)
    assert dict(table[node])[1] == pytest.approx(640.0)


@pytest.mark.parametrize(
    "text",
    [
        drop_log(levels=8),
        drop_log(deltas=7),
        drop_log(t_rwl=-1),
        drop_log(swap=(0, 1)),
        drop_log(swap=(0, 8)),
        drop_log().replace("drop 1.1000 3", "drop 1.1000 three"),
        drop_log().replace("drop 0.0500 0.25 0.000", "drop 0.0500 0.25 9999"),
    ],
)
def test_drop_refuses_short_unordered_or_garbled(text):
    with pytest.raises(PickError):
        model_bench.parse_drop(text)


# sense deck: decision time against signal

def sense_log(points):
    return "".join(f"decide {signal} {ns} {5e-9 + k * 4e-9} {5e-9 + k * 4e-9 + ns * 1e-9}\n"
                   for k, (signal, ns) in enumerate(points))


def test_sense_sorted_by_signal():
    points = model_bench.parse_sense(sense_log([(-300, 0.6), (300, 0.55), (-50, 0.7), (50, 0.65)]))
    assert points == [(-300, 0.6), (-50, 0.7), (50, 0.65), (300, 0.55)]


@pytest.mark.parametrize(
    "text",
    [
        sense_log([(-300, 0.6), (-200, 0.55), (-50, 0.7), (-20, 0.65)]),
        sense_log([(-300, 0.6), (300, 0.55), (-50, 0.7)]),
        sense_log([(-300, 0.6), (300, 0.55), (-50, 0.7), (50, 5.0)]),
        sense_log([(-300, 0.6), (300, 0.55), (-50, 0.7), (50, 0.65)]).replace("decide 50 0.65 1.7e-08", "decide 50 0.65 -1"),
        sense_log([(-300, 0.6), (300, 0.55), (-50, 0.7), (-50, 0.65)]),
        sense_log([(-300, 0.6), (300, 0.55), (-50, 0.7), (9000, 0.65)]),
    ],
)
def test_sense_refuses_one_side_short_slow_or_missed(text):
    with pytest.raises(PickError):
        model_bench.parse_sense(text)


# pulse deck: shortest SAE that reads against signal

def pulse_log(points):
    return "".join(f"sae_min {signal} {read} {lost} {preset}\n" for signal, read, lost, preset in points)


PULSES = [(-400, 0.62, 0.61, 0), (-100, 0.71, 0.70, 0), (100, 0.69, 0.67, 0), (400, 0.60, 0.59, 0)]


def test_pulse_known_answer_sorted_by_signal():
    points = model_bench.parse_pulse(pulse_log(PULSES[::-1]))
    assert points == [(-400, 0.62), (-100, 0.71), (100, 0.69), (400, 0.60)]


def test_pulse_takes_the_pulse_that_read_when_every_one_read():
    points = model_bench.parse_pulse(pulse_log(PULSES[:3] + [(400, 0.16, -1, 0)]))
    assert points[-1] == (400, 0.16)


@pytest.mark.parametrize(
    "points",
    [
        PULSES[:3],
        [(-400, 0.62, 0.61, 0), (-100, 0.71, 0.70, 0), (-50, 0.8, 0.79, 0), (-20, 0.9, 0.89, 0)],
        PULSES[:3] + [(400, -1, 1.79, 0)],
        PULSES[:3] + [(400, 0.60, 0.59, 1)],
        PULSES[:3] + [(400, 0.60, 0.65, 0)],
        PULSES[:3] + [(100, 0.60, 0.59, 0)],
    ],
)
def test_pulse_refuses_one_side_none_read_unset_or_crossed(points):
    with pytest.raises(PickError):
        model_bench.parse_pulse(pulse_log(points))


def test_pulse_refuses_a_garbled_line():
    with pytest.raises(PickError):
        model_bench.parse_pulse(pulse_log(PULSES).replace("sae_min 100 0.69", "sae_min 100 0.6.9"))


# column deck: C_RBL and hold curves

def column_log(charge=11.2376, drop=474.234, ages=None, t_write=4.1e-9):
    ages = ages or [0.003, 1, 2, 5, 10, 20, 40, 60, 100, 150, 200, 300, 500, 700, 1000, 1300, 1600, 1990]
    lines = [f"rbl_read 1.01e-08 {charge} {drop}"]
    lines += [f"hold {t_write} {age} {1.2 - age * 1e-4} {-0.1 + age * 2e-4}" for age in ages]
    return "\n".join(lines) + "\n"


def test_column_known_answer():
    c_rbl, curve = model_bench.parse_column(column_log())
    assert c_rbl == pytest.approx(23.696, abs=1e-3)
    assert curve[0] == pytest.approx((0.003, 1.2 - 3e-7, -0.1 + 6e-7))
    assert curve[-1][2] == pytest.approx(-0.1 + 1990 * 2e-4)


@pytest.mark.parametrize(
    "text",
    [
        column_log(charge=-1),
        column_log(drop=2),
        column_log(ages=[0.003, 1, 2]),
        column_log(ages=[1, 0.003, 2, 5, 10, 20, 40, 60, 100, 150, 200, 300, 500, 700, 1000, 1300, 1600, 1990]),
        column_log(t_write=-1),
        column_log() + "rbl_read 1.01e-08 11 470\n",
        column_log().replace("rbl_read 1.01e-08", "rbl_read 1.01e-08x"),
    ],
)
def test_column_refuses_failed_read_or_short_hold(text):
    with pytest.raises(PickError):
        model_bench.parse_column(text)


# deck assembly

def test_assembly_drops_listed_blocks_and_sets_the_bitline(tmp_path):
    deck = tmp_path / "model" / "model_x.sp"
    deck.parent.mkdir()
    deck.write_text("* title\n.include ../cells/semkeep_column.sp\n.include ../cells/semkeep_cell.sp\n"
                    ".param c_rbl = 20f\nr1 a b 1k\n")
    text = model_bench.assemble(deck, "/h.spice", "/n.spice", "/k.spice", 23.7)
    lines = text.splitlines()
    assert lines[:4] == ["* title", ".include /h.spice", ".include /n.spice", ".include /k.spice"]
    assert "semkeep_column" not in text
    assert f".include {(tmp_path / 'cells' / 'semkeep_cell.sp').resolve()}" in lines
    assert ".param c_rbl = 23.7f" in lines


# the model itself, with a parameter file whose answer is known

def run_model(tmp_path, parameters):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog is not installed")
    path = tmp_path / "parameters.txt"
    path.write_text(parameters)
    text = model_bench.run_model(tmp_path, path, 1.2, 2.5)
    return text, model_bench.model_counts(text)


def test_model_access_is_the_sum_of_its_parts(tmp_path):
    # the decision is 0.4 ns at any signal, so every bit takes 0.9 + 0.4 ns from RWL
    text, counts = run_model(tmp_path, (CASES / "model_params.txt").read_text())
    figures, error = model_bench.read_figures(text, "model")
    assert error is None
    assert figures["t_access_ns"] == pytest.approx(1.3, abs=2e-3)
    assert figures["clk_to_q_ns"] == pytest.approx(2.1, abs=2e-3)
    assert counts == {"model_lost_bits": 0, "model_timing_errors": 0}
    # SAE from 0.8 + 0.9 ns to CLK falling at 2.5 ns and 0.5 ns more, against the 0.3 ns needed
    assert model_bench.sae_margin(text) == pytest.approx(1.0, abs=2e-3)


def test_model_loses_a_read_that_sae_reaches_after_the_cut(tmp_path):
    # SAE at 0.8 + 1.9 ns comes after CLK falls at 2.5 ns and the read enable ends 0.1 ns later
    parameters = (CASES / "model_params.txt").read_text()
    parameters = parameters.replace("t_rwl_sae_ns 0.9", "t_rwl_sae_ns 1.9").replace("t_cut_ns 0.5", "t_cut_ns 0.1")
    text, counts = run_model(tmp_path, parameters)
    figures, error = model_bench.read_figures(text, "model")
    assert figures is None and error
    assert counts["model_lost_bits"] == 32


def test_model_loses_a_zero_that_rose_into_the_window(tmp_path):
    # a stored 0 already at 0.9 V discharges RBL by 200 mV, inside the window about VREF
    parameters = (CASES / "model_params.txt").read_text()
    parameters = parameters.replace("hold_zero 0 -0.1", "hold_zero 0 0.9").replace("hold_zero 2000 -0.1", "hold_zero 2000 0.9")
    text, counts = run_model(tmp_path, parameters)
    assert counts["model_lost_bits"] == 16


def test_model_refuses_an_incomplete_parameter_file(tmp_path):
    parameters = (CASES / "model_params.txt").read_text().replace("c_rbl_ff 24\n", "")
    with pytest.raises(PickError):
        run_model(tmp_path, parameters)


# SAE against the pulse the latch needs

def with_pulse(parameters, negative, positive):
    for signal, pulse in ((-400, negative), (-100, negative), (100, positive), (400, positive)):
        parameters = parameters.replace(f"sae_min {signal} 0.3", f"sae_min {signal} {pulse}")
    return parameters


def test_model_loses_every_bit_under_an_sae_shorter_than_the_latch_needs(tmp_path):
    # SAE lasts 1.3 ns, from 1.7 ns after the edge to 0.5 ns after CLK falls at 2.5 ns
    parameters = with_pulse((CASES / "model_params.txt").read_text(), 1.35, 1.35)
    text, counts = run_model(tmp_path, parameters)
    figures, error = model_bench.read_figures(text, "model")
    assert figures is None and error
    assert counts["model_lost_bits"] == 32
    assert model_bench.sae_margin(text) == pytest.approx(-0.05, abs=2e-3)
    assert "access_bit 0 0 -1" in text


def test_model_reads_under_an_sae_just_long_enough(tmp_path):
    parameters = with_pulse((CASES / "model_params.txt").read_text(), 1.29, 1.29)
    text, counts = run_model(tmp_path, parameters)
    figures, error = model_bench.read_figures(text, "model")
    assert error is None
    assert figures["t_access_ns"] == pytest.approx(1.3, abs=2e-3)
    assert counts["model_lost_bits"] == 0
    assert model_bench.sae_margin(text) == pytest.approx(0.01, abs=2e-3)


@pytest.mark.parametrize("negative, positive, lost_bit, read_bit", [(1.4, 0.3, 0, 1), (0.3, 1.4, 1, 0)])
def test_model_loses_only_the_side_whose_pulse_is_too_short(tmp_path, negative, positive, lost_bit, read_bit):
    # The timed read is of row 3, checkerboard 0x5555: even bits store 1, whose signal is negative.
    text, counts = run_model(tmp_path, with_pulse((CASES / "model_params.txt").read_text(), negative, positive))
    assert counts["model_lost_bits"] == 16
    assert f"access_bit 0 {lost_bit} -1" in text
    assert f"access_bit 0 {read_bit} -1" not in text


def test_model_keeps_an_sae_of_its_own_width_past_clk_falling(tmp_path):
    # SAE from 0.8 + 1.9 ns, after CLK falls at 2.5 ns, with a width of its own of 0.35 ns
    parameters = (CASES / "model_params.txt").read_text().replace("t_rwl_sae_ns 0.9", "t_rwl_sae_ns 1.9")
    parameters = parameters.replace("t_sae_width_ns 5", "t_sae_width_ns 0.35").replace("t_cut_ns 0.5", "t_cut_ns none")
    text, counts = run_model(tmp_path, parameters)
    figures, error = model_bench.read_figures(text, "model")
    assert error is None
    assert figures["t_access_ns"] == pytest.approx(2.3, abs=2e-3)
    assert counts["model_lost_bits"] == 0

    text, counts = run_model(tmp_path, parameters.replace("t_sae_width_ns 0.35", "t_sae_width_ns 0.25"))
    assert counts["model_lost_bits"] == 32


@pytest.mark.parametrize("old, new", [("sae_min -400 0.3\nsae_min -100 0.3\nsae_min 100 0.3\nsae_min 400 0.3\n", ""), ("t_sae_width_ns 5\n", ""),
                                      ("t_cut_ns 0.5", "t_cut_ns"), ("t_cut_ns 0.5", "t_cut_ns -0.5")])
def test_model_refuses_a_file_without_its_sae_figures(tmp_path, old, new):
    parameters = (CASES / "model_params.txt").read_text()
    assert old in parameters
    with pytest.raises(PickError):
        run_model(tmp_path, parameters.replace(old, new))
