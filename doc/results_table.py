"""Prints the results table of the README and the datasheet from one signoff output folder.

usage: python3 doc/results_table.py build/signoff/kasadcdriver
"""

import csv
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = [ROOT / "signoff/kasadcdriver.limits.toml", ROOT / "signoff/kasadcdriver.toml"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

# figures that the benches print beside their rows
OTHERS = [
    ("model", "thd_transistor_db", "THD at 10 kHz, 2.0 Vpp differential, transistors", "dB"),
    ("model", "bw_transistor_mhz", "closed-loop -3 dB bandwidth, transistors", "MHz"),
    ("model", "bw_model_mhz", "closed-loop -3 dB bandwidth, model", "MHz"),
    ("model", "loop_10k_db", "differential loop gain at 10 kHz", "dB"),
    ("model", "vlim_v", "differential output limit (DC sweep)", "V"),
    ("dm_loop", "loop_1k_db", "differential loop gain at 1 kHz", "dB"),
    ("dm_loop", "ugf_mhz", "differential loop crossover", "MHz"),
    ("cm_loop", "ugf_mhz", "common-mode loop crossover", "MHz"),
    ("dm_loop_gain1", "loop_1k_db", "differential loop gain at 1 kHz, gain 1", "dB"),
    ("dm_loop_gain1", "ugf_mhz", "differential loop crossover, gain 1", "MHz"),
    ("cm_loop_gain1", "ugf_mhz", "common-mode loop crossover, gain 1", "MHz"),
]
# a bench name with this ending is read from its gain-1 run folders
GAIN1 = "_gain1"


def netlists():
    """Which cells the configuration simulates from their layout and which from their schematic."""
    config = tomllib.loads(CONFIGS[-1].read_text())
    # a layout key in [library] covers every cell; a [[cell]] entry may give one of its own
    if "layout" in config["library"]:
        drawn = set(config["library"]["cells"])
    else:
        drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    return ", ".join(f"{name} {'extracted' if name in drawn else 'schematic'}" for name in config["library"]["cells"])


def rows_of_configs():
    rows = []
    for config in CONFIGS:
        rows += tomllib.loads(config.read_text()).get("spec", [])
    return rows


def signoff_table(path):
    """signoff's own summary, by the row's description: limit, worst, where and status."""
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        sys.exit(f"error: {path} holds no table")

    # descriptions may hold an escaped bar
    def cells(line):
        return [cell.strip().replace("\\|", "|") for cell in line.replace("\\|", "\0").strip("|").split("|")]

    header = cells(lines[0].replace("\0", "\\|"))
    table = {}
    for line in lines[2:]:
        found = dict(zip(header, (cell.replace("\0", "|") for cell in cells(line))))
        table[found["Row"]] = found
    return table


def typical(records):
    """The value at tt: plain, at a condition, the median of its samples, or its 3-sigma bounds."""
    at_tt = [record for record in records if record["where"] == "tt" or record["where"].startswith(("tt ", "tt,"))]
    plain = [record for record in at_tt if not re.search(r"sample \d", record["where"])]
    if len(plain) == 1:
        condition = plain[0]["where"][2:].strip(" ,")
        return f"{float(plain[0]['value']):.4g}" + (f" ({condition})" if condition else "")
    if plain:
        bounds = sorted(float(record["value"]) for record in plain)
        return f"{bounds[0]:.4g} to {bounds[-1]:.4g} ({plain[0]['where'][2:].strip(' ,')})"
    if at_tt:
        sampled = [float(record["value"]) for record in at_tt]
        return f"{statistics.median(sampled):.4g} (median of {len(sampled)} samples)"
    return "not run at tt"


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    spec = Path(sys.argv[1]) / "spec"
    for path in (spec / "table.md", spec / "values.csv"):
        if not path.is_file():
            sys.exit(f"error: {path} is missing")
    table = signoff_table(spec / "table.md")
    values = {}
    with (spec / "values.csv").open() as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)

    print(f"Simulated netlists: {netlists()}; the model's rows from the model fitted to them.")
    rows = rows_of_configs()
    at_gain1 = [row for row in rows if row.get("at", {}).get("gain1") == 1]
    for title, chosen in [("At gain 4 (gain1 low), and the mode change, which drives gain1 itself:",
                           [row for row in rows if row not in at_gain1]),
                          ("At gain 1 (gain1 high):", at_gain1)]:
        print()
        print(title)
        print()
        print_rows(chosen, table, values, spec)
    print()
    others(spec)


def print_rows(rows, table, values, spec):
    print("| row | what | limit | typical (tt) | worst | at | unit |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        name = row["name"]
        stretched = row["about"] + (", stretch" if row.get("stretch") and "stretch" not in row["about"] else "")
        summary = table.get(row["about"]) or table.get(stretched)
        if summary is None or name not in values:
            sys.exit(f"error: row {name} is not in {spec}")
        about = row["about"].replace("|", "\\|")
        print(f"| {name} | {about} | {summary['Limit']} | {typical(values[name])} "
              f"| {summary['Worst']} | {summary['Where']} | {summary['Unit']} |")


def printed(spec, bench, name):
    """A figure printed by a bench at each locked corner, from its run log."""
    found = {}
    suffix = ""
    if bench.endswith(GAIN1):
        bench = bench[:-len(GAIN1)]
        suffix = "_gain1_1"
    for corner in CORNERS:
        folder = spec / bench / (corner + suffix)
        logs = [folder / "command.log", folder / "run.log"]
        log = next((path for path in logs if path.is_file()), None)
        if log is None:
            sys.exit(f"error: {folder} holds no run log")
        values = [float(match.group(2)) for match in map(FIGURE.match, log.read_text().splitlines())
                  if match and match.group(1) == name]
        if len(values) != 1:
            sys.exit(f"error: {log} prints {name} {len(values)} times")
        found[corner] = values[0]
    return found


def others(spec):
    print("| figure | typical (tt) | least | greatest | unit | bench |")
    print("|---|---|---|---|---|---|")
    for bench, name, about, unit in OTHERS:
        found = printed(spec, bench, name)
        least, greatest = min(found.values()), max(found.values())
        print(f"| {about} | {found['tt']:.4g} | {least:.4g} | {greatest:.4g} | {unit} | {bench.removesuffix(GAIN1)} |")


if __name__ == "__main__":
    main()
