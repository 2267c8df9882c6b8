import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.common import MeasureError
from measure.linearity import figures

ROOT = Path(__file__).resolve().parents[1]
VID = np.linspace(-0.26, 0.26, 261)


def as_dict(found):
    return dict(found)


def test_straight_line_has_no_deviation():
    found = as_dict(figures(VID, 4 * VID, np.full_like(VID, 0.9)))
    assert found["inl_mv"] < 1e-9
    assert found["vcm_err_mv"] < 1e-9
    assert found["gain_err_pct"] < 1e-9


def test_quadratic_bow_gives_its_known_deviation():
    # Over the points kept, x^2 is orthogonal to x and 1 after removing its mean,
    # so the fit leaves exactly c (x^2 - mean x^2).
    curvature = 0.02
    vod = 4 * VID + curvature * VID**2
    kept = np.abs(4 * VID + curvature * VID**2) <= 1.0
    bow = VID[kept] ** 2
    expected = 1e3 * curvature * max(bow.max() - bow.mean(), bow.mean() - bow.min())
    found = as_dict(figures(VID, vod, np.full_like(VID, 0.9)))
    assert found["inl_mv"] == pytest.approx(expected, rel=0.02)
    assert found["inl_mv"] > 0.1


def test_gain_error_magnitude_and_sign():
    assert as_dict(figures(VID, 4.02 * VID, np.full_like(VID, 0.9)))["gain_err_pct"] == pytest.approx(0.5)
    assert as_dict(figures(VID, 3.98 * VID, np.full_like(VID, 0.9)))["gain_err_pct"] == pytest.approx(0.5)
    assert as_dict(figures(VID, -4 * VID, np.full_like(VID, 0.9)))["gain_err_pct"] == pytest.approx(200)


@pytest.mark.parametrize("low, high", [(-0.003, 0.007), (0.007, -0.003), (-0.007, 0.003)])
def test_common_mode_error_is_worst_magnitude(low, high):
    vcm = np.full_like(VID, 0.9)
    vcm[np.argmin(np.abs(VID + 0.2))] += low
    vcm[np.argmin(np.abs(VID - 0.2))] += high
    found = as_dict(figures(VID, 4 * VID, vcm))
    worst = max(abs(low), abs(high))
    assert found["vcm_err_mv"] == pytest.approx(1e3 * worst, rel=0.02)


def test_points_beyond_full_scale_are_not_judged():
    vod = 4 * VID
    vod[np.abs(vod) > 1.0] *= 1.05
    found = as_dict(figures(VID, vod, np.full_like(VID, 0.9)))
    assert found["inl_mv"] < 1e-6


@pytest.mark.parametrize("gain", [3.8, -3.8])
def test_sweep_short_of_full_scale_gives_no_figure(gain):
    assert figures(VID, gain * VID, np.full_like(VID, 0.9)) == []


def test_gain_error_against_the_nominal_gain_given():
    assert as_dict(figures(VID, 1.005 * 4 * VID, np.full_like(VID, 0.9), 1.0))["gain_err_pct"] == pytest.approx(302)
    wide = np.linspace(-1.04, 1.04, 261)
    assert as_dict(figures(wide, 1.005 * wide, np.full_like(wide, 0.9), 1.0))["gain_err_pct"] == pytest.approx(0.5)
    assert as_dict(figures(wide, 1.005 * wide, np.full_like(wide, 0.9), 4.0))["gain_err_pct"] == pytest.approx(74.875)


def run_cli(folder, gain1=None):
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    if gain1 is not None:
        env["SIGNOFF_GAIN1"] = gain1
    return subprocess.run([sys.executable, "-m", "measure.linearity"], cwd=ROOT, capture_output=True, text=True,
                          env=env)


@pytest.mark.parametrize("gain1, gain", [(None, 4), ("0.0", 4), ("1.0", 1)])
def test_cli_takes_the_gain_from_gain1(tmp_path, gain1, gain):
    wide = VID * 4 / gain
    columns = [wide, wide, wide, 1.01 * gain * wide, wide, np.full_like(wide, 0.9)]
    np.savetxt(tmp_path / "dc.txt", np.column_stack(columns))
    done = run_cli(tmp_path, gain1)
    assert done.returncode == 0, done.stderr
    assert "gain_err_pct = 1" in done.stdout


@pytest.mark.parametrize("gain1", ["0.5", "high"])
def test_cli_fails_on_a_gain1_setting_it_cannot_read(tmp_path, gain1):
    columns = [VID, VID, VID, 4 * VID, VID, np.full_like(VID, 0.9)]
    np.savetxt(tmp_path / "dc.txt", np.column_stack(columns))
    done = run_cli(tmp_path, gain1)
    assert done.returncode != 0
    assert "gain_err_pct" not in done.stdout


def test_cli_reads_a_good_file(tmp_path):
    columns = [VID, VID, VID, 4 * VID, VID, np.full_like(VID, 0.905)]
    np.savetxt(tmp_path / "dc.txt", np.column_stack(columns))
    done = run_cli(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "vcm_err_mv = 5" in done.stdout


def test_cli_fails_on_missing_file(tmp_path):
    done = run_cli(tmp_path)
    assert done.returncode != 0
    assert "missing" in done.stderr


def test_cli_fails_on_garbled_file(tmp_path):
    (tmp_path / "dc.txt").write_text((ROOT / "tests/cases/dc_garbled.txt").read_text())
    done = run_cli(tmp_path)
    assert done.returncode != 0
    assert "inl_mv" not in done.stdout


def test_cli_fails_on_missing_columns(tmp_path):
    np.savetxt(tmp_path / "dc.txt", np.column_stack([VID, VID, VID, 4 * VID]))
    done = run_cli(tmp_path)
    assert done.returncode != 0


def test_a_dropped_point_fails():
    kept = np.arange(VID.size) != 100
    with pytest.raises(MeasureError, match="evenly stepped"):
        figures(VID[kept], 4 * VID[kept], np.full(kept.sum(), 0.9))
