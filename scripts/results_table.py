#!/usr/bin/env python3
"""Results table for the README, one column a corner, from a sign-off run's values.csv.

Where a row has several samples at a corner, the worst sample is given.
"""

import argparse
import csv
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot", "sf_cold"]


def rows(config):
    """Spec rows of a configuration and the files it includes, in order."""
    data = tomllib.loads(config.read_text())
    found = []
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += rows(ROOT / include)
    return found + data.get("spec", [])


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts) or "recorded"
    if row.get("statistic"):
        text = f"{row['statistic']} of {row['samples']}; {text}"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def figure(number):
    return f"{number:.3g}" if abs(number) < 1000 else f"{number:.0f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="values.csv of a signoff run")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/awaro.toml")
    args = parser.parse_args()

    values = defaultdict(lambda: defaultdict(list))
    netlists = defaultdict(set)
    with args.values.open() as handle:
        for record in csv.DictReader(handle):
            if record["value"] == "":
                continue
            where = record["where"].replace(",", " ").split()
            corner = " ".join(part for part in where if "=" in part or part == where[0])
            values[record["row"]][corner].append(float(record["value"]))
            if record["netlist"]:
                netlists[record["row"]].add(record["netlist"])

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
