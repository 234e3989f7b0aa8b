#!/usr/bin/env python3
"""Results table for the README, one column a corner, from a sign-off run's values.csv.

Where a row has several samples at a corner, the worst sample is given.
"""

import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from crossings import limit_text, rows  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot", "sf_cold"]


def limit(row):
    text = limit_text(row)
    return text + " (stretch)" if row.get("stretch") else text


def figure(number):
    return f"{number:.3g}" if abs(number) < 1000 else f"{number:.0f}"


def read_values(path):
    """Figures of every row by corner, samples gathered in one list, and the netlists each row ran on."""
    values = defaultdict(lambda: defaultdict(list))
    netlists = defaultdict(set)
    with path.open() as handle:
        for record in csv.DictReader(handle):
            if record["value"] == "":
                continue
            where = record["where"].replace(",", " ").split()
            corner = " ".join(part for part in where if "=" in part or part == where[0])
            values[record["row"]][corner].append(float(record["value"]))
            if record["netlist"]:
                netlists[record["row"]].add(record["netlist"])
    return values, netlists


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="values.csv of a signoff run")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/awaro.toml")
    args = parser.parse_args()

    values, netlists = read_values(args.values)

    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Netlist |")
    print("|---|---|---|" + "---|" * len(CORNERS) + "---|")
    for row in rows(args.config):
        name = row["name"]
        pick = min if "min" in row else max

        cells = [figure(pick(values[name][corner])) if values[name][corner] else "" for corner in CORNERS]
        extra = [f"{where}: {figure(pick(found))}" for where, found in values[name].items()
                 if where not in CORNERS]
        if extra:
            cells[0] = "; ".join(filter(None, [cells[0], *extra]))
        netlist = ", ".join(sorted(netlists[name])) or ("" if values[name] else "not run")
        print(f"| `{name}` | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {netlist} |")


if __name__ == "__main__":
    main()
