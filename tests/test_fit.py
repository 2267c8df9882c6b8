import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import fit
from measure.common import MeasureError, read_operating_point

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.logspace(1, 9, 161)
S = 2j * np.pi * FREQUENCY


def three_poles(t0, f1, f2, f3, tz):
    return t0 * (1 + S * tz) / ((1 + S / (2 * np.pi * f1)) * (1 + S / (2 * np.pi * f2)) * (1 + S / (2 * np.pi * f3)))


@pytest.mark.parametrize("tz", [-2e-10, 3e-10])
def test_open_loop_recovers_known_poles_and_zero_sign(tz):
    beta = 0.2
    found = fit.open_loop(FREQUENCY, three_poles(6000, 2e3, 80e6, 300e6, tz), beta)
    assert found["a0"] == pytest.approx(6000 / beta, rel=1e-3)
    assert 1 / (2 * np.pi * found["t1"]) == pytest.approx(2e3, rel=1e-3)
    poles = sorted([1 / (2 * np.pi * found["t2"]), 1 / (2 * np.pi * found["t3"])])
    assert poles == pytest.approx([80e6, 300e6], rel=0.02)
    assert found["tz"] == pytest.approx(tz, rel=0.05)
    assert found["loop_fit_err"] < 1e-3


def test_open_loop_without_crossover_fails():
    with pytest.raises(MeasureError):
        fit.open_loop(FREQUENCY, np.full(FREQUENCY.size, 100 + 0j), 0.2)


def test_common_mode_fit_follows_a_known_response():
    kcm, tcz, tcp, tc0, quality, tc3 = 1.0005, 9.9e-8, 8.4e-8, 5.2e-9, 0.47, 5.5e-10
    response = kcm * (1 + S * tcz) / (1 + S * tcp) / (1 + S * tc0 / quality + (S * tc0) ** 2) / (1 + S * tc3)
    found = fit.common_mode(FREQUENCY, response)
    assert found["kcm"] == pytest.approx(kcm, rel=1e-3)
    assert found["cm_fit_err"] < 1e-3


def test_response_with_a_zero_point_fails():
    response = three_poles(6000, 2e3, 80e6, 300e6, 0)
    response[40] = 0
    with pytest.raises(MeasureError):
        fit.open_loop(FREQUENCY, response, 0.2)


VOD = np.linspace(-1.7, 1.7, 341)


def test_swing_recovers_normalised_odd_terms_and_offset():
    vd = 2e-6 + 3.5e-5 * (VOD + 0.03 * VOD**3 + 0.02 * VOD**5)
    found = fit.swing(VOD, vd)
    assert found["k3"] == pytest.approx(0.03, rel=1e-6)
    assert found["k5"] == pytest.approx(0.02, rel=1e-6)
    assert abs(found["k2"]) < 1e-9 and abs(found["k4"]) < 1e-9
    assert found["vos"] == pytest.approx(2e-6, rel=1e-6)


def test_swing_keeps_the_sign_of_an_even_term():
    found = fit.swing(VOD, 3.5e-5 * (VOD - 0.01 * VOD**2))
    assert found["k2"] == pytest.approx(-0.01, rel=1e-6)


def test_swing_of_an_output_limited_below_the_span_is_fitted_under_its_limit():
    short = np.linspace(-1.0, 1.0, 201)
    found = fit.swing(short, 3.5e-5 * (short + 0.05 * short**3))
    assert found["k3"] == pytest.approx(0.05, rel=1e-6)


def test_swing_with_too_few_points_fails():
    sparse = np.linspace(-1.7, 1.7, 9)
    with pytest.raises(MeasureError):
        fit.swing(sparse, 3.5e-5 * sparse)


def test_output_limit_takes_the_smaller_extreme_in_either_order():
    assert fit.output_limit([-1.6, 0.0, 1.7]) == pytest.approx(1.6)
    assert fit.output_limit([-1.7, 0.0, 1.6]) == pytest.approx(1.6)


def test_output_limit_of_one_polarity_fails():
    with pytest.raises(MeasureError):
        fit.output_limit([0.1, 0.5, 1.7])


def test_folds_only_where_the_polynomial_turns():
    rising = {"vfit": 1.2, "k2": 0.0, "k3": 0.03, "k4": 0.0, "k5": 0.02}
    turning = {"vfit": 1.2, "k2": 0.0, "k3": 0.0, "k4": 0.0, "k5": -0.2}
    assert not fit.folds(rising)
    assert fit.folds(turning)
    assert not fit.folds(turning | {"vfit": 0.9})


def test_resistors_round_trip():
    rin, rf, rdet, loop = 10e3, 40e3, 900e3, 6000.0
    source = rin + fit.SOURCE_OHM
    closed = rf / source * loop / (1 + loop)
    zpd = 1 / (2 / rdet + 1 / (rf + source))
    found = fit.resistors(rin, closed, loop, zpd)
    assert found["rf"] == pytest.approx(rf, rel=1e-9)
    assert found["rdet"] == pytest.approx(rdet, rel=1e-6)


def test_resistors_refuse_an_impossible_impedance():
    with pytest.raises(MeasureError):
        fit.resistors(10e3, 3.98, 6000.0, 60e3)
    with pytest.raises(MeasureError):
        fit.resistors(-10e3, 3.98, 6000.0, 45e3)


def test_operating_point_reads_every_second_value(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" 9.0e-01  9.0e-01  9.0e-01  8.9e-01  9.0e-01  7.1e-01\n")
    assert list(read_operating_point(path, 3)) == pytest.approx([0.9, 0.89, 0.71])


def test_operating_point_garbled_missing_or_short_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_operating_point(ROOT / "tests/cases/model_op_garbled.txt", 3)
    with pytest.raises(MeasureError):
        read_operating_point(tmp_path / "absent.txt", 3)
    short = tmp_path / "short.txt"
    short.write_text(" 9.0e-01  9.0e-01  9.0e-01  8.9e-01\n")
    with pytest.raises(MeasureError):
        read_operating_point(short, 3)


def test_bench_outside_signoff_exits_non_zero():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "benches/model.py"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "thd_db" not in done.stdout
