"""Tests of the sleep deck: clock holds, parked inputs and the current measures."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import macro_bench  # noqa: E402
from measure_deck import run_measure_deck  # noqa: E402
from macro_bench import fall, rise  # noqa: E402


def test_clock_runs_as_a_pulse_without_holds():
    stimulus = macro_bench.Stimulus()
    source = stimulus.sources()[1]
    assert source.startswith("vclk clk_source 0 PULSE(0 {vdd} 9.5n 1n 1n 14n 50n)")


def test_clock_held_low_drops_the_rises():
    stimulus = macro_bench.Stimulus()
    stimulus.hold_clock(2, 3, 0)
    edges = stimulus.clock_levels(rise(7))
    assert edges == [(rise(0), 1), (fall(0), 0), (rise(1), 1), (fall(1), 0),
                     (rise(5), 1), (fall(5), 0), (rise(6), 1), (fall(6), 0)]


def test_clock_held_high_drops_the_falls():
    stimulus = macro_bench.Stimulus()
    stimulus.hold_clock(1, 2, 1)
    edges = stimulus.clock_levels(rise(4))
    assert edges == [(rise(0), 1), (fall(0), 0), (rise(1), 1), (fall(3), 0)]


def test_held_clock_needs_the_stop_time():
    stimulus = macro_bench.Stimulus()
    stimulus.hold_clock(1, 2, 1)
    with pytest.raises(ValueError):
        stimulus.sources()
    source = stimulus.sources(rise(4))[1]
    assert source == ("vclk clk_source 0 PWL(0 0 9.5n 0 10.5n {vdd} 24.5n {vdd} 25.5n 0 "
                      "59.5n 0 60.5n {vdd} 174.5n {vdd} 175.5n 0)")


def level_at(source, when):
    """Level of a PWL line at `when` ns, 1 for {vdd} and 0 for 0."""
    values = re.search(r"PWL\((.*)\)", source).group(1).split()
    points = [(float(values[i].rstrip("n") or 0), values[i + 1]) for i in range(0, len(values), 2)]
    level = points[0][1]
    for time, value in points:
        if time <= when:
            level = value
    return 1 if level == "{vdd}" else 0


def source_line(lines, name):
    return next(line for line in lines if line.startswith(f"v{name} {name}_source"))


def test_sleep_windows_see_their_inputs_and_clock():
    lines = macro_bench.sleep()
    clock = source_line(lines, "clk")
    cases = {case: (rise(first), rise(last)) for case, first, last, _label in macro_bench.SLEEP_CASES}
    for case, (start, stop) in cases.items():
        level = 0 if case == "low" else 1
        for pin in ("cen", "wen", "a3", "d15"):
            assert level_at(source_line(lines, pin), start) == level
            assert level_at(source_line(lines, pin), stop) == level
    for case, level in (("stopped_low", 0), ("stopped_high", 1)):
        start, stop = cases[case]
        samples = [level_at(clock, start + step) for step in range(0, int(stop - start) + 1, 5)]
        assert set(samples) == {level}
    for case in macro_bench.SLEEP_RUNNING:
        start, stop = cases[case]
        samples = [level_at(clock, start + step) for step in range(0, int(stop - start), 5)]
        assert set(samples) == {0, 1}


def test_sleep_counts_every_input_pin():
    lines = macro_bench.sleep()
    charged = set(re.findall(r"^\.meas tran (\w+)_charge_high INTEG i\(v(\w+)\)", "\n".join(lines), re.MULTILINE))
    pins = {pin for pin, _source in charged if pin != "vdd"}
    assert pins == {"clk", "rst_n", "sleep", "cen", "wen"} | {f"a{i}" for i in range(4)} | \
        {f"d{i}" for i in range(16)}
    assert not any("vload" in line for line in lines if line.startswith(".meas"))


def test_stopped_case_without_every_cell_fails():
    lines = macro_bench.sleep()
    assert (".meas tran stopped_low_current_ua param='stopped_low_bits == 256 ? "
            "current_stopped_low_ua : 1000'") in lines
    assert ".meas tran sleep_current_ua param='max(current_low_ua, current_high_ua)'" in lines


# Measures run on sources with known currents and voltages

def run_deck(tmp_path, body, stop):
    return run_measure_deck(tmp_path, body, stop, step=1)


CURRENT_SOURCES = [
    # 1 uA from VDD, 10 nA into pin a, 5 nA out of pin b
    "vdd vdd 0 1",
    "rvdd vdd 0 1meg",
    "va a 0 1",
    "ra a 0 100meg",
    "vb b 0 0",
    "ib 0 b 5n",
]


def test_sleep_current_counts_vdd_and_each_pin_by_magnitude(tmp_path):
    lines = macro_bench.sleep_current_measures("case", 10, 60, ["a", "b"])
    values = run_deck(tmp_path, CURRENT_SOURCES + lines, 70)
    assert values["vdd_case_na"] == pytest.approx(1000, rel=1e-3)
    assert values["pins_case_na"] == pytest.approx(15, rel=1e-3)
    assert values["current_case_ua"] == pytest.approx(1.015, rel=1e-4)


def test_sleep_current_of_a_missing_pin_fails(tmp_path):
    lines = macro_bench.sleep_current_measures("case", 10, 60, ["a", "nowhere"])
    values = run_deck(tmp_path, CURRENT_SOURCES + lines, 70)
    assert "current_case_ua" not in values


def test_drift_takes_the_largest_move(tmp_path):
    body = [
        ".subckt column out",
        "vrbl rbl 0 PWL(0 0.5 20n 0.5 40n 0.47)",
        "rout rbl out 1k",
        ".ends",
        ".subckt core out",
        "xcolumn0 out column",
        "vwbl wbl0 0 0.2",
        ".ends",
        ".subckt macro",
        "vvddp vddp 0 PWL(0 0.8 20n 0.8 40n 0.81)",
        "xcore column_out core",
        ".ends",
        "xdut macro",
    ]
    lines = macro_bench.drift_measures("case", 10, 60)
    values = run_deck(tmp_path, body + lines, 70)
    assert values["drift_case_mv"] == pytest.approx(30, abs=0.1)
    assert values["vddp_case_mv"] == pytest.approx(810, abs=0.1)
