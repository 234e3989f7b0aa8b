"""Tests of the separation model and of the readers of its simulations."""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import separation  # noqa: E402
import simulate  # noqa: E402
from simulate import SimulationError  # noqa: E402

# 20 fF of RBL, 1 nA a neighbour at 1.2 V; the read row's cell takes 1 fC, the
# precharge release gives back 0.2 fC and the wires 0.05 fC
COLUMN = separation.Column(
    vdd=1.2, rbl_capacitance=20e-15,
    select_charge=1e-15, select_charge_sigma=0.0,
    precharge_charge=0.2e-15, coupling_charge=0.05e-15,
    read_current=1e-6, read_current_sigma=0.0,
    leakage_stored0=1e-9, leakage_stored0_sigma=0.0,
    leakage_stored1=1e-9, leakage_stored1_sigma=0.0,
    floor=0.05, trip=0.7, trip_sigma=0.02,
)


# Levels

def test_high_level_known_answer():
    # 15 nA for 15 ns is 0.225 fC, so 1.225 fC drawn and 0.25 fC given back on 20 fF
    assert separation.high_level(COLUMN) == pytest.approx(1.2 + (0.25e-15 - 1.225e-15) / 20e-15, abs=1e-9)
    assert separation.high_level(COLUMN) == pytest.approx(1.15125, abs=1e-9)


def test_low_level_known_answer():
    # 1 uA for 15 ns on 20 fF is 0.75 V of discharge
    assert separation.low_level(COLUMN) == pytest.approx(0.45, abs=1e-12)
    assert separation.separation(COLUMN) == pytest.approx(1.15125 - 0.45, abs=1e-9)


def test_factor_of_two_in_capacitance_is_caught():
    doubled = replace(COLUMN, rbl_capacitance=40e-15)
    assert separation.low_level(doubled) == pytest.approx(0.825, abs=1e-12)
    assert abs(separation.separation(doubled) - separation.separation(COLUMN)) > 0.3


def test_leakage_lowers_the_high_level():
    leakier = replace(COLUMN, leakage_stored0=2e-9, leakage_stored1=2e-9)
    droop = COLUMN.vdd - separation.high_level(COLUMN)
    assert separation.high_level(leakier) < separation.high_level(COLUMN)
    assert COLUMN.vdd - separation.high_level(leakier) == pytest.approx(droop + 15e-9 * 15e-9 / 20e-15)


def test_lift_and_drawn_charge_move_the_high_level_in_opposite_directions():
    lifted = replace(COLUMN, precharge_charge=0.6e-15)
    assert separation.high_level(lifted) - separation.high_level(COLUMN) == pytest.approx(0.4e-15 / 20e-15)
    coupled = replace(COLUMN, coupling_charge=-0.05e-15)
    assert separation.high_level(coupled) - separation.high_level(COLUMN) == pytest.approx(-0.1e-15 / 20e-15)
    drawn = replace(COLUMN, select_charge=2e-15)
    assert separation.high_level(drawn) - separation.high_level(COLUMN) == pytest.approx(-1e-15 / 20e-15)


def test_each_pattern_gets_its_own_leakage():
    column = replace(COLUMN, leakage_stored0=1e-9, leakage_stored1=3e-9)
    levels = separation.pattern_high_levels(column)
    assert levels["all0"] - levels["all1"] == pytest.approx(15 * 2e-9 * 15e-9 / 20e-15)
    assert levels["all1"] < levels["checkerboard"] < levels["all0"]
    assert separation.high_level(column) == pytest.approx(levels["all1"])


def test_low_level_stops_at_the_floor_in_both_orders():
    strong = replace(COLUMN, read_current=10e-6)
    assert separation.low_level(strong) == pytest.approx(0.05)
    high_floor = replace(COLUMN, floor=0.6)
    assert separation.low_level(high_floor) == pytest.approx(0.6)
    assert separation.low_level(replace(COLUMN, floor=0.3)) == pytest.approx(0.45)


# Worst neighbour pattern

