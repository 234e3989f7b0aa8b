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


def read_node_wiring(capacitance):
    """Capacitance that the drawn column adds on X beyond the schematic cell's devices."""
    drawn = [capacitance[f"node_capacitance_{k}"] for k in range(simulate.READ_NODE_BIASES)]
    schematic = [capacitance[f"cell_node_capacitance_{k}"] for k in range(simulate.READ_NODE_BIASES)]
    if min(drawn + schematic) <= 0 or capacitance["rbl_capacitance"] <= 0:
        raise SimulationError("a probed capacitance is not positive")
    return max(charge_equivalent(drawn) - charge_equivalent(schematic), 0.0)


def coupling_charge(coupling, vdd, equalized):
    """Charge that the read row's edges couple into RBL through the drawn wires.

    PRE_N and RWL rise by the supply. RWLB falls with them under the
    equalizer, and stays low without it.
    """
    swing = coupling["pre_n"] + coupling["rwl"] - (coupling["rwlb"] if equalized else 0.0)
    return swing * vdd


def fit(cells, select, floor, capacitance, coupling, vdd, variant):
    """Column parameters from the block runs.

    The extracted column runs without mismatch, so the median sample stands for
    each current and charge, and the sample sigma gives its spread.
    """
    def median_and_sigma(data):
        return float(np.median(data)), float(np.std(data, ddof=1))

    def current(case):
        # ngspice counts a source's current from its + node through the source,
        # so the current that a cell draws from RBL reads negative
        return median_and_sigma(samples(cells, f"i_{variant}_{case}", sign=-1.0))

    read, read_sigma = current("read")
    if read <= 0:
        raise SimulationError(f"{variant}: the read current does not discharge RBL ({read:g} A)")
    leak0, leak0_sigma = current("leak0")
    leak1, leak1_sigma = current("leak1")
    drawn, drawn_sigma = median_and_sigma(samples(select, f"q_select_{variant}", sign=-1.0))
    if drawn <= 0:
        raise SimulationError(f"{variant}: the read row's cell gives charge to RBL instead of taking it")
    trips = samples(cells, "trip")

    rbl = capacitance["rbl_capacitance"]
    lift = float(np.median(samples(select, "release_lift")))
    return separation.Column(
        vdd=vdd, rbl_capacitance=rbl,
        select_charge=drawn, select_charge_sigma=drawn_sigma,
        precharge_charge=lift * rbl,
        coupling_charge=coupling_charge(coupling, vdd, variant == "eq"),
        read_current=read, read_current_sigma=read_sigma,
        leakage_stored0=leak0, leakage_stored0_sigma=leak0_sigma,
        leakage_stored1=leak1, leakage_stored1_sigma=leak1_sigma,
        floor=floor, trip=float(np.mean(trips)), trip_sigma=float(np.std(trips, ddof=1)),
    )


def column_read(header, netlist_path, nodes, folder, vdd, equalized):
    """Levels of the six extracted columns at the latch edge, by instance."""
    stop = 10e-9 + 1e-9 + separation.SAMPLE_TIME + 3e-9
    name = "column" if equalized else "column_noeq"
    simulate.run(simulate.column_deck(header, netlist_path, nodes, stop, equalized), folder, name)
    names = [f"v(rwl{separation.READ_ROW})"] + [f"v({instance}.{nodes['rbl']})"
                                                 for _, _, instance in simulate.column_names()]
    return simulate.column_levels(simulate.read_table(folder / f"{name}.txt", names), vdd,
                                  wordline=f"v(rwl{separation.READ_ROW})")


def pattern_figures(levels, rbl, model, suffix):
    """The column's and the model's high level under each neighbour pattern."""
    figures = {}
    column_highs = simulate.pattern_highs(levels, rbl)
    model_highs = separation.pattern_high_levels(model)
    for pattern, level in column_highs.items():
        figures[f"column_high_{pattern}{suffix}_mv"] = level * 1e3
        figures[f"v_high_{pattern}{suffix}_mv"] = model_highs[pattern] * 1e3
    figures[f"column_high_spread{suffix}_mv"] = (max(column_highs.values()) - min(column_highs.values())) * 1e3
    figures[f"v_high_spread{suffix}_mv"] = (max(model_highs.values()) - min(model_highs.values())) * 1e3
    return figures


