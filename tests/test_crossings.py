"""Tests of the corner crossings summary."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402

ROWS = [
    {"name": "energy_limit", "figure": "energy.read_energy_pj", "max": 2, "unit": "pJ",
     "about": "Supply energy of one read"},
    {"name": "energy_drop", "figure": "energy.header_drop_mv", "max": 50, "unit": "mV",
     "about": "Lowest VDDP"},
    {"name": "margin", "figure": "write_margin.wl_margin_mv", "min": 100, "unit": "mV", "samples": 40},
    {"name": "spread", "figure": "cell_read.read_current_ua", "samples": 40, "statistic": "sigma/mean",
     "stretch": True},
]

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply energy of one read | at most 2 | 2.3797 | pJ | ff_hot | 2.3797 | 2.3797 | missed on the schematic |
| Lowest VDDP | at most 50 | 15.878 | mV | ff_hot | 15.878 | 15.878 | met on the schematic |
"""

LOG = """Doing analysis at TEMP = 70.000000 and TNOM = 27.000000
read_energy_pj      =  2.37969e+00
header_drop_mv      =  1.58781e+01
read_energy_mean_pj =  1.7e+00
vddp_lowest         =  1.184122e+00 at=  3.296885e-07
"""


def make_run(out, bench, corner, vdd, log, table=None):
    folder = out / crossings.folder_name(bench, corner, vdd)
    (folder / "spec" / bench / f"{corner}_vdd_{vdd}").mkdir(parents=True)
    (folder / "spec" / bench / f"{corner}_vdd_{vdd}" / "run.log").write_text(log)
    if table is not None:
        (folder / "spec" / "table.md").write_text(table)
    return folder


def test_rows_follow_the_include():
    names = {row["name"] for row in crossings.rows(crossings.CONFIG)}
    assert {"write_margin", "pattern_corners", "header_drop_energy", "timing_input_hold"} <= names


def test_printed_and_statuses(tmp_path):
    folder = make_run(tmp_path, "energy", "ff_hot", "1.0", LOG, TABLE)
    values = crossings.printed(folder, "energy")
    assert values["read_energy_pj"] == 2.37969
    assert values["vddp_lowest"] == 1.184122
    verdicts = crossings.statuses(folder)
    assert verdicts["Supply energy of one read"] == "missed on the schematic"
    assert verdicts["Lowest VDDP"] == "met on the schematic"


def test_results_take_the_verdict_of_signoff(tmp_path):
    make_run(tmp_path, "energy", "ff_hot", "1.0", LOG, TABLE)
    lines = crossings.results(tmp_path, ROWS, "energy", "ff_hot", "1.0")
    by_row = {line[2]: line for line in lines}
    assert by_row["energy_limit"][3:] == ("2.38 pJ", "at most 2", "missed on the schematic")
    assert by_row["energy_drop"][3:] == ("15.88 mV", "at most 50", "met on the schematic")
    assert by_row["read_energy_mean_pj"][3:] == ("1.7 pJ", "none", "no row")
    assert "vddp_lowest" not in by_row
    assert by_row["energy_limit"][1] == "ff_hot, 1.0 V"


def test_nominal_status_of_a_mismatch_row_in_both_directions():
    row = ROWS[2]
    assert crossings.nominal_status(row, 150.0).startswith("met")
    assert crossings.nominal_status(row, 50.0).startswith("missed")
    upper = {"max": 20, "samples": 40}
    assert crossings.nominal_status(upper, 10.0).startswith("met")
    assert crossings.nominal_status(upper, 30.0).startswith("missed")
    assert crossings.nominal_status(ROWS[3], 0.05).startswith("recorded")


def test_results_of_a_mismatch_row_left_out(tmp_path):
    make_run(tmp_path, "write_margin", "ss_cold", "1.2", "wl_margin_mv = 3.1e+02\n", TABLE)
    lines = crossings.results(tmp_path, ROWS, "write_margin", "ss_cold", "1.2")
    assert lines[0][2:] == ("margin", "310 mV", "at least 100", "met at nominal, mismatch row left out")


def test_missing_and_garbled_runs_give_no_figure(tmp_path):
    lines = crossings.results(tmp_path, ROWS, "energy", "ss_cold", "1.2")
    assert [line[5] for line in lines] == ["no figure", "no figure"]

    make_run(tmp_path, "cell_read", "ss_cold", "1.2", "read_current_ua = garbled\n")
    lines = crossings.results(tmp_path, ROWS, "cell_read", "ss_cold", "1.2")
    assert lines == [("cell_read", "ss_cold, 1.2 V", "spread", "none", "sigma/mean of 40 samples",
                      "no figure (stretch)")]


def test_summary_lists_failed_and_missing_runs(tmp_path):
    for bench in crossings.BENCHES:
        for corner, vdd in crossings.CROSSINGS:
            (tmp_path / f"{crossings.folder_name(bench, corner, vdd)}.exit").write_text("0\n")
    (tmp_path / "wake_ss_cold_vdd_1.2.exit").write_text("1\n")
    (tmp_path / "timing_ff_hot_vdd_1.0.exit").unlink()
    (tmp_path / "energy_ff_hot_vdd_1.0.exit").write_text("garbled\n")
    text = crossings.summary(tmp_path, "abc1234")
    assert "``wake_ss_cold_vdd_1.2`` exited 1" in text
    assert "``timing_ff_hot_vdd_1.0`` exited -1" in text
    assert "``energy_ff_hot_vdd_1.0`` exited -1" in text
    assert "``energy_ss_cold_vdd_1.2``" not in text
    assert "commit abc1234" in text


def test_stretch_is_marked_once(tmp_path):
    row = dict(ROWS[0], stretch=True)
    table = TABLE.replace("missed on the schematic", "missed on the schematic (stretch)")
    make_run(tmp_path, "energy", "ff_hot", "1.0", LOG, table)
    lines = crossings.results(tmp_path, [row], "energy", "ff_hot", "1.0")
    assert lines[0][5] == "missed on the schematic (stretch)"


def test_unit_taken_from_the_figure_name(tmp_path):
    make_run(tmp_path, "cell_read", "ff_hot", "1.0", "read_current_ua = 2.8197e+01\n")
    lines = crossings.results(tmp_path, ROWS, "cell_read", "ff_hot", "1.0")
    assert lines[0][3:] == ("28.2 uA", "sigma/mean of 40 samples", "recorded, mismatch row left out (stretch)")