def test_worst_pattern_follows_the_larger_leakage_in_both_orders():
    stored1 = replace(COLUMN, leakage_stored0=1e-12, leakage_stored1=1e-9)
    stored0 = replace(COLUMN, leakage_stored0=1e-9, leakage_stored1=1e-12)
    assert separation.worst_high_pattern(stored1) == "all1"
    assert separation.worst_high_pattern(stored0) == "all0"
    assert separation.high_level(stored1) == pytest.approx(separation.high_level(stored0))


def test_patterns_have_fifteen_neighbours():
    for pattern in separation.neighbour_patterns().values():
        assert len(pattern) == 16
        assert pattern[separation.READ_ROW] is None
        assert sum(value is not None for value in pattern) == separation.NEIGHBOURS
    assert separation.neighbour_patterns()["checkerboard"].count(1) == 7


def test_column_separation_takes_the_worst_levels_in_both_orders():
    names = simulate.column_names()
    highs = iter([1.10, 1.05, 1.08])
    lows = iter([0.02, 0.01, 0.04])
    levels = {f"v({instance}.rbl)": next(highs) if read == 0 else next(lows) for _, read, instance in names}
    assert simulate.column_separation(levels) == pytest.approx((1.01, 1.05, 0.04))
    highs = iter([1.05, 1.10, 1.08])
    lows = iter([0.04, 0.01, 0.02])
    levels = {f"v({instance}.rbl)": next(highs) if read == 0 else next(lows) for _, read, instance in names}
    assert simulate.column_separation(levels) == pytest.approx((1.01, 1.05, 0.04))


# Sense error and bit-error rate

def test_sense_error_known_answer():
    column = replace(COLUMN, trip=0.8, trip_sigma=0.05)
    high = separation.high_level(column)
    expected = norm.sf((high - 0.8) / 0.05) + norm.sf((0.8 - 0.45) / 0.05)
    assert np.exp(separation.log_sense_error(column)) == pytest.approx(expected, rel=1e-9)


def test_sense_error_grows_as_the_trip_nears_either_level():
    middle = separation.log_sense_error(COLUMN)
    assert separation.log_sense_error(replace(COLUMN, trip=1.0)) > middle
    assert separation.log_sense_error(replace(COLUMN, trip=0.5)) > middle


def test_crossed_levels_give_certain_errors():
    crossed = replace(COLUMN, read_current=1e-12, select_charge=30e-15)
    assert separation.separation(crossed) < 0
    assert separation.log_sense_error(crossed) == 0.0
    assert 0.0 >= separation.log_bit_error_rate(crossed) > np.log(0.9)


def test_tiny_error_rates_keep_their_exponent():
    column = replace(COLUMN, read_current=10e-6, trip=0.6, trip_sigma=0.01)
    figures = separation.figures(column)
    assert figures["sense_error_log10"] < -300
    assert np.isfinite(figures["ber_log10"])
    assert figures["ber_log10"] == pytest.approx(
        np.log10(0.5) + norm.logsf((separation.high_level(column) - 0.6) / 0.01) / np.log(10)
        + np.log10(1 + np.exp(norm.logsf(55) - norm.logsf((separation.high_level(column) - 0.6) / 0.01))),
        abs=1e-6)


def test_level_spread_follows_the_independent_charges():
    column = replace(COLUMN, leakage_stored1_sigma=0.4e-9, leakage_stored0_sigma=0.4e-9, select_charge_sigma=0.03e-15)
    expected = np.hypot(np.sqrt(15) * 0.4e-9 * 15e-9, 0.03e-15) / 20e-15
    assert separation.high_level_sigma(column) == pytest.approx(expected)


def test_read_current_spread_raises_the_bit_error_rate():
    column = replace(COLUMN, read_current=2e-6)
    spread = replace(column, read_current_sigma=0.4e-6)
    assert separation.log_bit_error_rate(spread) > separation.log_bit_error_rate(column)


# Waveforms

def test_rising_crossing_known_answer():
    time = np.linspace(0, 4e-9, 41)
    ramp = np.clip(time - 1e-9, 0, None) * 1e9 * 0.4
    assert simulate.rising_crossing(time, ramp, 0.6) == pytest.approx(2.5e-9)


