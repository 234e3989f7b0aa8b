#!/usr/bin/env python3
"""Results table for the README, one column a corner, from a sign-off run's values.csv."""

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


def figure(value):
    number = float(value)
    return f"{number:.3g}" if abs(number) < 1000 else f"{number:.0f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="values.csv of a signoff run")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/awaro.toml")
    args = parser.parse_args()

    values = defaultdict(dict)
    netlists = defaultdict(set)
    with args.values.open() as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            values[record["row"]][corner] = record["value"]
            netlists[record["row"]].add(record["netlist"])

    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Netlist |")
    print("|---|---|---|" + "---|" * len(CORNERS) + "---|")
    for row in rows(args.config):
        name = row["name"]
        cells = []
        for corner in CORNERS:
            found = [value for where, value in values[name].items() if where == corner]
            cells.append(figure(found[0]) if found and found[0] != "" else "")
        extra = [f"{where}: {figure(value)}" for where, value in values[name].items()
                 if where not in CORNERS and value != ""]
        if extra:
            cells[0] = "; ".join(filter(None, [cells[0], *extra]))
        netlist = ", ".join(sorted(netlists[name])) or "not run"
        print(f"| `{name}` | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {netlist} |")


if __name__ == "__main__":
    main()
