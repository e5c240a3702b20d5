"""Tests of the datasheet plot readers on small run folders built from log excerpts."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import make_plots  # noqa: E402
from runlog import PickError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RETENTION_LOG = (CASES / "plots_retention_run.log").read_text()
RETENTION_LOW_LOG = (CASES / "plots_retention_low_supply_run.log").read_text()
OFFSET_LOG = (CASES / "plots_offset_run.log").read_text()
ACCESS_LOG = (CASES / "plots_access_run.log").read_text()
CELLS = (CASES / "plots_cells.spice").read_text()


def write_run(folder, log, cells=CELLS):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    (folder / "cells.spice").write_text(cells)


def offset_log(value):
    return OFFSET_LOG.replace("offset_mv = 2.43731", f"offset_mv = {value}")


def build(root, offsets=None, access_logs=None, low_supply=True):
    """A signoff folder with every run the plots read; offsets is {corner: [mV]}, access_logs {corner: text}."""
    offsets = offsets or {corner: [2.43731, -7.64847, 10.3991] for corner in make_plots.CORNERS}
    access_logs = access_logs or {}
    spec = root / "semkeep/spec"
    write_run(spec / "retention/ff_hot", RETENTION_LOG)
    if low_supply:
        write_run(spec / "retention/ff_hot_vdd_1.08", RETENTION_LOW_LOG)
    for corner, values in offsets.items():
        for sample, value in enumerate(values, start=1):
            write_run(spec / f"offset/{corner}_sample_{sample}", offset_log(value))
    for corner in make_plots.CORNERS:
        log = access_logs.get(corner, ACCESS_LOG)
        write_run(spec / f"column_read/{corner}", log)
        write_run(root / f"semkeep_column/spec/neighbours/{corner}", log)
        (spec / f"model/{corner}").mkdir(parents=True)
        (spec / f"model/{corner}/model.log").write_text(log)
    return root


# Retention: known answers

def test_retention_reads_both_sides_at_their_supplies(tmp_path):
    curves, block = make_plots.retention(build(tmp_path))
    assert block == "extracted column"
    assert [curve.vdd for curve in curves] == [1.32, 1.08]
    assert curves[0].temp == 85
    hold, one, zero = curves[0].reads[0]
    assert hold == pytest.approx(0.00708222)
    assert one == pytest.approx(501.682)
    assert zero == pytest.approx(271.528)
    assert len(curves[1].reads) == 5


def test_retention_without_the_low_supply_run(tmp_path):
    curves, _ = make_plots.retention(build(tmp_path, low_supply=False))
    assert [curve.vdd for curve in curves] == [1.32]


def test_retention_caption_names_the_side_and_the_crossing(tmp_path):
    curves, block = make_plots.retention(build(tmp_path))
    caption = make_plots.retention_caption(curves, block)
    # 100.627 mV at 1300.01 us to 93.975 mV at 1320.01 us
    assert "At 1.32 V the stored 0 crosses 100 mV at 1302 us." in caption
    assert "At 1.08 V no read fell under 100 mV by 1480 us." in caption
    assert "extracted column" in caption


def reads(one, zero):
    return [(hold, one(hold), zero(hold)) for hold in range(0, 401, 20)]


def test_first_crossing_in_both_orders():
    fast, slow = (lambda hold: 400 - 2 * hold), (lambda hold: 400 - hold)
    assert make_plots.first_crossing(reads(fast, slow)) == ("one", pytest.approx(150.0))
    assert make_plots.first_crossing(reads(slow, fast)) == ("zero", pytest.approx(150.0))
    assert make_plots.first_crossing(reads(lambda hold: 300, lambda hold: 250)) is None


# Offset: known answers

def test_offsets_keep_value_sign_and_sample_order(tmp_path):
    values = [2.43731, -7.64847, 10.3991, -0.0002715, 4.3, 0.5, 1.5, -2.5, 3.5, -4.5, 5.5, -6.5]
    offsets = {corner: values for corner in make_plots.CORNERS}
    offsets["ss_cold"] = [-value for value in values]
    samples, block = make_plots.offsets(build(tmp_path, offsets=offsets))
    assert block == "extracted latch"
    assert list(samples) == list(make_plots.CORNERS)
    assert samples["tt"] == pytest.approx(values)
    assert samples["ss_cold"] == pytest.approx([-value for value in values])


def test_offset_of_the_logged_sample():
    assert make_plots.offset_mv(OFFSET_LOG) == pytest.approx(2.43731)


def test_sigma_is_the_sample_sigma():
    # mean 1, squares 0, 4 and 4 over two degrees of freedom
    assert make_plots.sigma([1.0, -1.0, 3.0]) == pytest.approx(2.0)


def test_offset_caption_picks_lowest_and_highest_sigma_in_both_orders():
    narrow, wide = [1.0, -1.0, 3.0], [2.0, -2.0, 6.0]
    for samples in ({"tt": narrow, "ff_hot": wide}, {"ff_hot": wide, "tt": narrow}):
        caption = make_plots.offset_caption(samples, "extracted latch")
        assert "Sigma is 2.00 mV (tt) to 4.00 mV (ff_hot)" in caption
        assert "3 mismatch samples at each of the 2 corners, extracted latch" in caption


# Read access: known answers

def test_access_of_the_logged_reads(tmp_path):
    column_read, neighbours, model = make_plots.access_series(build(tmp_path))
    assert column_read.label == "column_read, extracted column"
    assert neighbours.label == "neighbours, extracted three columns"
    assert model.label == "model bench, model"
    # read 0: Q at 27.2422 ns after RWL at 25.9673 ns
    for corner in make_plots.CORNERS:
        assert column_read.values[corner] == pytest.approx(1.2749, abs=1e-4)
        assert neighbours.values[corner] == pytest.approx(1.2749, abs=1e-4)
        assert model.values[corner] == pytest.approx(1.2749, abs=1e-4)


@pytest.mark.parametrize("slow_corner", ["ss_cold", "tt"])
def test_slowest_corner_in_both_orders(tmp_path, slow_corner):
    slow = ACCESS_LOG.replace("access_bit 1 1 3.22391E-08", "access_bit 1 1 3.30000E-08")
    series = make_plots.access_series(build(tmp_path, access_logs={slow_corner: slow}))
    for item in series:
        # read 1: 33.0 ns against RWL at 30.9659 ns
        assert item.values[slow_corner] == pytest.approx(2.0341, abs=1e-4)
        assert make_plots.slowest(item.values) == (slow_corner, pytest.approx(2.0341, abs=1e-4))
    assert f"slowest 2.03 ns at {slow_corner}" in make_plots.access_caption(series)


# Views

def test_schematic_view(tmp_path):
    write_run(tmp_path / "run", ACCESS_LOG, CELLS.replace(", extracted by Magic", ""))
    assert make_plots.view(tmp_path / "run", "semkeep_column") == "schematic"


def test_mixed_views_fail(tmp_path):
    write_run(tmp_path / "a", ACCESS_LOG)
    write_run(tmp_path / "b", ACCESS_LOG, CELLS.replace(", extracted by Magic", ""))
    with pytest.raises(PickError):
        make_plots.block_view([tmp_path / "a", tmp_path / "b"], "semkeep_column")


@pytest.mark.parametrize(
    "cells",
    [
        "",
        CELLS.replace(".subckt semkeep_column ", ".subckt other_column "),
        CELLS.replace("* semkeep_column, extracted by Magic", "* semkeep_column, drawn"),
        CELLS + CELLS,
    ],
)
def test_unknown_views_fail(tmp_path, cells):
    write_run(tmp_path / "run", ACCESS_LOG, cells)
    with pytest.raises(PickError):
        make_plots.view(tmp_path / "run", "semkeep_column")


def test_missing_cells_file_fails(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(PickError):
        make_plots.view(tmp_path / "run", "semkeep_column")


# Inputs that must fail

def test_missing_signoff_folder(tmp_path):
    assert make_plots.main(["--signoff", str(tmp_path / "none"), "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize(
    "missing",
    [
        "semkeep/spec/retention/ff_hot",
        "semkeep/spec/column_read/sf_cold",
        "semkeep_column/spec/neighbours/fs_hot",
        "semkeep/spec/offset/fs_hot_sample_1",
        "semkeep/spec/offset/tt_sample_2",
        "semkeep/spec/offset",
    ],
)
def test_missing_run_fails_before_any_plot(tmp_path, missing):
    root = build(tmp_path / "signoff")
    shutil.rmtree(root / missing)
    assert make_plots.main(["--signoff", str(root), "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()


def test_missing_offset_corner_fails(tmp_path):
    offsets = {corner: [1.0, 2.0] for corner in make_plots.CORNERS if corner != "sf_cold"}
    with pytest.raises(PickError):
        make_plots.offsets(build(tmp_path, offsets=offsets))


def test_a_corner_without_samples_fails(tmp_path):
    root = build(tmp_path)
    with pytest.raises(PickError):
        make_plots.sample_folders(root / "semkeep/spec/offset", "typical")


def test_unequal_sample_counts_fail(tmp_path):
    offsets = {corner: [1.0, 2.0] for corner in make_plots.CORNERS}
    offsets["ff_hot"] = [1.0, 2.0, 3.0]
    with pytest.raises(PickError):
        make_plots.offsets(build(tmp_path, offsets=offsets))


def test_missing_run_log_fails(tmp_path):
    root = build(tmp_path)
    (root / "semkeep/spec/column_read/tt/run.log").unlink()
    with pytest.raises(PickError):
        make_plots.access_series(root)


@pytest.mark.parametrize(
    "text",
    [
        OFFSET_LOG.replace("offset_mv = 2.43731", "error: no flip of Q within the ramp"),
        OFFSET_LOG.replace("offset_mv = 2.43731", "offset_mv = 2.437.31"),
        OFFSET_LOG.replace("offset_mv = 2.43731", "offset_mv = nan"),
        OFFSET_LOG.replace("offset_mv = 2.43731", "offset_mv ="),
        OFFSET_LOG.replace("offset_mv = 2.43731", "offset_mv = 2.43731\noffset_mv = 2.43731"),
        "",
    ],
)
def test_garbled_offset_logs_fail(text):
    with pytest.raises(PickError):
        make_plots.offset_mv(text)


@pytest.mark.parametrize(
    "text",
    [
        RETENTION_LOG.replace("retention_reads_done 6\n", ""),
        RETENTION_LOG.replace("456.902 100.627", "456.902 1OO.627"),
        RETENTION_LOG.replace("Circuit: * run at ff, 1.32 v, 85 c", "Circuit: * run at ff"),
        RETENTION_LOG.replace("1.32 v", "1.3.2 v"),
    ],
)
def test_garbled_retention_logs_fail(tmp_path, text):
    root = build(tmp_path)
    (root / "semkeep/spec/retention/ff_hot/run.log").write_text(text)
    with pytest.raises(PickError):
        make_plots.retention(root)


@pytest.mark.parametrize(
    "text",
    [
        ACCESS_LOG.replace("access_reads_done 2\n", ""),
        ACCESS_LOG.replace("access_bit 1 1 3.22391E-08", "access_bit 1 1 3.2239lE-08"),
        ACCESS_LOG.replace("access_bit 1 1 3.22391E-08\n", ""),
        ACCESS_LOG.replace("access_bit 0 0 2.72422E-08", "access_bit 0 0 -1"),
    ],
)
def test_garbled_access_logs_fail(tmp_path, text):
    root = build(tmp_path)
    (root / "semkeep_column/spec/neighbours/ss_cold/run.log").write_text(text)
    with pytest.raises(PickError):
        make_plots.access_series(root)


def test_garbled_model_log_fails(tmp_path):
    root = build(tmp_path)
    (root / "semkeep/spec/model/ff_hot/model.log").write_text(ACCESS_LOG.replace("access_bit 0 0 2.72422E-08", "access_bit 0 0 -1"))
    with pytest.raises(PickError):
        make_plots.access_series(root)


def test_missing_model_log_fails(tmp_path):
    root = build(tmp_path)
    (root / "semkeep/spec/model/tt/model.log").unlink()
    with pytest.raises(PickError):
        make_plots.access_series(root)


def test_readers_do_not_import_matplotlib():
    script = "import sys; sys.path.insert(0, 'doc'); import make_plots; sys.exit('matplotlib' in sys.modules)"
    assert subprocess.run([sys.executable, "-c", script], cwd=ROOT).returncode == 0
