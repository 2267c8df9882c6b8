import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.common import MeasureError
from measure.settling import edge_starts, mode_settling, settling_time, step_settling, wake_settling, worst

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BAND = 1e-3
DELAY = 2.5e-9


def exponential(time, start, size, tau):
    """Zero before start, then size * (1 - exp(-(t - start)/tau))."""
    elapsed = np.clip(time - start, 0.0, None)
    return size * -np.expm1(-elapsed / tau)


def step_bench(taus, ringing=0.0):
    """Input 0, +0.25, 0, -0.25, 0 V with 5 ns edges at 1 to 4 us, output 4 times
    the input through one exponential per step, starting DELAY after each edge."""
    time = np.arange(25001) * 0.2e-9
    levels = [0.0, 0.25, 0.0, -0.25, 0.0]
    vid = np.zeros_like(time)
    vod = np.zeros_like(time)
    for k, tau in enumerate(taus):
        edge = (k + 1) * 1e-6
        size = levels[k + 1] - levels[k]
        vid += size * np.clip((time - edge) / 5e-9, 0.0, 1.0)
        vod += exponential(time, edge + DELAY, 4 * size, tau)
    vod += ringing * np.sin(2 * np.pi * 20e6 * time) * (time > 4e-6)
    return time, vod, vid


def wake_bench(stop=9e-6):
    """pd falls in 1 ns at 1 us; the output goes from -0.225 V to 0.995 V
    with a 80 ns time constant, 100 ns after the release."""
    time = np.arange(int(round(stop / 0.5e-9)) + 1) * 0.5e-9
    pd = 1.8 * (1 - np.clip((time - 1e-6) / 1e-9, 0.0, 1.0))
    vod = -0.225 + exponential(time, 1.1e-6, 1.22, 80e-9)
    return time, vod, pd


def expected(tau, size=1.0, delay=DELAY):
    return delay + tau * np.log(abs(size) / BAND)


def write_wrdata(path, time, *vectors):
    """Columns as ngspice's wrdata writes them, the scale before each vector."""
    rows = np.column_stack([column for vector in vectors for column in (time, vector)])
    np.savetxt(path, rows, fmt="% .12e")


def run_cli(mode, folder):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "measure.settling", mode], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figure(output, name):
    values = [line.split("=")[1] for line in output.splitlines() if line.split("=")[0].strip() == name]
    assert len(values) == 1, output
    return float(values[0])


# single exponential

@pytest.mark.parametrize("size", [1.0, -1.0, 0.3])
def test_exponential_known_answer(size):
    time = np.arange(5001) * 0.2e-9
    value = 0.5 + exponential(time, 0.0, size, 40e-9)
    settle = settling_time(time, value, 0.0, time[-1], 0.5 + size)
    assert settle == pytest.approx(expected(40e-9, size, 0.0), abs=0.02e-9)


def test_band_is_half_width_one_mv():
    time = np.arange(5001) * 0.2e-9
    value = exponential(time, 0.0, 1.0, 40e-9)
    assert settling_time(time, value, 0.0, time[-1], 1.0, band=2e-3) == pytest.approx(
        expected(40e-9, 0.5, 0.0), abs=0.02e-9)
    assert settling_time(time, value, 0.0, time[-1], 1.0) - settling_time(
        time, value, 0.0, time[-1], 1.0, band=2e-3) == pytest.approx(40e-9 * np.log(2), abs=0.02e-9)


def test_inside_band_from_start():
    time = np.arange(1001) * 1e-9
    assert settling_time(time, np.full_like(time, 0.2), 0.0, time[-1], 0.2004) == 0.0


def test_still_moving_at_stop():
    time = np.arange(1001) * 1e-9
    ramp = 1e6 * time
    assert settling_time(time, ramp, 0.0, time[-1], ramp[-5:].mean(), span=10e-9) is None


def test_ringing_that_ends_on_the_final_value():
    time = np.arange(5001) * 0.2e-9
    value = 0.3 + 5e-3 * np.sin(2 * np.pi * 50e6 * (time - time[-1]))
    assert abs(value[-1] - 0.3) < 1e-12
    assert settling_time(time, value, 0.0, time[-1], 0.3, span=10e-9) is None


# edges

def test_edges_start_at_the_ramp_start():
    time, _, vid = step_bench([40e-9] * 4)
    edges = edge_starts(time, vid)
    assert [sign for _, sign in edges] == [1, -1, -1, 1]
    assert [edge for edge, _ in edges] == pytest.approx([1e-6, 2e-6, 3e-6, 4e-6], abs=1e-12)


# worst of four

def test_each_step_known_answer():
    taus = [30e-9, 45e-9, 35e-9, 40e-9]
    time, vod, vid = step_bench(taus)
    assert step_settling(time, vod, vid) == pytest.approx([expected(tau) for tau in taus], abs=0.05e-9)


@pytest.mark.parametrize("taus", [[50e-9, 30e-9, 35e-9, 30e-9], [30e-9, 35e-9, 30e-9, 50e-9]])
def test_worst_step_either_order(taus):
    time, vod, vid = step_bench(taus)
    assert worst(step_settling(time, vod, vid)) == pytest.approx(expected(50e-9), abs=0.05e-9)


def test_ringing_step_gives_no_value():
    time, vod, vid = step_bench([40e-9] * 4, ringing=5e-3)
    times = step_settling(time, vod, vid)
    assert times[:3] == pytest.approx([expected(40e-9)] * 3, abs=0.05e-9)
    assert times[3] is None
    assert worst(times) is None


