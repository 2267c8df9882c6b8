import pytest

from measure.common import MeasureError
from measure.spread import spread


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_mean_sigma_and_worst_per_corner(tmp_path):
    path = write(tmp_path, [
        "cm_error,tt sample 1,1.0,mV,schematic",
        "cm_error,tt sample 2,3.0,mV,schematic",
        "cm_error,ss_cold sample 1,-5.0,mV,schematic",
        "cm_error,ss_cold sample 2,4.0,mV,schematic",
        "det_load,\"tt, 3sigma of 2 samples\",900,kOhm,schematic",
    ])
    table = spread(path, ["cm_error"])
    assert table[("cm_error", "tt")] == pytest.approx((2, 2.0, 2 ** 0.5, 3.0))
    assert table[("cm_error", "ss_cold")][3] == -5.0


def test_a_row_without_samples_fails(tmp_path):
    path = write(tmp_path, ["cm_error,tt,1.0,mV,schematic"])
    with pytest.raises(MeasureError, match="no samples of cm_error"):
        spread(path, ["cm_error"])


def test_a_garbled_value_fails(tmp_path):
    path = write(tmp_path, ["cm_error,tt sample 1,one,mV,schematic"])
    with pytest.raises(MeasureError):
        spread(path, ["cm_error"])
