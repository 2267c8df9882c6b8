import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import lef_pins  # noqa: E402

CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "doc" / "lef_pins.py"
BUILT_LEF = ROOT / "build" / "lef" / "kasadcdriver.lef"
BUILT_ABSTRACT = ROOT / "build" / "gds" / "kasadcdriver.abstract"


def contains(outer, inner):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and outer[2] >= inner[2] and outer[3] >= inner[3]


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def cover_faults(lef_text, inside, window):
    """What lets a chip's metal5 route over the window or the ring's inside."""
    _, _, pins, obstructions = lef_pins.parse(lef_text)
    faults = []
    if not any(layer == "met5" and contains(rect, window) for layer, *rect in obstructions):
        faults.append("no metal5 obstruction contains the window")
    for name, _, _, shapes in pins:
        for layer, *rect in shapes:
            if layer == "met5" and overlaps(rect, inside):
                faults.append(f"metal5 shape of pin {name} inside the ring")
    return faults


def read_abstract(path):
    boxes = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0] in ("inside", "window"):
            boxes[words[0]] = [float(word) for word in words[1:5]]
    if set(boxes) != {"inside", "window"}:
        raise ValueError(f"no inside or window box in {path}")
    return boxes["inside"], boxes["window"]


def test_known_macro():
    width, height, pins, obstructions = lef_pins.parse((CASES / "macro_small.lef").read_text())
    assert (width, height) == (20.0, 10.0)
    sides = {name: lef_pins.edge_of(shapes[0], width, height) for name, _, _, shapes in pins}
    assert sides == {"a": "left", "y": "right", "vdd": "top"}
    assert [(name, direction, use) for name, direction, use, _ in pins] == [
        ("a", "INPUT", "SIGNAL"), ("y", "OUTPUT", "SIGNAL"), ("vdd", "INOUT", "POWER")]
    assert obstructions == [("met5", 2.0, 2.0, 18.0, 8.0)]
    output = subprocess.run([sys.executable, SCRIPT, CASES / "macro_small.lef"],
                            capture_output=True, text=True, check=True).stdout
    assert "| a | input | left | met2 | 1.20 |" in output
    assert "| y | output | right | met3 | 1.00 |" in output
    assert "| vdd | power | ring | met4 | |" in output


def test_pin_off_the_edge_fails():
    result = subprocess.run([sys.executable, SCRIPT, CASES / "macro_pin_inside.lef"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "pin y does not reach" in result.stderr


def test_pin_without_direction_fails(tmp_path):
    text = (CASES / "macro_small.lef").read_text().replace("    DIRECTION OUTPUT ;\n", "")
    (tmp_path / "macro.lef").write_text(text)
    result = subprocess.run([sys.executable, SCRIPT, tmp_path / "macro.lef"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "pin y has no direction" in result.stderr


def test_garbled_lef_fails():
    with pytest.raises(ValueError):
        lef_pins.parse((CASES / "dc_garbled.txt").read_text())


def test_cover_check_finds_an_open_window_and_a_pin_inside():
    faults = cover_faults((CASES / "macro_cover_open.lef").read_text(), [2, 2, 18, 8], [4, 3, 16, 7])
    assert faults == ["no metal5 obstruction contains the window", "metal5 shape of pin vss inside the ring"]
    assert cover_faults((CASES / "macro_small.lef").read_text(), [2, 2, 18, 8], [4, 3, 16, 7]) == []


def test_abstract_without_window_fails(tmp_path):
    (tmp_path / "macro.abstract").write_text("inside 7.6 7.6 200 180\nshape vdd met4 0 0 3 188\n")
    with pytest.raises(ValueError):
        read_abstract(tmp_path / "macro.abstract")


# the built macro: make lef writes both files
def test_built_lef_keeps_metal5_off_the_detector_and_the_ring_inside():
    inside, window = read_abstract(BUILT_ABSTRACT)
    assert contains(inside, window)
    assert cover_faults(BUILT_LEF.read_text(), inside, window) == []


def test_built_lef_pins():
    width, height, pins, obstructions = lef_pins.parse(BUILT_LEF.read_text())
    kinds = {name: (direction, use) for name, direction, use, _ in pins}
    assert kinds == {
        "inp": ("INPUT", "SIGNAL"), "inn": ("INPUT", "SIGNAL"), "outp": ("OUTPUT", "SIGNAL"),
        "outn": ("OUTPUT", "SIGNAL"), "vocm": ("INPUT", "SIGNAL"), "ibias": ("INPUT", "SIGNAL"),
        "pd": ("INPUT", "SIGNAL"), "gain1": ("INPUT", "SIGNAL"), "vdd": ("INOUT", "POWER"),
        "vss": ("INOUT", "GROUND")}
    layers = {layer for layer, *_ in obstructions}
    assert len(obstructions) == len(layers), "one obstruction per layer"
    for name, _, use, shapes in pins:
        if use == "SIGNAL":
            layer = shapes[0][0]
            side = lef_pins.edge_of(shapes[0], width, height)
            assert (side, layer) in {("left", "met3"), ("right", "met3"), ("bottom", "met2")}, name
            _, x1, y1, x2, y2 = shapes[0]
            pitch, offset, centre = (0.68, 0.34, (y1 + y2) / 2) if layer == "met3" else (0.46, 0.23, (x1 + x2) / 2)
            assert abs((centre - offset) / pitch - round((centre - offset) / pitch)) < 1e-3, name

    # outp and outn mirror images about the centre line of inp and inn
    centre = {name: (shapes[0][2] + shapes[0][4]) / 2 for name, _, _, shapes in pins}
    assert abs(centre["outp"] + centre["outn"] - centre["inp"] - centre["inn"]) < 1e-3