def main():
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist_path = Path(environment("SIGNOFF_NETLIST")).resolve()
    folder = Path(environment("SIGNOFF_DIR")) / "model"
    vdd = float(environment("SIGNOFF_VDD"))
    netlist = netlist_path.read_text()
    nodes = simulate.column_nodes(netlist)

    # Capacitances of the drawn column
    capacitance_names = ["rbl_capacitance"] + [f"{kind}_{k}" for kind in ("node_capacitance", "cell_node_capacitance")
                                               for k in range(simulate.READ_NODE_BIASES)]
    log = simulate.run(simulate.capacitance_deck(header, netlist_path, nodes), folder, "capacitance")
    capacitance = simulate.read_values(log, capacitance_names)
    wiring = read_node_wiring(capacitance)
    coupling = simulate.coupling_capacitances(netlist, nodes["rbl"])

    # Blocks
    log = simulate.run(simulate.cells_deck(header, netlist_path), folder, "cells")
    cell_names = [f"i_{variant}_{case}_{k}" for variant in ("eq", "noeq")
                  for case in ("read", "off", "leak1", "leak0") for k in range(simulate.SAMPLES)]
    cell_names += [f"{prefix}_{k}" for prefix in ("x_noeq", "trip") for k in range(simulate.SAMPLES)]
    cells = simulate.read_values(log, cell_names)

    stop = 10e-9 + 1e-9 + separation.SAMPLE_TIME + 3e-9
    log = simulate.run(simulate.select_deck(header, netlist_path, vdd, wiring,
                                            capacitance["rbl_capacitance"], stop), folder, "select")
    select_names = [f"{prefix}_{variant}_{k}" for prefix in ("q_select", "x_select")
                    for variant in ("eq", "noeq") for k in range(simulate.SAMPLES)]
    select_names += [f"release_lift_{k}" for k in range(simulate.SAMPLES)]
    select = simulate.read_values(log, select_names)

    log = simulate.run(simulate.floor_deck(header, netlist_path), folder, "floor")
    floor = simulate.read_values(log, ["floor"])["floor"]

    # Model
    equalized = fit(cells, select, floor, capacitance, coupling, vdd, "eq")
    unequalized = fit(cells, select, floor, capacitance, coupling, vdd, "noeq")
    model = separation.figures(equalized)
    model_noeq = separation.figures(unequalized)

    # Extracted column, with the equalizer and with every RWLB held low
    levels = column_read(header, netlist_path, nodes, folder, vdd, equalized=True)
    column, column_high, column_low = simulate.column_separation(levels, nodes["rbl"])
    if column == 0:
        raise SimulationError("the extracted column shows no separation, so the model has nothing to match")
    levels_noeq = column_read(header, netlist_path, nodes, folder, vdd, equalized=False)
    column_noeq, column_high_noeq, _ = simulate.column_separation(levels_noeq, nodes["rbl"])

    error = abs(model["separation_mv"] - column * 1e3) / abs(column * 1e3) * 100
    off = samples(cells, "i_eq_off", sign=-1.0)
    figures = {
        "separation_error_pct": error,
        "high_level_error_mv": abs(model["v_high_mv"] - column_high * 1e3),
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
        "column_separation_noeq_mv": column_noeq * 1e3,
        "v_high_noeq_mv": model_noeq["v_high_mv"],
        "column_high_noeq_mv": column_high_noeq * 1e3,
        "ber_noeq_log10": model_noeq["ber_log10"],
        "select_charge_fc": equalized.select_charge * 1e15,
        "select_charge_sigma_fc": equalized.select_charge_sigma * 1e15,
        "select_charge_noeq_fc": unequalized.select_charge * 1e15,
        "read_node_level_mv": float(np.median(samples(select, "x_select_eq"))) * 1e3,
        "read_node_wiring_ff": wiring * 1e15,
        "precharge_charge_fc": equalized.precharge_charge * 1e15,
        "coupling_charge_fc": equalized.coupling_charge * 1e15,
        "read_current_ua": equalized.read_current * 1e6,
        "read_current_sigma_ua": equalized.read_current_sigma * 1e6,
        "leakage_stored0_pa": equalized.leakage_stored0 * 1e12,
        "leakage_stored0_sigma_pa": equalized.leakage_stored0_sigma * 1e12,
        "leakage_stored1_pa": equalized.leakage_stored1 * 1e12,
        "leakage_stored1_sigma_pa": equalized.leakage_stored1_sigma * 1e12,
        "leakage_noeq_stored0_pa": unequalized.leakage_stored0 * 1e12,
        "leakage_noeq_stored1_pa": unequalized.leakage_stored1 * 1e12,
        "off_current_pa": float(np.median(off)) * 1e12,
        "read_node_noeq_start_mv": float(np.median(samples(cells, "x_noeq"))) * 1e3,
        "rbl_capacitance_ff": equalized.rbl_capacitance * 1e15,
        "floor_mv": floor * 1e3,
        "trip_mv": equalized.trip * 1e3,
        "trip_sigma_mv": equalized.trip_sigma * 1e3,
        "mismatch_samples": simulate.SAMPLES,
    }
    figures |= pattern_figures(levels, nodes["rbl"], equalized, "")
    figures |= pattern_figures(levels_noeq, nodes["rbl"], unequalized, "_noeq")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError, KeyError, ValueError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