def test_three_edges_rejected():
    time, vod, vid = step_bench([40e-9] * 4)
    vid[time > 3.5e-6] = -0.25
    with pytest.raises(MeasureError):
        step_settling(time, vod, vid)


def test_short_last_level_rejected():
    time, vod, vid = step_bench([40e-9] * 4)
    keep = time < 4.5e-6
    with pytest.raises(MeasureError):
        step_settling(time[keep], vod[keep], vid[keep])


# wake

def test_wake_known_answer():
    time, vod, pd = wake_bench()
    assert wake_settling(time, vod, pd) == pytest.approx(100e-9 + 80e-9 * np.log(1.22 / BAND),
                                                         abs=0.05e-9)


def test_wake_needs_a_falling_pd_edge():
    time, vod, pd = wake_bench()
    with pytest.raises(MeasureError):
        wake_settling(time, vod, 1.8 - pd)


def test_wake_final_value_too_early():
    time, vod, pd = wake_bench(stop=6e-6)
    with pytest.raises(MeasureError):
        wake_settling(time, vod, pd)


def test_wake_never_settles():
    time, vod, pd = wake_bench()
    vod = vod + 5e-3 * np.sin(2 * np.pi * 3e6 * time)
    assert wake_settling(time, vod, pd) is None


# mode change

def mode_bench(taus, order=(1, -1)):
    """gain1 toggles in 1 ns at 2 us and 5 us (rising first by default); the output moves
    from 1.0 V to 0.25 V and back, each change one exponential 20 ns after its edge."""
    time = np.arange(35001) * 0.2e-9
    mode = np.zeros_like(time)
    vod = np.full_like(time, 1.0)
    level = 0.0 if order[0] > 0 else 1.8
    mode += level
    for edge, sign, tau in zip([2e-6, 5e-6], order, taus):
        mode += sign * 1.8 * np.clip((time - edge) / 1e-9, 0.0, 1.0)
        vod += exponential(time, edge + 20e-9, -0.75 * sign, tau)
    return time, vod, mode


def test_mode_change_known_answer():
    time, vod, mode = mode_bench([30e-9, 45e-9])
    assert mode_settling(time, vod, mode) == pytest.approx(
        [20e-9 + tau * np.log(0.75 / BAND) for tau in (30e-9, 45e-9)], abs=0.05e-9)


@pytest.mark.parametrize("taus", [[60e-9, 30e-9], [30e-9, 60e-9]])
def test_mode_change_worst_either_order(taus):
    time, vod, mode = mode_bench(taus)
    assert worst(mode_settling(time, vod, mode)) == pytest.approx(20e-9 + 60e-9 * np.log(0.75 / BAND), abs=0.05e-9)


def test_mode_change_needs_rising_then_falling():
    time, vod, mode = mode_bench([30e-9, 30e-9], order=(-1, 1))
    with pytest.raises(MeasureError):
        mode_settling(time, vod, mode)


def test_mode_change_that_never_settles():
    time, vod, mode = mode_bench([30e-9, 30e-9])
    vod = vod + 5e-3 * np.sin(2 * np.pi * 21.3e6 * time) * (time > 5e-6)
    times = mode_settling(time, vod, mode)
    assert times[0] == pytest.approx(20e-9 + 30e-9 * np.log(0.75 / BAND), abs=0.05e-9)
    assert times[1] is None


# command line

def test_cli_step(tmp_path):
    time, vod, vid = step_bench([30e-9, 30e-9, 45e-9, 30e-9])
    write_wrdata(tmp_path / "step.txt", time, vod, vid)
    result = run_cli("step", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "settle_ns") == pytest.approx(expected(45e-9) * 1e9, abs=0.05)


def test_cli_wake(tmp_path):
    time, vod, pd = wake_bench()
    write_wrdata(tmp_path / "wake.txt", time, vod, pd)
    result = run_cli("wake", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "settle_us") == pytest.approx(
        (100e-9 + 80e-9 * np.log(1.22 / BAND)) * 1e6, abs=2e-4)


def test_cli_unsettled_prints_no_figure(tmp_path):
    time, vod, vid = step_bench([40e-9] * 4, ringing=5e-3)
    write_wrdata(tmp_path / "step.txt", time, vod, vid)
    result = run_cli("step", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "settle_ns" not in result.stdout
    assert "=" not in result.stdout


def test_cli_missing_file(tmp_path):
    result = run_cli("wake", tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_cli_garbled_file(tmp_path):
    (tmp_path / "step.txt").write_text((CASES / "settling_garbled.txt").read_text())
    result = run_cli("step", tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_cli_wrong_columns(tmp_path):
    time, vod, vid = step_bench([40e-9] * 4)
    write_wrdata(tmp_path / "step.txt", time, vod, vid, vid)
    assert run_cli("step", tmp_path).returncode != 0


def test_cli_without_folder():
    assert run_cli("step", None).returncode != 0


def test_cli_unknown_mode(tmp_path):
    assert run_cli("ramp", tmp_path).returncode != 0


def test_cli_mode_change(tmp_path):
    time, vod, mode = mode_bench([30e-9, 45e-9])
    write_wrdata(tmp_path / "mode_change.txt", time, vod, mode)
    result = run_cli("mode_change", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "settle_ns") == pytest.approx((20e-9 + 45e-9 * np.log(0.75 / BAND)) * 1e9, abs=0.05)


def test_cli_mode_change_garbled(tmp_path):
    (tmp_path / "mode_change.txt").write_text((CASES / "settling_garbled.txt").read_text())
    result = run_cli("mode_change", tmp_path)
    assert result.returncode != 0
    assert "settle_ns" not in result.stdout
