"""Tests of the whole-macro deck writer."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import macro_bench  # noqa: E402
from measure_deck import run_measure_deck  # noqa: E402


def test_clock_edges():
    assert macro_bench.rise(0) == 10.0
    assert macro_bench.rise(3) == 160.0
    assert macro_bench.fall(3) == 175.0


def test_words():
    assert macro_bench.checkerboard(0) == 0x5555
    assert macro_bench.checkerboard(1) == 0xAAAA
    assert macro_bench.checkerboard(2, inverse=True) == 0xAAAA
    assert macro_bench.address_word(3) == 0xC3C3
    assert macro_bench.address_word(10) == 0x5A5A
    assert len({macro_bench.address_word(a) for a in range(16)}) == 16


def test_access_is_launched_after_the_previous_rise():
    stimulus = macro_bench.Stimulus()
    stimulus.access(4, address=0b1010, data=0x0001)
    launch = macro_bench.rise(3) + macro_bench.LAUNCH_NS
    assert stimulus.edges["cen"] == [(launch, 0)]
    assert stimulus.edges["wen"] == [(launch, 0)]
    assert stimulus.edges["a1"] == [(launch, 1)]
    assert stimulus.edges["a0"] == []
    assert stimulus.edges["d0"] == [(launch, 1)]


def test_pwl_ramps_one_ns_around_the_launch():
    stimulus = macro_bench.Stimulus()
    stimulus.set(0, rst_n=1)
    source = [line for line in stimulus.sources() if line.startswith("vrst_n")][0]
    assert source == "vrst_n rst_n_source 0 PWL(0 0 14.5n 0 15.5n {vdd})"


def test_read_check_expects_each_bit():
    stimulus = macro_bench.Stimulus()
    stimulus.read(5, address=1, expected=0x0002)
    lines = macro_bench.read_checks(stimulus)
    terms = re.findall(r"\(r0_q(\d+) ([<>]) vdd/2", "\n".join(lines))
    assert ("0", "<") in terms
    assert ("1", ">") in terms
    assert len(terms) == 16
    assert lines[-1] == ".meas tran correct_bits param='correct_bits_part0'"


def test_energy_takes_the_largest_draw():
    lines = macro_bench.energy()
    energy = [line for line in lines if line.startswith(".meas tran read_energy_pj")][0]
    assert "min(" in energy and "-(" in energy


def test_energy_reports_the_header_drop_over_its_reads():
    lines = macro_bench.energy()
    lowest = [line for line in lines if line.startswith(".meas tran vddp_lowest")][0]
    first_read = macro_bench.rise(2)
    assert f"MIN v(xdut.vddp) FROM={first_read:g}n" in lowest
    assert ".meas tran header_drop_mv param='(vdd - vddp_lowest) * 1e3'" in lines
    assert any(line.startswith(".save") and "v(xdut.vddp)" in line for line in lines)


def test_unknown_bench_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "macro_bench.py"), "--out", str(tmp_path), "no_such_bench"],
        capture_output=True,
    )
    assert result.returncode != 0
    assert not list(tmp_path.iterdir())


def test_committed_decks_match_the_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches" / "macro_bench.py"), "--out", str(tmp_path)], check=True)
    for deck in tmp_path.iterdir():
        assert deck.read_text() == (ROOT / "benches" / deck.name).read_text(), deck.name


def test_bad_pin_name_fails():
    stimulus = macro_bench.Stimulus()
    with pytest.raises(KeyError):
        stimulus.set(0, no_such_pin=1)


def test_score_counts_matching_bits():
    expression = macro_bench.score_expression(0x0001)
    terms = expression.split(" + ")
    assert len(terms) == 16
    assert terms[0] == "v(q0)"
    assert terms[1] == "({vdd} - v(q1))"


# Timing measures, run on PWL signals with known edges

def run_measures(tmp_path, sources, lines, stop=40):
    return run_measure_deck(tmp_path, [*sources, *lines], stop)


def step(node, start, first=0, second=1):
    """A 1 ns ramp from `first` to `second` volts starting at `start` ns."""
    return f"v{node} {node} 0 PWL(0 {first} {start}n {first} {start + 1}n {second})"


def test_edge_margin_known_value(tmp_path):
    lines = macro_bench.edge_margin("margin", ("a", "RISE", 5, 30), ("b", "FALL", 5, 30))
    values = run_measures(tmp_path, [step("a", 10), step("b", 12.3, 1, 0)], lines)
    assert values["margin"] == pytest.approx(2.3, abs=0.01)


SEQUENCER_SOURCES = [
    "vclk clk 0 PWL(0 1 19.5n 1 20.5n 0 59.5n 0 60.5n 1)",
    "venable enable 0 PWL(0 0 25n 0 35n 1)",
    "vready ready 0 PWL(0 0 28n 0 30n 1)",
]


def test_sequencer_outputs_known_values(tmp_path):
    lines = macro_bench.sequencer_output_measures(20, 60, enable="enable")
    values = run_measures(tmp_path, SEQUENCER_SOURCES, lines, stop=70)
    assert values["clk_fall_to_clk_en_ns"] == pytest.approx(10, abs=0.02)
    assert values["clk_fall_to_ready_ns"] == pytest.approx(9, abs=0.02)
    assert values["clk_en_settle_ns"] == pytest.approx(26, abs=0.02)


def test_sequencer_outputs_late_enable_goes_below_the_ready_delay(tmp_path):
    sources = [SEQUENCER_SOURCES[0], "venable enable 0 PWL(0 0 50n 0 60n 1)", SEQUENCER_SOURCES[2]]
    values = run_measures(tmp_path, sources, macro_bench.sequencer_output_measures(20, 60, enable="enable"), stop=70)
    assert values["clk_en_settle_ns"] == pytest.approx(1, abs=0.02)
    assert values["clk_fall_to_clk_en_ns"] > values["clk_fall_to_ready_ns"]


def test_sequencer_outputs_without_ready_fail(tmp_path):
    lines = macro_bench.sequencer_output_measures(20, 60, enable="enable", ready="nowhere")
    values = run_measures(tmp_path, SEQUENCER_SOURCES[:2], lines, stop=70)
    assert "clk_fall_to_ready_ns" not in values
    assert values["clk_en_settle_ns"] == pytest.approx(26, abs=0.02)


def test_edge_margin_swapped_edges_go_negative(tmp_path):
    lines = macro_bench.edge_margin("margin", ("a", "RISE", 5, 30), ("b", "FALL", 5, 30))
    values = run_measures(tmp_path, [step("a", 12.3), step("b", 10, 1, 0)], lines)
    assert values["margin"] == pytest.approx(-2.3, abs=0.01)


def test_edge_margin_missing_node_fails(tmp_path):
    lines = macro_bench.edge_margin("margin", ("a", "RISE", 5, 30), ("nowhere", "RISE", 5, 30))
    values = run_measures(tmp_path, [step("a", 10)], lines)
    assert "margin" not in values


def test_edge_margin_outside_its_window_fails(tmp_path):
    lines = macro_bench.edge_margin("margin", ("a", "RISE", 5, 30), ("b", "RISE", 5, 30))
    values = run_measures(tmp_path, [step("a", 10), step("b", 32)], lines)
    assert "margin" not in values


def overlap_sources(wordline_rise, complement_fall):
    # RBL falls 10 mV/ns throughout
    return [
        step("rwl", wordline_rise),
        step("rwlb", complement_fall, 1, 0),
        "vrbl rbl 0 PWL(0 1 40n 0.6)",
    ]


def test_overlap_disturbance_known_value(tmp_path):
    condition = f"{macro_bench.above('rwl', 0.1)} && {macro_bench.above('rwlb', 0.1)}"
    lines = macro_bench.overlap_disturbance("overlap", condition, "rbl", 0, 40)
    # both above 0.1 V from 10.1 ns to 14.9 ns
    values = run_measures(tmp_path, overlap_sources(10, 14), lines)
    assert values["overlap_mv"] == pytest.approx(48, abs=0.5)


def test_overlap_disturbance_without_overlap_is_zero(tmp_path):
    condition = f"{macro_bench.above('rwl', 0.1)} && {macro_bench.above('rwlb', 0.1)}"
    lines = macro_bench.overlap_disturbance("overlap", condition, "rbl", 0, 40)
    values = run_measures(tmp_path, overlap_sources(14, 10), lines)
    assert values["overlap_mv"] == pytest.approx(0, abs=0.5)


def test_overlap_disturbance_missing_node_fails(tmp_path):
    condition = f"{macro_bench.above('rwl', 0.1)} && {macro_bench.above('nowhere', 0.1)}"
    lines = macro_bench.overlap_disturbance("overlap", condition, "rbl", 0, 40)
    values = run_measures(tmp_path, overlap_sources(10, 14), lines)
    assert "overlap_mv" not in values


@pytest.mark.parametrize("low, high", [("wl0", "wl1"), ("wl1", "wl0")])
def test_clamped_maximum_takes_the_highest_line_while_clamped(tmp_path, low, high):
    sources = [
        step("clamp", 20, 1, 0),
        step(low, 5, 0, 0.1),
        step(high, 8, 0, 0.3),
        step("late", 25, 0, 0.9),
    ]
    lines = macro_bench.clamped_maximum("clamped", "clamp", ["wl0", "wl1", "late"])
    values = run_measures(tmp_path, sources, lines)
    assert values["clamped_mv"] == pytest.approx(300, abs=1)


def test_clamped_maximum_leaves_out_the_start(tmp_path):
    sources = [step("clamp", 20, 1, 0), step("wl0", 1, 0.5, 0.05)]
    lines = macro_bench.clamped_maximum("clamped", "clamp", ["wl0"], start_ns=3)
    values = run_measures(tmp_path, sources, lines)
    assert values["clamped_mv"] == pytest.approx(50, abs=1)


def test_clamped_maximum_missing_node_fails(tmp_path):
    lines = macro_bench.clamped_maximum("clamped", "clamp", ["wl0", "nowhere"])
    values = run_measures(tmp_path, [step("clamp", 20, 1, 0), step("wl0", 5, 0, 0.3)], lines)
    assert "clamped_mv" not in values


def test_timing_takes_the_worst_of_each_ordering():
    text = "\n".join(macro_bench.timing())
    # every access of the bench, the write data latches with their own clock, and both
    # release kinds in every transition
    assert (".meas tran hold_margin_ns param='min(min(min(min(min(min(min(min(min(min(min(hold2, hold_data2), "
            "hold3), hold4), hold5), hold_data5), hold6), hold7), hold8), hold9), hold_data9), hold10)'") in text
    assert (".meas tran latch_reopen_ns param='min(min(min(min(min(min(reopen2, reopen3), reopen4), reopen5), "
            "reopen7), reopen9), reopen10)'") in text
    assert ".meas tran write_release_ns param='min(min(write_release2, write_release5), write_release9)'" in text
    assert ".meas tran clk_to_rwl_ns param='max(max(max(rwl_delay3, rwl_delay4), rwl_delay7), rwl_delay10)'" in text
    for name in ("rwlb_overlap_mv", "precharge_overlap_mv", "sample_overlap_mv", "clamp_wordline_mv",
                 "write_release_ns", "sample_delay_ns"):
        assert f".meas tran {name} " in text


def test_column_read_takes_the_worst_levels():
    text = "\n".join(macro_bench.column_read())
    high = re.search(r"high_lowest param='(.*)'", text).group(1)
    low = re.search(r"low_highest param='(.*)'", text).group(1)
    assert high.startswith("min(") and low.startswith("max(")
    assert set(re.findall(r"rbl(\d+)", high)) == {"0", "1", "2", "3", "8", "9", "10", "11"}
    assert set(re.findall(r"rbl(\d+)", low)) == {"4", "5", "6", "7", "12", "13", "14", "15"}
    assert text.count(" read_column") == 16


def test_column_read_runs_on_the_drawn_slices():
    lines = macro_bench.column_read()
    slices = [line.split() for line in lines if line.endswith(" io_slice")]
    assert [words[0] for words in slices] == [f"xio{column}" for column in range(16)]
    assert all(words[6:10] == ["dclk", "we", "sck", "clamp"] for words in slices)
    assert sum(line.endswith(" row_slice") for line in lines) == 16
    assert not [line for line in lines if re.match(r"c\S*\s+(rwl|rwlb|wwl)\d+\s", line)]
    assert not [line for line in lines if re.search(r" (write_driver|out_reg)$", line)]
    assert sum(line.endswith(" sky130_fd_sc_hd__inv_2") for line in lines) == 16
