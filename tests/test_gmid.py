"""Tests of the gm/ID sizing script: numeric core on synthetic curves, and one real ngspice sweep."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import gmid  # noqa: E402

VT_300K = 1.380649e-23 * 300 / 1.602176634e-19
CASES = Path(__file__).resolve().parent / "cases"


# Synthetic curves

def exponential(n=1.3, step=0.005):
    vgs = np.arange(0.0, 0.4 + step / 2, step)
    return vgs, 1e-12 * np.exp(vgs / (n * VT_300K))


def square_law(k=2e-4, vt=0.4, step=0.005):
    vgs = np.arange(vt + 0.02, 1.2 + step / 2, step)
    return vgs, k * (vgs - vt) ** 2


def test_subthreshold_plateau():
    vgs, current = exponential()
    _, ratio = gmid.gm_over_id(vgs, current, "nmos")
    assert ratio == pytest.approx(1 / (1.3 * VT_300K), rel=0.01)


def test_pmos_mirror_matches_nmos():
    vgs, current = exponential()
    _, ratio = gmid.gm_over_id(-vgs, -current, "pmos")
    assert ratio == pytest.approx(1 / (1.3 * VT_300K), rel=0.01)


def test_square_law():
    vgs, current = square_law()
    v, ratio = gmid.gm_over_id(vgs, current, "nmos")
    strong = v - 0.4 >= 0.05
    assert ratio[strong] == pytest.approx(2 / (v[strong] - 0.4), rel=0.01)


def test_interpolation_at_target():
    vgs, current = square_law()
    v, ratio = gmid.gm_over_id(vgs, current, "nmos")
    at_v, at_current = gmid.at_gm_id(10, ratio, v, current[1:-1])
    assert at_v == pytest.approx(0.4 + 2 / 10, abs=1e-3)
    assert at_current == pytest.approx(2e-4 * 0.2**2, rel=0.01)


def test_gm_ro_with_channel_length_modulation():
    lam, vds, dvds = 0.5, 0.6, 0.02
    vgs, _ = square_law()
    drain = [2e-4 * (vgs - 0.4) ** 2 * (1 + lam * (vds + d)) for d in (-dvds, 0, dvds)]
    v, ratio = gmid.gm_over_id(vgs, drain[1], "nmos")
    gain = gmid.gm_ro(ratio, drain[1][1:-1], drain[0][1:-1], drain[2][1:-1], dvds)
    strong = v - 0.4 >= 0.05
    assert gain[strong] == pytest.approx(2 * (1 + lam * vds) / (lam * (v[strong] - 0.4)), rel=0.01)


def test_constant_current_threshold():
    vgs, current = exponential()
    level = current[40] * 1.5
    assert gmid.vgs_at_current(vgs, current, level) == pytest.approx(
        1.3 * VT_300K * np.log(level / 1e-12), abs=1e-4)


# Bad inputs

def test_swapped_sign():
    vgs, current = exponential()
    with pytest.raises(ValueError, match="wrong sign for nmos"):
        gmid.gm_over_id(vgs, -current, "nmos")
    with pytest.raises(ValueError, match="wrong sign for pmos"):
        gmid.gm_over_id(-vgs, current, "pmos")


def test_non_monotonic_vgs():
    vgs, current = exponential()
    vgs[10] = vgs[12]
    with pytest.raises(ValueError, match="not strictly increasing"):
        gmid.gm_over_id(vgs, current, "nmos")


def test_nan_in_sweep():
    vgs, current = exponential()
    current[5] = np.nan
    with pytest.raises(ValueError, match="NaN or infinite"):
        gmid.gm_over_id(vgs, current, "nmos")


def test_too_few_points():
    with pytest.raises(ValueError, match="at least 5 are needed"):
        gmid.gm_over_id([0.1, 0.2, 0.3], [1e-9, 2e-9, 4e-9], "nmos")


def test_target_out_of_range():
    vgs, current = square_law()
    v, ratio = gmid.gm_over_id(vgs, current, "nmos")
    with pytest.raises(ValueError, match="gm/ID target 200 S/A is outside"):
        gmid.at_gm_id(200, ratio, v)


def test_gds_of_wrong_sign():
    ones = np.ones(8)
    with pytest.raises(ValueError, match="output conductance is not positive"):
        gmid.gm_ro(10 * ones, ones, 1.1 * ones, ones, 0.02)


# ngspice output

def test_read_wrdata():
    columns = gmid.read_wrdata((CASES / "gmid_wrdata.txt").read_text(), ["v-sweep", "vd0_1#branch"])
    assert columns["v-sweep"][-1] == pytest.approx(0.02)
    assert columns["vd0_1#branch"][0] == pytest.approx(-1.5527921143e-11)


def test_missing_column():
    with pytest.raises(ValueError, match=r"lacks column\(s\) vd9_1#branch"):
        gmid.read_wrdata((CASES / "gmid_wrdata.txt").read_text(), ["v-sweep", "vd9_1#branch"])


def test_nan_in_ngspice_output():
    text = (CASES / "gmid_wrdata.txt").read_text().replace("-1.7753923596e-11", "nan")
    with pytest.raises(ValueError, match="NaN or infinite"):
        gmid.read_wrdata(text, ["v-sweep", "vd0_1#branch"])


def test_corners_come_from_the_limits():
    names = [corner["name"] for corner in gmid.read_corners()]
    assert names == ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]


# One real sweep. It fails, and does not skip, without ngspice or the kit.

@pytest.mark.ngspice
def test_ngspice_lv_nmos_tt():
    corner = gmid.read_corners()[0]
    columns = gmid.simulate("lv_nmos", corner)
    current = columns["vd0_1#branch"]
    assert np.all(np.diff(current) > 0)

    v, ratio = gmid.gm_over_id(columns["v-sweep"], current, "nmos")
    assert np.all((ratio > 1) & (ratio < 40))
    assert gmid.gm_id_rows("lv_nmos", corner, columns)
