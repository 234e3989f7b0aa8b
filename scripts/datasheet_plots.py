#!/usr/bin/env python3
"""Plots of the datasheet: read waveforms, wake-up, write margin and the separation model."""

import argparse
import os
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from crossings import entries, head_commit, log_figures, rows  # noqa: E402
from datasheet_tables import SWEEP, DatasheetError, read_sweep, run_folder, write_margins  # noqa: E402
from results_table import read_values  # noqa: E402

COLUMN_CONFIG = "signoff/read_column.toml"
MACRO_CONFIG = "signoff/awaro.toml"
COLUMN_CORNERS = ["ff_hot", "ss_cold"]
WAKE_CORNER = "tt"

COLUMN_NODES = ["v(rwl7)", "v(xcolumn0.rbl)", "v(xcolumn1.rbl)", "v(so0)", "v(so1)"]
WAKE_NODES = ["v(clk)", "v(sleep)", "v(xdut.hdr_n)", "v(xdut.vddp)", "v(xdut.clamp)", "v(ready)", "v(q0)"]

SAMPLE_NS = 15.0
LARGEST_PNG = 100_000

plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "figure.dpi": 100})


def tree_commit():
    """The commit that the plots' own runs simulate, taken before any plot is written.

    Plots are made from a committed tree only, so that their run can be checked out again.
    """
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    if dirty:
        raise DatasheetError("the tree has uncommitted changes; commit them before making the plots")
    commit = head_commit()
    if not commit:
        raise DatasheetError("no commit found")
    return commit


def own_run_text(command, commit):
    return f"{command}, {date.today():%Y-%m-%d}, commit {commit}"


def run(command, log, cwd=ROOT, environment=None):
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment).returncode
    if status:
        raise DatasheetError(f"{' '.join(command)} exited {status}, see {log}")


def simulate(config, bench, corner, work):
    """One signoff run of a bench at a corner; returns its deck folder."""
    out = work / f"{bench}_{corner}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out)]
    run(command, work / f"{bench}_{corner}.log")
    deck = out / "spec" / bench / corner
    if not (deck / "run.sp").is_file():
        raise DatasheetError(f"{deck}: the run left no run.sp")
    return out, deck, " ".join(command[:6])


def waveforms(out, deck, nodes):
    """Reruns a signoff deck with wrdata of a few nodes; checks it prints the same figures."""
    lines = (deck / "run.sp").read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise DatasheetError(f"{deck}/run.sp does not end in .end")
    table = deck / "waves.txt"
    table.unlink(missing_ok=True)

    # The deck's own .save stays, since its measures need those nodes
    extra = [f".save {' '.join(nodes)}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
             f"wrdata {table} {' '.join(nodes)}", ".endc", ".end"]
    (deck / "waves.sp").write_text("\n".join(lines[:-1] + extra) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str((out / "spice").resolve()), PDK="sky130A")
    run(["ngspice", "-b", "waves.sp"], deck / "waves.log", cwd=deck, environment=environment)

    signed, rerun = log_figures(deck / "run.log"), log_figures(deck / "waves.log")
    for name, value in signed.items():
        if name not in rerun or abs(rerun[name] - value) > 1e-3 * max(abs(value), 1e-12):
            raise DatasheetError(f"{deck}: the rerun gave {name} = {rerun.get(name)}, the run {value}")
    return read_waves(table, nodes)


