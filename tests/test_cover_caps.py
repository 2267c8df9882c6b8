import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "cover_caps.py"


def run(core, macro):
    return subprocess.run([sys.executable, SCRIPT, CASES / core, CASES / macro],
                          capture_output=True, text=True)


def test_growth_on_internal_nodes_only():
    result = run("cover_core.spice", "cover_macro.spice")
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if not line.startswith("*")]
    # n1 grows by 5 fF to vss; n2 by 0.05 fF to vss (under the floor) and 0.25 fF to vdd;
    # the port y is left out although it grows most
    assert lines == ["Ccover1 xcore.n1 0 5.00f", "Ccover2 xcore.n2 vdd 0.25f"]


def test_unread_value_fails():
    result = run("cover_core.spice", "cover_garbled.spice")
    assert result.returncode != 0
    assert "unread capacitance value" in result.stderr
