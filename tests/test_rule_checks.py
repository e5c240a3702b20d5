"""Tests of our own LU.b and wide-line spacing checks on small layouts drawn at test time."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rule_checks  # noqa: E402


def draw(tmp_path, shapes, name="case"):
    """shapes: list of (layer, (x1, y1, x2, y2)) in um; returns the GDS path."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def rules_hit(path):
    violations, _ = rule_checks.check_file(path)
    return sorted({rule for _, _, rule, _ in violations})


METAL1 = rule_checks.METALS["Metal1"]
PSD = rule_checks.PSD
ACTIV = rule_checks.ACTIV
NWELL = rule_checks.NWELL


# LU.b

def n_active_and_tie(gap, inside_well=False):
    """An N+ active square whose far side lies gap um from a substrate tie, with a strip of Metal1."""
    shapes = [(ACTIV, (0, 0, 1, 1)), (ACTIV, (gap, 0, 1 + gap, 1)), (PSD, (gap - 0.3, -0.3, 1.3 + gap, 1.3))]
    shapes.append((METAL1, (0, 3, 1, 3.5)))
    if inside_well:
        shapes.append((NWELL, (-1, -1, 2, 2)))
    return shapes


@pytest.mark.parametrize("gap, hit", [(19.9, []), (20.1, ["LU.b"])])
def test_latchup_reach(tmp_path, gap, hit):
    assert rules_hit(draw(tmp_path, n_active_and_tie(gap))) == hit


def test_latchup_reach_counts_every_part(tmp_path):
    # a long N+ strip whose near end touches the reach and whose far end does not
    shapes = [(ACTIV, (0, 0, 30, 1)), (ACTIV, (-3, 0, -2, 1)), (PSD, (-3.3, -0.3, -1.7, 1.3)), (METAL1, (0, 3, 1, 3.5))]
    assert rules_hit(draw(tmp_path, shapes)) == ["LU.b"]


def test_latchup_exempts_n_active_in_a_well(tmp_path):
    assert rules_hit(draw(tmp_path, n_active_and_tie(30, inside_well=True))) == []


def test_no_active_is_noted(tmp_path):
    violations, notes = rule_checks.check_file(draw(tmp_path, [(METAL1, (0, 0, 1, 1))]))
    assert violations == [] and len(notes) == 1


# space beside a wide line

def pair(layer, width, space, run, neighbour=0.16, length=None):
    """A line of the given width and a narrow neighbour beside it, running side by side for run um."""
    length = length or run
    return [(layer, (0, 0, length, width)), (layer, (0, width + space, run, width + space + neighbour))]


@pytest.mark.parametrize(
    "shapes, hit",
    [
        (pair(METAL1, 0.5, 0.21, 5), ["M1.e"]),
        (pair(METAL1, 0.5, 0.22, 5), []),
        (pair(METAL1, 0.3, 0.21, 5), []),
        (pair(METAL1, 0.5, 0.21, 0.9, length=5), []),
        (pair(METAL1, 0.5, 0.21, 1.1, length=5), ["M1.e"]),
        (pair(rule_checks.METALS["Metal2"], 0.5, 0.23, 5, neighbour=0.2), ["M2.e"]),
        (pair(rule_checks.METALS["Metal2"], 0.5, 0.24, 5, neighbour=0.2), []),
        (pair(rule_checks.METALS["Metal2"], 0.39, 0.23, 5, neighbour=0.2), []),
        (pair(rule_checks.METALS["Metal5"], 0.5, 0.23, 5, neighbour=0.2), ["M5.e"]),
        (pair(rule_checks.METALS["Metal5"], 0.5, 0.24, 5, neighbour=0.2), []),
        (pair(METAL1, 10.5, 0.59, 11), ["M1.f"]),
        (pair(METAL1, 10.5, 0.6, 11), []),
        (pair(METAL1, 10.5, 0.59, 9.5, length=11), []),
        (pair(rule_checks.METALS["Metal3"], 10.5, 0.59, 11, neighbour=0.2), ["M3.f"]),
        (pair(rule_checks.METALS["TopMetal2"], 6, 4.9, 51, neighbour=2), ["TM2.bR"]),
        (pair(rule_checks.METALS["TopMetal2"], 6, 5.0, 51, neighbour=2), []),
        (pair(rule_checks.METALS["TopMetal2"], 6, 4.9, 49, neighbour=2, length=60), []),
        (pair(rule_checks.METALS["TopMetal2"], 5, 4.9, 51, neighbour=2), []),
    ],
)
def test_wide_line_space(tmp_path, shapes, hit):
    assert rules_hit(draw(tmp_path, shapes)) == hit


# inputs that must fail

def test_command_passes_a_clean_layout(tmp_path, capsys):
    assert rule_checks.main([str(draw(tmp_path, pair(METAL1, 0.5, 0.22, 5)))]) == 0
    assert "0 violations" in capsys.readouterr().out


def test_command_fails_on_a_violation(tmp_path):
    assert rule_checks.main([str(draw(tmp_path, pair(METAL1, 0.5, 0.21, 5)))]) == 1


def test_missing_file_fails(tmp_path):
    assert rule_checks.main([str(tmp_path / "absent.gds")]) != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    assert rule_checks.main([str(path)]) != 0


def test_layout_without_metal_fails(tmp_path):
    assert rule_checks.main([str(draw(tmp_path, [(ACTIV, (0, 0, 1, 1))]))]) != 0