def read_waves(path, nodes):
    if not path.is_file():
        raise DatasheetError(f"{path}: ngspice wrote no waveforms")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if header != ["time"] + nodes:
        raise DatasheetError(f"{path}: columns {header}, expected time and {nodes}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != len(header):
        raise DatasheetError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    return {name: data[:, index] for index, name in enumerate(header)}


def crossing(time_s, signal, level, rising=True, after=0.0):
    """First time the signal passes the level in the given direction after a time, interpolated."""
    above = signal >= level if rising else signal <= level
    for index in range(1, len(signal)):
        if time_s[index] > after and above[index] and not above[index - 1]:
            fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
            return time_s[index - 1] + fraction * (time_s[index] - time_s[index - 1])
    raise DatasheetError(f"no crossing of {level:.3g} V after {after * 1e9:.3g} ns")


def save(figure, path, layout=True):
    if layout:
        figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    size = path.stat().st_size
    if size >= LARGEST_PNG:
        raise DatasheetError(f"{path}: {size} bytes, more than {LARGEST_PNG}")
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} ({size // 1000} kB)")


def column_runs(work):
    found = {}
    for corner in COLUMN_CORNERS:
        out, deck, command = simulate(COLUMN_CONFIG, "column_alone", corner, work)
        found[corner] = (waveforms(out, deck, COLUMN_NODES), command)
    return found


def wake_run(work):
    out, deck, command = simulate(MACRO_CONFIG, "wake", WAKE_CORNER, work)
    return waveforms(out, deck, WAKE_NODES), log_figures(deck / "run.log"), command


def plot_column(runs, folder, run_text, commit, out):
    """RBL of both reads, with the static trip of the sense stage that column_read printed at that corner."""
    supplies = {corner["name"]: corner["vdd"] for corner in entries(COLUMN_CONFIG, "corner")}
    figure, axes = plt.subplots(1, len(runs), figsize=(7.5, 3.8), sharey=True)
    for axis, (corner, (waves, _)) in zip(np.atleast_1d(axes), runs.items()):
        vdd = supplies[corner]
        time_ns = waves["time"] * 1e9
        rwl_rise = crossing(waves["time"], waves["v(rwl7)"], vdd / 2)
        sample = rwl_rise * 1e9 + SAMPLE_NS
        log = folder / "spec" / "column_read" / corner / "run.log"
        trip = log_figures(log).get("trip_level") if log.exists() else None
        if trip is None:
            raise DatasheetError(f"{log}: no trip_level")

        axis.plot(time_ns, waves["v(rwl7)"], color="0.6", linewidth=0.8, label="RWL")
        axis.plot(time_ns, waves["v(xcolumn0.rbl)"], color="tab:blue", label="RBL, read 0 (neighbours 1)")
        axis.plot(time_ns, waves["v(xcolumn1.rbl)"], color="tab:red", label="RBL, read 1 (neighbours 0)")
        axis.plot(time_ns, waves["v(so1)"], color="tab:red", linestyle="--", linewidth=0.8,
                  label="sense output, read 1")
        axis.axvline(sample, color="k", linestyle="--", linewidth=0.8)
        axis.axhline(trip, color="tab:green", linestyle=":", linewidth=1)
        axis.annotate(f"sample, RWL + {SAMPLE_NS:g} ns", (sample, 0.45 * vdd), rotation=90, ha="right",
                      va="center", fontsize=7)
        axis.annotate(f"sense trip {trip:.2f} V (column_read)", (5, trip), xytext=(3, 3), textcoords="offset points",
                      color="tab:green", fontsize=7)
        high = np.interp(sample * 1e-9, waves["time"], waves["v(xcolumn0.rbl)"])
        low = np.interp(sample * 1e-9, waves["time"], waves["v(xcolumn1.rbl)"])
        axis.set_title(f"{corner}, {vdd:g} V: separation {1e3 * (high - low):.0f} mV at the sample")
        axis.set_xlabel("time (ns)")
        axis.set_xlim(5, time_ns[-1])
        axis.grid(alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("voltage (V)")
    handles, labels = np.atleast_1d(axes)[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=4, fontsize=7)
    command = f"signoff sim {COLUMN_CONFIG} column_alone --corner " + " and ".join(runs)
    figure.suptitle("Read bitline, extracted column:\n" + own_run_text(command, commit)
                    + f"\nsense trip from column_read in {run_text}", fontsize=7)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    save(figure, out / "rbl_read.png", layout=False)


def plot_wake(waves, figures, command, commit, out):
    labels = [("v(clk)", "CLK"), ("v(sleep)", "SLEEP"), ("v(xdut.hdr_n)", "HDR_N"), ("v(xdut.vddp)", "VDDP"),
              ("v(xdut.clamp)", "CLAMP"), ("v(ready)", "READY"), ("v(q0)", "Q[0]")]
    for name in ("release", "last_q", "wake_ns"):
        if name not in figures:
            raise DatasheetError(f"the wake run printed no {name}")
    release, last_q = figures["release"] * 1e9, figures["last_q"] * 1e9
    time_ns = waves["time"] * 1e9
    window = (time_ns >= release - 15) & (time_ns <= last_q + 15)

    figure, axes = plt.subplots(len(labels), 1, figsize=(6.4, 5.2), sharex=True)
    for axis, (node, label) in zip(axes, labels):
        axis.plot(time_ns[window], waves[node][window], color="tab:blue", linewidth=1)
        axis.axvspan(release, last_q, color="tab:orange", alpha=0.15)
        axis.set_ylabel(f"{label} (V)", rotation=0, ha="right", va="center")
        axis.set_ylim(-0.1, 1.3)
        axis.set_yticks([0, 1])
        axis.grid(alpha=0.3)
    axes[0].annotate(f"wake_ns = {figures['wake_ns']:.1f} ns, SLEEP release to the last Q edge",
                     ((release + last_q) / 2, 0.5), ha="center", va="center", fontsize=7)
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle(f"Wake-up at {WAKE_CORNER}, column, row slices, I/O slices and sequencer extracted, "
                    "the rest schematic:\n"
                    + own_run_text(command, commit), fontsize=7)
    save(figure, out / "wake.png")


def plot_write_margin(folder, run_text, out):
    values, _ = read_values(folder / "spec" / "values.csv")
    figure, axis = plt.subplots(figsize=(6.4, 3.0))
    least = {}
    colours = {"sf": "tab:blue", "fs": "tab:orange"}
    for _, process, where, samples in write_margins(values):
        least[where] = min(samples)
        axis.hist(samples, bins=np.arange(0, max(samples) + 20, 10), color=colours[process], alpha=0.7,
                  edgecolor="white", label=f"{where}, {len(samples)} samples")
    limit = next(row["min"] for row in rows(MACRO_CONFIG) if row["name"] == "write_margin")

    axis.axvline(limit, color="tab:red", linestyle="--")
    axis.annotate(f"limit {limit:g} mV", (limit, axis.get_ylim()[1] * 0.9), xytext=(3, 0),
                  textcoords="offset points", color="tab:red")
    axis.set_xlabel("wordline write margin (mV)")
    axis.set_ylabel("mismatch samples")
    axis.legend(loc="upper right", fontsize=8)
    axis.set_title("Write margin, least " + ", ".join(f"{value:.0f} mV at {where}" for where, value in least.items())
                   + f", schematic:\n{run_text}", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, out / "write_margin.png")


def plot_separation(sweep_text, records, out):
    processes = sorted({record["process"] for record in records})
    temperatures = sorted({record["temp"] for record in records})
    colours = dict(zip(temperatures, ["tab:blue", "tab:green", "tab:red", "tab:purple", "tab:brown"]))
    figure, axes = plt.subplots(1, len(processes), figsize=(7.5, 3.2), sharey=True)
    for axis, process in zip(np.atleast_1d(axes), processes):
        for temperature in temperatures:
            points = sorted((record for record in records
                             if record["process"] == process and record["temp"] == temperature),
                            key=lambda record: record["vdd"])
            supply = [point["vdd"] for point in points]
            colour = colours[temperature]
            axis.plot(supply, [point["separation_mv"] for point in points], color=colour)
            axis.plot(supply, [point["separation_noeq_mv"] for point in points], color=colour, linestyle=":")
            axis.plot(supply, [point["column_separation_mv"] for point in points], "o", color=colour,
                      markersize=4)
            axis.plot(supply, [point["column_separation_noeq_mv"] for point in points], "x", color=colour,
                      markersize=4)
        axis.axhline(200, color="k", linestyle="--", linewidth=0.8)
        axis.set_title(f"{process.upper()} process")
        axis.set_xlabel("supply (V)")
        axis.grid(alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("RBL separation at the sample (mV)")
    handles = [Line2D([], [], color=colours[temperature], label=f"{temperature:g} C") for temperature in temperatures]
    handles += [Line2D([], [], color="k", label="model"),
                Line2D([], [], color="k", linestyle=":", label="model, every RWLB low"),
                Line2D([], [], color="k", marker="o", linestyle="", markersize=4, label="extracted column"),
                Line2D([], [], color="k", marker="x", linestyle="", markersize=4,
                       label="extracted column, every RWLB low"),
                Line2D([], [], color="k", linestyle="--", linewidth=0.8, label="specification, 200 mV")]
    np.atleast_1d(axes)[-1].legend(handles=handles, fontsize=6, loc="lower right")
    figure.suptitle("Separation, model and extracted column:\n" + "\n".join(textwrap.wrap(sweep_text, 110)), fontsize=7)
    save(figure, out / "separation_model.png")


def plot_bit_errors(sweep_text, records, out):
    processes = sorted({record["process"] for record in records})
    temperatures = sorted({record["temp"] for record in records})
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for process, style in zip(processes, ["-", "--", "-.", ":"]):
        for temperature in temperatures:
            points = sorted((record for record in records
                             if record["process"] == process and record["temp"] == temperature),
                            key=lambda record: record["vdd"])
            axis.plot([point["vdd"] for point in points], [point["ber_log10"] for point in points],
                      linestyle=style, marker="o", markersize=3, label=f"{process.upper()}, {temperature:g} C")
    axis.set_xlabel("supply (V)")
    axis.set_ylabel("bit-error rate (log10)")
    axis.set_title("Bit-error rate, model:\n" + "\n".join(textwrap.wrap(sweep_text, 90)), fontsize=7)
    axis.legend(fontsize=6)
    axis.grid(alpha=0.3)
    save(figure, out / "bit_error_rate.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a sign-off run's folder, or its spec/values.csv")
    parser.add_argument("--run-text", required=True, help="that run's command, date and commit")
    parser.add_argument("--sweep", type=Path, default=SWEEP)
    parser.add_argument("--no-model", action="store_true", help="leave out the model's plots")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots")
    parser.add_argument("--work", type=Path, default=ROOT / "build/datasheet")
    args = parser.parse_args()
    start = time.monotonic()

    try:
        commit = tree_commit()
        folder = run_folder(args.run)
        sweep = None if args.no_model else read_sweep(args.sweep)
        args.out.mkdir(parents=True, exist_ok=True)
        work = args.work.resolve()
        work.mkdir(parents=True, exist_ok=True)

        # Two ngspice runs at a time: the whole-macro wake beside the column runs
        with ThreadPoolExecutor(2) as pool:
            wake = pool.submit(wake_run, work)
            columns = pool.submit(column_runs, work)
            plot_write_margin(folder, args.run_text, args.out)
            if sweep:
                plot_separation(*sweep, args.out)
                plot_bit_errors(*sweep, args.out)
            plot_column(columns.result(), folder, args.run_text, commit, args.out)
            plot_wake(*wake.result(), commit, args.out)
        if args.no_model:
            print("skipped: separation against supply and temperature, bit-error rate (model plots, --no-model)")
    except (DatasheetError, OSError, ValueError, KeyError, StopIteration) as error:
        sys.exit(f"datasheet_plots: {error}")
    print(f"datasheet plots took {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    main()
