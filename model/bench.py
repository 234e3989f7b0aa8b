#!/usr/bin/env python3
"""Separation model of the read column against the extracted column, at the corner that signoff sets."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import separation  # noqa: E402
import simulate  # noqa: E402
from simulate import SimulationError  # noqa: E402


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise SimulationError(f"{name} is not set; run the model through signoff")
    return value


def samples(values, prefix, sign=1.0):
    """The 40 samples of one measure, checked to differ, so that mismatch really was on.

    Where a current sits near ngspice's gmin floor two samples can print alike,
    so two repeats are allowed.
    """
    data = sign * np.array([values[f"{prefix}_{k}"] for k in range(simulate.SAMPLES)])
    if len(np.unique(data)) < data.size - 2 or np.std(data) <= 0:
        raise SimulationError(f"{prefix}: the {data.size} mismatch samples do not differ")
    return data


def charge_equivalent(capacitances):
    """Mean of capacitances probed at equal steps from 0 to the supply, by the trapezoid rule."""
    values = np.asarray(capacitances, dtype=float)
    return float((values.sum() - (values[0] + values[-1]) / 2) / (values.size - 1))


def fit(cells, floor, capacitance, vdd, variant):
    """Column parameters from the block runs.

    The extracted column runs without mismatch, so the median sample stands for
    each current and the sample sigma gives its spread.
    """
    def current(case):
        # ngspice counts a source's current from its + node through the source,
        # so the current that a cell draws from RBL reads negative
        data = samples(cells, f"i_{variant}_{case}", sign=-1.0)
        return float(np.median(data)), float(np.std(data, ddof=1))

    read, read_sigma = current("read")
    if read <= 0:
        raise SimulationError(f"{variant}: the read current does not discharge RBL ({read:g} A)")
    leak0, leak0_sigma = current("leak0")
    leak1, leak1_sigma = current("leak1")
    off, off_sigma = current("off")
    trips = samples(cells, "trip")
    node_start = float(np.median(samples(cells, "x_noeq"))) if variant == "noeq" else 0.0

    node_capacitances = [capacitance[f"node_capacitance_{k}"] for k in range(simulate.READ_NODE_BIASES)]
    if min(node_capacitances) <= 0 or capacitance["rbl_capacitance"] <= 0:
        raise SimulationError("a probed capacitance is not positive")

    return separation.Column(
        vdd=vdd,
        rbl_capacitance=capacitance["rbl_capacitance"],
        read_node_capacitance=charge_equivalent(node_capacitances),
        read_current=read, read_current_sigma=read_sigma,
        leakage_stored0=leak0, leakage_stored0_sigma=leak0_sigma,
        leakage_stored1=leak1, leakage_stored1_sigma=leak1_sigma,
        off_current=off, off_current_sigma=off_sigma,
        floor=floor, trip=float(np.mean(trips)), trip_sigma=float(np.std(trips, ddof=1)),
        read_node_start=node_start,
    )


def main():
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist_path = Path(environment("SIGNOFF_NETLIST")).resolve()
    folder = Path(environment("SIGNOFF_DIR")) / "model"
    vdd = float(environment("SIGNOFF_VDD"))
    netlist = netlist_path.read_text()
    nodes = simulate.column_nodes(netlist)

    # Blocks
    log = simulate.run(simulate.cells_deck(header, netlist_path, simulate.without_equalizer(netlist)),
                       folder, "cells")
    cell_names = [f"i_{variant}_{case}_{k}" for variant in ("eq", "noeq")
                  for case in ("read", "off", "leak1", "leak0") for k in range(simulate.SAMPLES)]
    cell_names += [f"{prefix}_{k}" for prefix in ("x_noeq", "trip") for k in range(simulate.SAMPLES)]
    cells = simulate.read_values(log, cell_names)

    log = simulate.run(simulate.floor_deck(header, netlist_path), folder, "floor")
    floor = simulate.read_values(log, ["floor"])["floor"]

    capacitance_names = ["rbl_capacitance"] + [f"node_capacitance_{k}"
                                               for k in range(simulate.READ_NODE_BIASES)]
    log = simulate.run(simulate.capacitance_deck(header, netlist_path, nodes), folder, "capacitance")
    capacitance = simulate.read_values(log, capacitance_names)

    # Model
    equalized = fit(cells, floor, capacitance, vdd, "eq")
    unequalized = fit(cells, floor, capacitance, vdd, "noeq")
    model = separation.figures(equalized)
    model_noeq = separation.figures(unequalized)

    # Extracted column
    stop = 10e-9 + 1e-9 + separation.SAMPLE_TIME + 3e-9
    simulate.run(simulate.column_deck(header, netlist_path, nodes, stop), folder, "column")
    names = ["v(rwl7)"] + [f"v({instance}.{nodes['rbl']})" for _, _, instance in simulate.column_names()]
    levels = simulate.column_levels(simulate.read_table(folder / "column.txt", names), vdd)
    column, column_high, column_low = simulate.column_separation(levels, nodes["rbl"])
    if column == 0:
        raise SimulationError("the extracted column shows no separation, so the model has nothing to match")

    error = abs(model["separation_mv"] - column * 1e3) / abs(column * 1e3) * 100
    figures = {
        "separation_error_pct": error,
        "separation_mv": model["separation_mv"],
        "column_separation_mv": column * 1e3,
        "column_high_mv": column_high * 1e3,
        "column_low_mv": column_low * 1e3,
        "v_high_mv": model["v_high_mv"],
        "v_low_mv": model["v_low_mv"],
        "v_high_sigma_mv": model["v_high_sigma_mv"],
        "sense_error": model["sense_error"],
        "sense_error_log10": model["sense_error_log10"],
        "ber_log10": model["ber_log10"],
        "high_margin_sigma": model["high_margin_sigma"],
        "low_margin_sigma": model["low_margin_sigma"],
        "separation_noeq_mv": model_noeq["separation_mv"],
        "v_high_noeq_mv": model_noeq["v_high_mv"],
        "ber_noeq_log10": model_noeq["ber_log10"],
        "read_current_ua": equalized.read_current * 1e6,
        "read_current_sigma_ua": equalized.read_current_sigma * 1e6,
        "leakage_stored0_pa": equalized.leakage_stored0 * 1e12,
        "leakage_stored0_sigma_pa": equalized.leakage_stored0_sigma * 1e12,
        "leakage_stored1_pa": equalized.leakage_stored1 * 1e12,
        "leakage_stored1_sigma_pa": equalized.leakage_stored1_sigma * 1e12,
        "leakage_noeq_stored0_pa": unequalized.leakage_stored0 * 1e12,
        "leakage_noeq_stored1_pa": unequalized.leakage_stored1 * 1e12,
        "off_current_pa": equalized.off_current * 1e12,
        "off_current_sigma_pa": equalized.off_current_sigma * 1e12,
        "read_node_noeq_start_mv": unequalized.read_node_start * 1e3,
        "rbl_capacitance_ff": equalized.rbl_capacitance * 1e15,
        "read_node_capacitance_ff": equalized.read_node_capacitance * 1e15,
        "floor_mv": floor * 1e3,
        "trip_mv": equalized.trip * 1e3,
        "trip_sigma_mv": equalized.trip_sigma * 1e3,
        "mismatch_samples": simulate.SAMPLES,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError, KeyError, ValueError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
