#!/usr/bin/env python3
"""Shortest bench of each block at the crossings of the supply and temperature ranges."""

import argparse
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/awaro.toml"

BENCHES = ["write_margin", "cell_read", "sense_trip", "column_read", "wake", "energy", "timing"]

# Slow and cold at the high supply, fast and hot at the low supply
CROSSINGS = [("ss_cold", "1.2"), ("ff_hot", "1.0")]

UNITS = {"ns": "ns", "mv": "mV", "ua": "uA", "pa": "pA", "pj": "pJ"}


def entries(config, key):
    """Every table of one kind ([[spec]], [[corner]]) in a configuration and the files that it includes."""
    data = tomllib.loads((ROOT / config).read_text())
    found = []
    includes = data.get("include", [])
    for path in [includes] if isinstance(includes, str) else includes:
        found += entries(path, key)
    return found + data.get(key, [])


def rows(config):
    return entries(config, "spec")


def folder_name(bench, corner, vdd):
    return f"{bench}_{corner}_vdd_{vdd}"


def run(out, bench, corner, vdd):
    folder = out / folder_name(bench, corner, vdd)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"vdd={vdd}",
               "--samples", "0", "--out", str(folder.relative_to(ROOT)), "-j", "1"]
    with open(out / f"{folder.name}.log", "w") as stream:
        status = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    (out / f"{folder.name}.exit").write_text(f"{status}\n")


def log_figures(log):
    """Figures that one ngspice log printed, by name."""
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        found = re.match(r"^(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)", line)
        if found:
            values[found.group(1)] = float(found.group(2))
    return values


def head_commit():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()


def printed(folder, bench):
    """Figures that the bench printed, by name; empty when the run left no log."""
    values = {}
    for log in sorted((folder / "spec" / bench).glob("*/run.log")):
        values.update(log_figures(log))
    return values


def statuses(folder):
    """signoff's verdict on each row it judged, by the row's about text."""
    table = folder / "spec" / "table.md"
    if not table.exists():
        return {}
    verdicts = {}
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            verdicts[cells[0]] = cells[7]
    return verdicts


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    if row.get("statistic"):
        parts.append(f"{row['statistic']} of {row.get('samples', 0)} samples")
    return ", ".join(parts) or "none"


def nominal_status(row, value):
    """Status of a row that signoff left out, from the one nominal figure."""
    if row.get("statistic") or ("min" not in row and "max" not in row):
        return "recorded, mismatch row left out"
    met = row.get("min", value) <= value <= row.get("max", value)
    return ("met" if met else "missed") + " at nominal, mismatch row left out"


def results(out, spec_rows, bench, corner, vdd):
    folder = out / folder_name(bench, corner, vdd)
    values = printed(folder, bench)
    verdicts = statuses(folder)
    lines = []
    for row in spec_rows:
        if row["figure"].split(".")[0] != bench:
            continue
        name = row["figure"].split(".")[1]
        value = values.get(name)
        if row.get("about") in verdicts:
            status = verdicts[row["about"]]
        elif value is None:
            status = "no figure"
        elif row.get("samples"):
            status = nominal_status(row, value)
        else:
            status = "not judged"
        if row.get("stretch") and "stretch" not in status:
            status += " (stretch)"
        unit = row.get("unit", UNITS.get(name.rsplit("_", 1)[-1], ""))
        shown = "none" if value is None else f"{value:.4g} {unit}".strip()
        lines.append((bench, f"{corner}, {vdd} V", row["name"], shown, limit_text(row), status))

    # Figures that the bench prints without a row, such as CLK to RWL
    judged = {row["figure"].split(".")[1] for row in spec_rows if row["figure"].split(".")[0] == bench}
    for name, value in values.items():
        unit = name.rsplit("_", 1)[-1]
        if name not in judged and unit in UNITS:
            lines.append((bench, f"{corner}, {vdd} V", name, f"{value:.4g} {UNITS[unit]}", "none", "no row"))
    return lines


def table(lines):
    header = ("Bench", "Crossing", "Row", "Figure", "Limit", "Status")
    widths = [max(len(line[column]) for line in lines + [header]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def format_line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, format_line(header), rule] + [format_line(line) for line in lines] + [rule]


def exits(out):
    """Exit status of each run, by its folder's name; a run that left none counts as failed."""
    found = {}
    for bench in BENCHES:
        for corner, vdd in CROSSINGS:
            name = folder_name(bench, corner, vdd)
            path = out / f"{name}.exit"
            text = path.read_text().strip() if path.exists() else ""
            found[name] = int(text) if text.lstrip("-").isdigit() else -1
    return found


def summary(out, commit):
    spec_rows = rows(CONFIG)
    lines = []
    for bench in BENCHES:
        for corner, vdd in CROSSINGS:
            lines += results(out, spec_rows, bench, corner, vdd)
    text = [
        "Corner crossings",
        "================",
        "",
        "The shortest bench of each block was run once at each crossing without",
        f"mismatch (``--samples 0``), at commit {commit} on {date.today():%Y-%m-%d}, with its",
        "folder under ``build/crossings/``. Benches that hold the read column simulate",
        "its extraction, and the bitcell and sense benches are schematic.",
        "",
    ]
    text += table(lines)
    failed = [f"``{name}`` exited {status}" for name, status in exits(out).items() if status]
    if failed:
        text += ["", "Runs that exited non-zero, for a missed row or a failed run: " + ", ".join(failed) + "."]
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--summary-only", action="store_true", help="write the summary from earlier runs")
    args = parser.parse_args()

    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, corner, vdd) for bench in BENCHES for corner, vdd in CROSSINGS]

    if not args.summary_only:
        # Two runs at a time, one thread each, since a macro run holds about 3.2 GB
        with ThreadPoolExecutor(2) as pool:
            for job in [pool.submit(run, out, *job) for job in jobs]:
                job.result()

    text = summary(out, head_commit())
    (out / "summary.rst").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