def test_rising_crossing_ignores_a_falling_edge():
    time = np.linspace(0, 4e-9, 41)
    falling = 1.2 - np.clip(time - 1e-9, 0, None) * 1e9 * 0.4
    with pytest.raises(SimulationError):
        simulate.rising_crossing(time, falling, 0.6)


def test_levels_are_taken_fifteen_ns_after_the_wordline():
    time = np.linspace(0, 30e-9, 601)
    table = {"time": time, "v(rwl7)": np.clip((time - 10e-9) / 1e-9, 0, 1) * 1.2,
             "v(x.rbl)": 1.2 - time * 1e7}
    levels = simulate.column_levels(table, 1.2)
    assert levels["v(x.rbl)"] == pytest.approx(1.2 - 25.5e-9 * 1e7)


def test_sample_past_the_end_of_the_run_fails():
    time = np.linspace(0, 20e-9, 401)
    table = {"time": time, "v(rwl7)": np.clip((time - 10e-9) / 1e-9, 0, 1) * 1.2, "v(x.rbl)": time * 0}
    with pytest.raises(SimulationError):
        simulate.column_levels(table, 1.2)


def test_charge_equivalent_capacitance():
    assert bench.charge_equivalent([1, 2, 3, 4, 5]) == pytest.approx(3)
    assert bench.charge_equivalent([0, 0, 0, 0, 4]) == pytest.approx(0.5)


# Missing and garbled output

def test_garbled_measure_fails():
    with pytest.raises(SimulationError):
        simulate.read_values((CASES / "model_cells_garbled.log").read_text(),
                             ["i_eq_read_0", "i_eq_read_1", "i_eq_read_2"])


def test_missing_measure_fails():
    with pytest.raises(SimulationError, match="i_eq_read_1"):
        simulate.read_values((CASES / "model_cells_missing.log").read_text(),
                             ["i_eq_read_0", "i_eq_read_1", "i_eq_read_2"])


def test_failed_measure_fails_even_with_a_value():
    with pytest.raises(SimulationError, match="failed"):
        simulate.check_log((CASES / "model_cells_failed_measure.log").read_text(), "cells")


def test_operating_point_fallback_is_not_a_failure():
    simulate.check_log("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n", "cells")
    with pytest.raises(SimulationError):
        simulate.check_log("Warning: Dynamic gmin stepping failed\nError: op failed\n", "cells")


def test_capacitance_that_is_not_a_number_fails():
    with pytest.raises(SimulationError):
        simulate.read_values((CASES / "model_capacitance_nan.log").read_text(),
                             ["rbl_capacitance", "node_capacitance_0"])


def test_truncated_table_fails():
    names = ["v(rwl7)", "v(xall0_read0.rbl)", "v(xall0_read1.rbl)"]
    with pytest.raises(SimulationError):
        simulate.read_table(CASES / "model_column_truncated.txt", names)


def test_table_without_a_column_fails():
    names = ["v(rwl7)", "v(xall0_read0.rbl)", "v(xall0_read1.rbl)"]
    with pytest.raises(SimulationError):
        simulate.read_table(CASES / "model_column_short_header.txt", names)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        simulate.read_table(tmp_path / "column.txt", ["v(rwl7)"])


def test_identical_samples_fail():
    values = {f"i_eq_read_{k}": -5e-5 for k in range(simulate.SAMPLES)}
    with pytest.raises(SimulationError):
        bench.samples(values, "i_eq_read")


