import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.bandwidth import error_pct, minus_3db_hz
from measure.common import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SWEEP = np.logspace(3, 9, 601)


def first_order(frequency, corner, gain=4.0):
    return gain / np.abs(1 + 1j * frequency / corner)


def second_order(frequency, natural, quality, gain=4.0):
    ratio = frequency / natural
    return gain / np.abs(1 - ratio**2 + 1j * ratio / quality)


# known answers

def test_first_order_corner():
    assert minus_3db_hz(SWEEP, first_order(SWEEP, 12.3e6)) == pytest.approx(12.3e6, rel=0.005)


def test_interpolation_in_log_frequency_and_db():
    # Flat, then 20 dB a decade: the line meets -3.0103 dB at exactly sqrt(2) times the knee.
    assert minus_3db_hz([1e3, 1e6, 1e7], [2.0, 2.0, 0.2]) == pytest.approx(np.sqrt(2) * 1e6, rel=1e-12)


def test_peaking_is_judged_against_the_lowest_frequency():
    # |H|^2 = 1/2 where u^4 + (1/Q^2 - 2) u^2 - 1 = 0, u = f / f0
    quality = 2.0
    middle = 2 - 1 / quality**2
    expected = 20e6 * np.sqrt((middle + np.sqrt(middle**2 + 4)) / 2)
    magnitude = second_order(SWEEP, 20e6, quality)
    assert magnitude.max() > 1.9 * magnitude[0]
    assert minus_3db_hz(SWEEP, magnitude) == pytest.approx(expected, rel=0.005)


def test_first_of_two_crossings():
    frequency = [1e3, 1e5, 1e6, 1e7, 1e8]
    assert minus_3db_hz(frequency, [1.0, 1.0, 0.5, 1.0, 0.01]) == pytest.approx(np.sqrt(10) * 1e5, rel=1e-6)


# rejected sweeps

def test_response_that_never_falls_3_db_fails():
    with pytest.raises(MeasureError, match="never 3 dB"):
        minus_3db_hz(SWEEP, first_order(SWEEP, 1.5e9))


@pytest.mark.parametrize("frequency, magnitude", [
    ([1e3], [1.0]),
    ([1e3, 1e5, 1e4, 1e6], [1.0, 1.0, 0.1, 0.1]),
    ([1e3, 1e4, 1e4, 1e6], [1.0, 1.0, 0.1, 0.1]),
    ([0.0, 1e4, 1e5, 1e6], [1.0, 1.0, 0.1, 0.1]),
    ([1e3, 1e4, 1e5, 1e6], [1.0, 1.0, 0.0, 0.1]),
    ([1e3, 1e4, 1e5, 1e6], [1.0, -1.0, 0.1, 0.1]),
    ([1e3, 1e4, 1e5, 1e6], [1.0, np.nan, 0.1, 0.1]),
    ([1e3, 1e4, np.inf, 1e6], [1.0, 1.0, 0.1, 0.1]),
])
def test_bad_sweep_fails(frequency, magnitude):
    with pytest.raises(MeasureError):
        minus_3db_hz(frequency, magnitude)


# error against the reference

def test_error_is_the_same_either_side_of_the_reference():
    assert error_pct(11e6, 10e6) == pytest.approx(10.0)
    assert error_pct(9e6, 10e6) == pytest.approx(10.0)
    assert error_pct(10e6, 11e6) == pytest.approx(100 / 11)
    assert error_pct(10e6, 9e6) == pytest.approx(100 / 9)


@pytest.mark.parametrize("reference", [0.0, -10e6, np.nan])
def test_error_needs_a_positive_reference(reference):
    with pytest.raises(MeasureError):
        error_pct(10e6, reference)


# command line

def run_cli(*paths):
    return subprocess.run([sys.executable, "-m", "measure.bandwidth", *map(str, paths)], cwd=ROOT,
                          capture_output=True, text=True)


def write_sweep(path, magnitude):
    np.savetxt(path, np.column_stack([SWEEP, magnitude]), fmt="% .8e")


def figure(output, name):
    values = [line.split("=")[1] for line in output.splitlines() if line.split("=")[0].strip() == name]
    assert len(values) == 1, output
    return float(values[0])


def test_cli_reads_model_and_transistor(tmp_path):
    write_sweep(tmp_path / "model_ac.txt", first_order(SWEEP, 13.0e6))
    write_sweep(tmp_path / "transistor_ac.txt", first_order(SWEEP, 12.0e6))
    result = run_cli(tmp_path / "model_ac.txt", tmp_path / "transistor_ac.txt")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "bw_model_mhz") == pytest.approx(13.0, rel=0.005)
    assert figure(result.stdout, "bw_transistor_mhz") == pytest.approx(12.0, rel=0.005)
    assert figure(result.stdout, "bw_err_pct") == pytest.approx(100 / 12, abs=0.05)


def test_cli_garbled_file(tmp_path):
    write_sweep(tmp_path / "transistor_ac.txt", first_order(SWEEP, 12.0e6))
    result = run_cli(CASES / "bandwidth_garbled.txt", tmp_path / "transistor_ac.txt")
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_cli_missing_file(tmp_path):
    write_sweep(tmp_path / "model_ac.txt", first_order(SWEEP, 12.0e6))
    result = run_cli(tmp_path / "model_ac.txt", tmp_path / "transistor_ac.txt")
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "=" not in result.stdout


def test_cli_needs_two_files(tmp_path):
    assert run_cli(tmp_path / "model_ac.txt").returncode != 0
