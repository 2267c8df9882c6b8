"""Mean, sigma and worst of mismatch rows, per corner, from a signoff values.csv."""

import csv
import sys
from collections import defaultdict

import numpy as np

from .common import MeasureError


def spread(path, rows):
    """{(row, corner): (count, mean, sigma, worst)} over the sampled values of each row."""
    values = defaultdict(list)
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                if record["row"] in rows and " sample " in record["where"]:
                    corner = record["where"].split(" sample ")[0]
                    values[(record["row"], corner)].append(float(record["value"]))
    except (OSError, KeyError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    missing = [row for row in rows if not any(key[0] == row for key in values)]
    if missing:
        raise MeasureError(f"{path} holds no samples of {', '.join(missing)}")
    return {
        key: (len(found), float(np.mean(found)), float(np.std(found, ddof=1)) if len(found) > 1 else 0.0, max(found, key=abs))
        for key, found in sorted(values.items())
    }


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m measure.spread VALUES_CSV ROW...", file=sys.stderr)
        return 2
    try:
        table = spread(argv[0], argv[1:])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("| Row | Corner | Samples | Mean | Sigma | Mean + 3 sigma | Worst |")
    print("|---|---|---|---|---|---|---|")
    for (row, corner), (count, mean, sigma, worst) in table.items():
        print(f"| {row} | {corner} | {count} | {mean:.3f} | {sigma:.3f} | {mean + 3 * sigma:.3f} | {worst:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