def block_runs():
    """Cell, select and capacitance figures as the block decks print them."""
    cells = {}
    for variant in ("eq", "noeq"):
        for case, value in (("read", 5e-5), ("off", -1e-11), ("leak0", -1e-11), ("leak1", -1e-11)):
            for k in range(simulate.SAMPLES):
                cells[f"i_{variant}_{case}_{k}"] = value * (1 + 0.01 * k)
    for k in range(simulate.SAMPLES):
        cells[f"trip_{k}"] = 0.7 + 0.001 * k
        cells[f"x_noeq_{k}"] = 0.05 + 0.001 * k
    select = {}
    for k in range(simulate.SAMPLES):
        select[f"q_select_eq_{k}"] = -1e-15 * (1 + 0.01 * k)
        select[f"q_select_noeq_{k}"] = -0.8e-15 * (1 + 0.01 * k)
        select[f"release_lift_{k}"] = 0.01 + 0.0001 * k
    capacitance = {"rbl_capacitance": 2e-14} | {f"node_capacitance_{k}": 1e-15
                                                for k in range(simulate.READ_NODE_BIASES)}
    coupling = {"pre_n": 0.04e-15, "rwl": 0.08e-15, "rwlb": 0.08e-15}
    return cells, select, capacitance, coupling


def test_read_current_of_the_wrong_sign_fails():
    cells, select, capacitance, coupling = block_runs()
    with pytest.raises(SimulationError, match="read current"):
        bench.fit(cells, select, 0.0, capacitance, coupling, 1.2, "eq")
    flipped = {name: -value if name.startswith("i_") else value for name, value in cells.items()}
    column = bench.fit(flipped, select, 0.0, capacitance, coupling, 1.2, "eq")
    assert column.read_current == pytest.approx(5e-5 * 1.195, rel=0.01)
    # medians of the 40 samples: 1.195 fC drawn, a 13.95 mV release on 20 fF
    assert column.select_charge == pytest.approx(1e-15 * 1.195, rel=1e-6)
    assert column.precharge_charge == pytest.approx(0.01395 * 2e-14, rel=1e-6)
    assert column.coupling_charge == pytest.approx(0.04e-15 * 1.2, rel=1e-9)


def test_select_charge_of_the_wrong_sign_fails():
    cells, select, capacitance, coupling = block_runs()
    flipped = {name: -value if name.startswith("i_") else value for name, value in cells.items()}
    given = {name: -value if name.startswith("q_select") else value for name, value in select.items()}
    with pytest.raises(SimulationError, match="gives charge"):
        bench.fit(flipped, given, 0.0, capacitance, coupling, 1.2, "eq")


def test_coupling_follows_the_edges_of_each_variant():
    coupling = {"pre_n": 0.04e-15, "rwl": 0.08e-15, "rwlb": 0.03e-15}
    # PRE_N and RWL rise with the supply; RWLB falls with them only under the equalizer
    assert bench.coupling_charge(coupling, 1.0, equalized=True) == pytest.approx(0.09e-15)
    assert bench.coupling_charge(coupling, 1.0, equalized=False) == pytest.approx(0.12e-15)


def test_read_node_wiring_is_the_drawn_excess():
    capacitance = {"rbl_capacitance": 2e-14}
    for k in range(simulate.READ_NODE_BIASES):
        capacitance[f"node_capacitance_{k}"] = (1.5 - 0.05 * k) * 1e-15
        capacitance[f"cell_node_capacitance_{k}"] = (1.0 - 0.05 * k) * 1e-15
    assert bench.read_node_wiring(capacitance) == pytest.approx(0.5e-15)
    capacitance["cell_node_capacitance_2"] = -1e-15
    with pytest.raises(SimulationError):
        bench.read_node_wiring(capacitance)


# Netlist handling

NETLIST = """* cells
.subckt bitcell WWL RWL RWLB WBL WBLB RBL VDD VSS
XM7 RBL RWL X VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42
XM8 X Q VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42
XM9 X RWLB VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42
.ends bitcell
"""


def extracted_column(rbl="rbl", prefix="xcell"):
    """A read column as an extraction lists it: flat, devices in any order, the latch's pull-downs only."""
    lines = [".subckt read_column " + " ".join(f"RWL{row}" for row in range(16))
             + " " + " ".join(f"RWLB{row}" for row in range(16)) + " SO VDD VDDP VSS"]
    for row in reversed(range(16)):
        x, q, qb = (f"{prefix}{row}_{name}" for name in ("x", "q", "qb"))
        lines += [f"X{row}a {x} RWLB{row} VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13 w=0.42 l=0.15",
                  f"X{row}b VSS {q} {qb} VSS sky130_fd_pr__nfet_01v8 ad=0.13 w=0.42 l=0.15",
                  f"X{row}c {rbl} RWL{row} {x} VSS sky130_fd_pr__nfet_01v8_lvt ad=0.19",
                  "+ w=0.42 l=0.15",
                  f"X{row}d {x} {q} VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13 w=0.42 l=0.15",
                  f"X{row}e {q} {qb} VSS VSS sky130_fd_pr__nfet_01v8 ad=0.13 w=0.42 l=0.15"]
    lines += [f"X99 SO {rbl} VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15", ".ends read_column"]
    return "\n".join(lines) + "\n"


