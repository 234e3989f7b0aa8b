"""Tests of the datasheet tables."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_tables as tables  # noqa: E402

VALUES = ROOT / "tests/cases/datasheet_values.csv"

# The wake bench's clock: rises at 10 ns, then every 50 ns
WAKE_DECK = "* wake\nvclk clk_source 0 PULSE(0 {vdd} 9.5n 1n 1n 14n 50n)\n.end\n"

LOGS = {
    ("column_read", "tt"): {"access_ns": 1.0, "separation_mv": 1120.0},
    ("column_read", "ss_cold"): {"access_ns": 3.5, "separation_mv": 990.0},
    ("column_read", "ff_hot"): {"access_ns": 0.45, "separation_mv": 1200.0},
    ("timing", "tt"): {"hold_margin_ns": 3.8, "clk_to_rwl_ns": 1.9, "sample_delay_ns": 15.1,
                       "write_release_ns": 2.5, "clk_fall_to_ready_ns": 3.0},
    ("timing", "ss_cold"): {"hold_margin_ns": 2.2, "clk_to_rwl_ns": 5.0, "sample_delay_ns": 15.6,
                            "write_release_ns": 8.0, "clk_fall_to_ready_ns": 21.2},
    ("sleep", "ff_hot"): {"sleep_current_ua": 1.25, "stopped_low_current_ua": 1.1, "stopped_high_current_ua": 1.15,
                          "sleep_pin_current_na": 0.3, "vddp_high_mv": 12.0},
    ("wake", "tt"): {"wake_ns": 64.0, "release": 115.0e-9, "last_q": 178.5e-9, "peak_supply_ma": 3.4,
                     "vdd_dip_mv": 7.7, "vddp_release_pct": 99.99},
    ("wake", "ss_cold"): {"wake_ns": 71.0, "release": 115.0e-9, "last_q": 186.0e-9, "peak_supply_ma": 0.73,
                          "vdd_dip_mv": 1.0, "vddp_release_pct": 99.7},
    ("energy", "tt"): {"read_energy_pj": 1.8, "read_energy_mean_pj": 1.3, "toggle_read_energy_pj": 1.9,
                       "idle_energy_pj": 0.2, "write_energy_pj": 2.6},
    ("energy", "ff_hot"): {"read_energy_pj": 2.3, "read_energy_mean_pj": 1.7, "toggle_read_energy_pj": 2.4,
                           "idle_energy_pj": 0.25, "write_energy_pj": 3.1},
}


def make_run(folder, logs=LOGS, values=VALUES):
    (folder / "spec").mkdir(parents=True)
    shutil.copy(values, folder / "spec" / "values.csv")
    for (bench, corner), figures in logs.items():
        directory = folder / "spec" / bench / corner
        directory.mkdir(parents=True)
        text = "Doing analysis at TEMP = 27.000000\n" + "".join(
            f"{name:<20}=  {value:.6e}\n" for name, value in figures.items())
        if bench == "model":
            # A command bench: signoff keeps what the command printed in command.log
            text = "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())
            (directory / "command.log").write_text(text)
        else:
            (directory / "run.log").write_text(text)
        # The whole-macro decks hold the sequencer too, column_read does not
        drawn = ("row_slice", "read_column", "io_slice") + (() if bench == "column_read" else ("awaro_seq",))
        leaves = "".join(f"* {leaf}, extracted by Magic\n" for leaf in drawn)
        (directory / "cells.spice").write_text(f"* The cells of bench {bench}\n{leaves}")
        if bench == "wake":
            (directory / "run.sp").write_text(WAKE_DECK)
    # The write margin's samples come from values.csv; its folder gives the netlist
    directory = folder / "spec" / "write_margin_macro" / "fs_hot_temp_0"
    directory.mkdir(parents=True)
    leaves = "".join(f"* {leaf}, extracted by Magic\n" for leaf in ("read_column", "io_slice"))
    (directory / "cells.spice").write_text(f"* The cells of bench write_margin_macro\n{leaves}")
    return folder


def table_row(table, label):
    found = [line for line in table if line.startswith(f"| {label}")]
    assert len(found) == 1, label
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_characteristics_known_answer(tmp_path):
    table = tables.characteristics(make_run(tmp_path), model=False)

    assert table_row(table, "Read access")[1:5] == ["0.45", "1", "3.5", "ns"]
    assert "min at ff_hot, max at ss_cold" in table_row(table, "Read access")[5]
    assert table_row(table, "Read access")[7] == "extracted column, row slices and I/O slices"
    assert table_row(table, "Idle cycle energy")[7] == ("column, row slices, I/O slices and sequencer extracted, "
                                                         "the rest schematic")

    # Two samples: least, mean, greatest
    margin = table_row(table, "Wordline write margin, fs")
    assert margin[1:4] == ["140", "175", "210"]
    assert margin[5].startswith("fs_hot at 0 C only, 2 mismatch samples")
    assert margin[6] == "at least 100 mV at fs_hot, temp 0"

    # Mean less and plus 3 sigma, with the mean between them
    macro = table_row(table, "Write margin at the macro's levels")
    assert macro[1:4] == ["130", "160", "190"]
    assert macro[5].startswith("fs_hot at 0 C only")
    assert macro[7] == "extracted column and I/O slices"

    # VDDP at the CLAMP fall is bounded from below
    settled = table_row(table, "VDDP at the CLAMP fall")
    assert settled[1:4] == ["99.7", "100", "100"]
    assert table_row(table, "VDD dip at the pin")[1:4] == ["1", "7.7", "7.7"]

    # One corner only: the figure stands under its bound, nothing is made up
    sleep = table_row(table, "Sleep current, clock running")
    assert sleep[1:4] == ["", "", "1.25"]
    assert sleep[5] == "ff_hot only"

    energy = table_row(table, "Read energy, worst read of")
    assert energy[1:4] == ["1.8", "1.8", "2.3"]
    assert table_row(table, "Read energy, mean")[1:4] == ["1.3", "1.3", "1.7"]
    assert table_row(table, "Read energy, worst read with every D")[1:4] == ["1.9", "1.9", "2.4"]
    assert table_row(table, "Idle cycle energy")[1:4] == ["0.2", "0.2", "0.25"]
    assert table_row(table, "Write energy, every bit")[1:4] == ["2.6", "2.6", "3.1"]
    assert table_row(table, "Bit-error rate")[5] == "not in this run"


def test_timing_known_answer(tmp_path):
    table = tables.timing(make_run(tmp_path))

    # Inputs change 5 ns after CLK rise, so a 3.8 ns margin means the latches close at 1.2 ns
    assert table_row(table, "Input latches closed")[1:4] == ["1.2", "1.2", "2.8"]

    # The read follows the rise at 110 ns by one period: 178.5 - 160 ns
    assert table_row(table, "CLK rise to valid Q")[1:4] == ["18.5", "18.5", "26"]
    assert table_row(table, "CLK rise to RWL")[1:4] == ["1.9", "1.9", "5"]
    assert table_row(table, "CLK fall to READY")[1:4] == ["3", "3", "21.2"]


def test_clock_rises_from_pulse(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(WAKE_DECK)
    first, period = tables.clock_rises(deck)
    assert first == pytest.approx(10e-9)
    assert period == pytest.approx(50e-9)


@pytest.mark.parametrize("values", [
    {"tt": 2.0, "ss_cold": 5.0, "ff_hot": 1.0},
    {"tt": 2.0, "ss_cold": 1.0, "ff_hot": 5.0},
])
def test_spread_picks_least_and_greatest_in_either_order(values):
    assert tables.spread(values) == (1.0, 2.0, 5.0)


def test_corner_note_names_the_extremes_in_either_order():
    corners = ["tt", "ss_cold", "ff_hot"]
    assert tables.corner_note({"tt": 2, "ss_cold": 5, "ff_hot": 1}, corners) == \
        "every corner (min at ff_hot, max at ss_cold)"
    assert tables.corner_note({"tt": 2, "ss_cold": 1, "ff_hot": 5}, corners) == \
        "every corner (min at ss_cold, max at ff_hot)"


def test_model_figures_fill_their_rows(tmp_path):
    logs = dict(LOGS)
    for corner, error, ber in (("tt", 4.0, -12.0), ("ff_hot", 9.0, -8.5)):
        logs[("model", corner)] = {"separation_mv": 1000.0, "column_separation_mv": 1050.0,
                                   "separation_error_pct": error, "high_level_error_mv": error / 8,
                                   tables.BER_FIGURE: ber}
    table = tables.characteristics(make_run(tmp_path, logs), model=True)
    assert table_row(table, "Model against extracted column, relative")[1:4] == ["4", "4", "9"]
    assert table_row(table, "Model against extracted column, high")[1:4] == ["0.5", "0.5", "1.12"]
    assert table_row(table, "Bit-error rate")[1:4] == ["1e-12.0", "1e-12.0", "1e-8.5"]


def test_missing_model_run_fails(tmp_path):
    with pytest.raises(tables.DatasheetError, match="model bench did not run"):
        tables.characteristics(make_run(tmp_path), model=True)


def test_garbled_value_fails(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text(VALUES.read_text().replace("140.0", "14O.0"))
    with pytest.raises(ValueError):
        tables.characteristics(make_run(tmp_path / "run", values=garbled), model=False)


def test_unparsed_figure_fails(tmp_path):
    folder = make_run(tmp_path)
    log = folder / "spec" / "column_read" / "tt" / "run.log"
    log.write_text(log.read_text().replace("access_ns           =  1.000000e+00", "access_ns = failed"))
    with pytest.raises(tables.DatasheetError, match="no figure access_ns"):
        tables.characteristics(folder, model=False)


def test_missing_run_fails(tmp_path):
    with pytest.raises(tables.DatasheetError):
        tables.run_folder(tmp_path)


def test_sweep_reader(tmp_path):
    sweep = tmp_path / "sweep.csv"
    header = ",".join(tables.SWEEP_COLUMNS)
    sweep.write_text(f"# model sweep\n{header}\ntt,1.1,27,900,700,920,1090,10,600,16,1e-15,-14.5,1092,2,915\n")
    text, records = tables.read_sweep(sweep)
    assert text == "model sweep"
    assert records[0]["process"] == "tt" and records[0]["ber_log10"] == -14.5

    sweep.write_text(f"# model sweep\n{header}\ntt,1.1,27,nan mV,700,920,1090,10,600,16,1e-15,-14.5,1092,2,915\n")
    with pytest.raises(tables.DatasheetError, match="separation_mv"):
        tables.read_sweep(sweep)
    sweep.write_text(f"{header}\ntt,1.1,27,900,700,920,1090,10,600,16,1e-15,-14.5,1092,2,915\n")
    with pytest.raises(tables.DatasheetError, match="comment"):
        tables.read_sweep(sweep)
    with pytest.raises(tables.DatasheetError, match="no model sweep"):
        tables.read_sweep(tmp_path / "missing.csv")


def test_splice_needs_its_markers():
    text = "head\n<!-- generated: timing -->\nold\n<!-- end generated: timing -->\ntail\n"
    lines = tables.block("timing", ["new"], "run", "generator")
    assert tables.splice(text, "timing", lines).splitlines()[-3:] == ["new", "<!-- end generated: timing -->", "tail"]
    with pytest.raises(tables.DatasheetError):
        tables.splice("no markers\n", "timing", lines)
