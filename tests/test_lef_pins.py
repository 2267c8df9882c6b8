import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import lef_pins  # noqa: E402

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "lef_pins.py"


def test_known_macro():
    width, height, pins = lef_pins.parse((CASES / "macro_small.lef").read_text())
    assert (width, height) == (20.0, 10.0)
    sides = {name: lef_pins.edge_of(shapes[0], width, height) for name, shapes in pins}
    assert sides == {"a": "left", "y": "right", "vdd": "top"}
    output = subprocess.run([sys.executable, SCRIPT, CASES / "macro_small.lef"],
                            capture_output=True, text=True, check=True).stdout
    assert "| a | left | met2 | 1.20 |" in output
    assert "| y | right | met3 | 1.00 |" in output
    assert "| vdd | top | met4 | 14.00 |" in output


def test_pin_off_the_edge_fails():
    result = subprocess.run([sys.executable, SCRIPT, CASES / "macro_pin_inside.lef"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "pin y does not reach" in result.stderr


def test_garbled_lef_fails():
    with pytest.raises(ValueError):
        lef_pins.parse((CASES / "dc_garbled.txt").read_text())