def test_drawn_coupling_to_the_read_row_is_summed():
    column = extracted_column().replace(".ends read_column",
                                        "Cw1 PRE_N rbl 4.2e-17\nCw2 RWL7 rbl 8e-17\nCw3 rbl RWLB7 0.08f\n"
                                        "Cw4 RWL7 rbl 2e-18\nCw5 RWL6 rbl 8e-17\nCw6 RWL7 xcell7_x 7e-18\n"
                                        ".ends read_column")
    found = simulate.coupling_capacitances(column, "rbl")
    assert found == pytest.approx({"pre_n": 4.2e-17, "rwl": 8.2e-17, "rwlb": 8e-17})


def test_schematic_column_has_no_drawn_coupling():
    column = (".subckt read_column RWL7 RBL VDD VSS\n"
              "xcell7 WWL7 RWL7 RWLB7 WBL WBLB RBL VDD VSS bitcell\n.ends read_column\n")
    assert simulate.coupling_capacitances(column, "rbl") == {"pre_n": 0.0, "rwl": 0.0, "rwlb": 0.0}


def test_garbled_capacitor_value_fails():
    column = extracted_column().replace(".ends read_column", "Cw1 PRE_N rbl 4.2x-17\n.ends read_column")
    with pytest.raises(SimulationError):
        simulate.coupling_capacitances(column, "rbl")


def test_spice_numbers_with_scale_letters():
    assert simulate.spice_number("4.251e-17") == pytest.approx(4.251e-17)
    assert simulate.spice_number("42f") == pytest.approx(4.2e-14)
    assert simulate.spice_number("1.5MEG") == pytest.approx(1.5e6)
    assert simulate.spice_number("2m") == pytest.approx(2e-3)
    with pytest.raises(SimulationError):
        simulate.spice_number("abc")


def test_header_without_mismatch_switch_fails():
    assert ".param MC_MM_SWITCH=1" in simulate.mismatch_header("* c\n.param MC_MM_SWITCH=0\n.temp 27\n")
    with pytest.raises(SimulationError):
        simulate.mismatch_header("* c\n.temp 27\n")


def test_extracted_nodes_are_found_by_their_devices():
    nodes = simulate.column_nodes(NETLIST + extracted_column())
    assert nodes["rbl"] == "rbl"
    assert nodes["rows"][7] == {"x": "xcell7_x", "q": "xcell7_q", "qb": "xcell7_qb"}


def test_extracted_nodes_without_their_schematic_names():
    nodes = simulate.column_nodes(NETLIST + extracted_column(rbl="net_1_9", prefix="net_"))
    assert nodes["rbl"] == "net_1_9"
    assert nodes["rows"][3] == {"x": "net_3_x", "q": "net_3_q", "qb": "net_3_qb"}


def test_extracted_column_without_a_read_device_fails():
    text = "\n".join(line for line in extracted_column().splitlines() if not line.startswith("X5c"))
    with pytest.raises(SimulationError):
        simulate.column_nodes(NETLIST + text.replace("+ w=0.42", "", 1))


def test_schematic_column_uses_nested_names():
    column = (".subckt read_column RWL7 RBL VDD VSS\n"
              "xcell7 WWL7 RWL7 RWLB7 WBL WBLB RBL VDD VSS bitcell\n.ends read_column\n")
    nodes = simulate.column_nodes(NETLIST + column)
    assert nodes["rbl"] == "rbl"
    assert nodes["rows"][7]["qb"] == "xcell7.qb"
