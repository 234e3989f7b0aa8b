#!/usr/bin/env python3
"""Timing and characteristics tables of the datasheet, from one sign-off run."""

import argparse
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

from crossings import entries, limit_text, log_figures, rows  # noqa: E402
from results_table import figure, read_values  # noqa: E402
import simulate  # noqa: E402

CONFIG = "signoff/awaro.toml"
DATASHEET = ROOT / "doc/datasheet.md"
SWEEP = ROOT / "model/results/sweep.csv"

SWEEP_COLUMNS = ["process", "vdd", "temp", "separation_mv", "separation_noeq_mv", "column_separation_mv",
                 "v_high_mv", "v_low_mv", "trip_mv", "trip_sigma_mv", "sense_error", "ber_log10",
                 "column_high_mv", "high_level_error_mv", "column_separation_noeq_mv"]

# Figure of the model bench that carries the bit-error rate, as log10
BER_FIGURE = "ber_log10"

# Inputs change this long after CLK rise in every bench
INPUT_CHANGE_NS = 5.0


class DatasheetError(Exception):
    pass


def run_folder(path):
    """The run folder, given either itself or its spec/values.csv."""
    path = Path(path)
    folder = path.parent.parent if path.name == "values.csv" else path
    if not (folder / "spec" / "values.csv").is_file():
        raise DatasheetError(f"{path}: no spec/values.csv of a sign-off run there")
    return folder


def corners(config=CONFIG):
    return {corner["name"]: corner for corner in entries(config, "corner")}


def corner_text(corner):
    return f"{corner['process'].upper()}, {corner['vdd']:g} V, {corner['temp']:g} C"


def bench_figures(folder, bench, name, corner_names):
    """One printed figure of a bench at every corner where the bench ran without mismatch."""
    found = {}
    for corner in corner_names:
        # A deck's figures are in run.log, a command bench's in command.log
        logs = [folder / "spec" / bench / corner / name for name in ("run.log", "command.log")]
        logs = [log for log in logs if log.exists()]
        if not logs:
            continue
        log = logs[0]
        values = log_figures(log)
        if name not in values:
            raise DatasheetError(f"{log}: no figure {name}")
        found[corner] = values[name]
    return found


LEAVES = {"read_column": "column", "row_slice": "row slices", "io_slice": "I/O slices", "awaro_seq": "sequencer"}


def extracted(folder, bench):
    """The drawn leaves whose extraction the bench simulated, in the order of LEAVES."""
    cells = sorted((folder / "spec" / bench).glob("*/cells.spice"))
    if not cells:
        raise DatasheetError(f"{folder}/spec/{bench}: no cells.spice")
    text = cells[0].read_text(errors="replace")
    return [leaf for leaf in LEAVES if f"* {leaf}, extracted by Magic" in text]


def source(folder, bench, column_bench=False):
    leaves = [LEAVES[leaf] for leaf in extracted(folder, bench)]
    if not leaves:
        return "schematic"
    names = leaves[0] if len(leaves) == 1 else ", ".join(leaves[:-1]) + " and " + leaves[-1]
    if column_bench:
        return f"extracted {names}"
    return f"{names} extracted, the rest schematic"


def spread(values, typical="tt"):
    """Least, typical and greatest figure over the corners."""
    if not values:
        raise DatasheetError("no figures to spread")
    return min(values.values()), values.get(typical), max(values.values())


def spice_number(text):
    try:
        return simulate.spice_number(text.strip())
    except simulate.SimulationError as error:
        raise DatasheetError(str(error)) from error


def clock_rises(deck):
    """Mid-swing times of the CLK source's rising edges: first one and period, from its PULSE."""
    for line in deck.read_text(errors="replace").splitlines():
        found = re.match(r"^vclk\s+\S+\s+\S+\s+pulse\s*\(([^)]*)\)", line, re.IGNORECASE)
        if found:
            fields = found.group(1).split()
            if len(fields) < 7:
                break
            delay, rise, period = (spice_number(fields[index]) for index in (2, 3, 6))
            return delay + rise / 2, period
    raise DatasheetError(f"{deck}: no PULSE source vclk")


def clock_to_q(folder, corner):
    """CLK rise to the last Q edge of the read that follows a wake, in ns."""
    directory = folder / "spec" / "wake" / corner
    values = log_figures(directory / "run.log")
    for name in ("release", "last_q"):
        if name not in values:
            raise DatasheetError(f"{directory}/run.log: no figure {name}")
    first, period = clock_rises(directory / "run.sp")

    # The read is issued at the first rise after the rise that the release follows
    release_edge = first + period * ((values["release"] - first) // period)
    return (values["last_q"] - release_edge - period) * 1e9


def cells(low, typical, high):
    return ["" if value is None else figure(value) for value in (low, typical, high)]


def corner_note(values, all_corners):
    if len(values) == 1:
        return f"{next(iter(values))} only"
    where = "every corner" if set(values) == set(all_corners) else ", ".join(values)
    least = min(values, key=values.get)
    greatest = max(values, key=values.get)
    return f"{where} (min at {least}, max at {greatest})"


def row_limit(config, name):
    for row in rows(config):
        if row["name"] == name:
            where = row.get("corners")
            text = f"{limit_text(row)} {row.get('unit', '')}".rstrip()
            moved = "".join(f", {key} {value}" for key, value in row.get("at", {}).items())
            return (f"{text} at {', '.join(where)}" if where else f"{text} at every corner") + moved
    raise DatasheetError(f"no row {name} in {config}")


def model_figures(folder, corner_names):
    """Separation, agreement and bit-error rate of the model bench by corner."""
    figures = {}
    for name in ("separation_mv", "column_separation_mv", "separation_error_pct", "high_level_error_mv", BER_FIGURE):
        figures[name] = bench_figures(folder, "model", name, corner_names)
        if not figures[name]:
            raise DatasheetError(f"{folder}/spec/model: the model bench did not run")
    return figures


def write_margins(values):
    """Samples of each write-margin row with the corner that it ran at, in words.

    The row runs at fs, 1.0 V, 0 C, the worst corner for writing.
    """
    found = []
    for row, process in (("write_margin", "fs"),):
        margins = values[row]
        if len(margins) != 1:
            raise DatasheetError(f"{row} at {len(margins)} corners, expected one")
        corner, samples = next(iter(margins.items()))
        if not samples:
            raise DatasheetError(f"{row} has no samples")
        where = corner.replace(" temp=", " at ").replace(".0", "") + (" C" if "temp=" in corner else "")
        found.append((row, process, where, samples))
    return found


def three_sigma(values, row):
    """Mean less and plus three sigma of a row judged on that statistic, with its corner in words."""
    found = values.get(row, {})
    if len(found) != 1:
        raise DatasheetError(f"{row} at {len(found)} corners, expected one")
    corner, bounds = next(iter(found.items()))
    if len(bounds) != 2:
        raise DatasheetError(f"{row}: {len(bounds)} figures, expected mean less and plus 3 sigma")
    where = corner.split(",")[0].replace(" temp=", " at ").replace(".0", "") + (" C" if "temp=" in corner else "")
    return min(bounds), max(bounds), where


def characteristics(folder, config=CONFIG, model=True):
    corner_names = list(corners(config))
    values, _ = read_values(folder / "spec" / "values.csv")
    table = [
        "| Characteristic | Min | Typ | Max | Unit | Corners | Specification | Source |",
        "|---|---|---|---|---|---|---|---|",
    ]

    def add(label, found, unit, limit, origin, note=None, bounded="max"):
        if not found:
            raise DatasheetError(f"no figures for {label}")
        if len(found) == 1:
            # One corner only: the figure goes under the bound that the row sets
            value = figure(next(iter(found.values())))
            shown = ["", "", value] if bounded == "max" else [value, "", ""]
        else:
            shown = cells(*spread(found))
        table.append(f"| {label} | " + " | ".join(shown)
                     + f" | {unit} | {note or corner_note(found, corner_names)} | {limit} | {origin} |")

    column = source(folder, "column_read", column_bench=True)
    add("Read access, RWL rise to sense output", bench_figures(folder, "column_read", "access_ns", corner_names),
        "ns", row_limit(config, "read_access"), column)
    add("RBL separation, read 0 less read 1, worst neighbours",
        bench_figures(folder, "column_read", "separation_mv", corner_names),
        "mV", row_limit(config, "read_separation"), column, bounded="min")

    for row, process, where, samples in write_margins(values):
        table.append(f"| Wordline write margin, {process} | {figure(min(samples))} | {figure(statistics.mean(samples))} "
                     f"| {figure(max(samples))} | mV | {where} only, {len(samples)} mismatch samples "
                     f"(typ is their mean) | {row_limit(config, row)} | schematic |")

    low, high, where = three_sigma(values, "write_margin_macro")
    table.append(f"| Write margin at the macro's levels, fs (VDDP 50 mV low, drawn bitlines) | {figure(low)} "
                 f"| {figure((low + high) / 2)} | {figure(high)} | mV | {where} only, 40 mismatch samples "
                 f"(min and max are the mean less and plus 3 sigma) | mean less 3 sigma at least 100 mV at fs_hot, temp 0 "
                 f"| {source(folder, 'write_margin_macro', column_bench=True)} |")

    sleep = source(folder, "sleep")
    add("Sleep current, clock running", bench_figures(folder, "sleep", "sleep_current_ua", corner_names),
        "uA", row_limit(config, "sleep_current"), sleep)
    add("Sleep current, clock stopped low", bench_figures(folder, "sleep", "stopped_low_current_ua", corner_names),
        "uA", row_limit(config, "sleep_current_clock_low"), sleep)
    add("Sleep current, clock stopped high", bench_figures(folder, "sleep", "stopped_high_current_ua", corner_names),
        "uA", row_limit(config, "sleep_current_clock_high"), sleep)
    add("Input pin current in sleep, all pins", bench_figures(folder, "sleep", "sleep_pin_current_na", corner_names),
        "nA", row_limit(config, "sleep_pin_current"), sleep)
    add("VDDP in sleep, inputs high", bench_figures(folder, "sleep", "vddp_high_mv", corner_names),
        "mV", "none", sleep)
    wake = source(folder, "wake")
    add("Wake-up, SLEEP release to valid Q", bench_figures(folder, "wake", "wake_ns", corner_names),
        "ns", row_limit(config, "wake_up"), wake)
    add("Peak supply current at wake", bench_figures(folder, "wake", "peak_supply_ma", corner_names),
        "mA", "none", wake)
    add("VDD dip at the pin during wake", bench_figures(folder, "wake", "vdd_dip_mv", corner_names),
        "mV", row_limit(config, "wake_supply_dip"), wake)
    add("VDDP at the CLAMP fall, share of VDD", bench_figures(folder, "wake", "vddp_release_pct", corner_names),
        "%", row_limit(config, "wake_vddp_settled"), wake, bounded="min")
    energy = source(folder, "energy")
    add("Read energy, worst read of a 16-bit word", bench_figures(folder, "energy", "read_energy_pj", corner_names),
        "pJ", row_limit(config, "read_energy"), energy)
    add("Read energy, mean of reads of ones and zeros", bench_figures(folder, "energy", "read_energy_mean_pj",
                                                                      corner_names), "pJ", "none", energy)
    add("Read energy, worst read with every D bit toggling",
        bench_figures(folder, "energy", "toggle_read_energy_pj", corner_names), "pJ", "none", energy)
    add("Idle cycle energy, CEN high, inputs steady", bench_figures(folder, "energy", "idle_energy_pj", corner_names),
        "pJ", "none", energy)
    add("Write energy, every bit of the word, every address bit and every D pin flipping",
        bench_figures(folder, "energy", "write_energy_pj", corner_names), "pJ", "none", energy)

    if model:
        figures = model_figures(folder, corner_names)
        add("RBL separation, model", figures["separation_mv"], "mV", "none", "model", bounded="min")
        add("Model against extracted column, relative error", figures["separation_error_pct"], "%",
            row_limit(config, "model_agreement"), "model and extracted column")
        add("Model against extracted column, high level", figures["high_level_error_mv"], "mV",
            row_limit(config, "model_high_level"), "model and extracted column")
        ber = figures[BER_FIGURE]
        low, typical, high = spread(ber)
        shown = [f"1e{value:.1f}" if value is not None else "" for value in (low, typical, high)]
        table.append(f"| Bit-error rate, log10 shown as a power of ten | " + " | ".join(shown)
                     + f" | | {corner_note(ber, corner_names)} | none | model |")
    else:
        for label in ("RBL separation, model", "Model against extracted column, relative error",
                      "Model against extracted column, high level", "Bit-error rate"):
            table.append(f"| {label} | | | | | not in this run | | model |")
    return table


def timing(folder, config=CONFIG):
    corner_names = list(corners(config))
    table = [
        "| Parameter | Min | Typ | Max | Unit | Corners | Source |",
        "|---|---|---|---|---|---|---|",
    ]

    def add(label, found, origin):
        if not found:
            raise DatasheetError(f"no figures for {label}")
        table.append(f"| {label} | " + " | ".join(cells(*spread(found)))
                     + f" | ns | {corner_note(found, corner_names)} | {origin} |")

    holds = bench_figures(folder, "timing", "hold_margin_ns", corner_names)
    add("Input latches closed after CLK rise, so the least hold of CEN, WEN, A and D",
        {corner: INPUT_CHANGE_NS - margin for corner, margin in holds.items()}, source(folder, "timing"))
    add("CLK rise to RWL rise", bench_figures(folder, "timing", "clk_to_rwl_ns", corner_names),
        source(folder, "timing"))
    add("RWL rise to sense output (read access)", bench_figures(folder, "column_read", "access_ns", corner_names),
        source(folder, "column_read", column_bench=True))
    add("RWL rise to the output register's sample edge",
        bench_figures(folder, "timing", "sample_delay_ns", corner_names), source(folder, "timing"))
    add("CLK rise to valid Q, first read after a wake", {corner: clock_to_q(folder, corner) for corner in corner_names
                                          if (folder / "spec" / "wake" / corner / "run.log").exists()},
        source(folder, "wake"))
    add("WWL fall to the write drivers' release", bench_figures(folder, "timing", "write_release_ns", corner_names),
        source(folder, "timing"))
    add("CLK fall to READY at half supply", bench_figures(folder, "timing", "clk_fall_to_ready_ns", corner_names),
        source(folder, "timing"))
    add("SLEEP release to valid Q of the first read (wake-up)",
        bench_figures(folder, "wake", "wake_ns", corner_names), source(folder, "wake"))
    return table


def read_sweep(path):
    """The model sweep: the text of its first comment line and its records, numbers as floats."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no model sweep there (run the model's sweep, or leave the model out)")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise DatasheetError(f"{path}: the first line must be a comment naming the sweep's run")
    header = [name.strip() for name in lines[1].split(",")]
    if header != SWEEP_COLUMNS:
        raise DatasheetError(f"{path}: columns {header}, expected {SWEEP_COLUMNS}")
    records = []
    for number, line in enumerate(lines[2:], start=3):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        record = {"process": fields[0]}
        for name, field in zip(header[1:], fields[1:]):
            try:
                record[name] = float(field)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: {name} is not a number: {field!r}") from None
        records.append(record)
    return lines[0].lstrip("#").strip(), records


def block(name, lines, run_text, generator):
    return [f"<!-- generated: {name} -->",
            f"Generated by `{generator}` from {run_text}.", ""] + lines + [f"<!-- end generated: {name} -->"]


def splice(text, name, lines):
    begin, end = f"<!-- generated: {name} -->", f"<!-- end generated: {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError(f"the datasheet needs exactly one pair of markers for {name}")
    head, rest = text.split(begin)
    return head + "\n".join(lines) + rest.split(end, 1)[1]


def corner_table(config=CONFIG):
    table = ["| Corner | Process | Supply | Temperature |", "|---|---|---|---|"]
    for name, corner in corners(config).items():
        table.append(f"| {name} | {corner['process'].upper()} | {corner['vdd']:g} V | {corner['temp']:g} C |")
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a sign-off run's folder, or its spec/values.csv")
    parser.add_argument("--run-text", required=True, help="the run's command, date and commit")
    parser.add_argument("--datasheet", type=Path, default=DATASHEET)
    parser.add_argument("--no-model", action="store_true", help="leave the model's figures out")
    parser.add_argument("--print", action="store_true", help="print the tables and leave the datasheet alone")
    args = parser.parse_args()

    try:
        folder = run_folder(args.run)
        generator = "scripts/datasheet_tables.py"
        blocks = {
            "corners": block("corners", corner_table(), f"the corners of {CONFIG}", generator),
            "timing": block("timing", timing(folder), args.run_text, generator),
            "characteristics": block("characteristics", characteristics(folder, model=not args.no_model),
                                     args.run_text, generator),
        }
        if args.no_model:
            print("skipped: the model's separation, agreement and bit-error rate (--no-model)", file=sys.stderr)
        if args.print:
            for lines in blocks.values():
                print("\n".join(lines) + "\n")
            return
        if not args.datasheet.is_file():
            raise DatasheetError(f"{args.datasheet}: no such file")
        text = args.datasheet.read_text()
        for name, lines in blocks.items():
            text = splice(text, name, lines)
        args.datasheet.write_text(text)
    except (DatasheetError, OSError, ValueError, KeyError) as error:
        sys.exit(f"datasheet_tables: {error}")


if __name__ == "__main__":
    main()
